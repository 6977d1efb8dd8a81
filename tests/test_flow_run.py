import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 107 violations.
[INFO DRT-0199]   Number of violations = 107.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 13.
[INFO DRT-0195] Start 3rd optimization iteration.
    Completing 100% with 2 violations.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0198] Complete detail routing.
"""

TIMING_LOG = """\
check_setup begin
check_setup end
worst slack max 2.7602
worst slack min -0.0417
Startpoint: zpre$_DFF_PN1_ (rising edge-triggered flip-flop clocked by clk)
            5.000   data required time
"""


# route violations

def test_violations_are_the_last_count():
    assert flow_run.route_violations(ROUTE_LOG) == 2


def test_violations_follow_the_log_order():
    text = "[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0199]   Number of violations = 5.\n"
    assert flow_run.route_violations(text) == 5


@pytest.mark.parametrize("text", [
    "",
    "    Completing 100% with 0 violations.\n",
    "[INFO DRT-0199]   Number of violations = many.\n",
])
def test_violations_missing_or_garbled_fail(text):
    with pytest.raises(flow_run.FlowError):
        flow_run.route_violations(text)


# slack of one corner

def test_slacks_read_setup_then_hold_with_sign():
    assert flow_run.worst_slacks(TIMING_LOG) == (2.7602, -0.0417)


@pytest.mark.parametrize("text", [
    "worst slack max 2.76\n",
    "worst slack max 2.76\nworst slack min INF\n",
    "worst slack max 2.76\nworst slack min nan\n",
    "worst slack max 2.76\nworst slack min 0.1.2\n",
    "worst slack max 2.76\nworst slack min 0.16\nworst slack min 0.20\n",
])
def test_slacks_missing_garbled_or_untimed_fail(text):
    with pytest.raises(flow_run.FlowError):
        flow_run.worst_slacks(text)


# worst of the corners

@pytest.mark.parametrize("corners", [
    {"slow": (2.76, 0.36), "fast": (4.27, 0.16)},
    {"fast": (4.27, 0.16), "slow": (2.76, 0.36)},
])
def test_worst_of_takes_each_minimum_in_either_order(corners):
    assert flow_run.worst_of(corners) == (2.76, 0.16)


def test_worst_of_keeps_a_negative_slack():
    assert flow_run.worst_of({"slow": (-0.3, 0.2), "fast": (1.0, -0.05)}) == (-0.3, -0.05)


def test_worst_of_nothing_fails():
    with pytest.raises(flow_run.FlowError):
        flow_run.worst_of({})


# check_setup and the flow's variables

def test_clean_setup_has_no_problems():
    assert flow_run.setup_problems(TIMING_LOG) == []


def test_setup_problems_are_returned():
    text = ("check_setup begin\nWarning: There is 1 unconstrained endpoint.\n  sdo\n"
            "check_setup end\n")
    assert flow_run.setup_problems(text) == ["Warning: There is 1 unconstrained endpoint.", "  sdo"]


def test_setup_section_missing_fails():
    with pytest.raises(flow_run.FlowError):
        flow_run.setup_problems("worst slack max 2.76\n")


def test_flow_variables_split_lists():
    text = "CORNERS: slow fast\nSLOW_LIB_FILES: /lib/ss.lib\n"
    assert flow_run.flow_variables(text, ("CORNERS", "SLOW_LIB_FILES")) == {
        "CORNERS": ["slow", "fast"], "SLOW_LIB_FILES": ["/lib/ss.lib"]}


@pytest.mark.parametrize("text", ["CORNERS: slow fast\n", "CORNERS: slow fast\nFAST_LIB_FILES: \n"])
def test_flow_variable_missing_or_empty_fails(text):
    with pytest.raises(flow_run.FlowError):
        flow_run.flow_variables(text, ("CORNERS", "FAST_LIB_FILES"))


# run folder

def test_run_folder_refuses_project_sources(monkeypatch):
    monkeypatch.setenv("FLOW_HOME", "/nonexistent/flow")
    with pytest.raises(flow_run.FlowError):
        flow_run.run_folder(["run.py", str(ROOT / "flow")])


def test_run_folder_refuses_flow_home(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(flow_run.FlowError):
        flow_run.run_folder(["run.py", str(tmp_path / "run")])


def test_run_folder_from_signoff(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", "/nonexistent/flow")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow_run.run_folder(["run.py"]) == tmp_path.resolve()
