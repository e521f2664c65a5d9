# -----------------------------------------------------------------------------
# liberty.py  Liberty characterisation of the drawn macro
# -----------------------------------------------------------------------------
"""Runs as the command bench `liberty` of views/characterise.toml.

Every transient includes $SIGNOFF_HEADER and the extracted top cell from
$SIGNOFF_NETLIST, starts from its own operating point and drives one input
with a straight ramp, as signoff's arcs check does. The side-state search
runs every single-bit address step, every wake and every clamp at the first
grid point, and each arc's tables are then taken at its slowest state alone.
"""

import argparse
import concurrent.futures
import itertools
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from bidrom import rom
from bidrom.views import file_checksum, layout_checksum

ROOT = Path(__file__).resolve().parent.parent
CELL = "bidrom"
LAYOUT = Path("build/layout/bidrom.gds")
NETLIST = Path("build/extracted/bidrom_drawn.spice")
VIEWS = Path("views")
NS = 1e-9
FF = 1e-15

# -----------------------------------------------------------------------------
# Pins, grid and timing
# -----------------------------------------------------------------------------
ADDRESS_BITS = 4
ADDRESS = tuple(f"a{bit}" for bit in range(ADDRESS_BITS))
INPUTS = ("en",) + ADDRESS
OUTPUTS = tuple(f"q{bit}" for bit in range(rom.BITS))
PORTS = INPUTS + OUTPUTS + ("vdd", "vss")

# index_1 runs from about an sg13g2_buf_1 edge into the macro pin to a slow
# edge, index_2 from one sg13g2_inv_1 input to 50 fF.
SLEWS_NS = (0.05, 0.15, 0.4, 1.0, 2.5)
LOADS_FF = (2.5, 6.0, 14.0, 28.0, 50.0)

SLEW_LOWER = 0.2
SLEW_UPPER = 0.8
EDGE_START_NS = 0.2
WINDOW_NS = {"tt": 40.0, "ss": 100.0, "ff": 30.0}
# The header's gate falls slowly, so a wake takes longer than any address step
WAKE_WINDOW_NS = {"tt": 80.0, "ss": 200.0, "ff": 60.0}
WINDOW_RETRIES = 2
SETTLED_SHARE = 0.8
LEVEL_MARGIN = 0.1
BATCH = 6

# The check's own tolerances. At the default trtol a transient is 2.6 times
# faster and its delays move by under 0.3%, but a fast output edge gets too
# few points and its slew reads up to 25% long. A few slow address ramps stop
# with 'timestep too small' and are run again at a tighter reltol, then with
# trapezoidal integration.
OPTIONS = (
    "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-11",
    "klu method=gear reltol=1e-4 chgtol=1e-16 trtol=0.15 abstol=1e-11",
    "klu method=trap reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-11",
)


class CharacterisationError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Function of the code
# -----------------------------------------------------------------------------
def minterm(address, bits=ADDRESS_BITS):
    return " & ".join(("" if (address >> bit) & 1 else "!") + f"a{bit}" for bit in reversed(range(bits)))


def function_of(words, column):
    """Liberty function of one output: the minterms of its column ANDed with en."""
    bits = int(math.log2(len(words)))
    if 1 << bits != len(words):
        raise CharacterisationError(f"{len(words)} words is no power of two")
    terms = [f"({minterm(address, bits)})" for address, word in enumerate(words) if (word >> column) & 1]
    if not terms:
        return "0"
    return f"en & ({' | '.join(terms)})"


def output_level(words, column, en, address):
    return int(bool(en) and (words[address] >> column) & 1)


# -----------------------------------------------------------------------------
# Transitions and trials
# -----------------------------------------------------------------------------
@dataclass(frozen=True, order=True)
class Transition:
    """One input edge from a settled state: pin moves, the address is the one held before."""

    pin: str
    address: int
    rising: bool

    def before(self):
        levels = {"en": 1} | {name: (self.address >> bit) & 1 for bit, name in enumerate(ADDRESS)}
        if self.pin == "en":
            levels["en"] = int(not self.rising)
        return levels

    def after(self):
        levels = self.before()
        levels[self.pin] = 1 - levels[self.pin]
        return levels

    @property
    def name(self):
        return f"{self.pin}{'r' if self.rising else 'f'}_{self.address:x}"


def levels_address(levels):
    return sum(levels[name] << bit for bit, name in enumerate(ADDRESS))


def outputs_of(words, levels):
    address = levels_address(levels)
    return {name: output_level(words, column, levels["en"], address) for column, name in enumerate(OUTPUTS)}


