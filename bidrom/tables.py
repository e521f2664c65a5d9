# -----------------------------------------------------------------------------
# tables.py  gm/ID, stack and gate-delay sizing tables from ngspice
# -----------------------------------------------------------------------------
"""Sizing tables of the sg13_lv devices at the corner that signoff sets.

Runs as a signoff command bench: the kit's corner header is $SIGNOFF_HEADER,
the supply and temperature come from the environment, and every table is
written as CSV into $SIGNOFF_DIR. `make tables` collects them into
doc/tables/.
"""

import csv
import os
import subprocess
import sys
from pathlib import Path

LENGTHS_UM = (0.13, 0.3, 1.0)
WIDTH_UM = 1.0
DEPTHS = range(1, 17)
LOADS_FF = (5, 20, 50, 100, 200)
VGS_STEP = 0.01


class SimulationError(RuntimeError):
    pass


def run_deck(folder, name, body, header):
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(f"* {name}\n.include {header}\n{body}\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if result.returncode != 0 or "error" in log.lower().replace("reltol", ""):
        raise SimulationError(f"{name}: ngspice failed, see {name}.log")


def read_table(path):
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    rows = [[float(field) for field in line.split()] for line in lines[1:] if line.strip()]
    if not rows:
        raise SimulationError(f"{path}: no data")
    return names, rows


# Device sweeps
def device_deck(kind, vdd):
    polarity = -1 if kind == "pmos" else 1
    lines = [f"vd d 0 {polarity * vdd}", "vg g 0 0"]
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"vsense{index} d d{index} 0")
        lines.append(f"x{index} d{index} g 0 0 sg13_lv_{kind} w={WIDTH_UM}u l={length}u")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"dc vg 0 {polarity * vdd} {polarity * VGS_STEP}",
              f"wrdata {kind}.txt " + " ".join(f"vsense{index}#branch" for index in range(len(LENGTHS_UM))),
              ".endc"]
    return "\n".join(lines)


def device_rows(folder, kind):
    _, rows = read_table(Path(folder) / f"{kind}.txt")
    table = []
    for column, length in enumerate(LENGTHS_UM, 1):
        for index, row in enumerate(rows):
            vgs = abs(row[0])
            current = abs(row[column])
            low = rows[max(index - 1, 0)]
            high = rows[min(index + 1, len(rows) - 1)]
            slope = abs(abs(high[column]) - abs(low[column])) / abs(abs(high[0]) - abs(low[0]))
            table.append({"device": f"sg13_lv_{kind}", "l_um": length, "vgs_v": round(vgs, 4),
                          "id_a": current, "id_per_w_a_um": current / WIDTH_UM,
                          "gm_over_id_per_v": slope / current if current > 0 else 0.0})
    return table


# Stack current against depth
def stack_deck(vdd):
    lines = ["vd top 0 {}".format(vdd), "vg g 0 {}".format(vdd)]
    for length_index, length in enumerate(LENGTHS_UM[:2]):
        for depth in DEPTHS:
            name = f"s{length_index}_{depth}"
            lines.append(f"vsense_{name} top {name}_0 0")
            for cell in range(depth):
                lower = "0" if cell == depth - 1 else f"{name}_{cell + 1}"
                lines.append(f"x{name}_{cell} {name}_{cell} g {lower} 0 sg13_lv_nmos w={WIDTH_UM}u l={length}u")
    vectors = " ".join(f"vsense_s{length_index}_{depth}#branch"
                       for length_index in range(2) for depth in DEPTHS)
    lines += [".control", "set num_threads=1", "set wr_vecnames", "op", f"wrdata stack.txt {vectors}", ".endc"]
    return "\n".join(lines)


def stack_rows(folder):
    names, rows = read_table(Path(folder) / "stack.txt")
    values = rows[0]
    table = []
    for length_index, length in enumerate(LENGTHS_UM[:2]):
        for depth in DEPTHS:
            column = names.index(f"vsense_s{length_index}_{depth}#branch")
            table.append({"l_um": length, "w_um": WIDTH_UM, "depth": depth, "id_a": abs(values[column])})
    return table


# Gate delays
GATES = {
    "inv":   {"wn": 0.5, "wp": 1.0},
    "nand2": {"wn": 1.0, "wp": 1.0},
}


