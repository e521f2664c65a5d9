# -----------------------------------------------------------------------------
# integration.py  Stock ORFS run of the hard macro in a wrapper
# -----------------------------------------------------------------------------
"""Places, powers, routes and times the hard macro in the ORFS wrapper of
flow/integration and writes build/integration/summary.txt.

The work folder is emptied before every run. Every reader raises FlowError
rather than return a figure that it did not find.
"""

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from bidrom.flow import FlowError, count, layout_rules, number, section, sections

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow" / "integration"
WORK = ROOT / "build" / "integration"
VIEWS = ROOT / "views"

PLATFORM = "ihp-sg13g2"
DESIGN = "bidrom_wrapper"
MACRO = "u_rom"
MASTER = "bidrom"
CORES = 2
CORNER_LIBERTY = {"slow": "bidrom_ss.lib", "fast": "bidrom_ff.lib"}
LIBERTY_FILES = ("bidrom_tt.lib", "bidrom_ss.lib", "bidrom_ff.lib")

# Pin layers of the abstract: address on Metal3 at the left edge, the rest
# on Metal2 at the top edge.
PIN_LAYERS = {"en": "Metal2",
              **{f"a{bit}": "Metal3" for bit in range(4)},
              **{f"q{bit}": "Metal2" for bit in range(16)}}
POWER_NETS = {"vdd": "VDD", "vss": "VSS"}
CHECKS = (("setup", "slow"), ("setup", "fast"), ("hold", "slow"), ("hold", "fast"))
ADDRESS_CHECK = ("setup", "slow")

PIN_LINE = re.compile(r"pin (\S+) +layer (\S+) +net (\S+) +reached (\S+)")
POWER_LINE = re.compile(r"power (\S+) net (\S+) straps (\S+) connected (\S+) vias (\S+) grid (\S+)")
PLACEMENT_LINE = re.compile(r"macro (\S+) master (\S+) orient (\S+) status (\S+) at (\S+) (\S+)")


# =============================================================================
# Router reports
# =============================================================================
def route_metrics(text):
    """DRC and antenna counts that the detailed router wrote in its metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError("route metrics: not a JSON object")
    result = {}
    for name, key in (("drc", "detailedroute__route__drc_errors"),
                      ("antenna", "detailedroute__antenna__violating__nets")):
        if key not in metrics:
            raise FlowError(f"route metrics: {key} is missing")
        result[name] = count(str(metrics[key]), key)
    return result


def drc_report(text):
    """Violations in the detailed router's DRC report. An empty report is the
    router's own way of saying that none is left."""
    violations = []
    for number_, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type: "):
            violations.append({"type": line[len("violation type: "):].strip(), "layer": None})
        elif line.startswith("\tsrcs:") and violations:
            continue
        elif line.startswith("\tbbox = ") and violations:
            found = re.fullmatch(r"\tbbox = \((.+), (.+)\) - \((.+), (.+)\) on Layer (\S+)", line)
            if not found:
                raise FlowError(f"DRC report, line {number_}: garbled box {line.strip()!r}")
            for value in found.groups()[:4]:
                number(value, f"DRC report, line {number_}")
            violations[-1]["layer"] = found[5]
        else:
            raise FlowError(f"DRC report, line {number_}: unexpected {line.strip()!r}")
    for violation in violations:
        if violation["layer"] is None:
            raise FlowError(f"DRC report: a {violation['type']} violation has no box")
    return violations


# =============================================================================
# Report of flow/integration/report.tcl
# =============================================================================
def libraries(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == ["macro", "liberty"] and len(fields) == 4:
            if fields[2] in found:
                raise FlowError(f"libraries: corner {fields[2]} listed twice")
            found[fields[2]] = fields[3]
        elif line.strip():
            raise FlowError(f"libraries: unexpected {line.strip()!r}")
    for corner, name in CORNER_LIBERTY.items():
        if Path(found.get(corner, "")).name != name:
            raise FlowError(f"libraries: the {corner} corner does not read {name}")
    return found


def placement(text):
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) != 1 or not PLACEMENT_LINE.fullmatch(lines[0].strip()):
        raise FlowError("placement: no single macro line")
    name, master, orient, status, x, y = PLACEMENT_LINE.fullmatch(lines[0].strip()).groups()
    if (name, master) != (MACRO, MASTER):
        raise FlowError(f"placement: {name} of {master} is not {MACRO} of {MASTER}")
    return {"orient": orient, "status": status,
            "x": number(x, "placement x"), "y": number(y, "placement y")}


