import importlib.util
import re
import tomllib
from pathlib import Path

import numpy as np
import postscript
import pytest
import simulator

from heavel import decoder_bench, wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "decoder_bench"
POST = ROOT / "benches" / "decoder.py"
BENCH = ROOT / "benches" / "decoder.sp"
NETLISTS = [ROOT / "build" / "spice" / f"{cell}.spice" for cell in ("sram_decoder", "sram_wldriver", "sram_strap")]
VDD = 1.08
STEP = 5e-12
PERIOD = 1.5e-9
EDGE = 50e-12
TURN = 1.15e-9  # A changes for the next address 0.1 ns after WLEN has fallen
PS = 1e-12
NS = 1e-9

spec = importlib.util.spec_from_file_location("decoder_post", POST)
decoder_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(decoder_post)

CASE_LIST = tomllib.loads((CASES / "cases.toml").read_text())["case"]
BY_NAME = {case["name"]: case for case in CASE_LIST}


# synthetic waveforms
# Every edge follows the bench's schedule. The addressed word line ramps over 50 ps centred
# on WLEN's half-way point plus its delay, so a delay given in ps comes back exactly.

class Trace:
    def __init__(self, level=0.0):
        self.start = level
        self.moves = []

    def move(self, start, level):
        self.moves.append((start, level))

    def sample(self, time):
        points, level = [(0.0, self.start)], self.start
        for start, target in sorted(self.moves):
            points += [(start, level), (start + EDGE, target)]
            level = target
        times, levels = zip(*points)
        return np.interp(time, times, levels)


def synthetic(case, vdd=VDD, vdd_wl=VDD):
    """The columns of decoder_bench.COLUMNS for one case of cases.toml, on the bench's time grid."""
    peak, delay = dict(case.get("peak", [])), dict(case.get("delay_ps", []))
    late = dict(case.get("late_ns", []))
    bits = {(address, bit): level for address, bit, level in case.get("a_level", [])}
    time = np.arange(decoder_bench.POINTS) * STEP

    wlen = Trace()
    address = [Trace() for _ in range(decoder_bench.BITS)]
    wordlines = [Trace() for _ in range(decoder_bench.ROWS)]
    for period in range(decoder_bench.ROWS):
        start = period * PERIOD
        change = start - PERIOD + TURN if period else 0.0
        for bit, trace in enumerate(address):
            level = bits.get((period, bit), (period >> bit) & 1) * vdd
            trace.move(change, level)
        if period not in case.get("no_pulse", []):
            wlen.move(start + 0.3 * NS, vdd)
            wlen.move(start + 1.0 * NS, 0.0)
        centre = start + 0.3 * NS + EDGE / 2 + delay.get(period, 80) * PS
        wordlines[period].move(centre - EDGE / 2, peak.get(period, 1.0) * vdd_wl)
        wordlines[period].move(start + (1.1 + late.get(period, 0.0)) * NS, 0.0)
    for period, row, level in case.get("stray", []):
        start = period * PERIOD
        wordlines[row].move(start + 0.5 * NS, level * vdd)
        wordlines[row].move(start + 1.1 * NS, 0.0)
    return [time, *(trace.sample(time) for trace in [wlen, *address, *wordlines])]


def write_table(columns, path):
    header = " " + " ".join(f"{name:<16}" for name in ["time"] + decoder_bench.COLUMNS)
    np.savetxt(path, np.column_stack(columns), fmt="% .9e", header=header, comments="")


def case_folder(tmp_path, name):
    write_table(synthetic(BY_NAME[name]), tmp_path / decoder_bench.TABLE)
    return tmp_path


# the cases

@pytest.mark.parametrize("case", [case for case in CASE_LIST if "wrong" in case], ids=lambda case: case["name"])
def test_each_address_is_judged_as_the_case_expects(tmp_path, case):
    folder = case_folder(tmp_path, case["name"])
    accesses = decoder_bench.accesses(decoder_bench.read(folder), VDD)
    assert [access.address for access in accesses] == list(range(16))
    assert decoder_bench.wrong_rows(accesses) == case["wrong"]
    for access in accesses:
        assert bool(decoder_bench.faults(access, VDD)) == (not access.right)

    if "error" in case:
        with pytest.raises(decoder_bench.DecoderError, match=re.escape(case["error"])):
            decoder_post.figures(folder, VDD)
        return
    figures = decoder_post.figures(folder, VDD)
    assert figures["wrong_rows"] == len(case["wrong"])
    if "wl_delay_ps" in case:
        assert figures["wl_delay_ps"] == pytest.approx(case["wl_delay_ps"], abs=0.01)
    if "wl_delay_row" in case:
        assert figures["wl_delay_row"] == case["wl_delay_row"]


