# -----------------------------------------------------------------------------
# model_bench.py  Device, charge and access runs behind the model
# -----------------------------------------------------------------------------
"""Runs as the signoff command bench `model`.

Every run includes the corner's $SIGNOFF_HEADER and the leaf cells in
$SIGNOFF_NETLIST (the array extracted), so the model's parameters come from
the same corner and the same netlist as the transistor access run that it is
compared with. Nothing is shared with other benches.
"""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from bidrom import arraygen, measure, model, rom
from bidrom.measure import MeasureError
from bidrom.model import ModelError
from bidrom.tables import write_csv

ROOT = Path(__file__).resolve().parent.parent
NS = 1e-9
SUPPLIES = (0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9)
STEP = (0, 1)                      # the slowest access of the access bench
FALL_COLUMN = rom.ONE_SHORTED_COLUMN
AC_FREQUENCY = 1e6
STEP_AT = 5 * NS
STOP = 200 * NS
LOW_SUPPLY_STOP = 1000 * NS       # below 0.6 V the ss access passes 200 ns
MISMATCH_LIBRARY = "sg13g2_moslv_mismatch.lib"
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class BenchError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Simulator
# -----------------------------------------------------------------------------
def run_deck(folder, name, body, header, netlist):
    deck = Path(folder) / f"{name}.sp"
    # KLU solves the whole macro's operating point about eight times faster
    # than the default sparse solver, and no deck here runs .noise.
    deck.write_text(f"* model {name}\n.include {header}\n.include {netlist}\n.option klu\n{body}\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice failed, see {name}.log")
    if "transient op" in log.lower():
        raise BenchError(f"{name}: the operating point fell back to a transient one")
    return log


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no data file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BenchError(f"{path}: no data")
    names = [name.lower() for name in lines[0]]
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(names):
            raise BenchError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number") from None
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def tagged_values(log, tag):
    """Lines echoed as 'tag v1 v2 ...' from a control loop."""
    rows = []
    for line in log.splitlines():
        fields = line.split()
        if fields and fields[0] == f"row:{tag}":
            try:
                rows.append([float(field) for field in fields[1:]])
            except ValueError:
                raise BenchError(f"garbled '{tag}' line: {line.strip()!r}") from None
    if not rows:
        raise BenchError(f"no '{tag}' lines in the log")
    return rows


# -----------------------------------------------------------------------------
# Netlist sizes
# -----------------------------------------------------------------------------
@dataclass
class Device:
    kind: str
    width_um: float
    length_um: float
    terminals: tuple


def microns(text):
    match = re.fullmatch(r"([0-9.eE+-]+)u", text)
    if not match:
        raise BenchError(f"size {text!r} is not in microns")
    return float(match.group(1))


def read_cells(netlist):
    """Devices of every subcircuit, by subcircuit and instance name."""
    cells, current, last = {}, None, None
    for raw in Path(netlist).read_text().splitlines():
        line = raw.strip()
        if line.startswith("+") and last is not None:
            last[1].extend(line[1:].split())
            continue
        last = None
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            current = cells.setdefault(fields[1], {})
        elif fields[0].lower() == ".ends":
            current = None
        elif current is not None and fields[0][0] in "xX":
            last = (fields[0], fields[1:])
            current[fields[0].lower()] = last[1]
    devices = {}
    for cell, instances in cells.items():
        for name, fields in instances.items():
            kinds = [field for field in fields if field in ("sg13_lv_nmos", "sg13_lv_pmos")]
            if not kinds:
                continue
            options = dict(field.split("=", 1) for field in fields if "=" in field)
            devices[(cell, name)] = Device(kinds[0][-4:], microns(options["w"]), microns(options["l"]), tuple(fields[:4]))
    return devices


def schematic_devices():
    """Devices of the stage networks, from the blocks' schematics. A drawn
    block's extraction is flat, and LVS holds its sizes to these."""
    devices = {}
    for block in ("decoder", "wl_driver", "out_buffer"):
        devices.update(read_cells(ROOT / "spice" / f"{block}.sp"))
    return devices


