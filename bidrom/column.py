# -----------------------------------------------------------------------------
# column.py  Worst charge-sharing step and the column bench stimulus
# -----------------------------------------------------------------------------
"""Run `python3 -m bidrom.column` from the project root to rewrite
benches/column_stimulus.sp and benches/droop_stimulus.sp.

A bit line that stays high across a step from word `old` to word `new` below
it picks up every stack node between the two rows. Those nodes were held at
vss through the cells under row `old`, and they join the bit line once the
cell of row `old` turns on again. The worst step joins the most diffusion to
the bit line, and among equal steps the one with the least on the bit line
itself wins.

The estimate counts diffusion width only. Columns whose joined diffusion is
equal still droop by different amounts in simulation, so the bench measures
every column that stays high across the chosen step.
"""

import sys
from dataclasses import dataclass, replace
from pathlib import Path

from bidrom import arraygen, rom

BENCHES = Path(__file__).resolve().parent.parent / "benches"
OUTPUT_PATH = BENCHES / "column_stimulus.sp"
DROOP_PATH = BENCHES / "droop_stimulus.sp"
RULE = "* " + "-" * 77

# Column bench timing
US = 1e-6
NS = 1e-9
EDGE = 1 * NS
FIRST_EDGE = 0.3 * US
PERIOD = 0.3 * US
FALL_COLUMN = rom.ONE_SHORTED_COLUMN
FALL_WORD = rom.SHORTED_ROW

# Droop bench timing
# The bench starts from the operating point with the old word on the address
# pins, vdd up and en high (awake=1 in benches/column_macro.sp). Every mismatch
# sample at sf and fs reached its lowest bit-line level within 8 ns of the
# step, so the window ends 25 ns after it.
DROOP_EDGE = 5 * NS
DROOP_WINDOW = 25 * NS


class ColumnError(ValueError):
    pass


@dataclass(frozen=True)
class Step:
    column: int
    old: int
    new: int
    nodes: int
    joined: float
    bit_line: float
    columns: tuple = ()


# -----------------------------------------------------------------------------
# Charge estimate
# -----------------------------------------------------------------------------
def microns(size):
    return float(size.rstrip("u"))


def diffusion_width(plan, net):
    """Diffusion width on one net of a column, in um, as a stand-in for its
    junction charge. The kit's isolated-device junctions scale with width."""
    stack = microns(arraygen.STACK_WIDTH)
    pull_up = microns(arraygen.PULL_UP_WIDTH)
    width = 0.0
    for row in range(rom.WORDS):
        width += stack * plan.nmos(row).count(net)
        width += pull_up * plan.pmos(row).count(net)
    return width


def joined_nets(plan, old, new):
    """Stack nets that were at vss while row old was read and sit on the bit
    line once row new is read."""
    nets = []
    for net in plan.stack[new + 1:old + 1]:
        if net not in nets and net not in ("vss", plan.bit_line):
            nets.append(net)
    return nets


def step_share(words, column, old, new):
    plan = arraygen.column_plan(words, column)
    nets = joined_nets(plan, old, new)
    joined = sum(diffusion_width(plan, net) for net in nets)
    bit_line = diffusion_width(plan, plan.bit_line)
    return Step(column, old, new, len(nets), round(joined, 6), round(bit_line, 6))


def steady_high(words, old, new):
    return tuple(column for column in range(rom.BITS)
                 if rom.bit(words, old, column) and rom.bit(words, new, column))


# -----------------------------------------------------------------------------
# Worst step
# -----------------------------------------------------------------------------
def candidate_steps(words):
    for column in range(rom.BITS):
        bits = rom.column_bits(words, column)
        for old in range(rom.WORDS):
            for new in range(old):
                if bits[old] and bits[new]:
                    yield step_share(words, column, old, new)


def check_words(words):
    if len(words) != rom.WORDS:
        raise ColumnError(f"{len(words)} words, expected {rom.WORDS}")
    for word in words:
        if not isinstance(word, int) or not 0 <= word < 1 << rom.BITS:
            raise ColumnError(f"{word!r} is not a {rom.BITS}-bit word")


def rank(step):
    return (step.joined, -step.bit_line)


def worst_step(words):
    """The 1-to-1 step that joins the most discharged diffusion to a
    steady-high bit line, or None when the code has no such step. Ties go to
    the lowest column, then the lowest words."""
    check_words(words)
    best = None
    for step in candidate_steps(words):
        if step.nodes == 0:
            continue
        if best is None or rank(step) > rank(best):
            best = step
    if best is None:
        return None
    return replace(best, columns=steady_high(words, best.old, best.new))


