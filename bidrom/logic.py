# -----------------------------------------------------------------------------
# logic.py  Icarus benches of the SystemVerilog view
# -----------------------------------------------------------------------------
"""Compiles and runs the benches in tb/ and prints the sum of their failed
checks as `failures = N`. No figure is printed when a tool is missing, a run
fails or a bench's output cannot be read in full.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("rtl/bidrom_code.sv", "rtl/bidrom.sv")
CODE = "rom/code.hex"

# Each bench makes a fixed number of checks. A bench that reports fewer has
# lost part of its stimulus and is refused rather than counted as passing.
BENCHES = {
    "bidrom_tb": ("tb/bidrom_tb.sv", 124),
    "reset_tb":  ("tb/reset_tb.sv", 8),
}

HEX = r"[0-9a-fxzXZ]"
FAIL = re.compile(rf"FAIL \d+ ns [^:]+: en=[01xz] a={HEX} q={HEX}{{4}} expected=(?:{HEX}{{4}}|known)")
RESULT = re.compile(r"RESULT (\w+) checks (\d+) failures (\d+)")


class LogicError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Reading a bench
# -----------------------------------------------------------------------------
def parse(text, bench):
    """Failed checks of one bench run, from its whole output."""
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    messages = 0
    result = None
    for number, line in enumerate(lines, 1):
        if result is not None:
            raise LogicError(f"{bench}: line {number} follows the final line: {line!r}")
        if FAIL.fullmatch(line):
            messages += 1
            continue
        match = RESULT.fullmatch(line)
        if not match:
            raise LogicError(f"{bench}: line {number} is garbled: {line!r}")
        result = match

    if result is None:
        raise LogicError(f"{bench}: no final line")
    name, checks, failures = result.group(1), int(result.group(2)), int(result.group(3))
    if name != bench:
        raise LogicError(f"{bench}: final line is from {name}")
    if checks != BENCHES[bench][1]:
        raise LogicError(f"{bench}: {checks} checks made, expected {BENCHES[bench][1]}")
    if failures != messages:
        raise LogicError(f"{bench}: {failures} failures counted but {messages} reported")
    return failures


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def call(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise LogicError(f"{command[0]}: {error}") from None
    with open(log, "a") as stream:
        stream.write(f"$ {' '.join(command)}\nexit {result.returncode}\n{result.stdout}{result.stderr}\n")
    return result


def simulate(bench, folder, root=ROOT):
    root = Path(root).resolve()
    folder = Path(folder).resolve()
    log = folder / f"{bench}.log"
    log.write_text("")
    image = f"{bench}.vvp"

    sources = [str(root / source) for source in SOURCES] + [str(root / BENCHES[bench][0])]
    compiled = call(["iverilog", "-g2012", "-s", bench, "-o", image, *sources], folder, log)
    if compiled.returncode != 0:
        raise LogicError(f"{bench}: iverilog failed, see {log}")

    # vvp exits 0 after most run-time errors and prints them on either
    # stream, so anything on stderr voids the run as well.
    ran = call(["vvp", "-n", image, f"+code={root / CODE}"], folder, log)
    if ran.returncode != 0 or ran.stderr.strip():
        raise LogicError(f"{bench}: vvp failed, see {log}")
    return ran.stdout


def run(folder, root=ROOT):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} not found")
    Path(folder).mkdir(parents=True, exist_ok=True)
    results = {}
    for bench in BENCHES:
        output = simulate(bench, folder, root)
        for line in output.splitlines():
            if line.startswith("FAIL"):
                print(f"{bench}: {line}", file=sys.stderr)
        results[bench] = parse(output, bench)
    return results


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("logic: give a run folder or set SIGNOFF_DIR")
    try:
        results = run(folder)
    except LogicError as error:
        sys.exit(f"logic: {error}")
    for bench, failures in results.items():
        print(f"{bench}: {BENCHES[bench][1]} checks, {failures} failed")
    print(f"failures = {sum(results.values())}")


if __name__ == "__main__":
    main(sys.argv)