def flat_blocks(netlist):
    """Blocks whose subcircuit in the netlist holds devices only, as an
    extraction does; their inner nets are joined with '_' (x1.n is x1_n)."""
    cells = read_cells(netlist)
    text = Path(netlist).read_text().lower()
    flat = set()
    for block in ("decoder", "wl_driver"):
        if f".subckt {block} " not in text:
            raise BenchError(f"no subcircuit {block} in {netlist}")
        if not any(cell != block for cell, _ in cells if cell.startswith(block + "_")):
            flat.add(block)
    return flat


def inner(block, path, flat):
    """Name of a net inside a block instance of the macro."""
    return path.replace(".", "_") if block in flat else path


def find_device(devices, cell, name):
    try:
        return devices[(cell, name.lower())]
    except KeyError:
        raise BenchError(f"no device {name} in subcircuit {cell}") from None


def array_device(devices, kind, gate, terminal):
    for (cell, _), device in devices.items():
        if cell == "array" and device.kind == kind and device.terminals[1] == gate and terminal in (device.terminals[0], device.terminals[2]):
            return device
    raise BenchError(f"no {kind} on {gate} at {terminal} in the array")


# -----------------------------------------------------------------------------
# Access paths
# -----------------------------------------------------------------------------
@dataclass
class Stage:
    label: str
    node: str              # net in the bench, under the macro instance xdut
    rising: bool
    network: list          # (cell, device) from the output to the rail
    kind: str


def fall_path(column, flat=frozenset()):
    """q of a column that goes 1 to 0: the old word line rises and lets the
    stack discharge the bit line."""
    old = STEP[0]
    return [
        Stage("a_n", "xdut.xdecoder.a0_n", False, [("decoder_input", "xn_invert")], "nmos"),
        Stage("predecode_n", "xdut.xdecoder." + inner("decoder", f"xlow{old}.y_n", flat), True,
              [("decoder_predecode", "xp_a")], "pmos"),
        Stage("predecode", f"xdut.xdecoder.predecode_low{old}", False, [("decoder_predecode", "xn_invert")], "nmos"),
        Stage("sel_n", f"xdut.sel_n{old}", True, [("decoder_select", "xp_a")], "pmos"),
        Stage("select", "xdut.xdriver." + inner("wl_driver", f"xrow{old}.select", flat), False,
              [("wl_driver_row", "xn_first")], "nmos"),
        Stage("wl", f"xdut.wl{old}", True, [("wl_driver_row", "xp_second")], "pmos"),
        Stage("bl", f"xdut.bl{column}", False, [], "stack"),
        Stage("nand", f"xdut.xout.nand{column}", True, [("out_buffer", f"xnand_pbl{column}")], "pmos"),
        Stage("q", f"q{column}", False, [("out_buffer", f"xinv_n{column}")], "nmos"),
    ]


def rise_path(column, flat=frozenset()):
    """q of a column that goes 0 to 1: the new word line falls and turns on
    the column's pull-up."""
    new = STEP[1]
    return [
        Stage("a_n", "xdut.xdecoder.a0_n", False, [("decoder_input", "xn_invert")], "nmos"),
        Stage("a_buf", "xdut.xdecoder.a0_buf", True, [("decoder_input", "xp_buffer")], "pmos"),
        Stage("predecode_n", "xdut.xdecoder." + inner("decoder", f"xlow{new}.y_n", flat), False,
              [("decoder_predecode", "xn_a"), ("decoder_predecode", "xn_b")], "nmos"),
        Stage("predecode", f"xdut.xdecoder.predecode_low{new}", True, [("decoder_predecode", "xp_invert")], "pmos"),
        Stage("sel_n", f"xdut.sel_n{new}", False, [("decoder_select", "xn_a"), ("decoder_select", "xn_b")], "nmos"),
        Stage("select", "xdut.xdriver." + inner("wl_driver", f"xrow{new}.select", flat), True,
              [("wl_driver_row", "xp_first")], "pmos"),
        Stage("wl", f"xdut.wl{new}", False, [("wl_driver_row", "xn_second")], "nmos"),
        Stage("bl", f"xdut.bl{column}", True, [], "pull_up"),
        Stage("nand", f"xdut.xout.nand{column}", False,
              [("out_buffer", f"xnand_nbl{column}"), ("out_buffer", f"xnand_npg{column}")], "nmos"),
        Stage("q", f"q{column}", True, [("out_buffer", f"xinv_p{column}")], "pmos"),
    ]


