"""Device sizes of every cell, in um: the one source for layouts and netlists."""

LENGTH = 0.13

# chosen by run 2026-12-23-size-choice
BITCELL = {
    "pd": 0.30,
    "pg": 0.25,
    "pu": 0.15,
}

# column slice, width of one finger; the multi-finger devices are listed in heavel/cells/column.py
COLUMN = {
    "precharge": 0.60,
    "write": 0.80,
    "data_n": 0.30,
    "data_p": 0.45,
    "read_n": 0.30,
    "read_p": 0.98,
    "enable_p": 0.45,
    "pass_n": 0.60,
    "pass_p": 0.60,
    "latch_n": 0.50,
    "latch_p": 0.80,
    "hold_n": 0.30,
    "hold_p": 0.30,
    "out_n": 0.50,
    "out_p": 0.80,
}

# row driver, width of one finger; fingers per device are listed in heavel/cells/wldriver.py
# The final inverter drives a full row (16 bitcells, two dummy columns and the straps' word
# line, about 35 fF from the extracted cells) and the NAND3 drives the final inverter's gates.
WLDRIVER = {
    "nand_n": 0.90,
    "nand_p": 0.45,
    "final_n": 0.60,
    "final_p": 0.90,
}

# predecoders, width of one finger; each output is a NAND2 and an inverter, and the inverter
# drives the gates of four NAND3s of the row driver and a Metal3 line down the driver stack
DECODER = {
    "nand_n": 0.60,
    "nand_p": 0.45,
    "inverter_n": 0.50,
    "inverter_p": 0.80,
}
