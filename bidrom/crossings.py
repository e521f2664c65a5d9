# -----------------------------------------------------------------------------
# crossings.py  Block benches at the corner crossings, and their table
# -----------------------------------------------------------------------------
"""`python3 -m bidrom.crossings run` simulates every block bench at every
crossing of sweeps/crossings.toml into build/crossings (or only the benches
and crossings named after `run`), and
`python3 -m bidrom.crossings table` writes doc/crossings.rst from those runs.
A run that fails or prints no figures stays in the table as a failure.
"""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "sweeps/crossings.toml"
BUILD = ROOT / "build" / "crossings"
TABLE = ROOT / "doc" / "crossings.rst"
JOBS = 4

BENCHES = ("header", "decoder", "column", "out_buffer", "standby", "wake")
SHOWN = {
    "header":     ("droop_mv", "wake_ns", "off_current_na", "inrush_ma"),
    "decoder":    ("select_ns", "deselect_ns", "overlap_ns", "stray_ratio"),
    "column":     ("fall_ns", "rise_ns", "droop_ratio", "trip_ratio"),
    "out_buffer": ("pg_trip_ratio", "clamp_delay_ns", "outputs_clamped"),
    "standby":    ("current_na", "current_early_na", "vddv_end_mv"),
    "wake":       ("enable_valid_ns", "zero_level_ratio", "pg_edges"),
}
CROSSINGS = {
    "ss_hot":      "ss, 0.7 V, 85 C",
    "ss_high":     "ss, 0.9 V, 0 C",
    "ff_low_hot":  "ff, 0.7 V, 85 C",
    "ff_low_cold": "ff, 0.7 V, 0 C",
    "sf_cold":     "sf, 0.7 V, 0 C",
    "fs_hot":      "fs, 0.7 V, 85 C",
    "ss_bcs":      "ss, 0.7 V, 0 C, bcs passives",
    "ff_wcs":      "ff, 0.9 V, 85 C, wcs passives",
}
RULE = ".. " + "-" * 76


class CrossingError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def log_path(bench, crossing, folder=BUILD):
    return Path(folder) / f"{bench}_{crossing}.log"


def simulate(bench, crossing, folder=BUILD):
    out = Path(folder) / f"{bench}_{crossing}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", crossing, "--samples", "0", "-j", "1",
               "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = f"$ {' '.join(command)}\nexit {result.returncode}\n{result.stdout}{result.stderr}"
    log_path(bench, crossing, folder).write_text(text)
    return result.returncode


def run_all(folder=BUILD, jobs=JOBS, benches=BENCHES, crossings=tuple(CROSSINGS)):
    Path(folder).mkdir(parents=True, exist_ok=True)
    pairs = [(bench, crossing) for bench in benches for crossing in crossings]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        codes = list(pool.map(lambda pair: simulate(*pair, folder), pairs))
    return sum(code != 0 for code in codes)


# -----------------------------------------------------------------------------
# Reading a run
# -----------------------------------------------------------------------------
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)


def parse(text, bench, crossing, deck_log=""):
    """Figures and row verdicts of one signoff sim run.

    text is what signoff sim printed, whose row lines read 'row NAME,
    VERDICT: ...', and deck_log what the deck and its post script printed,
    whose figure lines read 'name = value'. A run that exited other than
    with 1 on a missed row, a missing figure of SHOWN or a figure that is not
    a number is an error.
    """
    exit_line = re.search(r"^exit (-?\d+)$", text, re.M)
    if not exit_line:
        raise CrossingError("no exit status in the log")
    # signoff sim exits 1 when a row is missed, and then still prints it
    missed = re.search(r"^row \w+, missed", text, re.M)
    if int(exit_line.group(1)) != 0 and not (int(exit_line.group(1)) == 1 and missed):
        raise CrossingError(f"signoff sim exited {exit_line.group(1)}")
    printed = dict(FIGURE.findall(deck_log))
    figures = {}
    for name in SHOWN[bench]:
        if name not in printed:
            raise CrossingError(f"no figure {name}")
        try:
            figures[name] = float(printed[name])
        except ValueError:
            raise CrossingError(f"figure {name} = {printed[name]!r} is not a number") from None
    rows = {}
    for name, verdict in re.findall(r"^row (\w+), ([^:]+):", text, re.M):
        rows[name] = verdict.strip()
    return figures, rows