def reach(token):
    """'Metal3' (overlap), 'Metal3(abut)' (shared edge), 'Metal2-Metal3' (via)."""
    abut = token.endswith("(abut)")
    layers = token[:-len("(abut)")] if abut else token
    if not re.fullmatch(r"[A-Za-z]+\d(-[A-Za-z]+\d)?", layers):
        raise FlowError(f"signal pins: garbled reach {token!r}")
    return {"layers": layers, "abut": abut}


def signal_pins(text):
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = PIN_LINE.fullmatch(line.strip())
        if not match:
            raise FlowError(f"signal pins: unexpected {line.strip()!r}")
        pin, layer, net, reached = match.groups()
        if pin in found:
            raise FlowError(f"signal pins: {pin} listed twice")
        found[pin] = {"layer": layer, "net": net,
                      "reached": [] if reached == "none" else [reach(token) for token in reached.split(",")]}
    missing = sorted(set(PIN_LAYERS) - set(found))
    extra = sorted(set(found) - set(PIN_LAYERS))
    if missing or extra:
        raise FlowError(f"signal pins: missing {missing}, unknown {extra}")
    return found


def power_pins(text):
    found = {}
    for line in text.splitlines():
        # Messages of check_power_grid itself
        if not line.strip() or line.startswith("["):
            continue
        match = POWER_LINE.fullmatch(line.strip())
        if not match:
            raise FlowError(f"power pins: unexpected {line.strip()!r}")
        pin, net, *figures = match.groups()
        if pin in found:
            raise FlowError(f"power pins: {pin} listed twice")
        straps, connected, vias, grid = (count(value, f"power pins, {pin}") for value in figures)
        if connected > straps or grid > 1:
            raise FlowError(f"power pins: {line.strip()!r} does not add up")
        found[pin] = {"net": net, "straps": straps, "connected": connected, "vias": vias, "grid": bool(grid)}
    if set(found) != set(POWER_NETS):
        raise FlowError(f"power pins: found {sorted(found)}, expected {sorted(POWER_NETS)}")
    return found


def antennas(text):
    values = [line for line in text.splitlines() if line.startswith("antenna violating nets")]
    if len(values) != 1:
        raise FlowError(f"antennas: the count line appears {len(values)} times")
    return count(values[0][len("antenna violating nets"):], "antenna violating nets")


def path_value(lines, description, where):
    for line in lines:
        if line.strip().endswith(description):
            fields = line.split()
            return number(fields[0], f"{where}, {description}")
    raise FlowError(f"{where}: no line for {description!r}")


def macro_path(text, kind, corner, address=False):
    """Worst path through the macro at one corner, through an address pin
    when address is set."""
    where = f"macro {'address ' if address else ''}{kind} {corner}"
    lines = text.splitlines()
    header = {}
    for line in lines:
        key, colon, value = line.partition(":")
        if colon and key.strip() in ("Startpoint", "Endpoint", "Path Type", "Corner"):
            header[key.strip()] = value.strip()
    if header.get("Corner") != corner:
        raise FlowError(f"{where}: the path is not timed at the {corner} corner")
    if header.get("Path Type") != ("max" if kind == "setup" else "min"):
        raise FlowError(f"{where}: not a {kind} path")
    through = [match[1] for line in lines
               for match in [re.search(rf"\s({MACRO}/\w+) \({MASTER}\)$", line)] if match]
    inputs = [pin for pin in through if not pin.split("/")[1].startswith("q")]
    outputs = [pin for pin in through if pin.split("/")[1].startswith("q")]
    if len(inputs) != 1 or len(outputs) != 1:
        raise FlowError(f"{where}: the path does not pass once through the macro")
    if address and not re.fullmatch(rf"{MACRO}/a\d", inputs[0]):
        raise FlowError(f"{where}: the path enters the macro at {inputs[0]}, not an address pin")
    arrival = path_value(lines, "data arrival time", where)
    required = path_value(lines, "data required time", where)
    slack_lines = [line for line in lines if re.search(r"slack \((MET|VIOLATED)\)", line)]
    if len(slack_lines) != 1:
        raise FlowError(f"{where}: {len(slack_lines)} slack lines")
    slack = number(slack_lines[0].split()[0], where)
    expected = required - arrival if kind == "setup" else arrival - required
    if abs(expected - slack) > 2e-4:
        raise FlowError(f"{where}: required {required} and arrival {arrival} do not give the slack {slack}")
    return {"slack": slack, "start": header.get("Startpoint", "").split()[0],
            "end": header.get("Endpoint", "").split()[0], "through": inputs + outputs}


