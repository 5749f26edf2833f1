import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "benches" / "wl_load.py"
DECK = ROOT / "benches" / "wlvm.sp"
EXTRACTED = ROOT / "build" / "extracted" / "sram_bitcell.spice"
CASES = ROOT / "tests" / "cases" / "wl_load"

spec = importlib.util.spec_from_file_location("wl_load", GENERATOR)
wl_load = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wl_load)


def generate(*arguments):
    return subprocess.run([sys.executable, str(GENERATOR), *arguments], cwd=ROOT, capture_output=True, text=True)


def extracted():
    if not EXTRACTED.is_file():
        pytest.fail(f"no {EXTRACTED}; run make extracted")
    return EXTRACTED.read_text()


def subcircuit(lines):
    """name -> words of every element between .subckt and .ends."""
    elements, inside = {}, False
    for line in lines:
        if line.startswith(".subckt"):
            inside = True
        elif line.startswith(".ends"):
            inside = False
        elif inside:
            elements[line.split()[0]] = line.split()
    return elements


# the current extraction

def test_the_block_holds_exactly_the_wl_gated_devices_and_wl_capacitors():
    # counted with a plain reading of the extracted file, which has no continued lines
    lines = [line.split() for line in extracted().splitlines()]
    gated = {words[0]: words for words in lines if words and words[0][0] in "Xx" and words[2].lower() == "wl"}
    touching = {words[0]: words for words in lines
                if words and words[0][0] in "Cc" and "wl" in (words[1].lower(), words[2].lower())}
    assert len(gated) == 2 and len(touching) >= 1

    block = subcircuit(wl_load.load_cell(extracted()))
    assert set(block) == set(gated) | set(touching)
    held = {"q": "VSS", "qb": "VDD"}
    for name, words in {**gated, **touching}.items():
        ends = 4 if name in gated else 2
        assert block[name][1:1 + ends] == [held.get(net.lower(), net.upper()) for net in words[1:1 + ends]]
        assert block[name][1 + ends:] == words[1 + ends:]


def test_the_committed_deck_matches_the_extraction():
    # a changed bitcell that was not regenerated into the wlvm deck fails here
    extracted()
    done = generate("--check")
    assert done.returncode == 0, done.stderr


def test_check_fails_on_a_deck_with_one_number_changed(tmp_path):
    extracted()
    deck = tmp_path / "wlvm.sp"
    text = DECK.read_text()
    block = subcircuit(wl_load.load_cell(extracted()))
    value = next(words[3] for name, words in block.items() if name[0] in "Cc" and text.count(words[3]) == 1)
    deck.write_text(text.replace(value, f"{float(value) * 1.01:g}"))
    done = generate("--check", "--deck", str(deck))
    assert done.returncode != 0
    assert "differs" in done.stderr and value in done.stderr

    # writing restores the committed deck
    assert generate("--deck", str(deck)).returncode == 0
    assert deck.read_text() == text


def test_writing_fills_an_empty_block_and_keeps_the_rest(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(f"title\nx1 a b c\n{wl_load.BEGIN}\n{wl_load.END}\n.end\n")
    done = generate("--netlist", str(CASES / "bitcell.spice"), "--deck", str(deck))
    assert done.returncode == 0, done.stderr
    block = wl_load.load_cell((CASES / "bitcell.spice").read_text())
    assert deck.read_text() == "\n".join(["title", "x1 a b c", *block, ".end"]) + "\n"
    assert generate("--check", "--netlist", str(CASES / "bitcell.spice"), "--deck", str(deck)).returncode == 0


# a written netlist

def test_the_written_cell_gives_the_expected_block():
    assert wl_load.load_cell((CASES / "bitcell.spice").read_text()) == [
        wl_load.BEGIN,
        "* storage nodes held, q at VSS and qb at VDD",
        ".subckt wl_load_cell BL BLB WL VDD VSS",
        "X0 BL WL VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=60f ps=0.7u w=0.25u l=0.13u pre_layout=0",
        "X4 VDD WL BLB VSS sg13_lv_nmos ad=61f pd=0.7u as=0.1p ps=1.3u w=0.26u l=0.13u pre_layout=0",
        "Cw1 BL WL 1.5e-16",
        "Cw2 WL BLB 1.6e-16",
        "Cw3 VSS WL 5e-16",
        "Cw4 WL VDD 4e-17",
        "Cw5 VSS WL 8e-17",
        "Cw6 WL VDD 7e-17",
        ".ends wl_load_cell",
        wl_load.END,
    ]


def test_the_other_state_swaps_the_held_nodes():
    block = subcircuit(wl_load.load_cell((CASES / "bitcell.spice").read_text(), {"q": "VDD", "qb": "VSS"}))
    assert block["X0"][3] == "VDD" and block["X4"][1] == "VSS"
    assert block["Cw5"][1] == "VDD" and block["Cw6"][2] == "VSS"


@pytest.mark.parametrize("case, says", [
    ("no_access.spice", "no device of the netlist is gated by WL"),
    ("one_side.spice", "on BL only"),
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
    assert done.stderr.startswith("wl_load: no extracted netlist")


def test_a_deck_without_its_markers_fails(tmp_path):
    deck = tmp_path / "wlvm.sp"
    deck.write_text(DECK.read_text().replace(wl_load.END, "* end"))
    for arguments in ((), ("--check",)):
        done = generate(*arguments, "--netlist", str(CASES / "bitcell.spice"), "--deck", str(deck))
        assert done.returncode != 0 and "must hold the line" in done.stderr