def search_transitions():
    """Every single-bit address step with en high, every wake and every clamp."""
    steps = [Transition(pin, address, not (address >> bit) & 1)
             for address in range(1 << ADDRESS_BITS) for bit, pin in enumerate(ADDRESS)]
    enables = [Transition("en", address, rising) for rising in (True, False) for address in range(1 << ADDRESS_BITS)]
    return steps + enables


@dataclass(frozen=True)
class Trial:
    transition: Transition
    slew: float
    load: float
    window: float

    @property
    def ramp(self):
        return self.slew / (SLEW_UPPER - SLEW_LOWER)

    @property
    def middle(self):
        return EDGE_START_NS * NS + self.ramp / 2

    @property
    def stop(self):
        return EDGE_START_NS * NS + self.ramp + self.window


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
SAVED = [f"v({pin})" for pin in INPUTS + OUTPUTS] + [f"i(v{pin})" for pin in INPUTS] + ["i(vvdd)"]


def pwl(trial, pin, vdd):
    levels = trial.transition.before()
    low = levels[pin] * vdd
    if pin != trial.transition.pin:
        return f"0 {low:.6g} 1 {low:.6g}"
    high = vdd - low
    start = EDGE_START_NS * NS
    return f"0 {low:.6g} {start:.6g} {low:.6g} {start + trial.ramp:.6g} {high:.6g} 1 {high:.6g}"


