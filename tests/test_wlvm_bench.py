import shutil
import string
from pathlib import Path

import postscript
import pytest
import simulator

from heavel import wlvm

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "wlvm_bench"
DECK = ROOT / "benches" / "wlvm.sp"
POST = ROOT / "benches" / "wlvm.py"
EXTRACTED = ROOT / "build" / "extracted"
CELLS = ("sram_bitcell", "sram_column", "sram_strap", "sram_wldriver")
CORNER = "sf"
VDD = 1.2
FIGURES = ["wlvm_0to1_mv", "wlvm_1to0_mv", "wlvm_mv", "wlvm_doc_mv"]

# Step table of the bench at sf without mismatch, on the extracted cells, from
#   signoff sim signoff/sram16x16.toml wlvm --corner sf --samples 0 (run 2026-12-24-wlvm-trim)
# The tests simulate the two steps around each transition's first failure on the current cells
# rather than the whole search, which costs about 10 CPU-s.
RECORDED = CASES / "sf_steps.txt"
LAST_STEP = round(VDD / 0.01)


# the deck's instances

def instances():
    """(name, nets, cell) of every subcircuit instance of the deck's top level, in netlist order."""
    found = []
    inside = False
    for line in DECK.read_text().splitlines():
        words = line.lower().split()
        if words and words[0] in (".subckt", ".ends"):
            inside = words[0] == ".subckt"
        elif words and words[0].startswith("x") and not inside:
            found.append((words[0], tuple(words[1:-1]), words[-1]))
    return found


def test_the_cell_under_test_comes_first():
    assert instances()[0] == ("xcut", ("bl", "blb", "wl0", "vdd", "vss"), "sram_bitcell")


def test_the_column_slice_the_driver_and_the_straps_come_next_and_whole():
    assert instances()[1:6] == [
        ("xcol", ("bl", "blb", "d", "we", "wlen", "pre_b", "q", "vdd", "vss"), "sram_column"),
        ("xdrv", ("vdd", "vss", "vss", "vss", "vdd", "wlen", "wl0", "wl1", "wl2", "wl3", "vdd", "vdd_wl", "vss"),
         "sram_wldriver"),
        ("xstrapleft", ("wl0", "vdd", "vss"), "sram_strap"),
        ("xstrapmiddle", ("wl0", "vdd", "vss"), "sram_strap"),
        ("xstrapright", ("wl0", "vdd", "vss"), "sram_strap")]


def test_the_column_carries_15_rows_and_2_dummy_rows_as_loads():
    column = {name: nets for name, nets, cell in instances() if cell == "bl_load_cell"}
    rows = {f"xr{row}": f"wl{row}" if row <= 3 else "vss" for row in range(1, 16)}
    assert {name: nets[2] for name, nets in column.items()} == {**rows, "xdummy0": "vss", "xdummy1": "vss"}
    assert all(nets[:2] == ("bl", "blb") and nets[3:] == ("vdd", "vss") for nets in column.values())


def test_row_0_carries_15_columns_and_2_dummy_columns_as_loads():
    row = [name for name, nets, cell in instances() if cell == "wl_load_cell" and nets == ("vdd", "vdd", "wl0", "vdd", "vss")]
    assert row == [f"xc{column}" for column in range(1, 16)] + ["xdummyleft", "xdummyright"]


def test_the_deck_holds_no_other_instance():
    cells = [cell for _, _, cell in instances()]
    assert len(cells) == 1 + 1 + 1 + 3 + 17 + 17
    assert cells.count("sram_bitcell") == 1 and cells.count("bl_load_cell") == 17 and cells.count("wl_load_cell") == 17


# post script

def table(first_fail, levels=None):
    """Step table with the given first failing step per transition; levels replaces q at (transition, step)."""
    levels = levels or {}
    lines = [" ".join(wlvm.HEADER)]
    for transition, last in enumerate(first_fail):
        for step in range(last + 1):
            written = step < last
            q = VDD * (1 - transition if written else transition)
            q = levels.get((transition, step), q)
            lines.append(f"{transition} {step} {VDD - step * 0.01:.4g} {VDD * transition:g} {q:.6g} {q:.6g}")
    return "\n".join(lines) + "\n"


def post(folder, vdd="1.2"):
    done = postscript.run(POST, folder, vdd)
    figures = postscript.figures(done.stdout)
    return done, list(figures), figures


def test_post_prints_the_four_figures_of_the_recorded_run(tmp_path):
    shutil.copyfile(RECORDED, tmp_path / "wlvm_steps.txt")
    done, names, figures = post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert names == FIGURES
    assert figures == {"wlvm_0to1_mv": 250, "wlvm_1to0_mv": 250, "wlvm_mv": 250, "wlvm_doc_mv": 260}


