# Heavel

Heavel is a Python library of laygo2 templates and grids for the IHP SG13G2 1.2 V CMOS
process (sg13_lv_nmos and sg13_lv_pmos), and the memories we build from it. Release 0.1 is
a 16x16 6T SRAM macro whose write margin can be measured on silicon by lowering the
word-line supply (WLVM). Release 0.2 reuses the storage cell in a 16x8 binary NOR CAM.

Every layout is drawn by our own generators from the kit's layers, and every schematic is
written from the same size table (`heavel/cells/sizes.py`).

## Use

    make        # builds every layout, schematic and LEF into build/ and prints the bitcell's figures
    make test   # extracts the cells, runs the tests, then the whole sign-off, then prints the open items

`make` sets up a virtual environment in `.venv` with laygo2, klayout, numpy, matplotlib,
pytest and pytest-xdist. The machine must have ngspice, Magic, Netgen, KLayout, the IHP SG13G2 kit under
`$PDK_ROOT`, and the `signoff` command.

## Sign-off

The project needs the `signoff` command. `make test` runs `signoff run
signoff/sram16x16.toml` in full and fails when it fails. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of
open items, `signoff/pending`, which `make test` prints; a block with an open item is not
signed off. The specification's limits are in `signoff/sram16x16.limits.toml`, a locked copy
that is never edited.

## Layout of the repository

| path | contents |
|---|---|
| `heavel/tech/` | SG13G2 layer map, design rules, laygo2 grids and vias |
| `heavel/primitives/` | contacted MOS rows, dummy poly, tap rows, the well strap, ptap and ntap guard rings, the array tiler, the track planner, the devices of a CMOS stack, and the template library with its laygo2 technology object |
| `heavel/cells/` | bitcell and strap generators, their laygo2 templates, the column slice, the row driver, the array core, the row decoder, the macro, size table |
| `heavel/model.py` | the hand model of the bitcell |
| `heavel/butterfly.py`, `heavel/leakage.py`, `heavel/mismatch.py` | noise margins from butterflies, the leakage figure, the spread of mismatch rows |
| `heavel/slice.py` | write, read and bit-line times and wrong bits from the column-slice bench |
| `heavel/wlvm.py` | the documented WLVM search on pass and fail tables, and the wlvm bench's figures |
| `heavel/decoder_bench.py` | wrong rows and the WLEN-to-word-line delay from the decoder bench |
| `heavel/netcap.py` | the wiring capacitance of a net in an extracted netlist |
| `heavel/wrdata.py`, `heavel/post.py` | reading ngspice tables and the frame of the benches' post scripts |
| `benches/` | ngspice decks and post scripts that signoff runs on the extracted cells, the generator of the wlvm deck's load cells; `benches/planning/` holds the earlier schematic decks |
| `heavel/checks/` | our own checks: the bitcell's area, the n-well spacing between VDD and VDD_WL |
| `heavel/views/` | LEF writer |
| `signoff/` | sign-off configuration, locked limits, open items |
| `lef/` | committed LEF views, compared with the rebuilt ones in sign-off |
| `doc/` | design notes and the design review table |
| `runs/` | short summaries of studies, named by run |
| `tests/` | pytest; `tests/cases/` holds our own test inputs, `tests/faults/` the patches of the planted faults, `tests/simulator.py` runs ngspice with the kit |