@pytest.mark.parametrize("case", [case for case in CASE_LIST if "wrong" not in case], ids=lambda case: case["name"])
def test_a_run_off_the_schedule_fails(tmp_path, case):
    folder = case_folder(tmp_path, case["name"])
    with pytest.raises(decoder_bench.DecoderError, match=re.escape(case["error"])):
        decoder_post.figures(folder, VDD)


def test_the_high_level_is_taken_of_vdd_wl_and_the_low_level_of_vdd(tmp_path):
    # with VDD_WL at 1.2 V, a word line topping out at 1.07 V is under 90% of VDD_WL
    for top, right in ((1.07, False), (1.09, True)):
        case = {"peak": [[5, top / 1.2]], "stray": [[9, 2, 0.11]]}
        write_table(synthetic(case, vdd_wl=1.2), tmp_path / decoder_bench.TABLE)
        waves = decoder_bench.read(tmp_path)
        accesses = decoder_bench.accesses(waves, VDD, vdd_wl=1.2)
        assert accesses[5].right == right
        assert not accesses[9].right
        assert decoder_bench.faults(accesses[9], VDD, vdd_wl=1.2) == ["WL2 reaches 0.119 V, not below 0.108 V"]


def test_the_delay_is_taken_from_wlen_rising():
    time, wlen, *lines = synthetic({"delay_ps": [[7, 133]]})
    waves = decoder_bench.Waves(time, wlen, tuple(lines[:decoder_bench.BITS]), tuple(lines[decoder_bench.BITS:]))
    access = decoder_bench.accesses(waves, VDD)[7]
    assert access.wlen_rise == pytest.approx(7 * PERIOD + 0.325 * NS, abs=0.01 * PS)
    assert access.delay == pytest.approx(133 * PS, abs=0.01 * PS)


def test_the_worst_of_nothing_fails():
    with pytest.raises(decoder_bench.DecoderError, match="no accesses"):
        decoder_bench.worst_delay([])


# post script on a whole table

def post(folder, vdd="1.08"):
    done = postscript.run(POST, folder, vdd)
    return done, postscript.figures(done.stdout)


@pytest.fixture(scope="module")
def uneven(tmp_path_factory):
    folder = tmp_path_factory.mktemp("uneven")
    write_table(synthetic(BY_NAME["slower_last"]), folder / decoder_bench.TABLE)
    return folder


def test_post_prints_the_figures(uneven):
    done, figures = post(uneven)
    assert done.returncode == 0, done.stderr
    assert figures == {"wrong_rows": 0, "wl_delay_ps": 120, "wl_delay_row": 11}
    assert done.stderr == ""


def test_post_names_the_stray_row(tmp_path):
    done, figures = post(case_folder(tmp_path, "two_rows_high"))
    assert done.returncode == 0, done.stderr
    assert figures["wrong_rows"] == 1
    assert done.stderr.strip() == "decoder: address 6: WL7 reaches 1.080 V, not below 0.108 V"


def test_post_prints_wrong_rows_before_failing_on_a_row_that_never_rises(tmp_path):
    done, figures = post(case_folder(tmp_path, "never_rises"))
    assert done.returncode != 0
    assert figures == {"wrong_rows": 1}
    assert done.stderr.strip().endswith("does not rise through half of VDD_WL after WLEN for address 9")


def test_post_fails_on_a_missing_pulse(tmp_path):
    done, figures = post(case_folder(tmp_path, "missing_pulse"))
    assert done.returncode != 0 and figures == {}
    assert done.stderr.strip() == "decoder: no WLEN pulse for address 4"


def test_post_fails_without_a_table(tmp_path):
    done, figures = post(tmp_path)
    assert done.returncode != 0 and figures == {}
    assert "no such table" in done.stderr


def test_post_fails_on_a_garbled_value(uneven, tmp_path):
    lines = (uneven / decoder_bench.TABLE).read_text().splitlines(keepends=True)
    words = lines[2000].split()
    words[12] = words[12].replace("e", "x", 1)
    lines[2000] = " ".join(words) + "\n"
    (tmp_path / decoder_bench.TABLE).write_text("".join(lines))
    done, figures = post(tmp_path)
    assert done.returncode != 0 and figures == {}
    assert done.stderr.startswith("decoder: ") and "could not convert" in done.stderr


