# ---- test_seq_flow_results.py : the sequencer flow's figures from its reports ----

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "seq_flow_results.py"
sys.path.insert(0, str(ROOT / "scripts"))

import seq_flow_results as sfr  # noqa: E402

SLOW = CASES / "seq_flow_slack_slow.txt"
FAST = CASES / "seq_flow_slack_fast.txt"


def run(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                          capture_output=True, text=True)


# ---- Known answers ------------------------------------------------------------------------------

def test_final_count_not_first_iteration():
    assert sfr.route_violations(CASES / "seq_flow_route.json") == 0
    assert sfr.route_violations(CASES / "seq_flow_route_three.json") == 3


def test_worst_over_corners():
    # setup is worst at the slow corner, hold at the fast one, negative there
    violations, setup, hold = sfr.figures(CASES / "seq_flow_route.json", [SLOW, FAST])
    assert violations == 0
    assert setup == pytest.approx(6.5714, abs=1e-4)
    assert hold == pytest.approx(-0.1558, abs=1e-4)


def test_printed_figures():
    result = run(CASES / "seq_flow_route_three.json", SLOW, FAST)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["route_violations = 3", "setup_slack_ns = 6.5714",
                                          "hold_slack_ns = -0.1558"]


# ---- Missing and garbled reports ----------------------------------------------------------------

@pytest.mark.parametrize("route, slack", [
    ("missing.json", "seq_flow_slack_slow.txt"),
    ("seq_flow_route_garbled.json", "seq_flow_slack_slow.txt"),
    ("seq_flow_route_no_count.json", "seq_flow_slack_slow.txt"),
    ("seq_flow_route.json", "missing.txt"),
    ("seq_flow_route.json", "seq_flow_slack_garbled.txt"),
    ("seq_flow_route.json", "seq_flow_slack_untimed.txt"),
    ("seq_flow_route.json", "empty.txt"),
    ("seq_flow_route.json", "seq_flow_route.json"),
])
def test_bad_report_fails(route, slack):
    result = run(CASES / route, SLOW, CASES / slack)
    assert result.returncode == 1
    assert " = " not in result.stdout
    assert "seq_flow_results:" in result.stderr


def test_no_corner_fails():
    result = run(CASES / "seq_flow_route.json")
    assert result.returncode == 2
    assert result.stdout == ""
