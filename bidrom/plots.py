# -----------------------------------------------------------------------------
# plots.py  Datasheet plots from the plot runs
# -----------------------------------------------------------------------------
"""Draws the datasheet plots from the run folders that `make datasheet-plots`
leaves under build/plots: `python3 -m bidrom.plots build/plots doc/plots`.
"""

import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib import ticker  # noqa: E402

from bidrom import measure, model_bench, readout, rom, schedule  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "bidrom.limits.toml"

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
WAVES          = "waves"
SUPPLY         = "supply"
HOT            = "hot"
SLOW           = ("ss", 0.7, 0.0)
SUPPLY_POINTS  = (0.5, 0.6, 0.7, 0.8, 0.9)
HOT_CORNERS    = ("ss", "ff")
HOT_SUPPLY     = 0.7
HOT_TEMP       = 85.0
STRETCH_LIMIT  = 1e-6
MACRO_EXTRACTED = {"bidrom"}
LEAVES_EXTRACTED = {"header", "decoder", "wl_driver", "array", "out_buffer"}
READ_OUTPUTS   = (15, 14, 0)
ACCESS_OUTPUTS = (14, 15, 0)

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
DPI            = 90
WIDE           = (7.0, 3.5)
LARGEST_BYTES  = 60_000
FONT           = 7
TITLE_FONT     = 8
SOURCE         = "transistors, whole macro extracted"
MODEL_SOURCE   = "transistors, every block extracted on its own"

READ_ERROR_COLUMNS = ("supply_v", "stack_on_a", "leak_tran_a", "leak_model_a",
                      "log10_zero_fail", "log10_one_fail", "log10_fail")


class PlotError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------
def log_values(path, names):
    """The named figures of a log that prints them as `name = value` lines."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no log")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(.*?)\s*", line)
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise PlotError(f"{path}:{number}: {match[1]} is given twice")
        try:
            value = float(match[2])
        except ValueError:
            raise PlotError(f"{path}:{number}: {match[1]} is not a number: {match[2]!r}") from None
        if not math.isfinite(value):
            raise PlotError(f"{path}:{number}: {match[1]} is not finite")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{path}: no value {', '.join(missing)}")
    return found


def run_failure(path):
    """The message with which the model bench gave up, or None. The bench
    prints it last, on its own line, as `model: reason`."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no log")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if lines and lines[-1].startswith("model: "):
        return lines[-1][len("model: "):]
    return None


def read_error_table(path):
    """Columns of a model run's read_error.csv, one row for each of the
    model bench's supplies."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no read-error table")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 2:
        raise PlotError(f"{path}: no rows")
    names = rows[0]
    missing = [name for name in READ_ERROR_COLUMNS if name not in names]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)}")
    table = {name: [] for name in READ_ERROR_COLUMNS}
    for number, fields in enumerate(rows[1:], 2):
        if len(fields) != len(names):
            raise PlotError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        for name in READ_ERROR_COLUMNS:
            text = fields[names.index(name)]
            try:
                value = float(text)
            except ValueError:
                raise PlotError(f"{path}:{number}: {name} is not a number: {text!r}") from None
            if not math.isfinite(value):
                raise PlotError(f"{path}:{number}: {name} is not finite")
            table[name].append(value)
    expected = [round(supply, 3) for supply in model_bench.SUPPLIES]
    if [round(supply, 3) for supply in table["supply_v"]] != expected:
        raise PlotError(f"{path}: supplies {table['supply_v']}, expected {expected}")
    for name in ("stack_on_a", "leak_tran_a", "leak_model_a"):
        if not all(value > 0 for value in table[name]):
            raise PlotError(f"{path}: {name} is not positive throughout")
    return table


def waveforms(path, required, stop):
    """A wrdata file that covers the whole run, up to stop."""
    try:
        waves = measure.load(path, required)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None
    if waves["time"][-1] < stop * (1 - 1e-6):
        raise PlotError(f"{path}: ends at {waves['time'][-1]:.4e} s, before the bench's stop at {stop:.4e} s")
    return waves


def operating_point(run):
    try:
        measure.check_operating_point(Path(run) / "run.log")
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None


def extracted_cells(run):
    """Cells that signoff took from an extraction in this run."""
    path = Path(run) / "cells.spice"
    if not path.is_file():
        raise PlotError(f"{path}: no netlist of the run")
    return set(re.findall(r"(?m)^\* (\w+), extracted by ", path.read_text()))


def check_extracted(run, expected):
    """The titles say which cells are extracted: the whole macro for the
    read and access runs, every leaf for the model's runs."""
    cells = extracted_cells(run)
    if not expected <= cells:
        raise PlotError(f"{run}: extracted cells are {sorted(cells) or 'none'}, the plots say {sorted(expected)}")