def gate_deck(vdd):
    lines = [f"vdd vdd 0 {vdd}",
             f"vin in 0 pulse(0 {vdd} 1n 0.2n 0.2n 20n 40n)",
             "xshape_p shaped in vdd vdd sg13_lv_pmos w=1u l=0.13u",
             "xshape_n shaped in 0 0 sg13_lv_nmos w=0.5u l=0.13u"]
    measures = []
    for load in LOADS_FF:
        inv = f"inv_{load}"
        lines.append(f"xp_{inv} {inv} shaped vdd vdd sg13_lv_pmos w={GATES['inv']['wp']}u l=0.13u")
        lines.append(f"xn_{inv} {inv} shaped 0 0 sg13_lv_nmos w={GATES['inv']['wn']}u l=0.13u")
        lines.append(f"c_{inv} {inv} 0 {load}f")
        nand = f"nand2_{load}"
        lines.append(f"xpa_{nand} {nand} shaped vdd vdd sg13_lv_pmos w={GATES['nand2']['wp']}u l=0.13u")
        lines.append(f"xpb_{nand} {nand} vdd vdd vdd sg13_lv_pmos w={GATES['nand2']['wp']}u l=0.13u")
        lines.append(f"xna_{nand} {nand} shaped mid_{load} 0 sg13_lv_nmos w={GATES['nand2']['wn']}u l=0.13u")
        lines.append(f"xnb_{nand} mid_{load} vdd 0 0 sg13_lv_nmos w={GATES['nand2']['wn']}u l=0.13u")
        lines.append(f"c_{nand} {nand} 0 {load}f")
        for gate in (inv, nand):
            # the shaping stage inverts, so the gate output follows the source
            measures.append(f"meas tran {gate}_rise trig v(shaped) val={vdd / 2} fall=1 "
                            f"targ v({gate}) val={vdd / 2} rise=1")
            measures.append(f"meas tran {gate}_fall trig v(shaped) val={vdd / 2} rise=1 "
                            f"targ v({gate}) val={vdd / 2} fall=1")
    names = [f"{gate}_{load}_{edge}" for load in LOADS_FF for gate in ("inv", "nand2") for edge in ("rise", "fall")]
    lines += [".tran 5p 40n", ".control", "set num_threads=1", "run"] + measures
    lines += ["print " + " ".join(names) + " > gates.txt", ".endc"]
    return "\n".join(lines)


def gate_rows(folder):
    values = {}
    for line in (Path(folder) / "gates.txt").read_text().splitlines():
        parts = line.split("=")
        if len(parts) == 2:
            values[parts[0].strip()] = float(parts[1])
    table = []
    for gate, sizes in GATES.items():
        for load in LOADS_FF:
            rise = values.get(f"{gate}_{load}_rise")
            fall = values.get(f"{gate}_{load}_fall")
            if rise is None or fall is None:
                raise SimulationError(f"gates.txt: no delay for {gate} into {load} fF")
            table.append({"gate": gate, "wn_um": sizes["wn"], "wp_um": sizes["wp"], "load_ff": load,
                          "rise_ns": rise * 1e9, "fall_ns": fall * 1e9})
    return table


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]

    for kind in ("nmos", "pmos"):
        run_deck(folder, kind, device_deck(kind, vdd), header)
    run_deck(folder, "stack", stack_deck(vdd), header)
    run_deck(folder, "gates", gate_deck(vdd), header)

    devices = device_rows(folder, "nmos") + device_rows(folder, "pmos")
    stacks = stack_rows(folder)
    gates = gate_rows(folder)
    write_csv(folder / f"devices_{corner}.csv", devices)
    write_csv(folder / f"stack_{corner}.csv", stacks)
    write_csv(folder / f"gates_{corner}.csv", gates)

    # figures for the log
    at_vdd = [row for row in devices if row["vgs_v"] == round(vdd, 4)]
    for row in at_vdd:
        name = f"{row['device'].replace('sg13_lv_', '')}_l{int(row['l_um'] * 1000)}_id_ua"
        print(f"{name} = {row['id_a'] * 1e6:.4g}")
    for row in stacks:
        if row["depth"] in (1, 15, 16):
            print(f"stack{row['depth']}_l{int(row['l_um'] * 1000)}_id_ua = {row['id_a'] * 1e6:.4g}")
    for row in gates:
        print(f"{row['gate']}_{row['load_ff']}ff_fall_ns = {row['fall_ns']:.4g}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        sys.exit(f"tables: {error}")
