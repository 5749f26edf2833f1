"""Post script of the leakage bench: hold leakage of each stored state and of the cell."""

import os
import sys

from heavel import leakage, wrdata


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("leakage: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        cell = leakage.read(folder)
    except (wrdata.TableError, leakage.LeakageError) as error:
        print(f"leakage: {error}", file=sys.stderr)
        return 1
    print(f"cell_q0_pa = {cell.q0_pa:.2f}")
    print(f"cell_q1_pa = {cell.q1_pa:.2f}")
    print(f"cell_pa = {cell.cell_pa:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
