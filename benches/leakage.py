"""Post script of the leakage bench: hold leakage of each stored state and of the cell."""

import sys

from heavel import leakage, post


def figures(folder, vdd):
    cell = leakage.read(folder)
    return {"cell_q0_pa": cell.q0_pa, "cell_q1_pa": cell.q1_pa, "cell_pa": cell.cell_pa}


if __name__ == "__main__":
    sys.exit(post.main("leakage", figures))