def rise_column(words):
    """Of the columns that rise on the step, the one with the most present
    cells above the new row, whose nodes the pull-up also charges."""
    old, new = (words[row] for row in STEP)
    rising = [column for column in range(rom.BITS) if not (old >> column) & 1 and (new >> column) & 1]
    if not rising:
        raise BenchError(f"no column rises from word {STEP[0]} to word {STEP[1]}")
    above = lambda column: sum(rom.column_bits(words, column)[STEP[1] + 1:])
    return max(rising, key=above)


# -----------------------------------------------------------------------------
# Bench pieces
# -----------------------------------------------------------------------------
def macro_lines(address, stdcells):
    """The macro as the access bench loads it: standard-cell pin drivers on
    their own supply and an inverter with 10 fF on every output."""
    lines = [f".include {stdcells}", f".include {ROOT / 'spice' / 'bidrom.sp'}",
             "vsupply vdd 0 {vdd}", "vbench vdd_bench 0 {vdd}",
             "vsource_en source_en 0 {vdd}",
             "xdrive_en en source_en vdd_bench 0 sg13g2_buf_1"]
    for bit in range(4):
        lines.append(f"xdrive_a{bit} a{bit} source_a{bit} vdd_bench 0 sg13g2_buf_1")
        if address is not None:
            level = "{vdd}" if (address >> bit) & 1 else "0"
            lines.append(f"vsource_a{bit} source_a{bit} 0 {level}")
    outputs = " ".join(f"q{bit}" for bit in range(rom.BITS))
    lines.append(f"xdut en a0 a1 a2 a3 {outputs} vdd 0 bidrom")
    for bit in range(rom.BITS):
        lines.append(f"xload{bit} load{bit} q{bit} vdd_bench 0 sg13g2_inv_1")
        lines.append(f"xwire{bit} q{bit} 0 cparasitic c=10f")
    return lines


def array_lines(bit_line_net, vddv_net, word_line_nets, well_net, other_bit_lines="0"):
    bits = " ".join(bit_line_net if column == FALL_COLUMN else other_bit_lines for column in range(rom.BITS))
    return [f"xarray {' '.join(word_line_nets)}", f"+ {bits}", f"+ {well_net} {vddv_net} 0 array"]


# -----------------------------------------------------------------------------
# Device runs
# -----------------------------------------------------------------------------
def device_grid(folder, header, netlist, nmos, pmos):
    """Drain current of the stack NMOS and the pull-up PMOS over a grid of
    Vgs and Vds, both referred to a grounded source."""
    body = "\n".join([
        "vd d 0 0", "vg g 0 0", "vdp dp 0 0", "vgp gp 0 0",
        f"xn d g 0 0 sg13_lv_nmos w={nmos.width_um}u l={nmos.length_um}u",
        f"xp dp gp 0 0 sg13_lv_pmos w={pmos.width_um}u l={pmos.length_um}u",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "dc vd 0 0.9 0.01 vg 0 0.9 0.01",
        "let vds = v(d)", "let vgs = v(g)", "let current = -vd#branch",
        "wrdata nmos_grid.txt vgs vds current",
        "dc vdp 0 -0.9 -0.01 vgp 0 -0.9 -0.01",
        "let vds = -v(dp)", "let vgs = -v(gp)", "let current = vdp#branch",
        "wrdata pmos_grid.txt vgs vds current",
        ".endc",
    ])
    run_deck(folder, "devices", body, header, netlist)
    return Grid(read_table(Path(folder) / "nmos_grid.txt")), Grid(read_table(Path(folder) / "pmos_grid.txt"))


class Grid:
    """Bilinear lookup of I(Vgs, Vds) on a 10 mV grid."""

    def __init__(self, table):
        for name in ("vgs", "vds", "current"):
            if name not in table:
                raise BenchError(f"device grid lacks {name}")
        self.points = {(round(vgs, 3), round(vds, 3)): current
                       for vgs, vds, current in zip(table["vgs"], table["vds"], table["current"])}
        self.step = 0.01
        if len(self.points) < 91 * 91:
            raise BenchError(f"device grid has {len(self.points)} points, expected {91 * 91}")

    def __call__(self, vgs, vds):
        i, j = vgs / self.step, vds / self.step
        i0, j0 = min(int(i), 89), min(int(j), 89)
        fi, fj = i - i0, j - j0
        corner = lambda a, b: self.points[(round(a * self.step, 3), round(b * self.step, 3))]
        return ((1 - fi) * (1 - fj) * corner(i0, j0) + fi * (1 - fj) * corner(i0 + 1, j0)
                + (1 - fi) * fj * corner(i0, j0 + 1) + fi * fj * corner(i0 + 1, j0 + 1))

    def vgs_sweep(self, vds):
        levels = [round(k * self.step, 3) for k in range(91)]
        return levels, [self(vgs, vds) for vgs in levels]