# -----------------------------------------------------------------------------
# Stimulus file
# -----------------------------------------------------------------------------
def sequence(step):
    """Word 0 from the operating point, word 1 for the slow fall, word 0 again
    for the rise, then the droop step where the code has one."""
    edges = [(FIRST_EDGE, FALL_WORD), (FIRST_EDGE + PERIOD, 0)]
    if step is not None:
        edges += [(FIRST_EDGE + 2 * PERIOD, step.old), (FIRST_EDGE + 3 * PERIOD, step.new)]
    return edges


def pwl(edges, bit):
    level = 0
    points = ["0 0"]
    for start, word in edges:
        new = (word >> bit) & 1
        if new != level:
            points.append(f"{start:.4e} {'{vdd}' if level else '0'}")
            points.append(f"{start + EDGE:.4e} {'{vdd}' if new else '0'}")
            level = new
    return points


def first_bit(old, new):
    changed = old ^ new
    if not changed:
        raise ColumnError(f"word {old} to word {new} changes no address bit")
    return (changed & -changed).bit_length() - 1


def nest(function, names):
    expression = names[0]
    for name in names[1:]:
        expression = f"{function}({expression},{name})"
    return expression


def droop_measures(step, start, stop):
    droop_bit = first_bit(step.old, step.new)
    lines = ["", f"* Columns {', '.join(map(str, step.columns))} stay high from word {step.old} to word {step.new}"]
    for high in step.columns:
        lines.append(f".meas tran droop_low{high} min v(bl{high}) from={start:.4e} to={stop:.4e}")
    return lines + [
        f".meas tran droop_select trig v(a{droop_bit}) val={{vdd/2}} cross=1 td={start:.4e}"
        f" targ v(wl{step.new}) val={{vdd/2}} fall=1 td={start:.4e}",
        f".meas tran droop_overlap trig v(wl{step.new}) val={{vdd/2}} fall=1 td={start:.4e}"
        f" targ v(wl{step.old}) val={{vdd/2}} rise=1 td={start:.4e}",
    ]


def stimulus(words):
    step = worst_step(words)
    edges = sequence(step)
    stop = edges[-1][0] + PERIOD
    fall_start, rise_start = edges[0][0], edges[1][0]
    if step is None:
        summary = ("* No step keeps a bit line high across a stack node, so this code has no"
                   " charge-sharing droop and droop_ratio is not measured.")
        high_columns = ()
    else:
        summary = (f"* Droop step: word {step.old} to word {step.new}, estimated worst on column {step.column}"
                   f" with {step.nodes} stack nodes joined.")
        high_columns = step.columns
    lines = [
        RULE,
        "* column_stimulus.sp  Generated column bench address sources and measures",
        RULE,
        "* Written by `python3 -m bidrom.column` from bidrom/column.py. Do not edit.",
        summary,
        f".param stop_time={stop:.4e}",
        "",
    ]
    for bit in range(4):
        lines.append(f"vsource_a{bit} source_a{bit} 0 pwl(")
        lines += [f"+ {point}" for point in pwl(edges, bit)]
        lines.append("+ )")

    # Trip copies: the steady-high columns, or column 15 where the code has none
    trip_columns = high_columns or (rom.BITS - 1,)
    saved = [f"v(a{bit})" for bit in range(4)]
    saved += [f"v(wl{row})" for row in (0, FALL_WORD) + ((step.old, step.new) if step else ())]
    saved += [f"v(bl{FALL_COLUMN})"] + [f"v(bl{high})" for high in high_columns]
    saved += ["v(trip_bit_line)"] + [f"v(xtrip.nand{high})" for high in trip_columns]
    lines += [
        "",
        "* Trip input ramps from vdd to 0 V after the power-up",
        f"vtrip trip_bit_line 0 pwl(0 {{vdd}} {FIRST_EDGE:.4e} {{vdd}} {stop:.4e} 0)",
        "",
        f"* Column {FALL_COLUMN} falls on word {FALL_WORD} and rises on word 0",
        f".meas tran fall_bit_line trig v(wl{FALL_WORD}) val={{vdd/2}} fall=1 td={fall_start:.4e}"
        f" targ v(bl{FALL_COLUMN}) val={{vdd/2}} fall=1 td={fall_start:.4e}",
        f".meas tran fall_overlap trig v(wl{FALL_WORD}) val={{vdd/2}} fall=1 td={fall_start:.4e}"
        f" targ v(wl0) val={{vdd/2}} rise=1 td={fall_start:.4e}",
        f".meas tran rise_bit_line trig v(wl0) val={{vdd/2}} fall=1 td={rise_start:.4e}"
        f" targ v(bl{FALL_COLUMN}) val={{vdd/2}} rise=1 td={rise_start:.4e}",
        f".meas tran rise_overlap trig v(wl0) val={{vdd/2}} fall=1 td={rise_start:.4e}"
        f" targ v(wl{FALL_WORD}) val={{vdd/2}} rise=1 td={rise_start:.4e}",
    ]
    overlaps = ["fall_overlap", "rise_overlap"]
    if step is not None:
        lines += droop_measures(step, edges[3][0], stop)
        overlaps.append("droop_overlap")
    lines += ["", "* Output NAND2 trip of the same columns, with pg high"]
    for high in trip_columns:
        lines.append(f".meas tran trip{high} find v(trip_bit_line) when v(xtrip.nand{high})={{vdd/2}} rise=1"
                     f" td={FIRST_EDGE:.4e}")
    lines += [
        "",
        "* Figures",
        ".meas tran fall_ns param='1e9*fall_bit_line'",
        ".meas tran rise_ns param='1e9*rise_bit_line'",
    ]
    if step is not None:
        lines.append(f".meas tran droop_ratio param='{nest('min', [f'droop_low{high}' for high in step.columns])}/vdd'")
    lines += [
        f".meas tran trip_ratio param='{nest('max', [f'trip{high}' for high in trip_columns])}/vdd'",
        f".meas tran overlap_ns param='1e9*{nest('min', overlaps)}'",
        "",
        ".save " + " ".join(dict.fromkeys(saved)),
    ]
    return "\n".join(lines) + "\n"