# -----------------------------------------------------------------------------
# Run folders
# -----------------------------------------------------------------------------
def corner_conditions(limits=LIMITS):
    """Supply and temperature of each corner of the specification."""
    try:
        corners = tomllib.loads(Path(limits).read_text())["corner"]
        return {corner["name"]: (float(corner["vdd"]), float(corner["temp"])) for corner in corners}
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{limits}: no corner table ({error})") from None


def folder_conditions(name, corners):
    """(corner, vdd, temp) of a run folder that signoff named after its
    corner and its changes, as in ss_temp_85.0_vdd_0.7."""
    match = re.fullmatch(r"([a-z]+)((?:_(?:temp|vdd)_-?[0-9.]+)*)", name)
    if not match or match[1] not in corners:
        return None
    vdd, temp = corners[match[1]]
    for key, value in re.findall(r"_(temp|vdd)_(-?[0-9.]+)", match[2]):
        if key == "vdd":
            vdd = float(value)
        else:
            temp = float(value)
    return match[1], round(vdd, 3), round(temp, 3)


def find_run(folder, bench, corner, vdd, temp, corners):
    parent = Path(folder) / "spec" / bench
    if not parent.is_dir():
        raise PlotError(f"{parent}: no runs of bench {bench}")
    wanted = (corner, round(vdd, 3), round(temp, 3))
    found = [run for run in sorted(parent.iterdir()) if run.is_dir() and folder_conditions(run.name, corners) == wanted]
    if len(found) != 1:
        what = "no run" if not found else f"{len(found)} runs"
        raise PlotError(f"{parent}: {what} at {corner}, {vdd:g} V, {temp:g} C")
    return found[0]


def conditions_text(corner, vdd, temp):
    return f"{corner}, {vdd:g} V, {temp:g} C"


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def save(figure, path):
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > LARGEST_BYTES:
        raise PlotError(f"{path}: {size} bytes, more than {LARGEST_BYTES}")
    print(f"{path}: {size} bytes")