@pytest.mark.parametrize("first_fail, lesser", [((26, 20), "wlvm_1to0_mv"), ((20, 26), "wlvm_0to1_mv")])
def test_post_takes_the_lesser_transition_in_both_orders(tmp_path, first_fail, lesser):
    (tmp_path / "wlvm_steps.txt").write_text(table(first_fail))
    done, _, figures = post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["wlvm_0to1_mv"] == (first_fail[0] - 1) * 10 and figures["wlvm_1to0_mv"] == (first_fail[1] - 1) * 10
    assert figures["wlvm_mv"] == figures[lesser] == 190 and figures["wlvm_doc_mv"] == 200


def test_post_fails_without_a_table(tmp_path):
    done, names, _ = post(tmp_path)
    assert done.returncode != 0 and names == []
    assert done.stderr.startswith("wlvm: no ")


def test_post_fails_without_a_supply(tmp_path):
    shutil.copyfile(RECORDED, tmp_path / "wlvm_steps.txt")
    done, names, _ = post(tmp_path, vdd=None)
    assert done.returncode != 0 and names == []


def test_post_fails_on_a_cut_line(tmp_path):
    lines = RECORDED.read_text().splitlines(keepends=True)
    lines[-1] = lines[-1][:len(lines[-1]) // 2] + "\n"
    (tmp_path / "wlvm_steps.txt").write_text("".join(lines))
    done, names, _ = post(tmp_path)
    assert done.returncode != 0 and names == []


def test_post_fails_when_no_step_fails(tmp_path):
    # the deck stops at VDD_WL = 0, and a cell still written there means a broken read-back
    last = round(VDD / 0.01)
    text = table((26, last))
    lines = text.splitlines()
    lines[-1] = f"1 {last} 0 {VDD:g} 0 0"
    (tmp_path / "wlvm_steps.txt").write_text("\n".join(lines) + "\n")
    done, names, _ = post(tmp_path)
    assert done.returncode != 0 and names == []


# The read-back decides 1 at or above 0.75 VDD and 0 at or below 0.25 VDD. Transition 0 writes
# a 1, so its last written step sits near the upper level and its failing step near the lower.
@pytest.mark.parametrize("step, level, decided", [
    (25, 0.75 * VDD + 0.001, True), (25, 0.75 * VDD - 0.001, False),
    (26, 0.25 * VDD - 0.001, True), (26, 0.25 * VDD + 0.001, False)])
def test_post_decides_the_read_back_only_past_its_levels(tmp_path, step, level, decided):
    (tmp_path / "wlvm_steps.txt").write_text(table((26, 26), {(0, step): level}))
    done, names, figures = post(tmp_path)
    if decided:
        assert done.returncode == 0, done.stderr
        assert figures["wlvm_0to1_mv"] == 250
    else:
        assert done.returncode != 0 and names == []
        assert "undecided" in done.stderr


# DC write margin against the bench
# At sf the DC margin is 314 mV in both transitions and the bench gives 250 mV. Pulses from
# 0.7 ns up to 5 ns all stop the search at 260 mV, and holding the other bit line at 0.9 V
# moves the DC margin by only 3 mV. So the pulse length does not explain the rest of the gap,
# and we have not split it further. A 0.4 ns pulse costs another 10 mV and a
# 0.3 ns pulse 40 mV. We allow the bench to lie up to 90 mV below the DC margin: the 64 mV
# measured, one 10 mV step of the search, and one more for the 10 mV by which extraction
# moved the bench's figure.
DISTANCE_MV = 90


def agrees(bench_mv, dc_mv):
    return dc_mv - DISTANCE_MV <= bench_mv <= dc_mv


def test_the_distance_holds_up_to_its_ends():
    assert agrees(300, 300) and agrees(210, 300)
    assert not agrees(301, 300) and not agrees(209, 300)


def netlists():
    paths = [EXTRACTED / f"{cell}.spice" for cell in CELLS]
    for path in paths:
        if not path.is_file():
            pytest.fail(f"no {path}; run signoff extract signoff/sram16x16.toml {' '.join(CELLS)}")
    return paths


def dc_margins(folder):
    """DC write margin of each transition, in mV."""
    bitcell = netlists()[0]
    template = string.Template((CASES / "write_margin_dc.cir").read_text())
    (folder / "margin.cir").write_text(template.substitute(
        models=simulator.models(), corner=CORNER, vdd=VDD, bitcell=bitcell))
    stdout = simulator.run(folder, "margin.cir", [
        f"dc vwlup 0 {VDD} 1m", f"meas dc up when v(xup.q)={VDD / 2} rise=1",
        f"let margin_0to1 = {VDD} - up", "print margin_0to1",
        f"dc vwldown 0 {VDD} 1m", f"meas dc down when v(xdown.q)={VDD / 2} fall=1",
        f"let margin_1to0 = {VDD} - down", "print margin_1to0"])
    return {"0to1": simulator.printed(stdout, "margin_0to1") * 1000,
            "1to0": simulator.printed(stdout, "margin_1to0") * 1000}


def bench_circuit(folder, name, replace=(), search=False):
    """The deck's circuit on the extracted cells as folder/name, with (old, new) text replaced.

    With search, the deck's own control script follows the circuit. Returns the lines of that script.
    """
    text = DECK.read_text()
    for old, new in replace:
        if text.count(old) != 1:
            pytest.fail(f"the deck holds '{old}' {text.count(old)} times, not once")
        text = text.replace(old, new)
    circuit, _, rest = text.partition("\n.control\n")
    includes = [f".include {path}" for path in netlists()]
    (folder / name).write_text("\n".join([
        "wlvm bench on the extracted cells",
        f".lib {simulator.models()} mos_{CORNER}", ".temp 27", f".param vdd={VDD}", *includes,
        *circuit.splitlines()[1:], *([".control", rest.partition("\n.endc")[0], ".endc"] if search else []),
        ".end", ""]))
    return rest.partition("\n.endc")[0].splitlines()


def step_commands(control, transition, step):
    """One step of the deck's search as control lines that print its read-back.

    The sample times, the tran and the read-back measure are the deck's own lines.
    """
    lines = [line.strip() for line in control]
    if "op" not in lines or "destroy all" not in lines[lines.index("op"):]:
        pytest.fail("the deck's search reads no sample times from an operating point")
    start = lines.index("op")
    times = lines[start:lines.index("destroy all", start) + 1]
    tran = [line for line in lines if line.startswith("tran ")]
    readback = [line.replace(" > /dev/null", "") for line in lines if line.startswith("meas tran readback ")]
    if len(tran) != 1 or len(readback) != 1:
        pytest.fail("the deck's search has no single tran and read-back measure")
    return [f"alterparam start = {transition}", "reset", *times, f"alter vdrop dc = {step * 0.01:.2f}", tran[0],
            readback[0], f"echo readback_{transition}_{step} = $&readback"]


def bench_read_backs(folder, points):
    """Read-back of the bench's circuit at each (transition, step), in one ngspice run."""
    control = bench_circuit(folder, "bench.cir")
    commands = [line for point in points for line in step_commands(control, *point)]
    stdout = simulator.run(folder, "bench.cir", commands)
    return {point: simulator.printed(stdout, f"readback_{point[0]}_{point[1]}") for point in points}


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """The two ngspice runs, made inside the first test that asks, so a missing tool fails a test."""
    results = {}

    def get():
        if not results:
            recorded = wlvm.bench_figures(RECORDED, VDD)
            first_fail = {"0to1": recorded["wlvm_0to1_mv"] // 10 + 1, "1to0": recorded["wlvm_1to0_mv"] // 10 + 1}
            points = [(transition, first_fail[name] + offset)
                      for transition, name in enumerate(wlvm.TRANSITIONS) for offset in (-1, 0)]
            points += [(transition, LAST_STEP) for transition in range(len(wlvm.TRANSITIONS))]
            results.update(recorded=recorded, first_fail=first_fail,
                           dc=dc_margins(tmp_path_factory.mktemp("dc")),
                           read_backs=bench_read_backs(tmp_path_factory.mktemp("bench"), points))
        return results

    return get


def test_the_recorded_search_still_holds_on_the_current_cells(simulated):
    results = simulated()
    for transition, name in enumerate(wlvm.TRANSITIONS):
        step = results["first_fail"][name]
        written = 1 - transition
        assert wlvm.decide(results["read_backs"][(transition, step - 1)], VDD) == written, f"{name} step {step - 1}"
        assert wlvm.decide(results["read_backs"][(transition, step)], VDD) == transition, f"{name} step {step}"


def test_nothing_is_written_at_vdd_wl_zero(simulated):
    results = simulated()
    for transition, name in enumerate(wlvm.TRANSITIONS):
        assert wlvm.decide(results["read_backs"][(transition, LAST_STEP)], VDD) == transition, name


# timing from the pulses
# The stop and sample times follow the write and read pulses, so that the rated pulse can
# replace the planning one. With the old fixed sample time a 1.5 ns write pulse put the sample
# inside the read.

LONG_PULSE = "write_pulse=1.5n"


def test_q_is_sampled_after_wlen_falls_at_a_long_write_pulse(tmp_path):
    control = bench_circuit(tmp_path, "bench.cir", [
        ("write_pulse=0.5n", LONG_PULSE), (".save v(xcut.q) v(q)", ".save v(wlen) v(xcut.q) v(q)")])
    level = VDD / 2
    stdout = simulator.run(tmp_path, "bench.cir", [
        *step_commands(control, 0, 0),
        *(f"meas tran {edge}{count} when v(wlen)={level} {edge}={count}" for count in (1, 2) for edge in ("rise", "fall")),
        "meas tran wlen_at_sample find v(wlen) at=$sample",
        "let write_ns = (fall1 - rise1) * 1e9", "let read_ns = (fall2 - rise2) * 1e9",
        "let margin_ns = ($sample - fall2) * 1e9", "print write_ns", "print read_ns", "print margin_ns"])
    assert simulator.printed(stdout, "write_ns") == pytest.approx(1.5, abs=0.01)
    assert simulator.printed(stdout, "read_ns") == pytest.approx(1.0, abs=0.01)
    assert simulator.printed(stdout, "margin_ns") > 0.1
    assert abs(simulator.printed(stdout, "wlen_at_sample")) < 0.01
    assert wlvm.decide(simulator.printed(stdout, "readback_0_0"), VDD) == 1


def test_both_transitions_give_a_figure_at_a_long_write_pulse(tmp_path, simulated):
    # A longer write can only write more, so each transition keeps at least its recorded figure.
    bench_circuit(tmp_path, "bench.cir", [("write_pulse=0.5n", LONG_PULSE)], search=True)
    simulator.run(tmp_path, "bench.cir")
    figures = wlvm.bench_figures(tmp_path, VDD)
    results = simulated()
    for transition in wlvm.TRANSITIONS:
        name = f"wlvm_{transition}_mv"
        assert results["recorded"][name] <= figures[name] <= results["dc"][transition]


@pytest.mark.parametrize("transition", wlvm.TRANSITIONS)
def test_the_bench_lies_within_the_distance_below_the_dc_margin(simulated, transition):
    results = simulated()
    bench, dc = results["recorded"][f"wlvm_{transition}_mv"], results["dc"][transition]
    print(f"{transition}: bench {bench} mV, DC {dc:.1f} mV")
    assert agrees(bench, dc)


# mismatch draws of the cell under test
# Draws follow netlist order, so the first instance of the deck must draw exactly what a lone
# cell draws at the same seed, and the same cell placed second draws other values.

SEED = 5


def devices():
    """(name, model) of each device of the extracted bitcell."""
    found = []
    for line in netlists()[0].read_text().splitlines():
        words = line.lower().split()
        if words and words[0].startswith("x") and len(words) > 5:
            found.append((words[0], words[5]))
    return found


def draws(folder, circuit, names):
    probes = [f"@n.{name}.{device}.n{model}[delvto]" for name in names for device, model in devices()]
    (folder / "draws.cir").write_text("\n".join([
        "mismatch draws", f".lib {simulator.models()} mos_{CORNER}_mismatch", f".option seed={SEED}", ".temp 27",
        f".param vdd={VDD}", *(f".include {path}" for path in netlists()), *circuit, ".end", ""]))
    stdout = simulator.run(folder, "draws.cir", ["op", *(f"print {probe}" for probe in probes)])
    return [simulator.printed(stdout, probe) for probe in probes]


def test_the_cell_under_test_draws_what_a_lone_cell_draws(tmp_path):
    circuit = DECK.read_text().partition("\n.control\n")[0].splitlines()[1:]
    lone = ["xcut bl blb wl0 vdd vss sram_bitcell", "vdd vdd 0 {vdd}", "vss vss 0 0", "vbl bl 0 {vdd}",
            "vblb blb 0 {vdd}", "vwl wl0 0 0"]
    for name in ("deck", "lone", "second"):
        (tmp_path / name).mkdir()
    cut = draws(tmp_path / "deck", circuit, ["xcut"])
    assert draws(tmp_path / "lone", lone, ["xcut"]) == cut

    # placed after another cell, the same cell draws other values
    second = draws(tmp_path / "second", ["xother bl blb wl0 vdd vss sram_bitcell", *lone], ["xcut"])
    assert all(value != 0 for value in cut) and second != cut
