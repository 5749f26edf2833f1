import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
import simulator

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "benches" / "load_cells.py"
DECK = ROOT / "benches" / "wlvm.sp"
DECODER_DECK = ROOT / "benches" / "decoder.sp"
EXTRACTED = ROOT / "build" / "extracted" / "sram_bitcell.spice"
CASES = ROOT / "tests" / "cases" / "load_cells"
VDD = 1.2

spec = importlib.util.spec_from_file_location("load_cells", GENERATOR)
load_cells = importlib.util.module_from_spec(spec)
spec.loader.exec_module(load_cells)


def generate(*arguments, environment=None):
    return subprocess.run([sys.executable, str(GENERATOR), *arguments], cwd=ROOT, capture_output=True, text=True,
                          env=environment)


def extracted():
    if not EXTRACTED.is_file():
        pytest.fail(f"no {EXTRACTED}; run make extracted")
    return EXTRACTED.read_text()


def numbered(points):
    """A stand-in for the charge run: device k of the run takes k x 0.1 fC per volt."""
    return [(index + 1) * 1e-16 * VDD for index in range(len(points))]


def subcircuits(lines):
    """name -> {element name -> words} of every subcircuit in lines."""
    found, current = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = found.setdefault(words[1], {})
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            current[words[0]] = words
    return found


def elements(text):
    """(devices, capacitors) of a netlist, as lists of words, read plainly (no continued lines)."""
    lines = [line.split() for line in text.splitlines()]
    return ([words for words in lines if words and words[0][0] in "Xx"],
            [words for words in lines if words and words[0][0] in "Cc"])


# the current extraction

@pytest.mark.parametrize("cell, nets", [("wl_load_cell", {"wl"}), ("bl_load_cell", {"bl", "blb"})])
def test_each_cell_holds_its_access_devices_and_every_capacitor_on_its_nets(cell, nets):
    devices, capacitors = elements(extracted())
    access = [words for words in devices if words[2].lower() == "wl"]
    touching = {words[0]: words for words in capacitors if {words[1].lower(), words[2].lower()} & nets}
    assert len(access) == 2 and touching

    block = subcircuits(load_cells.load_cells(extracted(), measure=numbered))[cell]
    loaded = {f"C{words[0].lower()}" for words in access}
    assert set(block) == loaded | set(touching)
    held = {"q": "VSS", "qb": "VDD"}
    for name, words in touching.items():
        assert block[name][1:3] == [held.get(net.lower(), net.upper()) for net in words[1:3]]
        assert block[name][3] == words[3]
    for name in loaded:
        assert block[name][1].lower() in nets and block[name][2] == "VSS"


def test_the_committed_decks_match_the_extraction():
    # a changed bitcell that was not regenerated into the wlvm and decoder decks fails here
    extracted()
    done = generate("--check")
    assert done.returncode == 0, done.stderr


def test_both_decks_carry_one_block():
    blocks = [load_cells.split_deck(deck.read_text())[1] for deck in load_cells.DECKS]
    assert load_cells.DECKS == (DECK, DECODER_DECK)
    assert blocks[0] == blocks[1]


def one_number_changed(text):
    block = subcircuits(load_cells.load_cells(extracted()))["wl_load_cell"]
    value = next(words[3] for name, words in block.items() if text.count(words[3]) == 1)
    return value, text.replace(value, f"{float(value) * 1.01:g}")


def test_check_names_only_the_stale_deck_and_writing_mends_it(tmp_path):
    wlvm, decoder = tmp_path / "wlvm.sp", tmp_path / "decoder.sp"
    shutil.copyfile(DECK, wlvm)
    value, changed = one_number_changed(DECODER_DECK.read_text())
    decoder.write_text(changed)
    for order in ((wlvm, decoder), (decoder, wlvm)):
        done = generate("--check", *(word for deck in order for word in ("--deck", str(deck))))
        assert done.returncode != 0
        assert f"the load cells of {decoder} differ" in done.stderr
        assert f"the load cells of {wlvm} differ" not in done.stderr and value in done.stderr

    assert generate("--deck", str(wlvm), "--deck", str(decoder)).returncode == 0
    assert wlvm.read_text() == DECK.read_text() and decoder.read_text() == DECODER_DECK.read_text()


def test_a_deck_without_its_markers_leaves_the_other_deck_unwritten(tmp_path):
    wlvm, decoder = tmp_path / "wlvm.sp", tmp_path / "decoder.sp"
    _, changed = one_number_changed(DECK.read_text())
    wlvm.write_text(changed)
    decoder.write_text(DECODER_DECK.read_text().replace(load_cells.BEGIN, "* load cells"))
    done = generate("--deck", str(wlvm), "--deck", str(decoder))
    assert done.returncode != 0
    assert f"{decoder}: the deck must hold the line" in done.stderr
    assert wlvm.read_text() == changed


