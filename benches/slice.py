"""Post script of the slice bench: wrong bits, and the worst read, write and bit-line times with their rows."""

import sys

from heavel import post, slice


def figures(folder, vdd):
    waves = slice.read(folder)
    cycles = slice.cycles(waves, vdd)
    writes = slice.write_times(waves, cycles)
    reads = slice.reads(waves, cycles, vdd)
    wrong = slice.wrong_rows(writes, reads)

    # A failed write or a missing time still leaves the wrong-bit count to report, so we
    # print it before the error ends the run.
    try:
        read_row, read_time = slice.worst_read(reads)
        write_row, write_time = slice.worst_write(writes)
        fall_row, fall_time = slice.worst(slice.bitline_falls(waves, cycles, vdd))
    except slice.SliceError:
        print(f"wrong_bits = {len(wrong):.2f}", flush=True)
        raise
    return {
        "wrong_bits": len(wrong),
        "read_ps": read_time * 1e12,
        "read_row": read_row,
        "write_ps": write_time * 1e12,
        "write_row": write_row,
        "bl_fall_ps": fall_time * 1e12,
        "bl_fall_row": fall_row,
    }


if __name__ == "__main__":
    sys.exit(post.main("slice", figures))
