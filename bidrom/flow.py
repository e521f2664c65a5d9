# -----------------------------------------------------------------------------
# flow.py  Stock ORFS run of the standard-cell view and its figures
# -----------------------------------------------------------------------------
"""Runs the stock OpenROAD flow on the SystemVerilog view and prints its figures.

The work folder ($SIGNOFF_DIR/flow under signoff, build/flow otherwise) is
emptied before every run. Every reader raises FlowError rather than return a
figure that it did not find.
"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
RTL = ("rtl/bidrom.sv", "rtl/bidrom_code.sv")
SLOW_PATCH = ROOT / "tests" / "cases" / "flow_slow_path.patch"
SLOW_WORK = ROOT / "build" / "flow_slow_path"

PLATFORM = "ihp-sg13g2"
DESIGN = "bidrom"
CORNERS = ("slow", "fast")
CORES = 2

NUMBER = re.compile(r"[-+]?\d+(\.\d+)?([eE][-+]?\d+)?")


class FlowError(RuntimeError):
    pass


# Numbers
def number(text, where):
    text = text.strip()
    if not NUMBER.fullmatch(text):
        raise FlowError(f"{where}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise FlowError(f"{where}: {text!r} is not finite")
    return value


def count(text, where):
    value = number(text, where)
    if value < 0 or value != int(value):
        raise FlowError(f"{where}: {text!r} is not a count")
    return int(value)


# Timing report
def sections(text):
    """Splits the report into its '==== name' sections. The last one must be
    'end', so a report cut short by a crash is refused."""
    found = {}
    name = None
    for line in text.splitlines():
        if line.startswith("==== "):
            name = line[5:].strip()
            if name in found:
                raise FlowError(f"section {name!r} appears twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    if name != "end":
        raise FlowError("the report does not reach its end marker")
    return {key: "\n".join(lines) for key, lines in found.items()}


def section(parts, name):
    if name not in parts:
        raise FlowError(f"section {name!r} is missing")
    return parts[name]


def worst_slack(text, where):
    """Smallest slack in a report_checks -format slack_only table."""
    lines = text.splitlines()
    rule = next((index for index, line in enumerate(lines) if line.startswith("---")), None)
    if rule is None or not any(line.split()[:2] == ["Group", "Slack"] for line in lines[:rule]):
        raise FlowError(f"{where}: no slack table")
    slacks = []
    for line in lines[rule + 1:]:
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise FlowError(f"{where}: unexpected row {line.strip()!r}")
        slacks.append(number(fields[1], where))
    if not slacks:
        raise FlowError(f"{where}: the slack table has no path group")
    return min(slacks)


def path_time(lines, description, where):
    """Time column of the first path line that ends in description."""
    for line in lines:
        fields = line.split()
        if line.strip().endswith(description) and fields:
            index = 1 if len(fields) > 1 and NUMBER.fullmatch(fields[1]) else 0
            return number(fields[index], f"{where}, {description}")
    raise FlowError(f"{where}: no line for {description!r}")


def address_path(text, corner="slow"):
    """Budget and delay of the worst a-to-q path. Both count from the input
    external delay, so the budget is what the SDC leaves for the view."""
    where = f"a_to_q {corner}"
    lines = text.splitlines()
    header = {}
    for line in lines:
        key, colon, value = line.partition(":")
        if colon and key.strip() in ("Startpoint", "Endpoint", "Path Type", "Corner"):
            header[key.strip()] = value.strip()
    if header.get("Corner") != corner:
        raise FlowError(f"{where}: the path is not timed at the {corner} corner")
    if header.get("Path Type") != "max":
        raise FlowError(f"{where}: not a setup path")
    if not header.get("Startpoint", "").startswith("a["):
        raise FlowError(f"{where}: the path does not start at an address input")
    if not header.get("Endpoint", "").startswith("q["):
        raise FlowError(f"{where}: the path does not end at an output")
    start = path_time(lines, "input external delay", where)
    arrival = path_time(lines, "data arrival time", where)
    required = path_time(lines, "data required time", where)
    slack_lines = [line for line in lines if re.search(r"slack \((MET|VIOLATED)\)", line)]
    if not slack_lines:
        raise FlowError(f"{where}: no slack line")
    slack = number(slack_lines[0].split()[0], where)
    budget = required - start
    delay = arrival - start
    if abs(budget - delay - slack) > 1e-3:
        raise FlowError(f"{where}: budget {budget} less delay {delay} is not the slack {slack}")
    return {"budget": budget, "delay": delay}


def labelled(text, label, where):
    """The number after 'label' on its own line, which must appear once."""
    values = [line[len(label):] for line in text.splitlines() if line.startswith(label + " ")]
    if len(values) != 1:
        raise FlowError(f"{where}: {label!r} found {len(values)} times")
    return values[0].split()[0]


def timing(text):
    parts = sections(text)
    result = {}
    for corner in CORNERS:
        result[f"setup_{corner}"] = worst_slack(section(parts, f"setup {corner}"), f"setup {corner}")
        result[f"hold_{corner}"] = worst_slack(section(parts, f"hold {corner}"), f"hold {corner}")
    result["setup"] = min(result[f"setup_{corner}"] for corner in CORNERS)
    result["hold"] = min(result[f"hold_{corner}"] for corner in CORNERS)
    result.update(address_path(section(parts, "a_to_q slow")))
    if result["budget"] - result["delay"] < result["setup_slow"] - 1e-4:
        raise FlowError("the a-to-q path has less slack than the worst path at the slow corner")
    electrical = section(parts, "electrical")
    for name, label in (("slew", "max slew violation count"),
                        ("cap", "max cap violation count"),
                        ("fanout", "max fanout violation count"),
                        ("unconstrained", "unconstrained port count")):
        result[name] = count(labelled(electrical, label, "electrical"), label)
    if result["unconstrained"]:
        raise FlowError(f"{result['unconstrained']} ports start or end no constrained path")
    area = section(parts, "area")
    result["area"] = number(labelled(area, "stdcell area", "area"), "stdcell area")
    if result["area"] <= 0:
        raise FlowError("the design has no cell area")
    return result


# Router metrics
def routing(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics: {error}") from None
    result = {}
    for name, key in (("drc", "detailedroute__route__drc_errors"),
                      ("antenna", "detailedroute__antenna__violating__nets")):
        if key not in metrics:
            raise FlowError(f"route metrics: {key} is missing")
        result[name] = count(str(metrics[key]), key)
    return result


# Layout rule check
def layout_rules(text):
    """Items in KLayout's report database of the platform's DRC deck, split
    into local rules and the global density rules. Density is held over a
    whole chip (or 800 um tiles of it) and is met by the chip's own fill, so
    it is counted apart and not judged on this block."""
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"DRC report: {error}") from None
    categories = database.find("categories")
    items = database.find("items")
    if database.tag != "report-database" or categories is None or items is None:
        raise FlowError("DRC report: not a KLayout report database")
    density = {}
    for category in categories.iter("category"):
        name = (category.findtext("name") or "").strip("'")
        description = (category.findtext("description") or "").lower()
        density[name] = "density" in description or "coverage ratio" in description
    result = {"local": 0, "density": 0}
    for item in items.findall("item"):
        name = (item.findtext("category") or "").strip().strip("'")
        if name not in density:
            raise FlowError(f"DRC report: item of unknown rule {name!r}")
        weight = count(item.findtext("multiplicity") or "1", f"DRC report, {name}")
        result["density" if density[name] else "local"] += weight
    return result


def figures(report_text, route_text, drc_text):
    found = timing(report_text)
    found.update(routing(route_text))
    rules = layout_rules(drc_text)
    found["gds"] = rules["local"]
    violations = sum(found[name] for name in ("drc", "antenna", "gds", "slew", "cap", "fanout"))
    return [
        ("setup_slack_ns", f"{found['setup']:.4f}"),
        ("budget_ns", f"{found['budget']:.4g}"),
        ("hold_slack_ns", f"{found['hold']:.4f}"),
        ("violations", str(violations)),
        ("a_to_q_ns", f"{found['delay']:.4f}"),
        ("area_um2", f"{found['area']:.2f}"),
        *[(f"setup_slack_{corner}_ns", f"{found[f'setup_{corner}']:.4f}") for corner in CORNERS],
        *[(f"hold_slack_{corner}_ns", f"{found[f'hold_{corner}']:.4f}") for corner in CORNERS],
        ("route_drc_violations", str(found["drc"])),
        ("antenna_violations", str(found["antenna"])),
        ("gds_drc_violations", str(found["gds"])),
        ("chip_density_violations", str(rules["density"])),
        ("max_slew_violations", str(found["slew"])),
        ("max_cap_violations", str(found["cap"])),
        ("max_fanout_violations", str(found["fanout"])),
    ]


# Flow run
def make(flow_home, work, target, log, verilog=None, extra=()):
    command = ["make", "-C", str(flow_home),
               f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}",
               f"NUM_CORES={CORES}"]
    if verilog:
        command.append("VERILOG_FILES=" + " ".join(str(path) for path in verilog))
    command += [*extra, target]

    # A make above this one (CI, signoff under make) must not hand its jobserver
    # and flags to ORFS, or the flow may run more jobs than its two cores.
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    with open(log, "w") as stream:
        status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                env=environment, cwd=ROOT).returncode
    if status:
        tail = Path(log).read_text().splitlines()[-20:]
        raise FlowError(f"make {target} failed with status {status}, see {log}:\n" + "\n".join(tail))


def slow_copy(work):
    """The view with the inverter chain of tests/cases/flow_slow_path.patch on q[0]."""
    copy = work / "view"
    for name in RTL:
        (copy / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, copy / name)
    with open(SLOW_PATCH) as patch:
        status = subprocess.run(["patch", "-p1", "--batch", "--forward", "-d", str(copy)],
                                stdin=patch, stdout=subprocess.DEVNULL).returncode
    if status:
        raise FlowError(f"{SLOW_PATCH.name} does not apply to the view")
    return [copy / name for name in RTL]


def run(work, slow_path=False):
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no ORFS flow at {flow_home}")

    # Clean start
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    verilog = slow_copy(work) if slow_path else None

    started = time.monotonic()
    make(flow_home, work, "finish", work / "flow.log", verilog)
    make(flow_home, work, "drc", work / "drc.log", verilog)
    report_log = work / "report.log"
    make(flow_home, work, "run", report_log, verilog,
         (f"RUN_SCRIPT={FLOW / 'report.tcl'}", "RUN_LOG_NAME_STEM=7_report"))
    seconds = time.monotonic() - started

    route = work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.json"
    drc = work / "reports" / PLATFORM / DESIGN / "base" / "6_drc.lyrdb"
    for path in (route, drc):
        if not path.is_file():
            raise FlowError(f"{path}: missing")
    return figures(report_log.read_text(), route.read_text(), drc.read_text()), seconds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bidrom.flow", description=__doc__.splitlines()[0])
    parser.add_argument("--slow-path", action="store_true",
                        help=f"run a copy of the view with the inverter chain of {SLOW_PATCH.name} "
                             f"in {SLOW_WORK.relative_to(ROOT)}")
    args = parser.parse_args(argv)

    if args.slow_path:
        work = SLOW_WORK
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        work = ROOT / "build" / "flow"

    try:
        found, seconds = run(work, args.slow_path)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in found:
        print(f"{name} = {value}")
    print(f"flow_seconds = {seconds:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
