#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# post.py  Figures of the read, access and wake benches
# -----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bidrom import measure, readout, rom, schedule  # noqa: E402

SUPPLY = ["v(vdd_macro)"] + readout.address_names() + readout.output_names()


def read(waves):
    words = rom.load()
    steps, stop = schedule.read_steps(words)
    figures, read_words = readout.read_figures(waves, steps, stop, words)
    for address, word in read_words:
        print(f"word {address:2d} read {word:04X}")
    vdd = measure.supply_level(waves)
    levels = {rise: (address, level, bit) for rise, address, level, bit in
              readout.wake_zero_levels(waves, steps, stop, words)}
    for rise, vddv in readout.wakes(waves):
        line = f"wake at {rise * 1e6:.3f} us from vddv {vddv:.3f} V ({vddv / vdd:.3f} of vdd)"
        if rise in levels:
            address, level, bit = levels[rise]
            line += f", word {address}, highest 0 output q{bit} at {level:.3f} of vdd"
        print(line)
    return figures


def wake(waves):
    words = rom.load()
    figures, (address, found) = readout.wake_figures(waves, schedule.wake_steps(words), words)
    if found is not None:
        print(f"wake into word {address}: highest 0 output q{found[1]} at {found[0]:.4g} V")
    return figures


def access(waves):
    steps, stop = schedule.access_steps()
    figures, (previous, address, bit) = readout.access_figures(waves, steps, stop, rom.load())
    print(f"slowest access: word {previous} to word {address}, q{bit}")
    return figures


BENCHES = {
    "read": (read, SUPPLY + ["i(vmacro)", "v(en)", "v(xdut.vddv)"]),
    "access": (access, SUPPLY),
    "wake": (wake, SUPPLY + ["v(en)", "v(xdut.vddv)", "v(xdut.pg)"]),
}


def main(bench):
    analyse, required = BENCHES[bench]
    folder = Path(os.environ["SIGNOFF_DIR"])
    measure.check_operating_point(folder / "run.log")
    figures = analyse(measure.load(folder / f"{bench}.txt", required))
    for name, value in figures.items():
        if isinstance(value, measure.Unmeasured):
            print(f"{name} not measured: {value.reason}")
        else:
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: post.py {'|'.join(BENCHES)}")
    try:
        main(sys.argv[1])
    except measure.MeasureError as error:
        sys.exit(f"post {sys.argv[1]}: {error}")