def column_currents(folder, header, netlist):
    """Column 14 of the extracted array with every word line and the n-well
    at the supply.
    stack: vddv and every bit line move together, so no pull-up carries
    current into column 14, and a meter on its bit line sees the
    fifteen-present stack alone.
    leak: the bit line at 0 V, so the stack carries nothing and the bit line
    sees the summed pull-up leakage, as in the current-margin plot."""
    word_lines = ["wl"] * rom.WORDS
    stack = "\n".join(["vwl wl 0 0.7", "vbit bit 0 0", "vmeter bit column 0"]
                       + array_lines("column", "bit", word_lines, "wl", "bit") + [
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "dc vbit 0 0.9 0.01 vwl 0.5 0.9 0.05",
        "let wl_level = v(wl)", "let bl_level = v(bit)", "let current = vmeter#branch",
        "wrdata stack.txt wl_level bl_level current",
        ".endc"])
    run_deck(folder, "stack", stack, header, netlist)
    leak = "\n".join(["vwl wl 0 0.7", "vbit bit 0 0"] + array_lines("bit", "wl", word_lines, "wl") + [
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "dc vwl 0.5 0.9 0.05",
        "let supply = v(wl)", "let current = vbit#branch",
        "wrdata leak.txt supply current",
        ".endc"])
    run_deck(folder, "leak", leak, header, netlist)
    return read_table(Path(folder) / "stack.txt"), read_table(Path(folder) / "leak.txt")


def stack_drive(folder, header, netlist, vdd):
    """I_H and I_L of the stack for the bit-line stage: I_H with every word
    line at vdd and the bit line at vdd/2, I_L with the switching row-0 line
    at vdd/2 and the bit line at vdd. vddv and the other bit lines follow
    the bit line, and a meter takes column 14's current alone."""
    word_lines = ["wl_switch"] + ["wl"] * (rom.WORDS - 1)
    body = "\n".join([f"vwl wl 0 {vdd}", f"vswitch wl_switch 0 {vdd}", f"vbit bit 0 {vdd / 2}",
                      "vmeter bit column 0"]
                     + array_lines("column", "bit", word_lines, "wl", "bit") + [
        ".control", "set num_threads=1",
        "op", "let high = vmeter#branch",
        f"alter vswitch dc={vdd / 2}", f"alter vbit dc={vdd}",
        "op", "let low = vmeter#branch",
        'echo "row:drive $&op1.high $&low"',
        ".endc"])
    log = run_deck(folder, "stack_drive", body, header, netlist)
    high, low = tagged_values(log, "drive")[0]
    return high, low


def trip_levels(folder, header, netlist):
    """The bit-line level at which the output NAND2 turns, pg high, against
    the supply."""
    bits = " ".join("bit" for _ in range(rom.BITS))
    outputs = " ".join(f"q{bit}" for bit in range(rom.BITS))
    body = "\n".join(["vsupply vdd 0 0.7", "vbit bit 0 0",
                      f"xout vdd vdd {bits}", f"+ {outputs} pg vdd 0 out_buffer",
                      ".control", "set num_threads=1"]
                     + [line for supply in SUPPLIES for line in (
                         f"alter vsupply dc={supply}",
                         f"dc vbit 0 {supply} 0.002",
                         f"meas dc trip when v(xout.nand{FALL_COLUMN})={supply / 2} fall=1",
                         f'echo "row:trip {supply} $&trip"')]
                     + [".endc"])
    log = run_deck(folder, "trip", body, header, netlist)
    return {round(supply, 3): level for supply, level in tagged_values(log, "trip")}


