#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# access_post.py  Figures of the access bench
# -----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bidrom import measure, readout, rom, schedule  # noqa: E402

REQUIRED = ["v(vdd_macro)"] + readout.address_names() + readout.output_names()


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    measure.check_operating_point(folder / "run.log")
    waves = measure.load(folder / "access.txt", REQUIRED)
    steps, stop = schedule.access_steps()
    figures, (previous, address, bit) = readout.access_figures(waves, steps, stop, rom.load())
    print(f"slowest access: word {previous} to word {address}, q{bit}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"access_post: {error}")
