#!/usr/bin/env python3
"""heron_ctrl through the stock OpenROAD flow, then timed on its own at the slow and fast corners."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "heron_ctrl"
PLATFORM = "sky130hd"
CONFIG = ROOT / "flow" / DESIGN / "config.mk"
SDC = ROOT / "flow" / DESIGN / "constraint.sdc"
FLOW_FOLDERS = ("logs", "objects", "reports", "results")

# extraction rules of each corner, as sign-off takes them
RC_RULES = {
    "slow": "sky130A/libs.tech/openlane/rules.openrcx.sky130A.max.calibre",
    "fast": "sky130A/libs.tech/openlane/rules.openrcx.sky130A.min.calibre",
}
EARLY_DERATE = 0.95
LATE_DERATE = 1.05

TIMING_SCRIPT = """\
read_liberty {{{liberty}}}
read_db {{{odb}}}
read_sdc {{{sdc}}}

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {{{rules}}}
write_spef {{{spef}}}
read_spef {{{spef}}}

set_propagated_clock [all_clocks]
set_timing_derate -early {early}
set_timing_derate -late {late}

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
"""


class FlowError(Exception):
    pass


def route_violations(log_text):
    """The detailed router's last count of violations."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", log_text, re.M)
    if not counts:
        raise FlowError("the detailed route log holds no count of violations")
    return int(counts[-1])


def worst_slacks(report_text):
    """Setup and hold slack in ns from one corner's timing log."""
    slacks = {}
    for side in ("max", "min"):
        lines = re.findall(rf"^worst slack {side} (\S+)\s*$", report_text, re.M)
        if len(lines) != 1:
            raise FlowError(f"expected one 'worst slack {side}' line, found {len(lines)}")
        try:
            value = float(lines[0])
        except ValueError:
            raise FlowError(f"worst slack {side} is '{lines[0]}', not a number") from None
        if value != value or abs(value) == float("inf"):
            raise FlowError(f"worst slack {side} is {lines[0]}: no path was timed")
        slacks[side] = value
    return slacks["max"], slacks["min"]


def setup_problems(report_text):
    """What check_setup printed: unconstrained endpoints, unclocked registers, loops."""
    found = re.search(r"^check_setup begin\n(.*?)^check_setup end$", report_text, re.M | re.S)
    if not found:
        raise FlowError("the timing log holds no check_setup section")
    return [line for line in found.group(1).splitlines() if line.strip()]


def worst_of(corners):
    """Lowest setup and hold slack over {corner: (setup, hold)}."""
    if not corners:
        raise FlowError("no corner was timed")
    return min(setup for setup, _ in corners.values()), min(hold for _, hold in corners.values())


def flow_variables(text, names):
    """Values that the flow's print-NAME targets give."""
    values = {}
    for name in names:
        lines = re.findall(rf"^{name}: (.*)$", text, re.M)
        if len(lines) != 1 or not lines[0].split():
            raise FlowError(f"the flow gives no value for {name}")
        values[name] = lines[0].split()
    return values


def run_folder(argv):
    if len(argv) > 1:
        folder = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        raise FlowError("give a run folder, or run under signoff (SIGNOFF_DIR)")
    folder = folder.resolve()
    flow_home = Path(os.environ["FLOW_HOME"]).resolve()
    if folder.is_relative_to(flow_home):
        raise FlowError(f"{folder} is inside FLOW_HOME")
    if folder.is_relative_to(ROOT) and not folder.is_relative_to(ROOT / "build"):
        raise FlowError(f"{folder} is inside the project but not under build/")
    return folder


def run(command, folder, log):
    with open(folder / log, "w") as output:
        result = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = (folder / log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{command[0]} failed (exit {result.returncode}), see {folder / log}:\n"
                        + "\n".join(tail))


def main(argv):
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    folder = run_folder(argv)
    folder.mkdir(parents=True, exist_ok=True)

    # fresh flow folders, so that make rebuilds every step
    for name in FLOW_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)

    make = ["make", "--no-print-directory", f"--file={os.environ['FLOW_HOME']}/Makefile",
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}", "NUM_CORES=1"]
    logs = folder / "logs" / PLATFORM / DESIGN / "base"
    results = folder / "results" / PLATFORM / DESIGN / "base"

    # corner Liberty from the design's config
    run(make + ["print-CORNERS", "print-SLOW_LIB_FILES", "print-FAST_LIB_FILES"], folder, "variables.log")
    variables = flow_variables((folder / "variables.log").read_text(), ("CORNERS", "SLOW_LIB_FILES", "FAST_LIB_FILES"))
    if sorted(variables["CORNERS"]) != sorted(RC_RULES):
        raise FlowError(f"the config names corners {variables['CORNERS']}, the timing expects {sorted(RC_RULES)}")

    # stock flow to the final report
    run(make + [str(logs / "6_report.log")], folder, "flow.log")
    odb = results / "6_final.odb"
    if not odb.is_file():
        raise FlowError(f"no routed design at {odb}")
    route_log = logs / "5_2_route.log"
    if not route_log.is_file():
        raise FlowError(f"no detailed route log at {route_log}")
    violations = route_violations(route_log.read_text(errors="replace"))

    # timing, one corner a session
    corners = {}
    for corner, rules in RC_RULES.items():
        liberty = variables[f"{corner.upper()}_LIB_FILES"]
        if len(liberty) != 1 or not Path(liberty[0]).is_file():
            raise FlowError(f"{corner} corner: expected one Liberty file, got {liberty}")
        script = folder / f"timing_{corner}.tcl"
        script.write_text(TIMING_SCRIPT.format(
            liberty=liberty[0], odb=odb, sdc=SDC, rules=Path(os.environ["PDK_ROOT"]) / rules,
            spef=folder / f"{DESIGN}_{corner}.spef", early=EARLY_DERATE, late=LATE_DERATE))
        run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
            folder, f"timing_{corner}.log")
        report = (folder / f"timing_{corner}.log").read_text(errors="replace")
        problems = setup_problems(report)
        if problems:
            raise FlowError(f"{corner} corner: check_setup reports\n" + "\n".join(problems))
        corners[corner] = worst_slacks(report)

    setup, hold = worst_of(corners)
    for corner, (corner_setup, corner_hold) in corners.items():
        print(f"# {corner} ({Path(variables[f'{corner.upper()}_LIB_FILES'][0]).stem}): "
              f"setup {corner_setup:.3f} ns, hold {corner_hold:.3f} ns")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