def plain_log_ticks(axis):
    axis.yaxis.set_major_locator(ticker.LogLocator(subs=(1.0, 2.0, 5.0)))
    axis.yaxis.set_major_formatter(ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    axis.yaxis.set_minor_formatter(ticker.NullFormatter())


def word_numbers(waves, half):
    address = [[level > half for level in waves[f"v(a{bit})"]] for bit in range(4)]
    return [sum(high << bit for bit, high in enumerate(levels)) for levels in zip(*address)]


def sleep_spans(time, enable, half):
    spans, start = [], None
    for at, level in zip(time, enable):
        if level < half and start is None:
            start = at
        elif level >= half and start is not None:
            spans.append((start, at))
            start = None
    if start is not None:
        spans.append((start, time[-1]))
    return spans


def bit_change(words, bit, old, new):
    before, after = (words[old] >> bit) & 1, (words[new] >> bit) & 1
    if before == after:
        return "stays high" if before else "stays low"
    return "rises" if after else "falls"


# -----------------------------------------------------------------------------
# Pattern read
# -----------------------------------------------------------------------------
def read_inputs(run):
    words = rom.load()
    _, stop = schedule.read_steps(words)
    names = ["v(vdd_macro)", "v(en)", "v(xdut.vddv)"] + readout.address_names()
    names += [f"v(q{bit})" for bit in READ_OUTPUTS]
    waves = waveforms(run / "read.txt", names, stop)
    operating_point(run)
    correct = log_values(run / "post.log", ["bits_correct"])["bits_correct"]
    return waves, correct


def read_plot(inputs, path, conditions):
    waves, correct = inputs
    traces = [("en", "v(en)"), ("vddv", "v(xdut.vddv)")] + [(f"q{bit}", f"v(q{bit})") for bit in READ_OUTPUTS]
    vdd = conditions[1]
    time = [at * 1e6 for at in waves["time"]]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=WIDE, gridspec_kw={"height_ratios": [1, 3]})
    for axis in (top, bottom):
        for start, end in sleep_spans(time, waves["v(en)"], vdd / 2):
            axis.axvspan(start, end, color="0.9", linewidth=0)
    top.step(time, word_numbers(waves, vdd / 2), where="post", color="0.2", linewidth=0.8)
    top.set_ylim(-1.5, 16.5)
    top.set_yticks([0, 5, 10, 15])
    top.set_ylabel("word", fontsize=FONT)

    # stacked traces
    # Each trace is drawn in volts on its own baseline, 1.5 vdd apart, so the
    # levels of vddv and the outputs can still be read against vdd.
    spacing = 1.5 * vdd
    for index, (label, name) in enumerate(reversed(traces)):
        base = index * spacing
        bottom.axhline(base, color="0.8", linewidth=0.5)
        bottom.plot(time, [base + level for level in waves[name]], linewidth=0.8)
    bottom.set_yticks([index * spacing for index in range(len(traces))])
    bottom.set_yticklabels([label for label, _ in reversed(traces)])
    bottom.set_ylim(-0.25 * vdd, (len(traces) - 1) * spacing + 1.25 * vdd)
    bottom.set_xlim(time[0], time[-1])
    bottom.set_xlabel(f"time (us), shaded while en is low, each trace 0 to {vdd:g} V", fontsize=FONT)
    for axis in (top, bottom):
        axis.tick_params(labelsize=FONT)
    top.set_title(f"Pattern read at 1 MHz with sleeps, {conditions_text(*conditions)}, "
                  f"{correct:.0f} of {rom.WORDS * rom.BITS} bits correct\n{SOURCE}", fontsize=TITLE_FONT)
    figure.tight_layout(h_pad=0.3)
    save(figure, path)


# -----------------------------------------------------------------------------
# First access
# -----------------------------------------------------------------------------
def access_inputs(run):
    _, stop = schedule.access_steps()
    names = ["v(a0)"] + [f"v(q{bit})" for bit in ACCESS_OUTPUTS]
    waves = waveforms(run / "access.txt", names, stop)
    operating_point(run)
    return waves


def access_plot(waves, path, conditions):
    words = rom.load()
    steps, _ = schedule.access_steps()
    old, new = steps[0][1], steps[1][1]
    start = schedule.ACCESS_FIRST_EDGE - 5e-9
    end = start + 45e-9
    chosen = [index for index, at in enumerate(waves["time"]) if start <= at <= end]
    time = [waves["time"][index] * 1e9 for index in chosen]

    figure, axis = plt.subplots(figsize=(6, 3))
    labels = [("v(a0)", "a0")] + [(f"v(q{bit})", f"q{bit} ({bit_change(words, bit, old, new)})") for bit in ACCESS_OUTPUTS]
    for name, label in labels:
        axis.plot(time, [waves[name][index] for index in chosen], label=label)
    axis.set_xlabel("time (ns)", fontsize=FONT)
    axis.set_ylabel("V", fontsize=FONT)
    axis.tick_params(labelsize=FONT)
    axis.legend(fontsize=FONT)
    axis.set_title(f"Word {old} to word {new} from the settled operating point, {conditions_text(*conditions)}\n"
                   f"{SOURCE}", fontsize=TITLE_FONT)
    figure.tight_layout()
    save(figure, path)


