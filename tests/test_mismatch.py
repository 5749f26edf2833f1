import statistics
from pathlib import Path

import pytest

from heavel import mismatch
from heavel.mismatch import SpreadError

CASES = Path(__file__).parent / "cases" / "mismatch"
HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(f"{line}\n" for line in lines))
    return path


def test_spread_per_corner_against_the_statistics_module():
    tt, fs = mismatch.summary(CASES / "values.csv", "read_snm_mismatch", count=3)
    assert (tt.corner, fs.corner) == ("tt", "fs")
    assert tt.mean == pytest.approx(200.0)
    assert tt.sigma == pytest.approx(statistics.stdev([210.0, 190.0, 200.0]))
    assert tt.sigma == pytest.approx(10.0)
    assert (tt.worst, tt.worst_sample) == (190.0, 2)
    assert (fs.worst, fs.worst_sample) == (170.0, 1)
    assert tt.tail == pytest.approx(140.0)


def test_worst_is_the_least_in_both_orders(tmp_path):
    for values in ((150.0, 160.0), (160.0, 150.0)):
        path = write(tmp_path, [f"r,tt sample {number},{value},mV,layout" for number, value in enumerate(values, 1)])
        (spread,) = mismatch.summary(path, "r")
        assert spread.worst == 150.0
        assert spread.worst_sample == values.index(150.0) + 1


def test_worst_is_the_greatest_where_higher_is_worse(tmp_path):
    for values in ((30.0, 80.0), (80.0, 30.0)):
        path = write(tmp_path, [f"r,tt sample {number},{value},pA,layout" for number, value in enumerate(values, 1)])
        (spread,) = mismatch.summary(path, "r", lower_is_worse=False)
        assert spread.worst == 80.0
        assert spread.tail == pytest.approx(55.0 + 6 * statistics.stdev(values))


def test_a_corner_short_of_samples_fails():
    with pytest.raises(SpreadError, match="3 samples, expected 40"):
        mismatch.summary(CASES / "values.csv", "read_snm_mismatch", count=40)


@pytest.mark.parametrize("lines, message", [
    ([], "no samples"),
    (["r,tt sample 1,200,mV,layout"], "at least 2"),
    (["r,tt sample 1,200,mV,layout", "r,tt sample 2,abc,mV,layout"], "value"),
    (["r,tt sample 1,200,mV,layout", "r,tt sample 2,nan,mV,layout"], "value"),
    (["r,tt sample 1,200,mV,layout", "r,tt,200,mV,layout"], "no mismatch sample"),
    (["r,tt sample 1,200,mV,layout", "r,tt sample 1,201,mV,layout"], "twice"),
])
def test_garbled_tables_fail(tmp_path, lines, message):
    with pytest.raises(SpreadError, match=message):
        mismatch.summary(write(tmp_path, lines), "r")


def test_a_missing_table_or_header_fails(tmp_path):
    with pytest.raises(SpreadError, match="no such table"):
        mismatch.summary(tmp_path / "none.csv", "r")
    path = tmp_path / "bare.csv"
    path.write_text("r;tt sample 1;200\n")
    with pytest.raises(SpreadError, match="columns"):
        mismatch.summary(path, "r")


def test_command_line_fails_on_a_bad_table(tmp_path, capsys):
    assert mismatch.main([str(tmp_path / "none.csv"), "r"]) == 1
    assert mismatch.main([str(CASES / "values.csv"), "read_snm_mismatch", "--count", "3"]) == 0
    assert "| fs | 3 | 180.0 | 10.0 | 170.0 | 1 | 120.0 |" in capsys.readouterr().out
