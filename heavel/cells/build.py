"""Write every cell's GDS, schematic and LEF under a build folder: python -m heavel.cells.build [build]"""

import sys
from pathlib import Path

from .. import model
from ..export import save, write_gds
from ..views import lef
from . import array, bitcell, column, decoder, macro, strap, wldriver


def cells():
    cell = bitcell.Bitcell()
    return [(cell, bitcell.NAME), (strap.Strap(cell), strap.NAME)]


def build(folder):
    folder = Path(folder)
    for directory in ("gds", "spice", "lef"):
        (folder / directory).mkdir(parents=True, exist_ok=True)
    first = None
    for cell, name in cells():
        first = first or cell
        drawing = cell.layout()
        write_gds(drawing, folder / "gds" / f"{name}.gds")
        (folder / "spice" / f"{name}.spice").write_text(f"* {name}, written by heavel.cells.build from heavel/cells/sizes.py\n" + cell.netlist())
        body = lef.macro(name, cell.width, cell.height, cell.ports, lef.obstructions(drawing, cell.ports), bitcell.SITE)
        (folder / "lef" / f"{name}.lef").write_text(lef.library(body))
    for module, block in ((column, column.Column(first)), (wldriver, wldriver.WordLineDriver(first))):
        save(block.layout(), folder / "gds" / f"{module.NAME}.gds")
        (folder / "spice" / f"{module.NAME}.spice").write_text(
            f"* {module.NAME}, written by heavel.cells.build from heavel/cells/sizes.py\n" + block.netlist())
        (folder / "lef" / f"{module.NAME}.lef").write_text(lef.library(lef.macro(
            module.NAME, block.width, block.height, block.ports, block.obstructions(), directions=module.DIRECTIONS)))
    core = array.Array()
    save(core.layout(), folder / "gds" / f"{array.NAME}.gds")
    (folder / "spice" / f"{array.NAME}.spice").write_text(
        f"* {array.NAME}, written by heavel.cells.build from the tiling in heavel/cells/array.py\n" + core.netlist())
    top = macro.Macro()
    blocks = ((decoder, top.floorplan.decoder, "heavel/cells/decoder.py and heavel/cells/sizes.py"),
              (macro, top, "the blocks in heavel/cells/macro.py"))
    for module, block, about in blocks:
        save(block.layout(), folder / "gds" / f"{module.NAME}.gds")
        (folder / "spice" / f"{module.NAME}.spice").write_text(f"* {module.NAME}, written by heavel.cells.build from {about}\n" + block.netlist())
    (folder / "lef" / f"{macro.NAME}.lef").write_text(lef.library(top.lef()))
    (folder / "lef" / f"{bitcell.SITE}.lef").write_text(lef.library(lef.site(bitcell.SITE, bitcell.SITE_WIDTH, first.height)))
    return first


def main(argv):
    cell = build(argv[1] if len(argv) > 1 else "build")
    print(f"{bitcell.NAME}: {cell.width / 1000:g} x {cell.height / 1000:g} um = {cell.area_um2:.3f} um2, "
          f"PD {cell.pd / 1000:g} PG {cell.pg / 1000:g} PU {cell.pu / 1000:g} um, CR {cell.pd / cell.pg:.2f}, PR {cell.pu / cell.pg:.2f}")
    print("hand model at 1.2 V: corner, I_PD/I_PG, I_PU/I_PG, read disturb, trip point, read SNM of the model's butterfly (mV)")
    for corner in model.CORNERS:
        cell = model.bitcell(corner)
        print(f"  {corner}  {cell.read_strength:.3f}  {cell.pull_up_strength:.3f}  {cell.read_disturb() * 1000:.0f}"
              f"  {cell.trip_point() * 1000:.0f}  {cell.read_snm_numeric() * 1000:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