# -----------------------------------------------------------------------------
# Access against supply
# -----------------------------------------------------------------------------
def supply_points(folder, corners):
    """(supply, transistor ns, model ns) of each run that finished, and
    (supply, reason) of each that the model bench gave up on."""
    corner, _, temp = SLOW
    done, failed = [], []
    for vdd in SUPPLY_POINTS:
        run = find_run(folder, "model", corner, vdd, temp, corners)
        check_extracted(run, LEAVES_EXTRACTED)
        reason = run_failure(run / "command.log")
        if reason is not None:
            failed.append((vdd, reason))
            continue
        values = log_values(run / "command.log", ["tran_access_ns", "model_access_ns"])
        done.append((vdd, values["tran_access_ns"], values["model_access_ns"]))
    if not done:
        raise PlotError(f"{folder}: every model run failed")
    return done, failed


def access_supply_plot(done, failed, path):
    corner, _, temp = SLOW
    figure, axis = plt.subplots(figsize=(6, 3.2))
    supplies = [vdd for vdd, _, _ in done]
    axis.plot(supplies, [tran for _, tran, _ in done], "o-", label="transistors (tran_access_ns)")
    axis.plot(supplies, [model for _, _, model in done], "s--", label="model (model_access_ns)")
    for vdd, tran, _ in done:
        axis.annotate(f"{tran:.3g}", (vdd, tran), textcoords="offset points", xytext=(5, -10), fontsize=FONT - 1)
    for vdd, _ in failed:
        axis.axvline(vdd, color="C3", linestyle=":", linewidth=1)
    if failed:
        notes = "\n".join(f"{vdd:g} V: model run failed, {reason}" for vdd, reason in failed)
        axis.text(0.06, 0.04, notes, transform=axis.transAxes, color="C3", fontsize=FONT - 1, va="bottom")
    axis.set_yscale("log")
    times = [time for _, tran, model in done for time in (tran, model)]
    axis.set_ylim(min(times) / 1.6, max(times) * 1.3)
    plain_log_ticks(axis)
    axis.set_xticks(SUPPLY_POINTS)
    axis.set_xlim(SUPPLY_POINTS[0] - 0.03, SUPPLY_POINTS[-1] + 0.03)
    axis.set_xlabel("supply (V)", fontsize=FONT)
    axis.set_ylabel("access time (ns)", fontsize=FONT)
    axis.tick_params(labelsize=FONT, which="both")
    axis.legend(fontsize=FONT)
    missing = ""
    if failed:
        missing = ", no point at " + ", ".join(f"{vdd:g} V" for vdd, _ in failed) + " (run failed)"
    axis.set_title(f"Word 0 to word 1 access against supply, {corner}, {temp:g} C{missing}\n"
                   f"{MODEL_SOURCE}, and the model from its own device runs", fontsize=TITLE_FONT)
    figure.tight_layout()
    save(figure, path)


# -----------------------------------------------------------------------------
# Current margin and bit failure
# -----------------------------------------------------------------------------
def hot_tables(folder, corners):
    tables = {}
    for corner in HOT_CORNERS:
        run = find_run(folder, "model", corner, HOT_SUPPLY, HOT_TEMP, corners)
        check_extracted(run, LEAVES_EXTRACTED)
        reason = run_failure(run / "command.log")
        if reason is not None:
            raise PlotError(f"{run}: the model run failed: {reason}")
        tables[corner] = read_error_table(run / "read_error.csv")
    return tables