def network_drive(folder, header, netlist, devices, networks, vdd):
    """I_H and I_L of every stage's driving network: I_H at full gate drive
    with the output at vdd/2, I_L at half gate drive with the output at the
    far rail. The first device in a network is the switching one."""
    lines = [f"vtop top 0 {vdd}"]
    for index, (kind, network) in enumerate(networks):
        for case, gate, output in (("high", vdd, vdd / 2), ("low", vdd / 2, 0.0 if kind == "pmos" else vdd)):
            name = f"n{index}{case}"
            if kind == "nmos":
                lines.append(f"v{name} {name}_0 0 {output}")
                for position, key in enumerate(network):
                    device = find_device(devices, *key)
                    level = gate if position == 0 else vdd
                    lines.append(f"vg{name}_{position} {name}_g{position} 0 {level}")
                    lower = "0" if position == len(network) - 1 else f"{name}_{position + 1}"
                    lines.append(f"x{name}_{position} {name}_{position} {name}_g{position} {lower} 0 "
                                 f"sg13_lv_nmos w={device.width_um}u l={device.length_um}u")
            else:
                lines.append(f"v{name} {name}_0 0 {output}")
                for position, key in enumerate(network):
                    device = find_device(devices, *key)
                    level = vdd - gate if position == 0 else 0.0
                    lines.append(f"vg{name}_{position} {name}_g{position} 0 {level}")
                    upper = "top" if position == len(network) - 1 else f"{name}_{position + 1}"
                    lines.append(f"x{name}_{position} {name}_{position} {name}_g{position} {upper} top "
                                 f"sg13_lv_pmos w={device.width_um}u l={device.length_um}u")
    lines += [".control", "set num_threads=1", "op"]
    for index in range(len(networks)):
        lines += [f"let high{index} = vn{index}high#branch", f"let low{index} = vn{index}low#branch",
                  f'echo "row:drive {index} $&high{index} $&low{index}"']
    lines += [".endc"]
    log = run_deck(folder, "networks", "\n".join(lines), header, netlist)
    drives = {}
    for index, high, low in tagged_values(log, "drive"):
        drives[int(index)] = (abs(high), abs(low))
    if len(drives) != len(networks):
        raise BenchError(f"{len(drives)} network currents for {len(networks)} networks")
    return drives


# -----------------------------------------------------------------------------
# Charge runs
# -----------------------------------------------------------------------------
def column_nets(words, column):
    """Stack nets of a column with the number of present cells below each."""
    plan = arraygen.column_plan(words, column)
    depths = {}
    for row in range(rom.WORDS):
        net = plan.stack[row + 1]
        if net not in ("vss", plan.bit_line):
            depths[net] = sum(plan.bits[:row + 1])
    return depths


def state_capacitances(folder, header, netlist, stdcells, name, address, nodes, vdd):
    """Capacitance of each node at one address, with every listed node held
    at its own settled level by a source. The imaginary part of each
    source's current at 1 MHz gives the node's gate, junction and wiring
    capacitance. The levels agree with the drivers, so no source fights one
    and the operating point is the ordinary one of that address."""
    sources = [f"vnode{index}" for index in range(len(nodes))]
    body = macro_lines(address, stdcells)
    body += [f"{source} {node} 0 dc {level:.5f} ac 1" for source, (node, level) in zip(sources, nodes)]
    body += [".control", "set num_threads=1", f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}"]
    for index, source in enumerate(sources):
        body += [f"let cap{index} = -imag(i({source})) / (2 * pi * {AC_FREQUENCY:g})",
                 f'echo "row:cap {index} $&cap{index}"']
    body += [".endc"]
    log = run_deck(folder, name, "\n".join(body), header, netlist)
    caps = {int(index): cap for index, cap in tagged_values(log, "cap")}
    if sorted(caps) != list(range(len(nodes))):
        raise BenchError(f"{name}: {len(caps)} capacitances for {len(nodes)} nodes")
    return [caps[index] for index in range(len(nodes))]