# =============================================================================
# Summary
# =============================================================================
def reach_text(entry):
    if not entry["reached"]:
        return "not reached"
    parts = []
    for item in entry["reached"]:
        how = f"by a via {item['layers']}" if "-" in item["layers"] else f"on {item['layers']}"
        parts.append(how + (", abutting the pin's edge" if item["abut"] else ""))
    return "reached " + "; ".join(parts)


def path_text(path):
    return f"{path['slack']:.4f} ({path['start']} to {path['end']} through {' and '.join(path['through'])})"


def summary(report_text, metrics_text, drc_text, layout_text):
    """Summary lines and the list of failures. A report that cannot be read
    raises FlowError; a readable one with violations gives failures."""
    parts = sections(report_text)
    corners = libraries(section(parts, "libraries"))
    place = placement(section(parts, "placement"))
    pins = signal_pins(section(parts, "signal pins"))
    power = power_pins(section(parts, "power pins"))
    antenna_final = antennas(section(parts, "antennas"))
    paths = {(kind, corner): macro_path(section(parts, f"macro {kind} {corner}"), kind, corner)
             for kind, corner in CHECKS}
    kind, corner = ADDRESS_CHECK
    address = macro_path(section(parts, f"macro address {kind} {corner}"), kind, corner, address=True)
    metrics = route_metrics(metrics_text)
    violations = drc_report(drc_text)
    if len(violations) != metrics["drc"]:
        raise FlowError(f"the DRC report holds {len(violations)} violations, the route metrics {metrics['drc']}")
    rules = layout_rules(layout_text)

    failures = []
    if place["orient"] != "R0":
        failures.append(f"the macro is placed at {place['orient']}")
    if metrics["drc"]:
        layers = sorted({violation["layer"] for violation in violations})
        failures.append(f"{metrics['drc']} routing DRC violations on {', '.join(layers)}")
    if rules["local"]:
        failures.append(f"{rules['local']} violations of local rules in the merged GDS")
    if metrics["antenna"] or antenna_final:
        failures.append(f"antenna violations: {metrics['antenna']} nets after route, {antenna_final} at the end")
    for pin, entry in pins.items():
        if entry["layer"] != PIN_LAYERS[pin]:
            failures.append(f"pin {pin} is on {entry['layer']}, not {PIN_LAYERS[pin]}")
        if not entry["reached"]:
            failures.append(f"pin {pin} is not reached")
    for pin, entry in power.items():
        if entry["net"] != POWER_NETS[pin]:
            failures.append(f"power pin {pin} is on net {entry['net']}, not {POWER_NETS[pin]}")
        if not entry["straps"] or entry["connected"] < entry["straps"]:
            failures.append(f"power pin {pin}: {entry['connected']} of {entry['straps']} straps carry a via")
        if not entry["grid"]:
            failures.append(f"power pin {pin}: net {entry['net']} is not one connected grid")
    for (kind, corner), path in paths.items():
        if path["slack"] < 0:
            failures.append(f"{kind} slack {path['slack']:.4f} ns through the macro at {corner}")
    if address["slack"] < min(path["slack"] for (kind, _), path in paths.items() if kind == "setup") - 2e-4:
        raise FlowError("the address path has less slack than the worst path through the macro")

    reached = sum(1 for entry in pins.values() if entry["reached"])
    worst = min(path["slack"] for (kind, _), path in paths.items() if kind == "setup")
    rows = [
        *[(f"macro_liberty_{corner}", corners[corner]) for corner in CORNER_LIBERTY],
        ("macro_placement", f"{MACRO} ({MASTER}) {place['orient']} {place['status']} "
                            f"at {place['x']:.3f} {place['y']:.3f} um"),
        ("route_drc_violations", str(metrics["drc"])),
        ("gds_drc_violations", str(rules["local"])),
        ("chip_density_violations", str(rules["density"])),
        ("antenna_violating_nets_route", str(metrics["antenna"])),
        ("antenna_violating_nets_final", str(antenna_final)),
        ("pins_reached", f"{reached} of {len(pins)}"),
        *[(f"pin_{pin}", f"{entry['layer']} pin, {reach_text(entry)}") for pin, entry in pins.items()],
        *[(f"power_{pin}", f"net {entry['net']}, {entry['connected']} of {entry['straps']} straps with vias "
                           f"({entry['vias']} vias), grid {'connected' if entry['grid'] else 'open'}")
          for pin, entry in power.items()],
        *[(f"{kind}_slack_{corner}_ns", path_text(path)) for (kind, corner), path in paths.items()],
        (f"address_{ADDRESS_CHECK[0]}_slack_{ADDRESS_CHECK[1]}_ns", path_text(address)),
        ("worst_setup_slack_through_macro_ns", f"{worst:.4f}"),
    ]
    return rows, failures


