import re
import string
from pathlib import Path

import numpy as np
import postscript
import pytest
import simulator

from heavel import slice, wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "slice"
POST = ROOT / "benches" / "slice.py"
BENCH = ROOT / "benches" / "slice.sp"
VDD = 1.08
STEP = 5e-12
CYCLE = 2.5e-9
PS = 1e-12


# synthetic waveforms
# Every edge follows the bench's cycle: WLEN from 0.7 to 1.7 ns, the word line 100 ps
# later, 50 ps edges. Times given in ps are from the word line's half-way point (writes,
# bit-line falls) or from WLEN's (reads), so they come back exactly as figures.

class Trace:
    def __init__(self, level=0.0):
        self.points = [(0.0, level)]

    @property
    def level(self):
        return self.points[-1][1]

    def move(self, start, stop, level):
        self.points += [(start, self.level), (stop, level)]

    def sample(self, time):
        times, levels = zip(*self.points)
        return np.interp(time, times, levels)


def synthetic(plan=slice.PLAN, pattern=slice.PATTERN, write_ps=None, read_ps=None, fall_ps=None,
              stuck=(), floor=None, out_high=None, wordline_high=None, cycles=None):
    """Waves of the bench's plan; each keyword maps a row to its own figure or level."""
    write_ps, read_ps, fall_ps = write_ps or {}, read_ps or {}, fall_ps or {}
    floor, out_high, wordline_high = floor or {}, out_high or {}, wordline_high or {}
    rows = len(pattern)
    wlen, out, bl, blb = Trace(), Trace(), Trace(VDD), Trace(VDD)
    wordlines = [Trace() for _ in range(rows)]
    stored = [1 - bit for bit in pattern]
    q = [Trace(VDD * value) for value in stored]
    qb = [Trace(VDD * (1 - value)) for value in stored]

    for index, (operation, row) in enumerate(plan):
        start = index * CYCLE
        enable = start + 0.725e-9
        wordline = start + 0.825e-9
        for line in (bl, blb):
            if line.level < VDD:
                line.move(start, start + 0.1e-9, VDD)
        wlen.move(start + 0.7e-9, start + 0.75e-9, VDD)
        wlen.move(start + 1.7e-9, start + 1.75e-9, 0.0)
        high = wordline_high.get(row, 1.0) * VDD
        wordlines[row].move(start + 0.8e-9, start + 0.85e-9, high)
        wordlines[row].move(start + 1.8e-9, start + 1.85e-9, 0.0)

        if operation == "write":
            bit = pattern[row]
            if row not in stuck:
                flip = wordline + write_ps.get(row, 80) * PS
                q[row].move(flip - 20 * PS, flip + 20 * PS, VDD * bit)
                qb[row].move(flip - 20 * PS, flip + 20 * PS, VDD * (1 - bit))
                stored[row] = bit
            # the pulled side passes 10% of VDD at the given time and stops at its floor
            low = wordline + fall_ps.get(row, 50) * PS
            line = blb if bit else bl
            bottom = floor.get(row, 0.0) * VDD
            line.move(low - 45 * PS, low - 45 * PS + 50 * PS * (1 - bottom / VDD), bottom)
            out.move(enable + 300 * PS, enable + 320 * PS, VDD * bit)
        else:
            # the latch opens on a precharged BLB, so Q first falls, then rises for a 1
            if out.level > VDD / 2:
                out.move(enable + 200 * PS, enable + 220 * PS, 0.0)
            if stored[row]:
                rise = enable + read_ps.get(row, 400) * PS
                out.move(rise - 10 * PS, rise + 10 * PS, out_high.get(row, 1.0) * VDD)

    count = cycles if cycles is not None else len(plan)
    time = np.arange(round(count * CYCLE / STEP) + 1) * STEP
    return slice.Waves(time, wlen.sample(time), out.sample(time), bl.sample(time), blb.sample(time),
                       tuple(line.sample(time) for line in wordlines),
                       tuple((high.sample(time), low.sample(time)) for high, low in zip(q, qb)))


def measure(waves, plan=slice.PLAN, pattern=slice.PATTERN):
    cycles = slice.cycles(waves, VDD, plan, pattern)
    writes = slice.write_times(waves, cycles)
    reads = slice.reads(waves, cycles, VDD)
    return cycles, writes, reads


# two rows, each written and read: enough for a worst taken in both orders
PAIR = (("write", 0), ("write", 1), ("read", 0), ("read", 1))
ONES = (1, 1)


# crossings

