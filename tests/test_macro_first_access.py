import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "runs" / "2026-12-24-macro-first-access"))

import run  # noqa: E402
from heavel.wrdata import TableError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "macro_first_access"
VDD = 1.2
PLAN = run.PLAN[:4]


# synthetic macro

def netlist(skip=None, twice=None, outside=False):
    lines = []
    for row in range(run.ROWS):
        for bit in range(run.BITS):
            for side, node in (("bl", "q"), ("blb", "qb")):
                if (row, bit, side) == skip:
                    continue
                lines.append(f"X{len(lines)} {side}{bit} wl{row} n{row}_{bit}_{node} VSS sg13_lv_nmos w=0.25u")
                if (row, bit, side) == twice:
                    lines.append(f"X{len(lines)} {side}{bit} wl{row} other VSS sg13_lv_nmos w=0.25u")
    if outside:
        lines.append(f"X{len(lines)} bl0 wl16 n16_0_q VSS sg13_lv_nmos w=0.25u")
    return "\n".join(lines) + "\n"


def cells():
    return {(row, bit): (f"n{row}_{bit}_q", f"n{row}_{bit}_qb") for row in range(run.ROWS) for bit in range(run.BITS)}


def waves(plan=PLAN, delays=None, late=None, wrong_q=None, wrong_cell=None, extra_line=None, dropped_line=None):
    """Tables as the deck would give them for plan; each keyword spoils one thing."""
    delays, late = delays or {}, late or {}
    cycle = run.CYCLE
    time = np.arange(round(len(plan) * cycle / run.STEP) + 1) * run.STEP
    local = np.mod(time, cycle)
    index = np.minimum((time // cycle).astype(int), len(plan) - 1)
    signals = {"scale": time, "v(wlen)": np.where((local >= 0.75e-9) & (local < 2.35e-9), VDD, 0.0)}

    for row in range(run.ROWS):
        high = np.zeros_like(time)
        for number, (_, address, _) in enumerate(plan):
            if (address == row and number != dropped_line) or extra_line == (number, row):
                start = number * cycle
                high[(time >= start + 0.9e-9) & (time < start + 2.5e-9)] = VDD
        signals[f"v(xmacro.wl{row})"] = high

    words = [word for word, _ in run.expected(plan)]
    if wrong_q:
        words[wrong_q[0]] ^= 1 << wrong_q[1]
    for bit in range(run.BITS):
        wave = np.zeros_like(time)
        value = 0
        for number, word in enumerate(words):
            start = number * cycle
            change = start + 0.75e-9 + delays.get((number, bit), 300) * 1e-12
            if (number, bit) in late:
                change = start + late[(number, bit)] * 1e-12
            wave[time >= start] = value * VDD
            value = (word >> bit) & 1
            wave[time >= change] = value * VDD
        signals[f"v(q{bit})"] = wave

    stored = [states for _, states in run.expected(plan)]
    nodes = {"scale": time}
    for (row, bit), (q, qb) in cells().items():
        one = np.array([(stored[number][row] >> bit) & 1 for number in index], dtype=float)
        if wrong_cell and wrong_cell[1:] == (row, bit):
            one[index >= wrong_cell[0]] = 1 - one[index >= wrong_cell[0]]
        nodes[f"v(xmacro.{q})"] = one * VDD
        nodes[f"v(xmacro.{qb})"] = (1 - one) * VDD
    return signals, nodes


def analyse(**spoil):
    signals, nodes = waves(**spoil)
    return run.analyse(signals, nodes, cells(), PLAN, VDD)


# the plan

def test_each_written_row_starts_in_the_complement():
    words = run.initial_words()
    assert words[0] == 0x5A3C and words[15] == 0xA5C3 and words[5] == 0x5A3C and words[10] == 0xA5C3
    assert words[1] == 0xAAAA and words[2] == 0x5555


def test_expected_q_after_writes_and_reads():
    assert [word for word, _ in run.expected(PLAN)] == [0xA5C3, 0x5A3C, 0xA5C3, 0x5A3C]


def test_unknown_operation_fails():
    with pytest.raises(run.AccessError):
        run.expected((("erase", 0, None),))


def test_pwl_moves_inside_the_precharge():
    assert run.pwl([0, 1, 1, 0], "v") == "pwl(0n 0 3.2n 0 3.25n v 9.2n v 9.25n 0)"


# the netlist

def test_storage_nodes_of_every_cell():
    found = run.storage_nodes(netlist())
    assert len(found) == 256 and found[(15, 9)] == ("n15_9_q", "n15_9_qb")


@pytest.mark.parametrize("spoil", [{"skip": (7, 3, "blb")}, {"twice": (0, 15, "bl")}, {"outside": True}])
def test_storage_nodes_fail_on_a_missing_doubled_or_extra_device(spoil):
    with pytest.raises(run.AccessError):
        run.storage_nodes(netlist(**spoil))


def test_latch_nodes_fail_without_a_column():
    text = " ".join(f"xcolumn{bit}_x xcolumn{bit}_qn" for bit in range(15))
    with pytest.raises(run.AccessError, match="xcolumn15_x"):
        run.latch_nodes(text)


def test_missing_netlist_stops_the_script(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "NETLIST", tmp_path / "sram16x16.spice")
    with pytest.raises(SystemExit, match="no .*sram16x16.spice"):
        run.main([str(tmp_path / "work"), "tt"])


def test_deck_without_its_corner_line_fails(tmp_path, monkeypatch):
    (tmp_path / "access.sp").write_text("title\n.lib cornerMOSlv.lib mos_ss\n.param vdd=1.2\n")
    monkeypatch.setattr(run, "HERE", tmp_path)
    with pytest.raises(run.AccessError, match="mos_tt"):
        run.deck_text("mos_ss", 1.08, False)


def test_deck_takes_corner_supply_and_klu():
    text = run.deck_text("mos_ss", 1.08, True)
    assert ".lib cornerMOSlv.lib mos_ss\n.param vdd=1.08\n.option klu\n" in text


# the run's outputs

def test_time_line():
    assert run.cpu_time((CASES / "time_ok.txt").read_text()) == {
        "user": 12.5, "system": 0.3, "wall": 12.9, "rss_kb": 262252}


@pytest.mark.parametrize("name", ["time_short.txt", "time_garbled.txt", "time_empty.txt"])
def test_bad_time_line_fails(name):
    with pytest.raises(run.AccessError):
        run.cpu_time((CASES / name).read_text())


def log(solver="SPARSE 1.3", drop=None):
    lines = ["******", "** ngspice-45 : Circuit level simulation program", f"Using {solver} as Direct Linear Solver"]
    lines += [f"{label} = 12.5" for key, label in run.STATISTICS.items() if key != drop]
    return "\n".join(lines) + "\n"


def test_statistics():
    found = run.statistics(log("KLU"), klu=True)
    assert found["accepted"] == 12.5 and found["version"] == "45"


@pytest.mark.parametrize("text, klu", [(log("KLU"), False), (log(), True), (log(drop="rejected"), False)])
def test_statistics_fail_on_the_wrong_solver_or_a_missing_count(text, klu):
    with pytest.raises(run.AccessError):
        run.statistics(text, klu)


def test_short_table_fails(tmp_path):
    (tmp_path / "signals.txt").write_text((CASES / "signals_short.txt").read_text())
    with pytest.raises(TableError):
        run.read_tables(tmp_path, 4, cells())


# the waveforms

def test_clean_run_matches():
    records = analyse()
    assert all(record["match"] and not record["wrong_cells"] for record in records)
    assert [record["q"] for record in records] == [0xA5C3, 0x5A3C, 0xA5C3, 0x5A3C]
    assert records[2]["slowest_ps"] == pytest.approx(300, abs=5)
    assert records[0]["wl_delay_ps"] == pytest.approx(150, abs=5)


@pytest.mark.parametrize("slow, fast", [(3, 7), (7, 3)])
def test_slowest_bit_in_both_orders(slow, fast):
    record = analyse(delays={(2, slow): 900, (2, fast): 600})[2]
    assert record["slowest_bit"] == slow and record["slowest_ps"] == pytest.approx(900, abs=5)


def test_bit_settling_just_before_wlen_falls_counts():
    record = analyse(late={(2, 0): 2340})[2]
    assert record["match"] and record["slowest_ps"] == pytest.approx(1590, abs=5)


def test_bit_settling_just_after_wlen_falls_fails():
    record = analyse(late={(2, 0): 2360})[2]
    assert not record["match"] and record["unsteady_bits"] == [0]
    assert record["slowest_ps"] < 400


def test_wrong_q_word_fails():
    record = analyse(wrong_q=(3, 12))[3]
    assert not record["match"] and record["q"] == 0x5A3C ^ (1 << 12)


def test_wrong_cell_is_listed_from_its_cycle_on():
    records = analyse(wrong_cell=(1, 9, 4))
    assert [record["wrong_cells"] for record in records] == [[], [(9, 4)], [(9, 4)], [(9, 4)]]


def test_second_word_line_fails():
    with pytest.raises(run.AccessError, match="cycle 2"):
        analyse(extra_line=(2, 7))


def test_missing_word_line_fails():
    with pytest.raises(run.AccessError, match="cycle 1"):
        analyse(dropped_line=1)


def test_fewer_wlen_pulses_than_cycles_fail():
    signals, nodes = waves()
    with pytest.raises(run.AccessError, match="WLEN"):
        run.analyse(signals, nodes, cells(), run.PLAN[:5], VDD)


# the CPU table

def result(name, cycles, user):
    return {"case": {"name": name, "section": "mos_ss", "vdd": 1.08, "cycles": cycles, "klu": False},
            "cpu": {"user": user, "system": 1.0, "wall": user + 2, "rss_kb": 1},
            "ngspice": {"analysis_s": user - 5, "transient_s": user - 50, "accepted": 800, "rejected": 40}}


def write_results(work, *results):
    for entry in results:
        (work / entry["case"]["name"]).mkdir()
        (work / entry["case"]["name"] / "result.json").write_text(run.json.dumps(entry))


def test_cost_of_a_cycle_from_two_lengths(tmp_path):
    write_results(tmp_path, result("ss", 8, 199.0), result("ss4", 4, 139.0))
    text = run.summary(tmp_path)
    assert "| ss | ss | 1.08 | Sparse | 8 | 200.0 | 25.0 |" in text
    assert "ss against ss4: 15.0 CPU s for each cycle beyond the first 4" in text


def test_no_cost_of_a_cycle_from_one_length(tmp_path):
    write_results(tmp_path, result("ss", 8, 199.0))
    assert "beyond" not in run.summary(tmp_path)


def test_garbled_result_fails(tmp_path):
    (tmp_path / "ss").mkdir()
    (tmp_path / "ss" / "result.json").write_text('{"case": ')
    with pytest.raises(ValueError):
        run.summary(tmp_path)