def deck_log(bench, crossing, folder=BUILD):
    """What the deck printed, and its post script after it where it has one."""
    run = Path(folder) / f"{bench}_{crossing}" / "spec" / bench / crossing
    return "".join(path.read_text() for path in (run / "run.log", run / "post.log") if path.is_file())


def outcome(bench, crossing, folder=BUILD):
    path = log_path(bench, crossing, folder)
    if not path.is_file():
        return None, {}, "not run"
    try:
        figures, rows = parse(path.read_text(), bench, crossing, deck_log(bench, crossing, folder))
    except CrossingError as error:
        return None, {}, f"failed: {error}"
    missed = sorted(name for name, verdict in rows.items() if not verdict.startswith("met"))
    if missed:
        return figures, rows, "; ".join(f"{name} {rows[name]}" for name in missed)
    return figures, rows, "; ".join(sorted(set(rows.values()))) or "no row"


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------
def cell(text):
    return text.replace("|", "/")


def table(folder=BUILD):
    lines = [
        RULE,
        ".. crossings.rst  Block benches at the corner crossings",
        RULE,
        ".. Generated by `python3 -m bidrom.crossings table` from the runs of",
        ".. `make crossings`. Do not edit.",
        "",
        "=========================",
        "Bidrom corner crossings",
        "=========================",
        "",
        "1. Results",
        "==========",
        "",
        "Each block bench was run once at each crossing of the supply,",
        "temperature and passive ranges that the five sign-off corners leave out,",
        "by `make crossings` with the configuration ``sweeps/crossings.toml``,",
        "on the extraction of every drawn block that the bench holds (the",
        "cells.spice of each run folder names the view of every cell). The",
        "verdict column holds the rows of the specification and of the project",
        "for that bench at the crossing, in signoff's own words, as it judged",
        "them without mismatch samples, and says 'no row' where the bench has",
        "none. A run that failed",
        "is listed with its reason. Each run's folder is",
        "``build/crossings/BENCH_CROSSING``. The header's droop is taken at the",
        "bench's load device, which draws about 100 uA only at ss, 0.7 V, 0 C and",
        "more elsewhere, so it is compared with the 50 mV budget only there.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 10 18 52 20",
        "",
        "   * - Bench",
        "     - Crossing",
        "     - Figures",
        "     - Verdict",
    ]
    for bench in BENCHES:
        for crossing, description in CROSSINGS.items():
            figures, _, verdict = outcome(bench, crossing, folder)
            shown = ", ".join(f"{name} {value:.4g}" for name, value in (figures or {}).items()) or "none"
            lines += [f"   * - {bench}", f"     - {crossing} ({description})", f"     - {cell(shown)}",
                      f"     - {cell(verdict)}"]
    return "\n".join(lines) + "\n"


def main(argv):
    if argv[:1] == ["run"]:
        names = argv[1:]
        unknown = [name for name in names if name not in BENCHES and name not in CROSSINGS]
        if unknown:
            sys.exit(f"crossings: no bench or crossing named {', '.join(unknown)}")
        benches = [name for name in names if name in BENCHES] or BENCHES
        crossings = [name for name in names if name in CROSSINGS] or tuple(CROSSINGS)
        failed = run_all(benches=benches, crossings=crossings)
        print(f"crossings: {failed} runs failed" if failed else "crossings: every run finished")
    elif argv == ["table"]:
        TABLE.write_text(table())
    else:
        sys.exit("usage: python3 -m bidrom.crossings run [BENCH ...] [CROSSING ...] | table")


if __name__ == "__main__":
    main(sys.argv[1:])
