# -----------------------------------------------------------------------------
# plots.py  Datasheet plot of the slowest access
# -----------------------------------------------------------------------------
"""Plots the first edge of an access run (word 0 to word 1 from the settled
operating point), from the access.txt that the access bench leaves in its
run folder: `python3 -m bidrom.plots RUN_FOLDER doc/plots`.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from bidrom import measure, schedule  # noqa: E402


def main():
    run, plots = Path(sys.argv[1]), Path(sys.argv[2])
    waves = measure.load(run / "access.txt")
    start = schedule.ACCESS_FIRST_EDGE - 5e-9
    stop = start + 45e-9
    chosen = [index for index, at in enumerate(waves["time"]) if start <= at <= stop]
    time = [waves["time"][index] * 1e9 for index in chosen]
    figure, axis = plt.subplots(figsize=(6, 3))
    for name, label in (("v(a0)", "a0"), ("v(q14)", "q14 (falls)"), ("v(q15)", "q15 (stays high)"),
                        ("v(q0)", "q0 (falls)")):
        axis.plot(time, [waves[name][index] for index in chosen], label=label)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.legend(fontsize=7)
    axis.set_title(f"Word 0 to word 1 from the settled operating point, schematic, {run.name}, 0.7 V, 0 C",
                   fontsize=8)
    figure.tight_layout()
    plots.mkdir(parents=True, exist_ok=True)
    figure.savefig(plots / "access_ss.png", dpi=90)


if __name__ == "__main__":
    main()
