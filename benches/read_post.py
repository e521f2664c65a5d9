#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# read_post.py  Figures of the read bench
# -----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bidrom import measure, readout, rom, schedule  # noqa: E402

REQUIRED = ["v(vdd_macro)", "i(vmacro)", "v(en)", "v(xdut.vddv)"] + readout.address_names() + readout.output_names()


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    measure.check_operating_point(folder / "run.log")
    waves = measure.load(folder / "read.txt", REQUIRED)
    steps, stop = schedule.read_steps()
    figures, read_words = readout.read_figures(waves, steps, stop, rom.load())
    for address, word in read_words:
        print(f"word {address:2d} read {word:04X}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"read_post: {error}")
