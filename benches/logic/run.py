#!/usr/bin/env python3
"""Build heron_ctrl's testbench and reset test in Icarus, run both, and print their figures."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "heron_ctrl.sv"
HERE = Path(__file__).resolve().parent

# top module, its source, the figure it prints
BENCHES = [
    ("heron_ctrl_tb", HERE / "heron_ctrl_tb.sv", "failures"),
    ("heron_ctrl_reset_tb", HERE / "heron_ctrl_reset_tb.sv", "unknown_outputs"),
]

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BenchFailed(RuntimeError):
    pass


def run(command, log):
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if result.returncode != 0:
        tail = result.stdout.strip().splitlines()[-5:]
        raise BenchFailed(f"{command[0]} exited with {result.returncode}: " + " | ".join(tail))
    return result.stdout


def figure_of(output, name, top):
    """The one value printed as `name = N`; every other name = value line is refused."""
    values = []
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        if match[1] != name or not match[2].isdigit():
            raise BenchFailed(f"{top}: unexpected line {line.strip()!r}")
        values.append(int(match[2]))
    if len(values) != 1:
        raise BenchFailed(f"{top}: {len(values)} lines of {name}, expected one")
    return values[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, required=True, help="seed of the random sequences")
    parser.add_argument("--cycles", type=int, required=True, help="clock cycles of random sequences")
    arguments = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = Path(folder)

    results = []
    try:
        for top, source, name in BENCHES:
            executable = folder / top
            run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(executable), str(RTL), str(source)],
                folder / f"{top}.build.log")
            output = run(["vvp", "-n", str(executable), f"+seed={arguments.seed}", f"+cycles={arguments.cycles}"],
                         folder / f"{top}.log")
            value = figure_of(output, name, top)
            for line in output.splitlines():
                if not FIGURE.match(line):
                    print(f"{top}: {line}")
            results.append((name, value))
    except (BenchFailed, OSError) as problem:
        print(f"logic: {problem}", file=sys.stderr)
        return 1

    for name, value in results:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
