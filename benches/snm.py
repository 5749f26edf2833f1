"""Post script of the hold and read benches: both lobes and the SNM from the two sweeps."""

import os
import sys
from pathlib import Path

from heavel import butterfly, wrdata

POINTS = 401  # dc vsweep 0 1 0.0025


def main():
    folder, vdd = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        print("snm: SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 1
    folder = Path(folder)
    try:
        q_swept = wrdata.read(folder / "vtc_q.txt", ["v(xcell.q)", "v(xcell.qb)"], POINTS)
        qb_swept = wrdata.read(folder / "vtc_qb.txt", ["v(xcell.qb)", "v(xcell.q)"], POINTS)
        margin = butterfly.margins(q_swept["v(xcell.q)"], q_swept["v(xcell.qb)"],
                                   qb_swept["v(xcell.qb)"], qb_swept["v(xcell.q)"], float(vdd))
    except (wrdata.TableError, butterfly.ButterflyError, ValueError) as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    print(f"lobe_q0_mv = {margin.q_low * 1000:.2f}")
    print(f"lobe_q1_mv = {margin.q_high * 1000:.2f}")
    print(f"snm_mv = {margin.snm * 1000:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
