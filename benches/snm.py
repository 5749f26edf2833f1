"""Post script of the hold and read benches: both lobes and the SNM from the two sweeps."""

import sys

from heavel import butterfly, post, wrdata

POINTS = 401  # dc vsweep 0 1 0.0025


def figures(folder, vdd):
    q_swept = wrdata.read(folder / "vtc_q.txt", ["v(xcell.q)", "v(xcell.qb)"], POINTS)
    qb_swept = wrdata.read(folder / "vtc_qb.txt", ["v(xcell.qb)", "v(xcell.q)"], POINTS)
    margin = butterfly.margins(q_swept["v(xcell.q)"], q_swept["v(xcell.qb)"],
                               qb_swept["v(xcell.qb)"], qb_swept["v(xcell.q)"], vdd)
    return {"lobe_q0_mv": margin.q_low * 1000, "lobe_q1_mv": margin.q_high * 1000, "snm_mv": margin.snm * 1000}


if __name__ == "__main__":
    sys.exit(post.main("snm", figures))