def test_check_fails_on_a_deck_with_one_number_changed(tmp_path):
    deck = tmp_path / "wlvm.sp"
    text = DECK.read_text()
    value, changed = one_number_changed(text)
    deck.write_text(changed)
    done = generate("--check", "--deck", str(deck))
    assert done.returncode != 0
    assert "differ" in done.stderr and value in done.stderr

    # writing restores the committed deck
    assert generate("--deck", str(deck)).returncode == 0
    assert deck.read_text() == text


def test_writing_fills_an_empty_block_and_keeps_the_rest(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(f"title\nx1 a b c\n{load_cells.BEGIN}\n{load_cells.END}\n.end\n")
    done = generate("--netlist", str(CASES / "bitcell.spice"), "--deck", str(deck))
    assert done.returncode == 0, done.stderr
    block = load_cells.load_cells((CASES / "bitcell.spice").read_text())
    assert deck.read_text() == "\n".join(["title", "x1 a b c", *block, ".end"]) + "\n"
    assert generate("--check", "--netlist", str(CASES / "bitcell.spice"), "--deck", str(deck)).returncode == 0


# a written netlist

def test_the_written_cell_gives_the_expected_block():
    assert load_cells.load_cells((CASES / "bitcell.spice").read_text(), measure=numbered) == [
        load_cells.BEGIN,
        "* storage nodes held, q at VSS and qb at VDD; each access device is the capacitor that takes",
        "* its charge over a 0 to 1.2 V swing at sf",
        "* a far cell of row 0, bit lines at VDD, as the load on WL",
        ".subckt wl_load_cell BL BLB WL VDD VSS",
        "Cx0 WL VSS 1e-16",
        "Cx4 WL VSS 2e-16",
        "Cw1 BL WL 1.5e-16",
        "Cw2 WL BLB 1.6e-16",
        "Cw3 VSS WL 5e-16",
        "Cw4 WL VDD 4e-17",
        "Cw5 VSS WL 8e-17",
        "Cw6 WL VDD 7e-17",
        ".ends wl_load_cell",
        "* an idle cell of the column, word line low, as the load on BL and BLB",
        ".subckt bl_load_cell BL BLB WL VDD VSS",
        "Cx0 BL VSS 3e-16",
        "Cx4 BLB VSS 4e-16",
        "Cw0 BL BLB 2e-17",
        "Cw1 BL WL 1.5e-16",
        "Cw2 WL BLB 1.6e-16",
        ".ends bl_load_cell",
        load_cells.END,
    ]


def test_the_charge_run_sweeps_the_loaded_terminal_with_the_others_at_their_levels():
    seen = []

    def record(points):
        seen.extend(points)
        return numbered(points)

    load_cells.load_cells((CASES / "bitcell.spice").read_text(), measure=record)
    terminals = [(words[0], words[1:5], swept) for words, swept in seen]
    assert terminals == [
        ("X0", ["VDD", "wl", "VSS", "VSS"], 1),
        ("X4", ["VDD", "wl", "VDD", "VSS"], 1),
        ("X0", ["bl", "VSS", "VSS", "VSS"], 0),
        ("X4", ["VDD", "VSS", "blb", "VSS"], 2),
    ]
    assert all(words[5:] == ["sg13_lv_nmos", "ad=0.1p", "pd=1.3u", "as=60f", "ps=0.7u", "w=0.25u", "l=0.13u", "pre_layout=0"]
               for words, _ in seen[::2])


def test_the_other_state_swaps_the_held_nodes():
    text = (CASES / "bitcell.spice").read_text()
    block = subcircuits(load_cells.load_cells(text, {"q": "VDD", "qb": "VSS"}, measure=numbered))["wl_load_cell"]
    assert block["Cw5"][1] == "VDD" and block["Cw6"][2] == "VSS"


def test_a_charge_run_with_a_missing_value_fails():
    with pytest.raises(load_cells.LoadError, match="3 charges for 4 devices"):
        load_cells.load_cells((CASES / "bitcell.spice").read_text(), measure=lambda points: numbered(points)[:3])


@pytest.mark.parametrize("variable, says", [("PATH", "ngspice is not on PATH"), ("PDK_ROOT", "PDK_ROOT is not set")])
def test_the_charge_run_fails_without_its_tools(tmp_path, variable, says):
    deck = tmp_path / "wlvm.sp"
    shutil.copyfile(DECK, deck)
    environment = dict(os.environ)
    environment[variable] = "" if variable == "PDK_ROOT" else str(tmp_path)
    done = generate("--check", "--deck", str(deck), environment=environment)
    assert done.returncode != 0 and says in done.stderr


# the loads against whole cells
# The charge that a whole extracted cell takes on its word line (bit lines at VDD, holding 0)
# and on its bit line (word line low) over a 0 to VDD sweep must be what the load cell's
# capacitors take, within 5%.

def capacitance_on(block, net):
    return sum(float(words[3]) for words in block.values() if net in words[1:3])


def test_the_load_cells_take_the_charge_of_whole_cells(tmp_path):
    blocks = subcircuits(load_cells.load_cells(extracted()))
    (tmp_path / "whole.cir").write_text("\n".join([
        "whole cells against the load cells", f".lib {simulator.models()} mos_sf", ".temp 27",
        f".include {EXTRACTED}", f"vdd vdd 0 {VDD}",
        "xrow vdd vdd wl vdd 0 sram_bitcell", f"vwl wl 0 pwl(0 0 1n {VDD})",
        "xcolumn bl vdd 0 vdd 0 sram_bitcell", f"vbl bl 0 pwl(0 0 1n {VDD})",
        f".ic v(xrow.q)=0 v(xrow.qb)={VDD} v(xcolumn.q)=0 v(xcolumn.qb)={VDD}", ".end", ""]))
    stdout = simulator.run(tmp_path, "whole.cir", [
        "tran 1p 1n", "meas tran charge_wl integ i(vwl) from=0 to=1n", "meas tran charge_bl integ i(vbl) from=0 to=1n",
        "print charge_wl", "print charge_bl"])
    for net, cell in (("WL", "wl_load_cell"), ("BL", "bl_load_cell")):
        whole = abs(simulator.printed(stdout, f"charge_{net.lower()}")) / VDD
        carried = capacitance_on(blocks[cell], net)
        print(f"{net}: whole cell {whole * 1e15:.4f} fF, {cell} {carried * 1e15:.4f} fF")
        assert carried == pytest.approx(whole, rel=0.05)


# netlists that cannot give a load

@pytest.mark.parametrize("case, says", [
    ("no_access.spice", "X0 joins BL but is gated by vss, not WL"),
    ("one_side.spice", "but is gated by vss, not WL"),
    ("garbled.spice", "line 13: unparsed capacitor"),
    ("stray_net.spice", "a_12_40#"),
    ("no_wl.spice", "no port WL"),
])
def test_a_netlist_that_cannot_give_the_load_fails(tmp_path, case, says):
    deck = tmp_path / "wlvm.sp"
    shutil.copyfile(DECK, deck)
    for arguments in ((), ("--check",)):
        done = generate(*arguments, "--netlist", str(CASES / case), "--deck", str(deck))
        assert done.returncode != 0
        assert says in done.stderr
    assert deck.read_text() == DECK.read_text()


@pytest.mark.parametrize("text, says", [
    ("", "no .subckt sram_bitcell"),
    (".subckt sram_column BL BLB WL VDD VSS\n.ends\n", "holds no sram_bitcell"),
    (".subckt sram_bitcell BL BLB WL VDD VSS\nX0 BL WL q VSS sg13_lv_nmos w=0.25u\n", "has no .ends"),
    (".subckt sram_bitcell BL BLB WL VDD VSS\nX0 BL WL q VSS sg13_lv_nmos 0.25u\n.ends\n", "unparsed device"),
    (".subckt sram_bitcell BL BLB WL VDD VSS\nR0 q qb 1k\n.ends\n", "unparsed line"),
])
def test_a_garbled_netlist_fails(tmp_path, text, says):
    netlist = tmp_path / "sram_bitcell.spice"
    netlist.write_text(text)
    done = generate("--check", "--netlist", str(netlist))
    assert done.returncode != 0
    assert says in done.stderr


def test_a_missing_netlist_fails(tmp_path):
    done = generate("--check", "--netlist", str(tmp_path / "sram_bitcell.spice"))
    assert done.returncode != 0
    assert done.stderr.startswith("load_cells: no extracted netlist")


def test_a_deck_without_its_markers_fails(tmp_path):
    deck = tmp_path / "wlvm.sp"
    deck.write_text(DECK.read_text().replace(load_cells.END, "* end"))
    for arguments in ((), ("--check",)):
        done = generate(*arguments, "--netlist", str(CASES / "bitcell.spice"), "--deck", str(deck))
        assert done.returncode != 0 and "must hold the line" in done.stderr