def render(rows, failures, extra=()):
    rows = [*rows, *extra, ("failures", str(len(failures)))]
    width = max(len(name) for name, _ in rows)
    lines = [f"{name:<{width}} = {value}" for name, value in rows]
    lines += [f"failure: {failure}" for failure in failures]
    return "\n".join(lines) + "\n"


# =============================================================================
# Flow run
# =============================================================================
def make(flow_home, work, liberty, target, log, extra=()):
    command = ["make", "-C", str(flow_home),
               f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}",
               f"NUM_CORES={CORES}",
               f"BIDROM_LIBERTY_DIR={liberty}",
               *extra, target]

    # A make above this one must not hand its jobserver and flags to ORFS, or
    # the flow may run more jobs than its two cores.
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    with open(log, "w") as stream:
        status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                env=environment, cwd=ROOT).returncode
    if status:
        tail = Path(log).read_text().splitlines()[-20:]
        raise FlowError(f"make {target} failed with status {status}, see {log}:\n" + "\n".join(tail))


def inputs(work):
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    paths = (logs / "7_integration.log", logs / "5_2_route.json", reports / "5_route_drc.rpt",
             reports / "6_drc.lyrdb")
    for path in paths:
        if not path.is_file():
            raise FlowError(f"{path}: missing")
    return [path.read_text() for path in paths]


def run(work, liberty):
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no ORFS flow at {flow_home}")
    for name in LIBERTY_FILES:
        if not (liberty / name).is_file():
            raise FlowError(f"{liberty / name}: missing (make liberty writes it, or give --liberty)")
    for name in ("bidrom.lef", "bidrom.gds"):
        if not (ROOT / "build" / "views" / name).is_file():
            raise FlowError(f"build/views/{name}: missing (make views)")

    # Clean start
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    started = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    make(flow_home, work, liberty, "finish", work / "flow.log")
    make(flow_home, work, liberty, "drc", work / "drc.log")
    make(flow_home, work, liberty, "run", work / "report.log",
         (f"RUN_SCRIPT={FLOW / 'report.tcl'}", "RUN_LOG_NAME_STEM=7_integration"))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - started
    core = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return wall, core


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bidrom.integration", description=__doc__.splitlines()[0])
    parser.add_argument("--liberty", type=Path, default=VIEWS,
                        help="folder holding bidrom_tt.lib, bidrom_ss.lib and bidrom_ff.lib (default views/)")
    parser.add_argument("--work", type=Path, default=WORK, help="work folder (default build/integration)")
    parser.add_argument("--report-only", action="store_true",
                        help="summarise the reports already in the work folder")
    args = parser.parse_args(argv)
    work = args.work.resolve()
    liberty = args.liberty.resolve()

    try:
        extra = []
        if not args.report_only:
            wall, core = run(work, liberty)
            extra = [("flow_wall_s", f"{wall:.0f}"), ("flow_core_s", f"{core:.0f}")]
        rows, failures = summary(*inputs(work))
    except FlowError as error:
        print(f"integration: {error}", file=sys.stderr)
        return 1
    text = render(rows, failures, extra)
    (work / "summary.txt").write_text(text)
    print(text, end="")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
