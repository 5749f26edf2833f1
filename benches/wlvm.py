"""Post script of the wlvm bench: the four WLVM figures of the cell under test from the deck's step table."""

import sys

from heavel import post, wlvm

TABLE = "wlvm_steps.txt"
FIGURES = ("wlvm_0to1_mv", "wlvm_1to0_mv", "wlvm_mv", "wlvm_doc_mv")


def figures(folder, vdd):
    table = folder / TABLE
    if not table.is_file():
        raise ValueError(f"no {table}")
    try:
        found = wlvm.bench_figures(table, vdd)
    except wlvm.SearchError as error:
        raise ValueError(str(error)) from error
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError("the search gave no " + ", ".join(missing))
    return {name: found[name] for name in FIGURES}


if __name__ == "__main__":
    sys.exit(post.main("wlvm", figures))
