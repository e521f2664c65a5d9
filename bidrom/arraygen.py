# -----------------------------------------------------------------------------
# arraygen.py  Writes the bit-cell array netlist from the ROM code
# -----------------------------------------------------------------------------
"""Run `python3 -m bidrom.arraygen` from the project root to rewrite spice/array.sp.

The layout script draws from the same column plan, so the netlist and the
drawing follow one reading of the code.
"""

from dataclasses import dataclass, field
from pathlib import Path

from bidrom import rom

OUTPUT_PATH = Path(__file__).resolve().parent.parent / "spice" / "array.sp"
RULE = "* " + "-" * 77

# -----------------------------------------------------------------------------
# Bit-cell sizes
# -----------------------------------------------------------------------------
# The reasons are copied into the netlist above the columns. Each cites a
# committed bench with the corner and the figure it prints.
STACK_WIDTH = "0.7u"
STACK_LENGTH = "0.25u"
PULL_UP_WIDTH = "0.6u"
PULL_UP_LENGTH = "0.13u"
TIE_WIDTH = "0.3u"
TIE_LENGTH = "0.13u"

SIZE_REASONS = [
    ("stack NMOS", STACK_WIDTH, STACK_LENGTH, [
        "Length 0.25u, because the threshold falls as the length grows in this",
        "kit. The 15-present stack of column 14 carries on_current_ua 1.88 at",
        "ss, 0.7 V, 85 C, worst of 40 (benches/stack.sp). Width 0.7u gives",
        "fall_ns 7.36 for column 14 after word 0 has settled, worst of 40 at fs",
        "(benches/column.sp), and energy_per_access_pj 0.187 at tt",
        "(benches/read.sp).",
    ]),
    ("pull-up PMOS", PULL_UP_WIDTH, PULL_UP_LENGTH, [
        "At least 0.30u, so that a straight contacted p-active strip fits.",
        "Widened from 0.3u for the charge-sharing droop from word 15 to word 0.",
        "The worst of 40 at fs went from droop_ratio 0.471 to 0.869, against",
        "trip_ratio 0.428 (benches/column.sp). The column margin falls to",
        "on_off_ratio 124 at ff, 0.7 V, 85 C, worst of 40 (benches/stack.sp).",
    ]),
    ("tie NMOS", TIE_WIDTH, TIE_LENGTH, [
        "Only in a column with no present cell. It holds the bit line at vss,",
        "where sixteen strapped cells alone would join it to vss by metal.",
    ]),
]


class ArrayError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Column plan
# -----------------------------------------------------------------------------
@dataclass
class Column:
    """One column as drawn, from its code bits.

    stack[r] and strip[r] are the nets of the NMOS and PMOS diffusions below
    row r, with index 16 at the top. Every row has one NMOS and one PMOS gate
    on its word line. A present cell's NMOS joins two stack nets and its PMOS
    joins vddv to the bit line. A shorted cell has both devices with drain and
    source on one net. A column with no present cell has its stack on the bit
    line, cut from vss at the foot, and a tie NMOS from the bit line to vss.
    """

    index: int
    bits: list
    stack: list = field(default_factory=list)
    strip: list = field(default_factory=list)

    @property
    def bit_line(self):
        return f"bl{self.index}"

    @property
    def tied(self):
        return not any(self.bits)

    def nmos(self, row):
        return self.stack[row + 1], self.stack[row]

    def pmos(self, row):
        return self.strip[row + 1], self.strip[row]


def strip_nets(bits, bit_line, start):
    """The p-active strip is one piece, so each diffusion between two gates
    is contacted to vddv or to the bit line. A present row changes net across
    its gate and a shorted row keeps it, so its PMOS has both ends on one net."""
    nets = [start]
    for bit in bits:
        here = nets[-1]
        nets.append(({"vddv", bit_line} - {here}).pop() if bit else here)
    return nets


def column_plan(words, column):
    bits = rom.column_bits(words, column)
    plan = Column(column, bits)
    bit_line = plan.bit_line
    present = [row for row, bit in enumerate(bits) if bit]
    if present:
        node = "vss"
        plan.stack.append(node)
        for row, bit in enumerate(bits):
            if bit:
                node = bit_line if row == present[-1] else f"stack{column}_{row}"
            plan.stack.append(node)
    else:
        plan.stack = [bit_line] * (rom.WORDS + 1)

    # Fewer bit-line diffusions keep the strip's junction charge and its
    # leakage from the vdd well off the bit line.
    options = [strip_nets(bits, bit_line, start) for start in ("vddv", bit_line)]
    plan.strip = min(options, key=lambda nets: nets.count(bit_line))
    return plan


# -----------------------------------------------------------------------------
# Device cards
# -----------------------------------------------------------------------------
def nmos_line(column, row, drain, source):
    return (f"xn{column}_{row:<3} {drain:<10} wl{row:<3} {source:<10} vss  "
            f"sg13_lv_nmos w={STACK_WIDTH} l={STACK_LENGTH}")


def pmos_line(column, row, drain, source):
    return (f"xp{column}_{row:<3} {drain:<10} wl{row:<3} {source:<10} vdd  "
            f"sg13_lv_pmos w={PULL_UP_WIDTH} l={PULL_UP_LENGTH}")


def tie_line(column):
    return (f"xt{column:<4} bl{column:<8} vdd   vss        vss  "
            f"sg13_lv_nmos w={TIE_WIDTH} l={TIE_LENGTH}")


def column_lines(words, column):
    plan = column_plan(words, column)
    lines = [f"* column {column}, rows 15 to 0 " + "".join(str(bit) for bit in reversed(plan.bits))]
    for row in range(rom.WORDS):
        lines.append(nmos_line(column, row, *plan.nmos(row)))
        drain, source = plan.pmos(row)
        if plan.bits[row] and drain == "vddv":
            drain, source = source, drain
        lines.append(pmos_line(column, row, drain, source))
    if plan.tied:
        lines.append(tie_line(column))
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
        "* in row R of column C. Every row of every column has an NMOS and a PMOS",
        "* on its word line, because the stack and the pull-ups are drawn as two",
        "* unbroken active strips. A shorted cell has both with drain and source on",
        "* one net, so it draws no current and layout versus schematic keeps it.",
        "* Every PMOS has its n-well on vdd.",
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
