# ============================================================================
# test_mtj.py
# Self-check of the compiled MTJ model
# ============================================================================

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "mtj_switch.spice"
OSDI = ROOT / "build" / "osdi" / "mtj.osdi"
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)")


def read_figures(text, names):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"figures missing from the ngspice output: {missing}")
    return figures


def run_deck(path, names):
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {path.name}\n{result.stdout[-2000:]}")
    return read_figures(result.stdout, names)


NAMES = ["t_ap2p_ns", "t_p2ap_ns", "state_210_ap", "state_210_p",
         "state_190_ap", "state_190_p", "state_short_ap", "state_short_p",
         "r_p_ohm", "r_ap_ohm"]


@pytest.fixture(scope="module")
def figures():
    assert OSDI.is_file(), f"{OSDI} is missing; make all builds it"
    return run_deck(DECK, NAMES)


# ----------------------------------------------------------------------------
# Model behaviour
# ----------------------------------------------------------------------------
def test_switches_after_five_ns_both_ways(figures):
    assert 5.0 <= figures["t_ap2p_ns"] <= 5.2
    assert 5.0 <= figures["t_p2ap_ns"] <= 5.2
    assert figures["state_210_ap"] < 0.01
    assert figures["state_210_p"] > 0.99


def test_holds_below_threshold(figures):
    assert figures["state_190_ap"] > 0.99
    assert figures["state_190_p"] < 0.01


def test_short_pulses_restart_the_count(figures):
    assert figures["state_short_ap"] > 0.99
    assert figures["state_short_p"] < 0.01


def test_resistance_in_both_states(figures):
    assert figures["r_p_ohm"] == pytest.approx(2500, rel=0.01)
    assert figures["r_ap_ohm"] == pytest.approx(5000, rel=0.01)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
def test_compiled_junction_is_built():
    assert OSDI.is_file(), f"{OSDI} is missing; make all builds it"


def edited_deck(folder, old, new):
    """A copy of the junction deck with one edit, runnable from folder."""
    deck = folder / "edited.spice"
    text = DECK.read_text().replace(old, new)
    deck.write_text(text.replace("../../benches/mtj.spice", str(ROOT / "benches" / "mtj.spice")))
    return deck


def test_deck_without_the_compiled_junction_fails(tmp_path):
    deck = edited_deck(tmp_path, "build/osdi/mtj.osdi", "build/osdi/absent.osdi")
    with pytest.raises((RuntimeError, ValueError)):
        run_deck(deck, NAMES)


def test_missing_figure_fails():
    with pytest.raises(ValueError):
        read_figures("r_p_ohm = 2.5e3\n", ["r_p_ohm", "r_ap_ohm"])


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        read_figures("r_p_ohm = 2.5e3x\n", ["r_p_ohm"])


def test_broken_deck_fails(tmp_path):
    deck = edited_deck(tmp_path, "210u", "21u")
    with pytest.raises((RuntimeError, ValueError)):
        run_deck(deck, NAMES)
