import sys

import bias
import downshift
import latch
import preamp
import ramp
import sample_hold
import upshift
from parts import write

CELLS = {
    "bias": bias.bias,
    "downshift": downshift.downshift,
    "latch": latch.latch,
    "preamp": preamp.preamp,
    "ramp": ramp.ramp,
    "sample_hold": sample_hold.sample_hold,
    "upshift": upshift.upshift,
}


def main():
    names = list(CELLS) if sys.argv[1:] == ["all"] else sys.argv[1:]
    if not names or any(name not in CELLS for name in names):
        sys.exit(f"usage: draw.py all | CELL ... ({' '.join(CELLS)})")
    for name in names:
        width, height = write(CELLS[name]())
        print(f"{name}: {width:.2f} x {height:.2f} um")


if __name__ == "__main__":
    main()