def test_post_fails_on_a_missing_column(uneven, tmp_path):
    rows = [line.split() for line in (uneven / decoder_bench.TABLE).read_text().splitlines()]
    dropped = 1 + decoder_bench.COLUMNS.index("v(wl7)")
    (tmp_path / decoder_bench.TABLE).write_text("".join(
        " ".join(words[:dropped] + words[dropped + 1:]) + "\n" for words in rows))
    done, figures = post(tmp_path)
    assert done.returncode != 0 and figures == {}
    assert "expected a scale and" in done.stderr


@pytest.mark.parametrize("keep", [1, 2000, decoder_bench.POINTS - 1])
def test_post_fails_on_a_truncated_table(uneven, tmp_path, keep):
    lines = (uneven / decoder_bench.TABLE).read_text().splitlines(keepends=True)
    (tmp_path / decoder_bench.TABLE).write_text("".join(lines[:keep + 1]))
    done, figures = post(tmp_path)
    assert done.returncode != 0 and figures == {}
    assert "data lines, expected 4861" in done.stderr


def test_post_fails_on_a_cut_line(uneven, tmp_path):
    lines = (uneven / decoder_bench.TABLE).read_text().splitlines(keepends=True)
    lines[-1] = lines[-1][:len(lines[-1]) // 2] + "\n"
    (tmp_path / decoder_bench.TABLE).write_text("".join(lines))
    done, figures = post(tmp_path)
    assert done.returncode != 0 and figures == {}


def test_post_fails_without_a_supply(uneven):
    done, figures = post(uneven, vdd=None)
    assert done.returncode != 0 and figures == {}


def test_reader_fails_on_a_garbled_table():
    with pytest.raises(wrdata.TableError, match="1.0.2e-03"):
        decoder_bench.read(CASES / "garbled", rows=None)


def test_reader_fails_on_a_missing_table(tmp_path):
    with pytest.raises(wrdata.TableError, match="no such table"):
        decoder_bench.read(tmp_path)


# second measurement
# The bench runs at tt on the schematic netlists, and in the same ngspice session meas takes
# WLEN rising to WL5 rising (address 5 is the sixth WLEN pulse) on the raw transient, before
# linearize. The post script's delay for address 5 must agree within 1 ps. The same meas on the
# falling edges gives about 80 ps more, so a swapped edge fails, as does a factor of 2.

TOLERANCE = 1 * PS
ADDRESS = 5


def bench_run(folder):
    for netlist in NETLISTS:
        if not netlist.is_file():
            pytest.fail(f"no {netlist}; run make cells")
    lines = BENCH.read_text().splitlines()
    (folder / "bench.cir").write_text("\n".join([
        "decoder bench on the schematic", f".lib {simulator.models()} mos_tt", ".temp 27", f".param vdd={VDD}",
        *(f".include {netlist}" for netlist in NETLISTS),
        *(line for line in lines[1:] if line.strip().lower() != ".end"), ".end", ""]))
    half = VDD / 2
    pulse = ADDRESS + 1
    stdout = simulator.run(folder, "bench.cir", [
        "setplot tran1",
        f"meas tran rising trig v(wlen) val={half} rise={pulse} targ v(wl{ADDRESS}) val={half} rise=1",
        f"meas tran falling trig v(wlen) val={half} fall={pulse} targ v(wl{ADDRESS}) val={half} fall=1",
        "print rising falling"])
    return {name: simulator.printed(stdout, name) for name in ("rising", "falling")}


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """The bench run, made inside the first test that asks, so a missing tool fails a test."""
    found = {}

    def get():
        if not found:
            folder = tmp_path_factory.mktemp("bench")
            found.update(bench_run(folder))
            found["accesses"] = decoder_bench.accesses(decoder_bench.read(folder), VDD)
        return found

    return get


def agrees(post_delay, meas_delay):
    return abs(post_delay - meas_delay) <= TOLERANCE


def test_post_delay_matches_ngspice_meas(simulated):
    run = simulated()
    delay = run["accesses"][ADDRESS].delay
    print(f"address {ADDRESS}: post {delay / PS:.2f} ps, meas {run['rising'] / PS:.2f} ps, "
          f"falling edges {run['falling'] / PS:.2f} ps")
    assert decoder_bench.wrong_rows(run["accesses"]) == []
    assert agrees(delay, run["rising"])


def test_tolerance_catches_a_swapped_edge_and_a_factor_of_two(simulated):
    run = simulated()
    delay = run["accesses"][ADDRESS].delay
    assert not agrees(delay, run["falling"])
    for factor in (2.0, 0.5):
        assert not agrees(delay * factor, run["rising"])