def trial_deck(trials, stem, header, netlist, vdd, options):
    first = trials[0]
    lines = [f"* {CELL} liberty batch {stem}", f'.include "{header}"', f'.include "{netlist}"',
             f"xdut {' '.join(PORTS)} {CELL}", f"vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    lines += [f"v{pin} {pin} 0 pwl({pwl(first, pin, vdd)})" for pin in INPUTS]
    lines += [f"cload_{pin} {pin} 0 {first.load:.6g}" for pin in OUTPUTS]
    lines += [f".option noinit {options}", ".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(SAVED)}"]
    for index, trial in enumerate(trials):
        lines += [f"alter @v{pin}[pwl] = [ {pwl(trial, pin, vdd)} ]" for pin in INPUTS]
        lines += [f"alter cload_{pin} = {trial.load:.6g}" for pin in OUTPUTS]
        longest = trial.window / 20
        lines += [f"tran {longest / 10:.6g} {trial.stop:.6g} 0 {longest:.6g}",
                  f"wrdata {stem}.{index}.txt {' '.join(SAVED)}", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def log_errors(text):
    """Lines that void a run. The singular-matrix warnings of gmin stepping do not."""
    found = [line.strip() for line in text.splitlines()
             if re.search(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted due to error", line, re.I)]
    if "transient op" in text.lower():
        found.append("an operating point fell back to a transient one, so the start was not the settled state")
    return found


# -----------------------------------------------------------------------------
# Waveforms and measurements
# -----------------------------------------------------------------------------
def read_waves(path):
    """{vector name: values}, with time, from a wrdata file written with wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"{path}: no waveform")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise CharacterisationError(f"{path}: no waveform rows")
    names = [name.lower() for name in lines[0]]
    expected = ["time"] + [name.lower() for name in SAVED]
    if names != expected:
        raise CharacterisationError(f"{path}: columns {' '.join(names[:4])}... are not the saved vectors")
    try:
        data = np.array(lines[1:], dtype=float)
    except ValueError:
        raise CharacterisationError(f"{path}: a row is garbled") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.isfinite(data).all():
        raise CharacterisationError(f"{path}: a row is garbled")
    if (np.diff(data[:, 0]) <= 0).any():
        raise CharacterisationError(f"{path}: time does not rise")
    return dict(zip(names, data.T))


def crossings(time, values, level, rising):
    over = (values - level) * (1 if rising else -1)
    at = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    return time[at] + (time[at + 1] - time[at]) * over[at] / (over[at] - over[at + 1])


def charge(time, current):
    """What a source delivered, less its standing current at the end."""
    excess = current - current[-1]
    return float(np.sum((excess[1:] + excess[:-1]) / 2 * np.diff(time)))


@dataclass
class Result:
    trial: Trial
    delays: dict = field(default_factory=dict)
    first_delays: dict = field(default_factory=dict)
    slews: dict = field(default_factory=dict)
    glitches: dict = field(default_factory=dict)
    energy: float = 0.0
    pin_charge: float = 0.0
    settled: bool = True
    unsettled: str = ""


def measure(trial, waves, words, vdd):
    """Delays, slews, glitches, supply energy and input charge of one trial.

    A result is unsettled when an output crosses late in its window, so
    that the trial is run again with a longer one. An output that starts
    or ends at the wrong level fails.
    """
    transition, time = trial.transition, waves["time"]
    if time[-1] < trial.stop * 0.9999:
        raise CharacterisationError(f"{transition.name}: the run ended at {time[-1] / NS:.3g} ns of {trial.stop / NS:.3g}")
    before, after = outputs_of(words, transition.before()), outputs_of(words, transition.after())
    result = Result(trial)
    latest = EDGE_START_NS * NS + trial.ramp + SETTLED_SHARE * trial.window
    for pin in OUTPUTS:
        volts = waves[f"v({pin})"]
        if abs(volts[0] - before[pin] * vdd) > LEVEL_MARGIN * vdd:
            raise CharacterisationError(f"{transition.name}: {pin} starts at {volts[0]:.3f} V where the code gives {before[pin]}")
        if abs(volts[-1] - after[pin] * vdd) > LEVEL_MARGIN * vdd:
            result.settled = False
            result.unsettled = f"{pin} ends at {volts[-1]:.3f} V where the code gives {after[pin]}"
            continue
        if before[pin] == after[pin]:
            away = (volts if before[pin] == 0 else vdd - volts) / vdd
            result.glitches[pin] = float(away.max())
            continue
        rising = bool(after[pin])
        middle = crossings(time, volts, vdd / 2, rising)
        lower = crossings(time, volts, SLEW_LOWER * vdd, rising)
        upper = crossings(time, volts, SLEW_UPPER * vdd, rising)
        if not len(middle) or not len(lower) or not len(upper):
            raise CharacterisationError(f"{transition.name}: {pin} never crosses its thresholds")
        if middle[-1] > latest:
            result.settled = False
            result.unsettled = f"{pin} crosses at {middle[-1] / NS:.3g} ns, late in its window"
        result.delays[pin] = float(middle[-1] - trial.middle)
        result.first_delays[pin] = float(middle[0] - trial.middle)
        result.slews[pin] = float(abs(upper[-1] - lower[-1]))
        if result.delays[pin] <= 0 or result.slews[pin] <= 0:
            raise CharacterisationError(f"{transition.name}: {pin} has a delay or slew of zero or less")
    result.energy = -vdd * charge(time, waves["i(vvdd)"])
    result.pin_charge = abs(charge(time, waves[f"i(v{transition.pin})"]))
    return result


# -----------------------------------------------------------------------------
# Runner
# -----------------------------------------------------------------------------
class Runner:
    def __init__(self, folder, header, netlist, vdd, words, jobs):
        self.folder, self.header, self.netlist = Path(folder), header, netlist
        self.vdd, self.words, self.jobs = vdd, words, max(1, jobs)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.transients = 0
        self.batches = itertools.count()

    def ngspice(self, stem, deck):
        (self.folder / f"{stem}.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=self.folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (self.folder / f"{stem}.log").write_text(log)
        errors = log_errors(log)
        if done.returncode != 0:
            errors.append(f"exit code {done.returncode}")
        return errors

    def batch(self, trials):
        """Results of one ngspice session. Trials that ngspice stopped are run again with the next options."""
        results, pending = {}, list(trials)
        for options in OPTIONS:
            stem = f"batch{next(self.batches)}"
            errors = self.ngspice(stem, trial_deck(pending, stem, self.header, self.netlist, self.vdd, options))
            failed = []
            for index, trial in enumerate(pending):
                path = self.folder / f"{stem}.{index}.txt"
                try:
                    results[trial] = measure(trial, read_waves(path), self.words, self.vdd)
                except CharacterisationError:
                    if not errors:
                        raise
                    failed.append(trial)
                path.unlink(missing_ok=True)
            self.transients += len(pending)
            if not failed:
                return [results[trial] for trial in trials]
            pending = failed
        raise CharacterisationError(f"{stem}: ngspice failed with every option set: {errors[0]} (see {self.folder / stem}.log)")

    def run(self, trials):
        """{trial: Result}, each window lengthened until its outputs settle."""
        done, pending = {}, list(trials)
        for _ in range(WINDOW_RETRIES + 1):
            if not pending:
                break
            size = min(BATCH, -(-len(pending) // self.jobs))
            chunks = [pending[start:start + size] for start in range(0, len(pending), size)]
            with concurrent.futures.ThreadPoolExecutor(self.jobs) as pool:
                found = [result for results in pool.map(self.batch, chunks) for result in results]
            pending, last = [], None
            for result in found:
                trial = result.trial
                if result.settled:
                    done[trial] = result
                else:
                    last = result
                    pending.append(Trial(trial.transition, trial.slew, trial.load, trial.window * 2))
        if pending:
            raise CharacterisationError(f"{last.trial.transition.name}: {last.unsettled}, after {WINDOW_RETRIES} longer runs")
        by_key = {(result.trial.transition, result.trial.slew, result.trial.load): result for result in done.values()}
        return {trial: by_key[(trial.transition, trial.slew, trial.load)] for trial in trials}

    def leakage(self):
        """{(en, address): watts} from the DC operating point, all sources."""
        states = [(en, address) for en in (0, 1) for address in range(1 << ADDRESS_BITS)]
        lines = [f"* {CELL} liberty leakage", f'.include "{self.header}"', f'.include "{self.netlist}"',
                 f"xdut {' '.join(PORTS)} {CELL}", f"vvdd vdd 0 {self.vdd}", "vvss vss 0 0"]
        lines += [f"v{pin} {pin} 0 0" for pin in INPUTS]
        lines += [f"cload_{pin} {pin} 0 {LOADS_FF[0] * FF:.6g}" for pin in OUTPUTS]
        lines += [".option klu", ".control"]
        for index, (en, address) in enumerate(states):
            levels = {"en": en} | {name: (address >> bit) & 1 for bit, name in enumerate(ADDRESS)}
            lines += [f"alter v{pin} = {levels[pin] * self.vdd:.6g}" for pin in INPUTS]
            sources = [f"{self.vdd} * i(vvdd)"] + [f"{levels[pin] * self.vdd:.6g} * i(v{pin})" for pin in INPUTS]
            lines += ["op", f"let leak{index} = -({' + '.join(sources)})", f"echo row:leak {index} $&leak{index}"]
        lines += ["quit", ".endc", ".end"]
        errors = self.ngspice("leakage", "\n".join(lines) + "\n")
        if errors:
            raise CharacterisationError(f"leakage: ngspice failed: {errors[0]}")
        return parse_leakage((self.folder / "leakage.log").read_text(), states)


def parse_leakage(log, states):
    rows = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "row:leak":
            try:
                rows[int(fields[1])] = float(fields[2])
            except ValueError:
                raise CharacterisationError(f"garbled leakage line {line.strip()!r}") from None
    if sorted(rows) != list(range(len(states))):
        raise CharacterisationError(f"leakage: {len(rows)} of {len(states)} states were printed")
    if not all(math.isfinite(watts) and watts > 0 for watts in rows.values()):
        raise CharacterisationError("leakage: a state draws no power")
    return {state: rows[index] for index, state in enumerate(states)}


# -----------------------------------------------------------------------------
# Arcs and their slowest side states
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class ArcEdge:
    """An output edge made by one edge of a related pin. An output that is not
    unate in the pin has edges of both senses, each with its own slowest state."""

    output: str
    related: str
    rising: bool
    related_rising: bool

    @property
    def positive(self):
        return self.rising == self.related_rising


def arc_edges(words):
    """{ArcEdge: [transitions that make it]}, over every settled start with en high, and the wakes and clamps."""
    found = {}
    for transition in search_transitions():
        before, after = outputs_of(words, transition.before()), outputs_of(words, transition.after())
        for pin in OUTPUTS:
            if before[pin] != after[pin]:
                edge = ArcEdge(pin, transition.pin, bool(after[pin]), transition.rising)
                found.setdefault(edge, []).append(transition)
    return found


def slowest(candidates):
    """The key of the largest delay; a tie goes to the smallest key, so the pick never hangs on order."""
    if not candidates:
        raise CharacterisationError("no side state to pick from")
    return max(sorted(candidates, key=lambda pair: pair[1]), key=lambda pair: pair[0])[1]


def pick_states(edges, delays):
    """{ArcEdge: its slowest transition}, from {(transition, output): delay} at the search point."""
    chosen = {}
    for edge, transitions in edges.items():
        candidates = []
        for transition in transitions:
            if (transition, edge.output) not in delays:
                raise CharacterisationError(f"no delay of {edge.related} to {edge.output} from {transition.name}")
            candidates.append((delays[(transition, edge.output)], transition))
        chosen[edge] = slowest(candidates)
    return chosen


def side_state(transition):
    """Liberty when of a transition's side state: every input but the moving one."""
    levels = transition.before()
    names = ["en"] * (transition.pin != "en") + [name for name in reversed(ADDRESS) if name != transition.pin]
    return " & ".join(("" if levels[name] else "!") + name for name in names)


def sense(edge):
    return "positive_unate" if edge.positive else "negative_unate"


# -----------------------------------------------------------------------------
# Liberty text
# -----------------------------------------------------------------------------
@dataclass
class Group:
    """One timing group, with one internal_power group at the same when."""

    output: str
    related: str
    when: str
    sense: str
    tables: dict
    energy: dict


@dataclass
class Library:
    corner: str
    vdd: float
    temperature: float
    area: float
    slews: tuple
    loads: tuple
    capacitance: dict
    functions: dict
    leakage: dict
    groups: list
    header: list


def numbers(values):
    return ", ".join(f"{value:.6g}" for value in values)


def table_lines(name, template, rows, indent):
    pad = " " * indent
    lines = [f"{pad}{name} ({template}) {{", f'{pad}  values ( \\']
    lines += [f'{pad}    "{numbers(row)}"' + (", \\" if index < len(rows) - 1 else " \\") for index, row in enumerate(rows)]
    return lines + [f"{pad}  );", f"{pad}}}"]


def render(library):
    """The whole .lib text."""
    corner, vdd = library.corner, library.vdd
    conditions = f"{corner}_{vdd:.2f}v_{library.temperature:g}c".replace(".", "p").replace("-", "m")
    lines = ["/*", *(f" * {line}".rstrip() for line in library.header), " */", f"library ({CELL}_{corner}) {{"]
    attributes = [
        ("delay_model", "table_lookup"), ("time_unit", '"1ns"'), ("voltage_unit", '"1V"'),
        ("current_unit", '"1uA"'), ("pulling_resistance_unit", '"1kohm"'), ("leakage_power_unit", '"1nW"'),
        ("nom_process", "1"), ("nom_voltage", f"{vdd:g}"), ("nom_temperature", f"{library.temperature:g}"),
        ("default_operating_conditions", conditions),
        ("in_place_swap_mode", "match_footprint"),
        ("slew_derate_from_library", "1"),
    ]
    for edge in ("rise", "fall"):
        attributes += [(f"input_threshold_pct_{edge}", "50"), (f"output_threshold_pct_{edge}", "50"),
                       (f"slew_lower_threshold_pct_{edge}", f"{SLEW_LOWER * 100:g}"),
                       (f"slew_upper_threshold_pct_{edge}", f"{SLEW_UPPER * 100:g}")]
    attributes += [("default_max_transition", f"{library.slews[-1]:g}"), ("default_fanout_load", "1"),
                   ("default_cell_leakage_power", "0"), ("default_inout_pin_cap", "0"),
                   ("default_input_pin_cap", "0"), ("default_output_pin_cap", "0"), ("default_leakage_power_density", "0")]
    width = max(len(key) for key, _ in attributes)
    lines += [f"  {key:<{width}} : {value};" for key, value in attributes]
    lines += ["  capacitive_load_unit (1, pf);", f"  voltage_map (vdd, {vdd:g});", "  voltage_map (vss, 0);", ""]
    lines += [f"  operating_conditions ({conditions}) {{", "    process : 1;", f"    voltage : {vdd:g};",
              f"    temperature : {library.temperature:g};", "  }", ""]
    slews, loads = numbers(library.slews), numbers(load * 1e12 for load in library.loads)
    lines += ["  lu_table_template (delay_template) {", "    variable_1 : input_net_transition;",
              "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{slews}");', f'    index_2 ("{loads}");', "  }"]
    # Energy is taken at the first grid point only, where the search ran every step.
    lines += ["  power_lut_template (energy_template) {", "    variable_1 : input_transition_time;",
              "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{library.slews[0]:g}");',
              f'    index_2 ("{library.loads[0] * 1e12:g}");', "  }"]
    lines += ["", f"  cell ({CELL}) {{", f"    area : {library.area:.4f};", "    dont_touch : true;", "    dont_use : true;",
              "    is_macro_cell : true;", ""]
    lines += ["    pg_pin (vdd) {", "      voltage_name : vdd;", "      pg_type : primary_power;", "    }",
              "    pg_pin (vss) {", "      voltage_name : vss;", "      pg_type : primary_ground;", "    }", ""]
    states = library.leakage
    lines.append(f"    cell_leakage_power : {sum(states.values()) / len(states) * 1e9:.6g};")
    for when, watts in states.items():
        lines += ["    leakage_power () {", f'      when : "{when}";', f"      value : {watts * 1e9:.6g};", "    }"]
    for pin in INPUTS:
        lines += ["", f"    pin ({pin}) {{", "      direction : input;", "      related_power_pin : vdd;",
                  "      related_ground_pin : vss;", f"      capacitance : {library.capacitance[pin] * 1e12:.6g};", "    }"]
    for pin in OUTPUTS:
        lines += ["", f"    pin ({pin}) {{", "      direction : output;", "      related_power_pin : vdd;",
                  "      related_ground_pin : vss;", f"      max_capacitance : {library.loads[-1] * 1e12:g};",
                  f'      function : "{library.functions[pin]}";']
        for group in (group for group in library.groups if group.output == pin):
            lines += ["      timing () {", f'        related_pin : "{group.related}";', "        timing_type : combinational;",
                      f"        timing_sense : {group.sense};", f'        when : "{group.when}";', f'        sdf_cond : "{group.when}";']
            for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                if name in group.tables:
                    lines += table_lines(name, "delay_template", group.tables[name], 8)
            lines.append("      }")
        for group in (group for group in library.groups if group.output == pin and group.energy):
            lines += ["      internal_power () {", f'        related_pin : "{group.related}";', f'        when : "{group.when}";']
            for name in ("rise_power", "fall_power"):
                lines += table_lines(name, "energy_template", group.energy[name], 8)
            lines.append("      }")
        lines.append("    }")
    lines += ["  }", "}"]
    return "\n".join(lines) + "\n"


def read_table(text, output, related, when, name):
    """Rows of one table of a rendered library, for tests and the Verilog view."""
    pin = re.search(rf"\n    pin \({output}\) \{{(.*?)\n    \}}", text, re.S)
    if not pin:
        raise CharacterisationError(f"no pin {output}")
    for group in re.findall(r"\n      timing \(\) \{(.*?)\n      \}", pin[1], re.S):
        if f'related_pin : "{related}";' in group and f'when : "{when}";' in group:
            found = re.search(rf"{name} \(\w+\) \{{\s*values \( \\\s*(.*?)\);", group, re.S)
            if found:
                return [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', found[1])]
    raise CharacterisationError(f"no {name} of {related} to {output} when {when}")


# -----------------------------------------------------------------------------
# Area and netlist
# -----------------------------------------------------------------------------
def layout_area(path):
    import gdstk

    (left, bottom), (right, top) = gdstk.read_gds(str(path)).top_level()[0].bounding_box()
    return round((right - left) * 1000) * round((top - bottom) * 1000) / 1e6


def simulated_netlist_matches(copy, source):
    """Whether signoff's copy holds exactly the source's cards, its own comments aside."""
    def cards(path):
        return [line for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("*")]
    return cards(copy) == cards(source)


# -----------------------------------------------------------------------------
# Characterisation
# -----------------------------------------------------------------------------
def grid_trials(transitions, window, slews=None, loads=None, wake_window=None):
    slews = SLEWS_NS if slews is None else slews
    loads = LOADS_FF if loads is None else loads
    wake_window = window if wake_window is None else wake_window

    def window_of(transition):
        return wake_window if transition.pin == "en" and transition.rising else window

    return [Trial(transition, slew * NS, load * FF, window_of(transition))
            for transition in transitions for slew in slews for load in loads]


def characterise(runner, corner, words, record, slews=SLEWS_NS, loads=LOADS_FF):
    window = WINDOW_NS[corner] * NS
    wake_window = WAKE_WINDOW_NS[corner] * NS
    edges = arc_edges(words)

    # Side-state search
    search = runner.run(grid_trials(search_transitions(), window, slews[:1], loads[:1], wake_window))
    delays = {(trial.transition, pin): delay for trial, result in search.items() for pin, delay in result.delays.items()}
    chosen = pick_states(edges, delays)
    record["search"] = [{"transition": trial.transition.name, "delays_ns": {pin: round(delay / NS, 4) for pin, delay in result.delays.items()},
                         "energy_fj": round(result.energy / FF, 3), "glitches": {pin: round(share, 3) for pin, share in result.glitches.items() if share > 0.1}}
                        for trial, result in search.items()]

    # Tables at the chosen states
    needed = sorted(set(chosen.values()))
    rest = [trial for trial in grid_trials(needed, window, slews, loads, wake_window) if not (trial.slew == slews[0] * NS and trial.load == loads[0] * FF)]
    grid = runner.run(rest) | {trial: result for trial, result in search.items() if trial.transition in needed}
    at = {(trial.transition, round(trial.slew / NS, 6), round(trial.load / FF, 6)): result for trial, result in grid.items()}

    def table(transition, output, kind):
        return [[getattr(at[(transition, slew, load)], kind)[output] / NS for load in loads] for slew in slews]

    first = {trial.transition: result for trial, result in search.items()}

    def energy_per_output(transition):
        result = first[transition]
        switching = [pin for pin in OUTPUTS if pin in result.delays]
        load = loads[0] * FF * runner.vdd ** 2 / 2 * len(switching)
        return (result.energy - load) / len(switching)

    groups = []
    pairs = {(edge.output, edge.related, edge.positive) for edge in chosen}
    for output, related, positive in sorted(pairs, key=lambda key: (OUTPUTS.index(key[0]), INPUTS.index(key[1]), not key[2])):
        picks = {rising: chosen.get(ArcEdge(output, related, rising, rising == positive)) for rising in (True, False)}
        by_state = {}
        for rising, transition in picks.items():
            if transition is None:
                continue
            by_state.setdefault(side_state(transition), []).append((rising, transition))
        for when, pairs in by_state.items():
            tables, senses = {}, set()
            for rising, transition in pairs:
                edge = "rise" if rising else "fall"
                tables[f"cell_{edge}"] = table(transition, output, "delays")
                tables[f"{edge}_transition"] = table(transition, output, "slews")
                senses.add(sense(ArcEdge(output, related, rising, rising == positive)))
            if len(senses) != 1:
                raise CharacterisationError(f"{related} to {output} when {when} has both senses")
            # Energy of both edges at this side state, each shared among the outputs that switch
            transition = pairs[0][1]
            reverse = Transition(transition.pin, levels_address(transition.after()), not transition.rising)
            energies = {transition: energy_per_output(transition), reverse: energy_per_output(reverse)}
            made = {}
            for step in energies:
                rises = outputs_of(words, step.after())[output] == 1
                made["rise_power" if rises else "fall_power"] = [[energies[step] / 1e-12]]
            groups.append(Group(output, related, when, senses.pop(), tables, made))
    record["chosen"] = {f"{edge.related}{'r' if edge.related_rising else 'f'}-{edge.output}-{'rise' if edge.rising else 'fall'}": transition.name
                        for edge, transition in sorted(chosen.items(), key=lambda item: (item[0].output, item[0].related, item[0].rising, item[0].related_rising))}

    # Pin capacitance at the first grid point
    capacitance = {}
    for pin in INPUTS:
        charges = [result.pin_charge for trial, result in search.items() if trial.transition.pin == pin]
        capacitance[pin] = float(np.mean(charges)) / runner.vdd

    leakage = runner.leakage()
    states = {"!en": [watts for (en, _), watts in leakage.items() if not en], "en": [watts for (en, _), watts in leakage.items() if en]}
    record["leakage_nw"] = {when: [round(watts * 1e9, 4) for watts in values] for when, values in states.items()}
    return groups, capacitance, {when: float(np.mean(values)) for when, values in states.items()}, search, grid


def summary(groups, search):
    """Figures to print: worst delays by kind at the first and last grid point."""
    figures = {}
    for kind, pins in (("a_to_q", ADDRESS), ("en_rise_to_q", ("en",)), ("en_fall_to_q", ("en",))):
        names = [name for name in ("cell_rise", "cell_fall")
                 if kind == "a_to_q" or (name == "cell_rise") == (kind == "en_rise_to_q")]
        values = [(group.tables[name][0][0], group.tables[name][-1][-1]) for group in groups
                  if group.related in pins for name in names if name in group.tables]
        if values:
            figures[f"{kind}_fast_ns"] = min(value[0] for value in values)
            figures[f"{kind}_ns"] = max(value[0] for value in values)
            figures[f"{kind}_slow_edge_heavy_ns"] = max(value[1] for value in values)
    glitches = [share for result in search.values() for share in result.glitches.values()]
    figures["largest_glitch_ratio"] = max(glitches, default=0.0)
    return figures


def verilog_view(words, text):
    """A plain Verilog view with the macro's own pin names, and path delays from the middle of the typical tables."""
    lines = ["// " + "-" * 77, "// bidrom.v  Plain Verilog view of the macro, with its pin names",
             "// " + "-" * 77, "// Generated by bidrom/liberty.py from rom/code.hex and views/bidrom_tt.lib. Do not edit.",
             "`timescale 1ns/1ps", "", f"module {CELL} (", f"    input  {', '.join(INPUTS)},", f"    output {', '.join(OUTPUTS)}", ");", ""]
    for column, pin in enumerate(OUTPUTS):
        expression = function_of(words, column).replace("!", "~")
        lines.append(f"  assign {pin} = {expression};")
    lines += ["", "  specify"]
    for column, pin in enumerate(OUTPUTS):
        block = re.search(rf"\n    pin \({pin}\) \{{(.*?)\n    \}}", text, re.S)
        for related in INPUTS:
            delays = {}
            for group in re.findall(r"\n      timing \(\) \{(.*?)\n      \}", block[1] if block else "", re.S):
                if f'related_pin : "{related}";' not in group:
                    continue
                for edge in ("rise", "fall"):
                    found = re.search(rf"cell_{edge} \(\w+\) \{{\s*values \( \\\s*(.*?)\);", group, re.S)
                    if found:
                        rows = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', found[1])]
                        delays[edge] = max(delays.get(edge, 0.0), rows[len(rows) // 2][len(rows[0]) // 2])
            if delays:
                rise = delays.get("rise", delays.get("fall"))
                fall = delays.get("fall", delays.get("rise"))
                lines.append(f"    ({related} => {pin}) = ({rise:.3f}, {fall:.3f});")
    lines += ["  endspecify", "", "endmodule", ""]
    return "\n".join(lines)


def grid(text):
    return tuple(float(value) for value in text.split(","))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise the drawn macro at the corner that signoff sets.")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("BIDROM_LIBERTY_JOBS", "1")))
    parser.add_argument("--out", type=Path, default=VIEWS)
    parser.add_argument("--slews", type=grid, default=SLEWS_NS, help="index_1 in ns, for trial runs")
    parser.add_argument("--loads", type=grid, default=LOADS_FF, help="index_2 in fF, for trial runs")
    arguments = parser.parse_args(argv)

    started = time.monotonic()
    corner = os.environ["SIGNOFF_CORNER"]
    vdd, temperature = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    if corner not in WINDOW_NS:
        raise CharacterisationError(f"corner {corner} has no window")
    if not simulated_netlist_matches(netlist, ROOT / NETLIST):
        raise CharacterisationError(f"{NETLIST} changed after signoff copied it, so its checksum would not be the simulated netlist's")
    netlist_sum, layout_sum, area = file_checksum(ROOT / NETLIST), layout_checksum(ROOT / LAYOUT), layout_area(ROOT / LAYOUT)

    words = rom.load()
    runner = Runner(folder / "runs", header, netlist, vdd, words, arguments.jobs)
    record = {"corner": corner, "vdd": vdd, "temperature": temperature}
    groups, capacitance, leakage, search, _ = characterise(runner, corner, words, record, arguments.slews, arguments.loads)

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    core = resource.getrusage(resource.RUSAGE_CHILDREN)
    minutes = (time.monotonic() - started) / 60
    core_minutes = (core.ru_utime + core.ru_stime) / 60
    header_lines = [
        f"{CELL}_{corner}.lib  Liberty view of the drawn {CELL} macro at {corner}",
        "",
        "Generated by bidrom/liberty.py through `make liberty`, do not edit.",
        f"run      signoff sim views/characterise.toml liberty --corner {corner}",
        f"commit   {commit}{' with local changes' if dirty else ''}",
        f"cost     {runner.transients} transients, {minutes:.1f} minutes wall, {core_minutes:.1f} core-minutes",
        f"layout   {LAYOUT} sha256 {layout_sum}",
        f"netlist  {NETLIST} sha256 {netlist_sum}",
        "The layout checksum is over the top cell's flattened polygons and labels,",
        "sorted, since gdstk stamps each GDS file with the time it was written.",
    ]
    library = Library(corner, vdd, temperature, area, arguments.slews, tuple(load * FF for load in arguments.loads), capacitance,
                      {pin: function_of(words, column) for column, pin in enumerate(OUTPUTS)}, leakage, groups, header_lines)
    text = render(library)
    arguments.out.mkdir(parents=True, exist_ok=True)
    (arguments.out / f"{CELL}_{corner}.lib").write_text(text)
    (folder / f"{CELL}_{corner}.lib").write_text(text)
    if corner == "tt":
        (arguments.out / f"{CELL}.v").write_text(verilog_view(words, text))
    record["figures"] = summary(groups, search)
    (folder / "record.json").write_text(json.dumps(record, indent=1) + "\n")

    figures = record["figures"] | {"transients": runner.transients, "arcs": len(groups), "wall_minutes": minutes, "core_minutes": core_minutes,
                                   "leakage_en_low_nw": leakage["!en"] * 1e9, "leakage_en_high_nw": leakage["en"] * 1e9}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except CharacterisationError as error:
        sys.exit(f"liberty: {error}")
