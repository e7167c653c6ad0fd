# ============================================================================
# test_flow_reports.py
# Violations and worst slack read from the sequencer's flow
# ============================================================================
import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
SCRIPT = ROOT / "flow" / "flow_reports.py"


def load():
    spec = importlib.util.spec_from_file_location("flow_reports", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def case(name):
    return (CASES / name).read_text()


def relabel(text, corner):
    return "\n".join(f"corner {corner}" if line.startswith("corner ") else line
                     for line in text.splitlines())


def without(text, key):
    return "\n".join(line for line in text.splitlines() if not line.startswith(key + " "))


def replaced(text, key, value):
    return "\n".join(f"{key} {value}" if line.startswith(key + " ") else line
                     for line in text.splitlines())


# ----------------------------------------------------------------------------
# Known report
# ----------------------------------------------------------------------------
def test_known_report():
    lines = load().figures(case("route.log"), [case("slack_slow.out"), case("slack_fast.out")])
    assert lines == [
        "route_violations = 0",
        "setup_slack_ns = -0.158",
        "hold_slack_ns = 0.105",
    ]


def test_last_route_iteration_counts():
    text = case("route.log").replace("Number of violations = 0.", "Number of violations = 3.")
    assert load().route_violations(text) == 3


def test_antenna_violations_count():
    text = case("route.log").replace("Found 0 pin violations.", "Found 2 pin violations.")
    assert load().route_violations(text) == 2


# ----------------------------------------------------------------------------
# Worst of the corners, in both orders
# ----------------------------------------------------------------------------
def test_worst_slack_in_either_order():
    module = load()
    slow, fast = case("slack_slow.out"), case("slack_fast.out")
    _, slow_slacks = module.corner_slacks(slow)
    _, fast_slacks = module.corner_slacks(fast)

    # Worst setup at the slow corner and worst hold at the fast one, so
    # each figure comes from a different file
    assert slow_slacks["setup_slack"] < fast_slacks["setup_slack"]
    assert fast_slacks["hold_slack"] < slow_slacks["hold_slack"]
    swapped = [relabel(slow, "fast"), relabel(fast, "slow")]
    for texts in ([slow, fast], [fast, slow], swapped):
        worst = module.worst_slacks(texts)
        assert worst["setup_slack"] == pytest.approx(slow_slacks["setup_slack"])
        assert worst["hold_slack"] == pytest.approx(fast_slacks["hold_slack"])


def test_worst_hold_at_the_slow_corner():
    module = load()
    slow = replaced(case("slack_slow.out"), "hold_slack", "2.5e-11")
    fast = replaced(case("slack_fast.out"), "setup_slack", "-2.0e-10")
    for texts in ([slow, fast], [fast, slow]):
        worst = module.worst_slacks(texts)
        assert worst["hold_slack"] == pytest.approx(0.025)
        assert worst["setup_slack"] == pytest.approx(-0.200)


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("key", ["corner", "timing_checks", "setup_slack", "hold_slack"])
def test_missing_timing_line_fails(key):
    module = load()
    with pytest.raises(module.ReportError):
        module.worst_slacks([without(case("slack_slow.out"), key), case("slack_fast.out")])


def test_missing_corner_fails():
    module = load()
    with pytest.raises(module.ReportError):
        module.worst_slacks([case("slack_slow.out")])
    with pytest.raises(module.ReportError):
        module.worst_slacks([case("slack_slow.out"), case("slack_slow.out")])


@pytest.mark.parametrize("value", ["-1.2e-1O", "nan", "1e+30", "-"])
def test_garbled_slack_fails(value):
    module = load()
    with pytest.raises(module.ReportError):
        module.worst_slacks([replaced(case("slack_slow.out"), "setup_slack", value),
                             case("slack_fast.out")])


def test_unclean_timing_checks_fail():
    module = load()
    with pytest.raises(module.ReportError):
        module.worst_slacks([replaced(case("slack_slow.out"), "timing_checks", "failed"),
                             case("slack_fast.out")])


@pytest.mark.parametrize("tag", ["Number of violations", "net violations", "pin violations"])
def test_missing_route_count_fails(tag):
    module = load()
    text = "\n".join(line for line in case("route.log").splitlines() if tag not in line)
    with pytest.raises(module.ReportError):
        module.route_violations(text)


def test_garbled_route_count_fails():
    module = load()
    text = case("route.log").replace("Number of violations = 0.", "Number of violations = O.")
    with pytest.raises(module.ReportError):
        module.route_violations(text)


def test_command_fails_without_figures(tmp_path):
    route = tmp_path / "route.log"
    route.write_text(case("route.log").replace("Found 0 net violations.", "Found net violations."))
    slow = tmp_path / "slack_slow.out"
    fast = tmp_path / "slack_fast.out"
    slow.write_text(case("slack_slow.out"))
    fast.write_text(case("slack_fast.out"))
    for arguments in ([route, slow, fast], [CASES / "route.log", slow, tmp_path / "absent.out"]):
        result = subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)
        assert result.returncode != 0
        assert "=" not in result.stdout
