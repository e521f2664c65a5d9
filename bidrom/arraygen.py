# -----------------------------------------------------------------------------
# arraygen.py  Writes the bit-cell array netlist from the ROM code
# -----------------------------------------------------------------------------
"""Run `python3 -m bidrom.arraygen` from the project root to rewrite spice/array.sp."""

from pathlib import Path

from bidrom import rom

OUTPUT_PATH = Path(__file__).resolve().parent.parent / "spice" / "array.sp"
RULE = "* " + "-" * 77

# -----------------------------------------------------------------------------
# Bit-cell sizes
# -----------------------------------------------------------------------------
# The reasons are copied into the netlist above the columns. Deck names are the
# block's own ngspice runs, at the corner named.
STACK_WIDTH = "0.7u"
STACK_LENGTH = "0.25u"
PULL_UP_WIDTH = "0.15u"
PULL_UP_LENGTH = "0.13u"

SIZE_REASONS = [
    ("stack NMOS", STACK_WIDTH, STACK_LENGTH, [
        "Length 0.25u because the threshold falls as the length grows. The",
        "15-stack carries 1.81 uA at 0.25u against 0.85 uA at 0.13u at ss,",
        "0 C (dc_ss_0), and 0.25u is the peak at ss, 85 C (1.97 uA, dc_ss_85).",
        "0.3u adds 4% at 0 C, gives the same fall and a rise 0.6 ns slower.",
        "Width 0.7u for an 8.6 ns bit-line fall after word 0 is settled, at ss,",
        "0.7 V, 0 C (read_settled_ss). At 1.0u the fall is only 0.9 ns faster,",
        "and a read with all 16 bit lines rising takes 0.54 pJ at tt against",
        "0.43 pJ at 0.7u (energy_tt).",
    ]),
    ("pull-up PMOS", PULL_UP_WIDTH, PULL_UP_LENGTH, [
        "Minimum size for leakage. The worst of 40 mismatch samples at ff,",
        "0.7 V, 85 C leaves a column margin of 419 (stack). The bit-line rise",
        "from word 1 to word 0 is 7.1 ns at ss, 0.7 V, 0 C (read_short_ss).",
        "At 0.3u the rise is 1.5 ns faster, but the settled fall is 0.5 ns",
        "slower and the pull-up leaks 2.3 times as much at ff, 85 C (dc_ff_85).",
    ]),
]


class ArrayError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Device cards
# -----------------------------------------------------------------------------
def nmos_line(column, row, drain, source):
    return (f"xn{column}_{row:<3} {drain:<10} wl{row:<3} {source:<10} vss  "
            f"sg13_lv_nmos w={STACK_WIDTH} l={STACK_LENGTH}")


def pmos_line(column, row):
    return (f"xp{column}_{row:<3} bl{column:<8} wl{row:<3} vddv       vdd  "
            f"sg13_lv_pmos w={PULL_UP_WIDTH} l={PULL_UP_LENGTH}")


def column_lines(words, column):
    bits = rom.column_bits(words, column)
    present = [row for row, bit in enumerate(bits) if bit]
    if not present:
        raise ArrayError(f"column {column} has no present cell, so its bit line would be tied to vss")
    top = present[-1]
    lines = [f"* column {column}, rows 15 to 0 " + "".join(str(bit) for bit in reversed(bits))]

    # A shorted cell keeps its NMOS on the node it stands on, drain joined to
    # source, so every word line carries the same gate load.
    node = "vss"
    for row in range(rom.WORDS):
        if bits[row]:
            drain = f"bl{column}" if row == top else f"stack{column}_{row}"
            lines.append(nmos_line(column, row, drain, node))
            lines.append(pmos_line(column, row))
            node = drain
        else:
            lines.append(nmos_line(column, row, node, node))
    return lines


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------
def netlist(words):
    word_lines = " ".join(f"wl{row}" for row in range(rom.WORDS))
    bit_lines = " ".join(f"bl{column}" for column in range(rom.BITS))
    lines = [
        RULE,
        "* array.sp  Bit-cell array, 16 NAND columns of 16 cells",
        RULE,
        "* Generated from rom/code.hex by `python3 -m bidrom.arraygen`. Do not edit by",
        "* hand, because the next run of the script overwrites it.",
        "",
        f".subckt array {word_lines}",
        f"+ {bit_lines}",
        "+ vdd vddv vss",
        "",
        "* Bit-cell sizes",
    ]
    for device, width, length, reason in SIZE_REASONS:
        lines.append(f"* {device:<13} w={width:<6} l={length}")
        lines += [f"*   {text}" for text in reason]
    lines += [
        "",
        "* Row 0 sits on vss. Stack node stackC_R is the drain of the present cell",
        "* in row R of column C. A shorted cell keeps its NMOS with drain and source",
        "* on one node. Every pull-up has its n-well on vdd.",
    ]
    for column in range(rom.BITS):
        lines.append("")
        lines += column_lines(words, column)
    lines += ["", ".ends array"]
    return "\n".join(lines) + "\n"


def main():
    OUTPUT_PATH.write_text(netlist(rom.load()))


if __name__ == "__main__":
    main()