def test_crossings_interpolate_both_ways():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 1.0, 1.0, 0.0])
    assert slice.crossings(time, wave, 0.25, rising=True) == pytest.approx([0.25])
    assert slice.crossings(time, wave, 0.25, rising=False) == pytest.approx([2.75])


@pytest.mark.parametrize("peak, count", [(0.49, 0), (0.51, 1)])
def test_a_wave_crosses_half_the_supply_only_past_it(peak, count):
    time = np.linspace(0.0, 1.0, 201)
    wave = peak * VDD * np.sin(np.pi * time)
    assert len(slice.crossings(time, wave, VDD / 2, rising=True)) == count
    assert len(slice.crossings(time, wave, VDD / 2, rising=False)) == count


def test_a_wave_that_touches_the_level_does_not_cross():
    time = np.arange(5.0)
    wave = np.array([0.0, 0.5, 0.5, 0.5, 0.0])
    assert len(slice.crossings(time, wave, 0.5, rising=True)) == 0


def test_mismatched_time_fails():
    with pytest.raises(slice.SliceError):
        slice.crossings(np.arange(4.0), np.arange(5.0), 0.5, rising=True)


# the plan

def test_the_bench_plan():
    assert len(slice.PLAN) == 33
    assert slice.PATTERN[15] == 1 - slice.PATTERN[0]
    assert slice.PLAN[16] == ("read", 0) and slice.PLAN[15] == ("write", 15)
    assert slice.POINTS == round(len(slice.PLAN) * CYCLE / STEP) + 1


def test_the_nominal_waves_measure_as_built():
    waves = synthetic()
    cycles, writes, reads = measure(waves)
    assert [cycle.wordline_rise - cycle.wlen_rise for cycle in cycles] == pytest.approx([100 * PS] * 33)
    assert all(time == pytest.approx(80 * PS, abs=0.01 * PS) for time in writes.values())
    assert slice.wrong_rows(writes, reads) == []
    timed = {read.cycle: read.time for read in reads if read.time is not None}
    # reads of a 1 rise at 400 ps; a 0 after a 1 falls at 210 ps; a 0 after a 0 has no time
    assert timed[18] == pytest.approx(400 * PS, abs=0.01 * PS)
    assert timed[20] == pytest.approx(210 * PS, abs=0.01 * PS)
    assert 21 not in timed
    falls = slice.bitline_falls(waves, cycles, VDD)
    assert all(time == pytest.approx(50 * PS, abs=0.01 * PS) for time in falls.values())


@pytest.mark.parametrize("peak, fails", [(0.49, True), (0.51, False)])
def test_a_word_line_below_half_the_supply_breaks_the_plan(peak, fails):
    waves = synthetic(PAIR, ONES, wordline_high={1: peak})
    if fails:
        with pytest.raises(slice.ScheduleError, match="WL1"):
            measure(waves, PAIR, ONES)
    else:
        measure(waves, PAIR, ONES)


def test_a_word_line_in_the_wrong_cycle_fails():
    waves = synthetic(PAIR, ONES)
    swapped = slice.Waves(waves.time, waves.wlen, waves.out, waves.bl, waves.blb,
                          waves.wordlines[::-1], waves.nodes)
    with pytest.raises(slice.ScheduleError, match="the plan has"):
        measure(swapped, PAIR, ONES)


def test_a_missing_wlen_pulse_fails():
    waves = synthetic(PAIR, ONES)
    with pytest.raises(slice.ScheduleError, match="WLEN has 4 pulses, the plan 5"):
        measure(waves, PAIR + (("read", 0),), ONES)


def test_a_run_cut_inside_a_pulse_fails():
    # the table ends at 3.5 ns, inside the second cycle's WLEN pulse
    waves = synthetic(PAIR, ONES, cycles=1.4)
    with pytest.raises(slice.CrossingError, match="WLEN rises 2 times and falls 1 times"):
        measure(waves, PAIR, ONES)


# writes

