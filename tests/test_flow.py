# ----------------------------------------------------------------------------
# test_flow.py    Report parsing of the flow script
# ----------------------------------------------------------------------------

import importlib.util
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow", ROOT / "flow" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

BLOCK = ("violation type: Short\n"
         "\tsrcs: net:a net:b\n"
         "\tbbox = (1.0, 2.0) - (1.2, 2.2) on Layer Metal2\n")


# ---- Routing violations ----------------------------------------------------

def test_violations_of_a_drc_report():
    assert flow.route_violations((CASES / "flow_drc.rpt").read_text()) == 3


def test_violations_counted_one_a_block():
    assert flow.route_violations(BLOCK * 2) == 2
    assert flow.route_violations(BLOCK * 7) == 7


def test_empty_drc_report_is_clean():
    assert flow.route_violations("") == 0
    assert flow.route_violations("\n\n") == 0


@pytest.mark.parametrize("text", [
    "Segmentation fault\n",
    BLOCK + "[ERROR DRT-0001] something\n",
    "\tsrcs: net:a\n",
])
def test_garbled_drc_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)


# ---- Slack -----------------------------------------------------------------

def test_slack_of_an_sta_log():
    text = (CASES / "flow_sta.log").read_text()
    assert flow.worst_slack(text, "max") == pytest.approx(9.6937)
    assert flow.worst_slack(text, "min") == pytest.approx(0.2488)


def test_negative_slack_keeps_its_sign():
    text = "worst slack max -1.2500\nworst slack min -0.0310\n"
    assert flow.worst_slack(text, "max") == pytest.approx(-1.25)
    assert flow.worst_slack(text, "min") == pytest.approx(-0.031)


@pytest.mark.parametrize("values", [(4.5, -0.2), (-0.2, 4.5)])
def test_worst_of_two_slacks_either_order(values):
    text = "".join(f"worst slack min {v}\nworst slack max {2 * v}\n"
                   for v in values)
    assert flow.worst_slack(text, "min") == pytest.approx(-0.2)
    assert flow.worst_slack(text, "max") == pytest.approx(-0.4)


@pytest.mark.parametrize("text", [
    "",
    "worst slack min 0.1\n",
    "worst slack max INF\n",
    "worst slack max 1.2e\n",
    "worst slack max nan\n",
])
def test_missing_or_garbled_setup_slack_fails(text):
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text, "max")


# ---- Files and tools -------------------------------------------------------

def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read(tmp_path / "5_route_drc.rpt")


def test_failed_step_fails(tmp_path):
    command = [sys.executable, "-c", "print('step broke'); raise SystemExit(3)"]
    with pytest.raises(flow.FlowError, match="step broke"):
        flow.run(command, tmp_path / "step.log", tmp_path, {})


def test_missing_tool_fails(monkeypatch):
    monkeypatch.setattr(flow.shutil, "which",
                        lambda tool: None if tool == "sta" else "/bin/true")
    monkeypatch.setattr(sys, "argv", ["flow.py"])
    with pytest.raises(flow.FlowError, match="missing tools: sta"):
        flow.main()