def path_charges(folder, header, netlist, stdcells, name, path, words, vdd):
    """Charge each stage moves from its old level to vdd/2, from the mean of
    its node's capacitance before and after the step. On the falling column
    the stack nets are charged to vdd before the step, because the access
    starts from a settled read of word 0, and at the bit line's 50% point
    they sit on the conducting stack at depth / N of its level."""
    stack = {}
    if any(stage.kind == "stack" for stage in path):
        stack = column_nets(words, FALL_COLUMN)
    devices = sum(rom.column_bits(words, FALL_COLUMN))

    capacitances = []
    for state, address in (("old", STEP[0]), ("new", STEP[1])):
        nodes = []
        for stage in path:
            high = stage.rising == (state == "new")
            nodes.append((stage.node, vdd if high else 0.0))
        for net in stack:
            nodes.append((f"xdut.xarray.{net}", vdd if state == "old" else 0.0))
        capacitances.append(state_capacitances(folder, header, netlist, stdcells, f"charge_{name}_{state}",
                                               address, nodes, vdd))
    mean = [(old + new) / 2 for old, new in zip(*capacitances)]

    charges = []
    for index, stage in enumerate(path):
        charge = mean[index] * vdd / 2
        if stage.kind == "stack":
            nets = mean[len(path):]
            swings = [vdd - depth / devices * vdd / 2 for depth in stack.values()]
            node_charges = [cap * swing for cap, swing in zip(nets, swings)]
            charge = model.elmore_charge([charge] + node_charges, [devices] + list(stack.values()), devices)
        charges.append(charge)
    return charges, capacitances


# -----------------------------------------------------------------------------
# Transistor access
# -----------------------------------------------------------------------------
def transistor_access(folder, header, netlist, stdcells, nodes, vdd):
    """The step from word 0 to word 1 on the transistors, from the settled
    read of word 0, with the address driven as in the access bench."""
    old, new = STEP
    lines = macro_lines(None, stdcells)
    for bit in range(4):
        before = vdd if (old >> bit) & 1 else 0
        after = vdd if (new >> bit) & 1 else 0
        lines.append(f"vsource_a{bit} source_a{bit} 0 pwl(0 {before} {STEP_AT} {before} {STEP_AT + 1 * NS} {after})")
    saved = ["a0"] + sorted(set(nodes)) + [f"q{bit}" for bit in range(rom.BITS)]
    vectors = " ".join(f"v({node})" for node in saved)
    stop = STOP if vdd >= 0.6 else LOW_SUPPLY_STOP
    lines += [f".tran 0.1n {stop}", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"save {' '.join(saved)}", "run", f"wrdata access.txt {vectors}", ".endc"]
    run_deck(folder, "access", "\n".join(lines), header, netlist)
    return read_table(Path(folder) / "access.txt")


def settle(time, value, level, expect_high, start):
    """Last instant on the wrong side of level after start."""
    last = start
    for index in range(1, len(time)):
        if time[index] < start:
            continue
        if (value[index] < level) if expect_high else (value[index] > level):
            last = time[index]
    if last >= time[-1]:
        raise BenchError("an output has not settled by the end of the run")
    return last


# -----------------------------------------------------------------------------
# Model figures
# -----------------------------------------------------------------------------
def mismatch_coefficients(header):
    """A_VT of sg13_lv_nmos and sg13_lv_pmos in V um, from the kit's
    mismatch library beside the corner models that the header loads."""
    match = re.search(r"^\.lib\s+(\S+)/cornerMOSlv\.lib", Path(header).read_text(), re.MULTILINE)
    if not match:
        raise BenchError(f"{header}: no sg13_lv corner library")
    library = Path(match.group(1)) / MISMATCH_LIBRARY
    if not library.is_file():
        raise BenchError(f"{library}: no mismatch library")
    return parse_mismatch(library.read_text())


def parse_mismatch(text):
    values = {}
    for kind in ("nmos", "pmos"):
        match = re.search(rf"^\.param\s+sg13g2_lv_{kind}_delvto_mm\s*=\s*(\S+)", text, re.MULTILINE)
        if not match:
            raise BenchError(f"no threshold mismatch coefficient for sg13_lv_{kind}")
        try:
            values[kind] = float(match.group(1))
        except ValueError:
            raise BenchError(f"garbled coefficient for sg13_lv_{kind}: {match.group(1)!r}") from None
    return values


