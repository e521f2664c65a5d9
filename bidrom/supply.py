# -----------------------------------------------------------------------------
# supply.py  Lowest supply at which every read figure holds
# -----------------------------------------------------------------------------
"""`python3 -m bidrom.supply FOLDER ...` reads the read-bench runs that
`make supply-sweep` leaves in each FOLDER, judges each supply against the read
bench's limits, and prints the lowest supply from which every point up to
the top of the sweep holds. A run with no figures counts as a miss."""

import sys
from pathlib import Path

from bidrom.plots import PlotError, corner_conditions, folder_conditions, log_values

# Limits of the read bench's rows, from the specification
LIMITS = {
    "bits_correct":         (256, None),
    "outputs_clamped":      (16, None),
    "enable_valid_ns":      (None, 500),
    "energy_per_access_pj": (None, 2),
}


def judge(figures):
    """Names of the figures that miss their limits."""
    missed = []
    for name, (low, high) in LIMITS.items():
        value = figures[name]
        if (low is not None and value < low) or (high is not None and value > high):
            missed.append(name)
    return missed


def points(folder, corners):
    """(corner, vdd, temp, figures or None, missed or reason) of every run."""
    parent = Path(folder) / "spec" / "read"
    if not parent.is_dir():
        raise PlotError(f"{parent}: no read runs")
    found = []
    for run in sorted(parent.iterdir()):
        conditions = folder_conditions(run.name, corners) if run.is_dir() else None
        if conditions is None:
            continue
        try:
            figures = log_values(run / "post.log", list(LIMITS) + ["clamp_delay_ns"])
        except PlotError as error:
            found.append((*conditions, None, str(error)))
            continue
        found.append((*conditions, figures, judge(figures)))
    if not found:
        raise PlotError(f"{parent}: no run folder named after a corner")
    return sorted(found, key=lambda point: (point[0], point[2], point[1]))


def lowest(found):
    """Per (corner, temp), the lowest supply from which every higher point
    holds, or None when the highest point misses."""
    groups = {}
    for corner, vdd, temp, figures, missed in found:
        groups.setdefault((corner, temp), []).append((vdd, figures is not None and not missed))
    result = {}
    for key, group in groups.items():
        result[key] = None
        for vdd, holds in sorted(group, reverse=True):
            if not holds:
                break
            result[key] = vdd
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        sys.exit("usage: python3 -m bidrom.supply FOLDER ...")
    try:
        corners = corner_conditions()
        found = sorted({point[:3]: point for folder in argv for point in points(folder, corners)}.values(),
                       key=lambda point: (point[0], point[2], point[1]))
    except PlotError as error:
        sys.exit(f"supply: {error}")
    print(f"{'corner':<7} {'vdd V':>6} {'temp C':>6} {'bits':>5} {'clamped':>7} {'clamp ns':>8} "
          f"{'valid ns':>8} {'pJ':>6}  verdict")
    for corner, vdd, temp, figures, missed in found:
        if figures is None:
            print(f"{corner:<7} {vdd:>6.3g} {temp:>6.3g}  run failed: {missed}")
            continue
        verdict = "holds" if not missed else "misses " + ", ".join(missed)
        print(f"{corner:<7} {vdd:>6.3g} {temp:>6.3g} {figures['bits_correct']:>5.0f} "
              f"{figures['outputs_clamped']:>7.0f} {figures['clamp_delay_ns']:>8.2f} "
              f"{figures['enable_valid_ns']:>8.2f} {figures['energy_per_access_pj']:>6.3f}  {verdict}")
    for (corner, temp), vdd in sorted(lowest(found).items()):
        text = f"{vdd:g} V" if vdd is not None else "none (the highest supply of the sweep misses)"
        print(f"lowest supply with every read figure held, {corner}, {temp:g} C: {text}")


if __name__ == "__main__":
    main()
