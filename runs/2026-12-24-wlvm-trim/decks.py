"""Writes the decks of the trim study from benches/wlvm.sp: python decks.py FOLDER"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "wlvm.sp"
LOADS = ("bl_load_cell", "wl_load_cell")

# One step per transition and drop, with the times taken between 50% points. The write's
# bit line is the one D pulls low (BLB for a written 1), and the read's bit line is the one
# the cell pulls low (BLB while it holds 1).
TIMING = """
vreadrise readrise 0 {{read_rise}}
.save v(wlen) v(wl0) v(bl) v(blb) v(q) v(xcut.q) v(readrise)
.control
let supply = @vdd[dc]
foreach transition 0 1
  alterparam start = $transition
  reset
  foreach drop {drops}
    alter vdrop dc = $drop
    tran 5p 3.5n 0 50p
    let level = (supply - $drop) / 2
    let read_rise = v(readrise)[0]
    if $transition eq 0
      let written = v(blb)
      let read = v(blb)
    else
      let written = v(bl)
      let read = v(bl)
    end
    meas tran wl_delay trig v(wlen) val=0.6 rise=1 targ v(wl0) val=$&level rise=1
    meas tran write_pulldown trig v(wlen) val=0.6 rise=1 targ written val=0.12 fall=1
    meas tran read_fall trig v(wlen) val=0.6 rise=2 targ read val=0.6 fall=1 td=$&read_rise
    echo "transition $transition drop $drop: wl_delay_ps = $&wl_delay write_pulldown_ps = $&write_pulldown read_fall_ps = $&read_fall"
    if $transition eq 0
      meas tran read_q trig v(wlen) val=0.6 rise=2 targ v(q) val=0.6 rise=1 td=$&read_rise
      echo "transition $transition drop $drop: read_q_ps = $&read_q"
    end
    setplot const
    destroy all
  end
end
.endc
.end
"""


def circuit(text):
    return text.partition("\n.control\n")[0]


def whole(text):
    """The deck with every load cell replaced by a whole bitcell."""
    pattern = re.compile(rf"^(x\S+ .*) ({'|'.join(LOADS)})$", re.MULTILINE)
    replaced, count = pattern.subn(r"\1 sram_bitcell", text)
    if count != 34:
        raise SystemExit(f"{count} load cells in {DECK}, expected 17 on the bit lines and 17 on the word line")
    return replaced


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = DECK.read_text()
    (folder / "wlvm_whole.sp").write_text(whole(text))
    for name, deck in (("timing_trim.sp", text), ("timing_whole.sp", whole(text))):
        (folder / name).write_text(circuit(deck) + TIMING.format(drops="0 0.25"))


if __name__ == "__main__":
    main(sys.argv[1])