def read_error_curves(nmos_grid, pmos_grid, stack_table, leak_table, trips, sigmas, temp, stack_devices, pull_ups):
    """Current margin and bit-failure probability against supply."""
    rows = []
    nmos_slope = model.slope_factor(*nmos_grid.vgs_sweep(0.5), temp)
    pmos_slope = model.slope_factor(*pmos_grid.vgs_sweep(0.5), temp)
    sigma_stack = model.log_sigma(sigmas["nmos"], nmos_slope, temp)
    sigma_pull_up = model.log_sigma(sigmas["pmos"], pmos_slope, temp)
    for supply in SUPPLIES:
        trip = trips[round(supply, 3)]
        nmos_eta = model.dibl(supply / 2, nmos_grid(0, supply / 2), supply, nmos_grid(0, supply), nmos_slope, temp)
        pmos_eta = model.dibl(supply / 2, pmos_grid(0, supply / 2), supply, pmos_grid(0, supply), pmos_slope, temp)
        pull_up_off = model.off_current_law(pmos_grid(0, supply), supply, pmos_slope, pmos_eta, temp)
        stack_off = model.off_current_law(nmos_grid(0, supply), supply, nmos_slope, nmos_eta, temp)
        stack_on_trip = table_at(stack_table, supply, trip)
        stack_on_full = table_at(stack_table, supply, supply)
        leak_full = value_at_supply(leak_table, supply)
        zero = model.log10_zero_failure(stack_on_trip, stack_devices, sigma_stack,
                                        pull_up_off(supply - trip), pull_ups, sigma_pull_up)
        one = model.log10_one_failure(pmos_grid(supply, supply - trip), sigma_pull_up, stack_off(trip), sigma_stack)
        rows.append({
            "supply_v": supply, "trip_v": trip,
            "stack_on_a": stack_on_full, "leak_model_a": pull_ups * pull_up_off(supply), "leak_tran_a": leak_full,
            "log10_zero_fail": zero, "log10_one_fail": one, "log10_fail": max(zero, one),
            "nmos_slope": nmos_slope, "pmos_slope": pmos_slope, "nmos_dibl": nmos_eta, "pmos_dibl": pmos_eta,
        })
    return rows


def table_at(table, supply, level):
    points = [(bl, current) for wl, bl, current in zip(table["wl_level"], table["bl_level"], table["current"])
              if abs(wl - supply) < 1e-6]
    if not points:
        raise BenchError(f"no stack current at a supply of {supply} V")
    return interpolate([p[0] for p in points], [p[1] for p in points], level)


def value_at_supply(table, supply):
    return interpolate(table["supply"], table["current"], supply)


def interpolate(xs, ys, x):
    for (x1, y1), (x2, y2) in zip(zip(xs, ys), zip(xs[1:], ys[1:])):
        if x1 <= x <= x2 + 1e-9:
            return y1 + (y2 - y1) * (x - x1) / (x2 - x1) if x2 > x1 else y1
    raise BenchError(f"{x} lies outside {xs[0]} to {xs[-1]}")


