"""Post script of the decoder bench: wrong rows over the 16 addresses and the worst WLEN-to-WL delay."""

import sys

from heavel import decoder_bench, post


def figures(folder, vdd):
    waves = decoder_bench.read(folder)
    accesses = decoder_bench.accesses(waves, vdd)
    wrong = decoder_bench.wrong_rows(accesses)
    for access in accesses:
        for fault in decoder_bench.faults(access, vdd):
            print(f"decoder: address {access.address}: {fault}", file=sys.stderr)

    # An address whose word line never rises through half of VDD_WL has no delay, but the
    # wrong-row count is still worth reporting, so we print it before the error ends the run.
    try:
        address, delay = decoder_bench.worst_delay(accesses)
    except decoder_bench.DecoderError:
        print(f"wrong_rows = {len(wrong):.2f}", flush=True)
        raise
    return {"wrong_rows": len(wrong), "wl_delay_ps": delay * 1e12, "wl_delay_row": address}


if __name__ == "__main__":
    sys.exit(post.main("decoder", figures))