def current_margin_plot(tables, path):
    figure, axis = plt.subplots(figsize=WIDE)
    for color, (corner, table) in zip(("C0", "C3"), tables.items()):
        supply = table["supply_v"]
        axis.plot(supply, table["stack_on_a"], "o-", color=color, markersize=3,
                  label=f"{corner} stack on-current, transistors")
        axis.plot(supply, table["leak_tran_a"], "s--", color=color, markersize=3,
                  label=f"{corner} pull-up leakage, transistors")
        axis.plot(supply, table["leak_model_a"], "x:", color=color, markersize=4, label=f"{corner} pull-up leakage, model")
    axis.axvline(HOT_SUPPLY, color="0.6", linewidth=0.6)
    margins = []
    for corner, table in tables.items():
        index = [round(supply, 3) for supply in table["supply_v"]].index(HOT_SUPPLY)
        on = table["stack_on_a"][index]
        margins.append(f"{corner} {on / table['leak_tran_a'][index]:.4g} ({on / table['leak_model_a'][index]:.4g})")
    axis.text(0.56, 0.5, f"on / off at {HOT_SUPPLY:g} V, transistors (model)\n" + ", ".join(margins),
              transform=axis.transAxes, fontsize=FONT - 1)
    axis.set_yscale("log")
    axis.set_xlabel("supply (V)", fontsize=FONT)
    axis.set_ylabel("current (A)", fontsize=FONT)
    axis.tick_params(labelsize=FONT, which="both")
    axis.legend(fontsize=FONT - 1, loc="center left", bbox_to_anchor=(1.01, 0.5))
    axis.set_title(f"Column {model_bench.FALL_COLUMN}, fifteen-present stack against its summed pull-up leakage, "
                   f"{HOT_TEMP:g} C\ntransistors on the extracted array, model leakage = "
                   f"{sum(rom.column_bits(rom.load(), model_bench.FALL_COLUMN))} x one pull-up's off-current",
                   fontsize=TITLE_FONT)
    figure.tight_layout()
    save(figure, path)


def bit_failure_plot(tables, path):
    figure, axis = plt.subplots(figsize=WIDE)
    for color, (corner, table) in zip(("C0", "C3"), tables.items()):
        supply = table["supply_v"]
        axis.plot(supply, table["log10_fail"], "o-", color=color, markersize=3, label=f"{corner} worst")
        axis.plot(supply, table["log10_zero_fail"], "--", color=color, label=f"{corner} 0 held against pull-up leakage")
        axis.plot(supply, table["log10_one_fail"], ":", color=color, label=f"{corner} 1 held against stack leakage")
    limit = math.log10(STRETCH_LIMIT)
    axis.axhline(limit, color="k", linewidth=0.8)
    axis.annotate(f"stretch limit {STRETCH_LIMIT:g}", (0.99, limit), xycoords=("axes fraction", "data"),
                  xytext=(0, 3), textcoords="offset points", ha="right", fontsize=FONT)
    low, _ = axis.get_ylim()
    axis.set_ylim(low, limit + 0.1 * (limit - low))
    axis.set_xlabel("supply (V)", fontsize=FONT)
    axis.set_ylabel("log10 bit-failure probability", fontsize=FONT)
    axis.tick_params(labelsize=FONT)
    axis.legend(fontsize=FONT - 1, loc="center left", bbox_to_anchor=(1.01, 0.5))
    axis.set_title(f"Model bit-failure probability against supply, {HOT_TEMP:g} C\n"
                   "model from device runs on the extracted blocks",
                   fontsize=TITLE_FONT)
    figure.tight_layout()
    save(figure, path)


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def draw(runs, plots):
    runs, plots = Path(runs), Path(plots)
    corners = corner_conditions()

    # Every input is read before the first plot is written, so a failure
    # leaves the old set of plots whole.
    read_run = find_run(runs / WAVES, "read", *SLOW, corners)
    access_run = find_run(runs / WAVES, "access", *SLOW, corners)
    for run in (read_run, access_run):
        check_extracted(run, MACRO_EXTRACTED)
    read = read_inputs(read_run)
    access = access_inputs(access_run)
    done, failed = supply_points(runs / SUPPLY, corners)
    tables = hot_tables(runs / HOT, corners)

    plots.mkdir(parents=True, exist_ok=True)
    read_plot(read, plots / "read_ss.png", SLOW)
    access_plot(access, plots / "access_ss.png", SLOW)
    access_supply_plot(done, failed, plots / "access_supply.png")
    current_margin_plot(tables, plots / "current_margin.png")
    bit_failure_plot(tables, plots / "bit_failure.png")
    for vdd, reason in failed:
        print(f"plots: the model run at {vdd:g} V failed and is marked on access_supply.png: {reason}",
              file=sys.stderr)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        sys.exit("usage: python3 -m bidrom.plots RUNS PLOTS")
    try:
        draw(*argv)
    except PlotError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