@pytest.mark.parametrize("slow", [0, 1])
def test_the_slowest_write_is_taken_in_both_orders(slow):
    waves = synthetic(PAIR, ONES, write_ps={slow: 140, 1 - slow: 90})
    _, writes, _ = measure(waves, PAIR, ONES)
    row, time = slice.worst_write(writes)
    assert row == slow
    assert time == pytest.approx(140 * PS, abs=0.01 * PS)
    assert writes[1 - slow] == pytest.approx(90 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("level, flips", [(0.49, False), (0.51, True)])
def test_a_cell_flips_only_once_q_passes_qb(level, flips):
    # the written cell ends with q at this fraction of VDD and qb at the rest
    waves = synthetic(PAIR, ONES)
    q, qb = waves.nodes[1]
    written = waves.time > 3.325e-9 + 60 * PS
    q = np.where(written, np.minimum(q, level * VDD), q)
    qb = np.where(written, np.maximum(qb, (1 - level) * VDD), qb)
    waves = slice.Waves(waves.time, waves.wlen, waves.out, waves.bl, waves.blb, waves.wordlines,
                        (waves.nodes[0], (q, qb)))
    _, writes, _ = measure(waves, PAIR, ONES)
    assert (writes[1] is not None) == flips


def test_a_write_that_never_flips_names_its_row_and_is_a_wrong_bit():
    _, writes, reads = measure(synthetic(PAIR, ONES, stuck={1}), PAIR, ONES)
    assert writes[1] is None
    assert slice.wrong_rows(writes, reads) == [1]
    with pytest.raises(slice.WriteError, match="row 1$"):
        slice.worst_write(writes)


def test_a_cell_already_holding_its_bit_fails():
    waves = synthetic(PAIR, ONES)
    flipped = tuple((qb, q) for q, qb in waves.nodes)
    waves = slice.Waves(waves.time, waves.wlen, waves.out, waves.bl, waves.blb, waves.wordlines, flipped)
    with pytest.raises(slice.SliceError, match="already holds"):
        measure(waves, PAIR, ONES)


# reads

@pytest.mark.parametrize("slow", [0, 1])
def test_the_slowest_read_is_taken_in_both_orders(slow):
    waves = synthetic(PAIR, ONES, read_ps={slow: 520, 1 - slow: 380})
    _, _, reads = measure(waves, PAIR, ONES)
    assert slice.worst_read(reads) == (slow, pytest.approx(520 * PS, abs=0.01 * PS))
    assert [read.row for read in reads if read.time == pytest.approx(380 * PS, abs=0.01 * PS)] == [1 - slow]


@pytest.mark.parametrize("level, right", [(0.49, False), (0.51, True)])
def test_q_is_sampled_against_half_the_supply(level, right):
    waves = synthetic(PAIR, ONES, out_high={1: level})
    _, writes, reads = measure(waves, PAIR, ONES)
    last = reads[-1]
    assert last.right == right
    assert (last.time is not None) == right
    assert slice.wrong_rows(writes, reads) == ([] if right else [1])


def test_q_that_drops_while_latched_is_a_wrong_bit():
    # row 0 is latched from 6.725 ns until the next WLEN rises at 8.225 ns
    waves = synthetic(PAIR, ONES)
    glitch = (waves.time > 7.0e-9) & (waves.time < 7.1e-9)
    out = np.where(glitch, 0.3 * VDD, waves.out)
    waves = slice.Waves(waves.time, waves.wlen, out, waves.bl, waves.blb, waves.wordlines, waves.nodes)
    _, writes, reads = measure(waves, PAIR, ONES)
    assert [read.right for read in reads] == [False, True]
    assert slice.wrong_rows(writes, reads) == [0]


def test_a_read_of_a_wrong_bit_has_no_time():
    # row 1 stuck at 0 and read after row 0's 1: Q falls, so it crosses, but ends wrong
    _, _, reads = measure(synthetic(PAIR, ONES, stuck={1}), PAIR, ONES)
    assert reads[1].right is False and reads[1].time is None


def test_no_read_with_a_time_fails():
    # both rows hold 0 and Q was already low, so no read crosses
    plan = (("write", 0), ("read", 0))
    _, _, reads = measure(synthetic(plan, (0,)), plan, (0,))
    assert reads[0].right and reads[0].time is None
    with pytest.raises(slice.ReadError):
        slice.worst_read(reads)


# bit lines

@pytest.mark.parametrize("bottom, ends_low", [(0.09, True), (0.11, False)])
def test_the_bit_line_must_end_below_a_tenth_of_the_supply(bottom, ends_low):
    waves = synthetic(PAIR, ONES, floor={1: bottom})
    cycles, _, _ = measure(waves, PAIR, ONES)
    if ends_low:
        assert slice.bitline_falls(waves, cycles, VDD)[1] == pytest.approx(50 * PS, abs=0.5 * PS)
    else:
        with pytest.raises(slice.BitlineError, match="BLB is not below 108 mV .* row 1"):
            slice.bitline_falls(waves, cycles, VDD)


@pytest.mark.parametrize("slow", [0, 1])
def test_the_slowest_bit_line_is_taken_in_both_orders(slow):
    waves = synthetic(PAIR, ONES, fall_ps={slow: 75, 1 - slow: 40})
    cycles, _, _ = measure(waves, PAIR, ONES)
    row, time = slice.worst(slice.bitline_falls(waves, cycles, VDD))
    assert row == slow and time == pytest.approx(75 * PS, abs=0.01 * PS)


def test_the_bit_line_of_the_written_side_is_timed():
    # a 0 is written by BL, so a BLB that stays high does not matter
    plan = (("write", 0), ("read", 0))
    waves = synthetic(plan, (0,), fall_ps={0: 60})
    cycles, _, _ = measure(waves, plan, (0,))
    assert slice.bitline_falls(waves, cycles, VDD)[0] == pytest.approx(60 * PS, abs=0.01 * PS)


# post script on a whole table

def write_table(waves, path):
    columns = [waves.time, waves.wlen, waves.out, waves.bl, waves.blb, *waves.wordlines,
               *(node for pair in waves.nodes for node in pair)]
    header = " " + " ".join(f"{name:<16}" for name in ["time"] + slice.COLUMNS)
    np.savetxt(path, np.column_stack(columns), fmt="% .9e", header=header, comments="")


def post(folder, vdd="1.08"):
    done = postscript.run(POST, folder, vdd)
    return done, postscript.figures(done.stdout)


@pytest.fixture(scope="module")
def uneven(tmp_path_factory):
    folder = tmp_path_factory.mktemp("uneven")
    write_table(synthetic(write_ps={2: 120}, read_ps={9: 450}, fall_ps={12: 70}), folder / slice.TABLE)
    return folder


def test_post_prints_every_worst_with_its_row(uneven):
    done, figures = post(uneven)
    assert done.returncode == 0, done.stderr
    assert figures == {"wrong_bits": 0, "read_ps": 450, "read_row": 9, "write_ps": 120, "write_row": 2,
                       "bl_fall_ps": 70, "bl_fall_row": 12}


def test_post_reads_its_own_table(uneven):
    waves = slice.read(uneven)
    assert waves.time[-1] == pytest.approx(82.5e-9)
    assert len(waves.wordlines) == len(waves.nodes) == 16


def test_post_prints_wrong_bits_before_failing_on_a_write(tmp_path):
    write_table(synthetic(stuck={5}), tmp_path / slice.TABLE)
    done, figures = post(tmp_path)
    assert done.returncode != 0
    assert figures == {"wrong_bits": 1}
    assert done.stderr.strip() == "slice: write did not flip the cell of row 5"


def test_post_fails_without_a_table(tmp_path):
    done, figures = post(tmp_path)
    assert done.returncode != 0 and figures == {}
    assert "no such table" in done.stderr


@pytest.mark.parametrize("keep", [1, 8000, slice.POINTS - 1])
def test_post_fails_on_a_truncated_table(uneven, tmp_path, keep):
    lines = (uneven / slice.TABLE).read_text().splitlines(keepends=True)
    (tmp_path / slice.TABLE).write_text("".join(lines[:keep + 1]))
    done, figures = post(tmp_path)
    assert done.returncode != 0 and figures == {}
    assert done.stderr.startswith("slice: ")


def test_post_fails_on_a_cut_line(uneven, tmp_path):
    lines = (uneven / slice.TABLE).read_text().splitlines(keepends=True)
    lines[-1] = lines[-1][:len(lines[-1]) // 2] + "\n"
    (tmp_path / slice.TABLE).write_text("".join(lines))
    done, figures = post(tmp_path)
    assert done.returncode != 0 and figures == {}


def test_post_fails_without_a_supply(uneven):
    done, figures = post(uneven, vdd=None)
    assert done.returncode != 0 and figures == {}


def test_reader_fails_on_a_missing_table(tmp_path):
    with pytest.raises(wrdata.TableError, match="no such table"):
        slice.read(tmp_path)


# hand estimate of one read
# The bit line is discharged by the cell's read current from VDD to the read buffer's trip
# point, t = C_BLB (VDD - V_trip) / I_cell, and then the buffer and latch take their own
# delay. That delay is simulated on the column alone, with BLB ramped at the slope I_cell /
# C_BLB that the estimate gives, since the buffer is much slower on a slow input than on a step.

CORNER = "ss"
BITCELL = ROOT / "build" / "extracted" / "sram_bitcell.spice"
COLUMN = ROOT / "build" / "extracted" / "sram_column.spice"
WORDLINE_DELAY = 100e-12  # WLEN to WL in the deck, between half-way points


def estimate_run(folder, fall):
    for netlist in (BITCELL, COLUMN):
        if not netlist.is_file():
            pytest.fail(f"no {netlist}; run make extracted")
    template = string.Template((CASES / "estimate.cir").read_text())
    (folder / "estimate.cir").write_text(template.substitute(
        models=simulator.models(), corner=CORNER, vdd=VDD, bitcell=BITCELL, column=COLUMN,
        fall=f"{1e-9 + fall:.4g}"))
    half = VDD / 2
    stdout = simulator.run(folder, "estimate.cir", [
        "op", "let icell = -i(vcell)", "print icell",
        f"dc vstep 0 {VDD} 1m", f"meas dc vtrip when v(xbuffer.r)={half}",
        f"let tend = 1n + ({VDD} - vtrip) / {VDD} * 1n",
        "set trip = $&vtrip", "set tend = $&tend", "print vtrip",
        "tran 1p 4n",
        "meas tran charge integ i(vramp) from=1n to=$tend",
        "meas tran tcross when v(stepblb)=$trip fall=1",
        f"meas tran tq when v(stepq)={half} rise=1",
        "let latch = tq - tcross", "print charge latch"])
    return {name: simulator.printed(stdout, name) for name in ("icell", "vtrip", "charge", "latch")}


def wiring_on_blb(netlist):
    """Sum of the extracted wiring capacitors on BLB in one cell, in F."""
    total = 0.0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) == 4 and re.fullmatch(r"C\w+", words[0]) and "BLB" in words[1:3]:
            total += float(words[3])
    return total


def bench_run(folder):
    lines = BENCH.read_text().splitlines()
    (folder / "bench.cir").write_text("\n".join([
        "slice bench on the extracted bitcell",
        f".lib {simulator.models()} mos_{CORNER}", ".temp 27", f".param vdd={VDD}",
        f".include {BITCELL}", f".include {COLUMN}",
        *(line for line in lines[1:] if line.strip().lower() != ".end"), ".end", ""]))
    simulator.run(folder, "bench.cir")
    waves = slice.read(folder)
    cycles = slice.cycles(waves, VDD)
    return slice.worst_read(slice.reads(waves, cycles, VDD))


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """The three ngspice runs, made inside the first test that asks, so a missing tool fails a test."""
    figures = {}

    def get():
        if not figures:
            step = estimate_run(tmp_path_factory.mktemp("step"), 50e-12)
            capacitance = step["charge"] / (VDD - step["vtrip"])
            slope = estimate_run(tmp_path_factory.mktemp("slope"), VDD * capacitance / step["icell"])
            figures.update(current=step["icell"], trip=step["vtrip"], capacitance=capacitance,
                           bitline=capacitance * (VDD - step["vtrip"]) / step["icell"],
                           latch=slope["latch"], read=bench_run(tmp_path_factory.mktemp("bench"))[1])
        return figures

    return get


# At ss the bench reads 1.19 times slower than the estimate. BLB sits about 55 mV above VDD
# when the word line rises, pushed up by the PRE_B and WL edges, and the cell current falls
# by 9% on the way to the trip point. We accept 0.95 to 1.40, so that a factor of 2 in the
# read time, in the bit-line term or in the latch delay fails.
RATIO = (0.95, 1.40)


def agrees(read, bitline, latch):
    return RATIO[0] <= read / (WORDLINE_DELAY + bitline + latch) <= RATIO[1]


def test_read_time_matches_the_hand_estimate(simulated):
    figures = simulated()
    wiring = 18 * wiring_on_blb(BITCELL)
    print(f"I_cell {figures['current'] * 1e6:.2f} uA, V_trip {figures['trip']:.3f} V, "
          f"C_BLB {figures['capacitance'] * 1e15:.2f} fF (cell wiring {wiring * 1e15:.2f} fF), "
          f"bit line {figures['bitline'] / PS:.0f} ps, latch {figures['latch'] / PS:.0f} ps, "
          f"bench {figures['read'] / PS:.0f} ps")
    assert 0 < wiring < figures["capacitance"]
    assert 0.2 * VDD < figures["trip"] < 0.8 * VDD
    assert agrees(figures["read"], figures["bitline"], figures["latch"])


def test_tolerance_catches_a_factor_of_two(simulated):
    read, bitline, latch = (simulated()[name] for name in ("read", "bitline", "latch"))
    for factor in (2.0, 0.5):
        assert not agrees(read * factor, bitline, latch)
        assert not agrees(read, bitline * factor, latch)
        assert not agrees(read, bitline, latch * factor)