def supply_row(rows, vdd):
    for row in rows:
        if abs(row["supply_v"] - vdd) < 1e-6:
            return row
    raise BenchError(f"no read-error row at {vdd} V")


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    stdcells = Path(os.environ["PDK_ROOT"]) / STDCELLS
    words = rom.load()
    devices = read_cells(netlist)
    nmos = array_device(devices, "nmos", "wl0", f"stack{FALL_COLUMN}_0")
    pmos = array_device(devices, "pmos", f"wl{STEP[1]}", f"bl{rise_column(words)}")

    # mismatch
    coefficients = mismatch_coefficients(header)
    sigmas = {"nmos": model.sigma_vth(coefficients["nmos"], nmos.width_um, nmos.length_um),
              "pmos": model.sigma_vth(coefficients["pmos"], pmos.width_um, pmos.length_um)}

    # read errors against supply
    nmos_grid, pmos_grid = device_grid(folder, header, netlist, nmos, pmos)
    stack_table, leak_table = column_currents(folder, header, netlist)
    trips = trip_levels(folder, header, netlist)
    stack_devices = sum(rom.column_bits(words, FALL_COLUMN))
    rows = read_error_curves(nmos_grid, pmos_grid, stack_table, leak_table, trips, sigmas, temp,
                             stack_devices, stack_devices)
    write_csv(folder / "read_error.csv", rows)
    here = supply_row(rows, round(vdd, 3)) if round(vdd, 3) in [round(s, 3) for s in SUPPLIES] else None

    # access
    column = rise_column(words)
    flat = flat_blocks(netlist)
    paths = {"fall": fall_path(FALL_COLUMN, flat), "rise": rise_path(column, flat)}
    networks, keys = [], {}
    for name, path in paths.items():
        for stage in path:
            if stage.network:
                key = (stage.kind, tuple(stage.network))
                if key not in keys:
                    keys[key] = len(networks)
                    networks.append((stage.kind, stage.network))
    drives = network_drive(folder, header, netlist, schematic_devices(), networks, vdd)
    stack_high, stack_low = stack_drive(folder, header, netlist, vdd)
    pull_up_high = abs(pmos_grid(vdd, vdd / 2))
    pull_up_low = abs(pmos_grid(vdd / 2, vdd))

    nodes = [stage.node for path in paths.values() for stage in path]
    waves = transistor_access(folder, header, netlist, stdcells, nodes, vdd)
    time = waves["time"]
    edge = measure.first_crossing(time, waves["v(a0)"], vdd / 2, STEP_AT - NS, time[-1], "rise")

    stage_rows, totals = [], {}
    for name, path in paths.items():
        charges, capacitances = path_charges(folder, header, netlist, stdcells, name, path, words, vdd)
        model_time, tran_before = 0.0, edge
        for index, stage in enumerate(path):
            if stage.kind == "stack":
                high, low = stack_high, stack_low
            elif stage.kind == "pull_up":
                high, low = pull_up_high, pull_up_low
            else:
                high, low = drives[keys[(stage.kind, tuple(stage.network))]]
            delay = model.stage_delay(charges[index], high, low)
            model_time += delay
            tran_at = measure.first_crossing(time, waves[f"v({stage.node})"], vdd / 2, tran_before, time[-1],
                                             "rise" if stage.rising else "fall")
            stage_rows.append({"path": name, "stage": stage.label, "node": stage.node,
                               "c_old_ff": capacitances[0][index] * 1e15, "c_new_ff": capacitances[1][index] * 1e15,
                               "charge_fc": charges[index] * 1e15, "i_high_ua": high * 1e6, "i_low_ua": low * 1e6,
                               "model_ns": delay / NS, "tran_ns": (tran_at - tran_before) / NS,
                               "model_total_ns": model_time / NS, "tran_total_ns": (tran_at - edge) / NS})
            tran_before = tran_at
        totals[name] = (model_time, tran_before - edge)
    write_csv(folder / "stages.csv", stage_rows)

    words_new = words[STEP[1]]
    tran_worst = max(settle(time, waves[f"v(q{bit})"], vdd / 2, bool((words_new >> bit) & 1), edge) - edge
                     for bit in range(rom.BITS))
    model_worst = max(model_time for model_time, _ in totals.values())
    errors = [abs(model_time - tran) / tran * 100 for model_time, tran in totals.values()]
    errors.append(abs(model_worst - tran_worst) / tran_worst * 100)

    for row in stage_rows:
        print(f"{row['path']}_{row['stage']}_model_ns = {row['model_ns']:.4g}")
        print(f"{row['path']}_{row['stage']}_tran_ns = {row['tran_ns']:.4g}")
    for name, (model_time, tran) in totals.items():
        print(f"{name}_model_ns = {model_time / NS:.4g}")
        print(f"{name}_tran_ns = {tran / NS:.4g}")
    print(f"model_access_ns = {model_worst / NS:.4g}")
    print(f"tran_access_ns = {tran_worst / NS:.4g}")
    print(f"access_error_pct = {max(errors):.4g}")
    print(f"sigma_vth_mv = {max(sigmas.values()) * 1e3:.4g}")
    print(f"sigma_vth_nmos_mv = {sigmas['nmos'] * 1e3:.4g}")
    print(f"sigma_vth_pmos_mv = {sigmas['pmos'] * 1e3:.4g}")
    if here is None:
        raise BenchError(f"the supply {vdd} V is not one of the read-error points")
    print(f"bit_fail_probability = {10 ** here['log10_fail']:.4g}")
    print(f"bit_fail_log10 = {here['log10_fail']:.4g}")
    print(f"bit_fail_sigma = {model.tail_sigma(here['log10_fail']):.4g}")
    print(f"zero_fail_log10 = {here['log10_zero_fail']:.4g}")
    print(f"one_fail_log10 = {here['log10_one_fail']:.4g}")
    print(f"trip_v = {here['trip_v']:.4g}")
    print(f"margin_tran = {here['stack_on_a'] / here['leak_tran_a']:.4g}")
    print(f"margin_model = {here['stack_on_a'] / here['leak_model_a']:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, ModelError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