def droop_stimulus(words):
    """Sources and measures of the droop bench: the old word of the worst step
    held from the operating point, then the step alone."""
    step = worst_step(words)
    stop = DROOP_EDGE + DROOP_WINDOW
    lines = [
        RULE,
        "* droop_stimulus.sp  Generated droop bench address sources and measures",
        RULE,
        "* Written by `python3 -m bidrom.column` from bidrom/column.py. Do not edit.",
    ]
    if step is None:
        return "\n".join(lines + [
            "* No step keeps a bit line high across a stack node, so this code has no",
            "* charge-sharing droop and droop_ratio is not measured.",
            ".param awake=1",
            f".param stop_time={stop:.4e}",
            "",
            *(f"vsource_a{bit} source_a{bit} 0 0" for bit in range(4)),
            "",
            ".save v(a0)",
        ]) + "\n"

    lines += [
        f"* Droop step: word {step.old} to word {step.new}, estimated worst on column {step.column}"
        f" with {step.nodes} stack nodes joined.",
        "* Supplies and en are high from the operating point on, which holds the old word.",
        ".param awake=1",
        f".param stop_time={stop:.4e}",
        "",
    ]
    for bit in range(4):
        before, after = (step.old >> bit) & 1, (step.new >> bit) & 1
        points = [f"0 {'{vdd}' if before else '0'}"]
        if before != after:
            points.append(f"{DROOP_EDGE:.4e} {'{vdd}' if before else '0'}")
            points.append(f"{DROOP_EDGE + EDGE:.4e} {'{vdd}' if after else '0'}")
        lines.append(f"vsource_a{bit} source_a{bit} 0 pwl(")
        lines += [f"+ {point}" for point in points]
        lines.append("+ )")

    lines += droop_measures(step, DROOP_EDGE, stop)
    lines += [
        "",
        "* Figures",
        f".meas tran droop_ratio param='{nest('min', [f'droop_low{high}' for high in step.columns])}/vdd'",
        ".meas tran overlap_ns param='1e9*droop_overlap'",
        "",
        ".save " + " ".join([f"v(a{bit})" for bit in range(4)] + [f"v(wl{step.new})", f"v(wl{step.old})"]
                            + [f"v(bl{high})" for high in step.columns]),
    ]
    return "\n".join(lines) + "\n"


def main(path=OUTPUT_PATH, droop_path=DROOP_PATH, code=rom.DEFAULT_PATH):
    words = rom.load(code)
    Path(path).write_text(stimulus(words))
    Path(droop_path).write_text(droop_stimulus(words))


if __name__ == "__main__":
    if len(sys.argv) not in (1, 3):
        sys.exit("usage: python3 -m bidrom.column [COLUMN_STIMULUS DROOP_STIMULUS]")
    main(*sys.argv[1:])
