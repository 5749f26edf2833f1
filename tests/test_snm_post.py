import shutil
from pathlib import Path

import postscript
import pytest

from heavel import wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "snm"
NAMES = {"vtc_q.txt": ["v(xcell.q)", "v(xcell.qb)"], "vtc_qb.txt": ["v(xcell.qb)", "v(xcell.q)"]}


def post(folder, vdd="1.2"):
    done = postscript.run(ROOT / "benches" / "snm.py", folder, vdd, timeout=60)
    return done, postscript.figures(done.stdout)


@pytest.fixture
def folder(tmp_path):
    for name in NAMES:
        shutil.copyfile(CASES / name, tmp_path / name)
    return tmp_path


# the case is the read bench at fs, mismatch sample 14, on the extracted cell

def test_post_prints_both_lobes_and_the_lesser(folder):
    done, figures = post(folder)
    assert done.returncode == 0, done.stderr
    assert figures == {"lobe_q0_mv": 165.41, "lobe_q1_mv": 219.41, "snm_mv": 165.41}


def test_swapped_sweeps_swap_the_lobes(folder):
    # each table given as the other is the same cell mirrored, so the lobes trade places
    swap = {"v(xcell.q)": "v(xcell.qb)", "v(xcell.qb)": "v(xcell.q)"}
    texts = {name: (folder / name).read_text().split("\n", 1) for name in NAMES}
    for name, other in (("vtc_q.txt", "vtc_qb.txt"), ("vtc_qb.txt", "vtc_q.txt")):
        header, body = texts[other]
        header = " ".join(swap.get(word, word) for word in header.split())
        (folder / name).write_text(header + "\n" + body)
    done, figures = post(folder)
    assert done.returncode == 0, done.stderr
    assert figures == {"lobe_q0_mv": 219.41, "lobe_q1_mv": 165.41, "snm_mv": 165.41}


# damaged data

def cut(folder, name, lines):
    text = (folder / name).read_text().splitlines(keepends=True)
    (folder / name).write_text("".join(text[:lines]))


@pytest.mark.parametrize("damage", ["empty", "header only", "truncated", "cut line", "missing", "garbled", "nan", "wrong column"])
@pytest.mark.parametrize("name", list(NAMES))
def test_damaged_tables_fail(folder, name, damage):
    path = folder / name
    text = path.read_text()
    if damage == "empty":
        path.write_text("")
    elif damage == "header only":
        cut(folder, name, 1)
    elif damage == "truncated":
        cut(folder, name, 200)
    elif damage == "cut line":
        path.write_text(text[:len(text) // 2].rstrip("\n").rsplit(" ", 1)[0] + "\n")
    elif damage == "missing":
        path.unlink()
    elif damage == "garbled":
        lines = text.splitlines(keepends=True)
        lines[100] = "Warning: timestep too small\n"
        path.write_text("".join(lines))
    elif damage == "nan":
        lines = text.splitlines(keepends=True)
        words = lines[100].split()
        lines[100] = f" {words[0]}  nan  {words[2]}\n"
        path.write_text("".join(lines))
    elif damage == "wrong column":
        path.write_text(text.replace("v(xcell.qb)", "v(xcell.bl)", 1))
    done, figures = post(folder)
    assert done.returncode != 0
    assert figures == {}
    assert done.stderr.startswith("snm:")


def test_no_supply_fails(folder):
    done, figures = post(folder, vdd=None)
    assert done.returncode != 0 and figures == {}


def test_read_returns_columns_by_name(folder):
    table = wrdata.read(folder / "vtc_q.txt", NAMES["vtc_q.txt"], 401)
    assert table["scale"][0] == 0.0 and table["scale"][-1] == 1.0
    assert table["v(xcell.q)"][-1] == pytest.approx(1.2, abs=1e-6)


def test_read_wants_the_exact_row_count(folder):
    with pytest.raises(wrdata.TableError, match="expected 400"):
        wrdata.read(folder / "vtc_q.txt", NAMES["vtc_q.txt"], 400)
