# ============================================================================
# test_model.py
# Read model arithmetic against known answers
# ============================================================================

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "model"))

import jewra_model as model  # noqa: E402


# ----------------------------------------------------------------------------
# Gaussian tail and noise window
# ----------------------------------------------------------------------------
def test_gaussian_tail_known_values():
    assert model.gaussian_tail(3.0) == pytest.approx(1.3499e-3, rel=1e-4)
    assert model.gaussian_tail(0.0) == pytest.approx(0.5)
    assert model.gaussian_tail(-3.0) == pytest.approx(1 - 1.3499e-3, rel=1e-6)


def test_white_noise_over_window():
    # averaging white noise over T leaves S / (2 T)
    frequency = np.logspace(3, 13, 20001)
    density = np.full_like(frequency, 4e-24)
    rms = model.window_noise(frequency, density, 2e-9)
    assert rms == pytest.approx(math.sqrt(4e-24 / 4e-9), rel=0.02)


def test_noise_referred_by_dc_transimpedance():
    # 1 kOhm at DC, output falling tenfold at the top: input-referred density
    # follows the output, not the input
    table = np.array([[1e3, 1e-9, 1e-12], [1e9, 1e-10, 1e-12]])
    density = model.referred_density(table)
    assert density == pytest.approx([1e-24, 1e-26])
    with pytest.raises(model.ModelError):
        model.referred_density(np.array([[1e3, 0.0, 1e-12], [1e9, 1e-10, 1e-12]]))


def test_negative_noise_density_fails():
    with pytest.raises(model.ModelError):
        model.window_noise([1e3, 1e6], [1e-24, -1e-24], 2e-9)


# ----------------------------------------------------------------------------
# Column arithmetic on a hand case
# ----------------------------------------------------------------------------
class ConstantAccess:
    def current(self, row, x, sl):
        return 30e-6

    def covers(self, row, x):
        return True


class LinearRead:
    # 100 uA/V a unit above a 0.5 V threshold, no drain dependence
    def current(self, row, gate, source, drain):
        return model.Column.UNITS[row] * 100e-6 * (gate - source - 0.5)


class FlatDiode:
    def level(self, side, current):
        return 0.9


def hand_column():
    lines = {"bl_ohm": 0.0, "sl_ohm": 0.0, "row_ohm": 0.0, "ref_p_ohm": 0.0, "ref_ap_ohm": 0.0}
    return model.Column(ConstantAccess(), LinearRead(), FlatDiode(), lines)


def test_column_hand_case():
    # X = 1 V - 30 uA R; P read: 2 x 100 uA/V x 0.41825 V against
    # 100 uA/V x (0.43175 + 0.35) V; AP read: 100 uA/V x (0.41825 + 0.35) V
    # against 2 x 100 uA/V x 0.35 V
    sep_p, sep_ap = model.worst_separations(hand_column())
    assert sep_p == pytest.approx(5.475e-6, rel=1e-6)
    assert sep_ap == pytest.approx(6.825e-6, rel=1e-6)


def test_column_line_drop():
    # 10 Ohm on bl carries 90 uA, so every X drops by 0.9 mV
    column = hand_column()
    column.lines["bl_ohm"] = 10.0
    solution = column.solve(model.R_P, model.R_P)
    assert solution["x"][0] == pytest.approx(1.0 - 0.075 - 0.0009, abs=1e-9)


def swept_access(low, high):
    # 30 uA at every X and sl, X swept from low to high, sl at 0 and 10 mV
    rows = [[x, 30e-6, 30e-6, 30e-6, sl] for sl in (0.0, 0.01) for x in (low, high)]
    return model.AccessCharacteristic(np.array(rows))


def test_x_level_inside_the_sweep():
    column = model.Column(swept_access(0.8, 0.9), None, None, {})
    assert column.x_level(0, 5e3, 1.0, 0.0) == pytest.approx(0.85, abs=1e-9)


def test_x_level_outside_the_sweep_fails():
    # 1 V - 30 uA x 2.5 kOhm = 0.925 V, above the swept 0.9 V
    column = model.Column(swept_access(0.8, 0.9), None, None, {})
    with pytest.raises(model.ModelError):
        column.x_level(0, 2.5e3, 1.0, 0.0)


def test_agreement_worst_state_in_both_orders():
    assert model.agreement_error_pct((5e-6, 10e-6), (5.5e-6, 8e-6)) == pytest.approx(25.0)
    assert model.agreement_error_pct((10e-6, 5e-6), (8e-6, 5.5e-6)) == pytest.approx(25.0)


def test_agreement_against_a_wrong_read():
    # a negative separation (the read is wrong) is compared by magnitude
    assert model.agreement_error_pct((5e-6, -9e-6), (5e-6, -10e-6)) == pytest.approx(10.0)
    with pytest.raises(model.ModelError):
        model.agreement_error_pct((5e-6, 5e-6), (5e-6, 0.0))


def test_headline_in_both_orders():
    rates = {"read_p": 1e-9, "read_ap": 1e-7}
    swapped = {"read_p": 1e-7, "read_ap": 1e-9}
    assert model.headline(6e-6, 8e-6, rates) == {"sep": 6e-6, "read": 1e-7}
    assert model.headline(8e-6, 6e-6, swapped) == {"sep": 6e-6, "read": 1e-7}


# ----------------------------------------------------------------------------
# Offset from mismatch slopes
# ----------------------------------------------------------------------------
def test_offset_terms_hand_case():
    slopes = {"nfet_g5v0d10v5": 0.0, "nfet_01v8": 3e-3, "pfet_01v8_lvt": 0.0}
    gains = {"units": (2, 1, 1), "resistance": (2.5e3, 2.5e3, 5e3),
             "gm_read": (1e-4, 1e-4, 1e-4), "gm_access": 0.0, "gm_mirror": 0.0,
             "latch_current": 0.0, "latch_level": 1.0}
    terms = model.offset_terms(slopes, gains)
    # four M2 units of W 3 L 1.5: 100 uA/V x 3 mV / sqrt(4.5) each
    unit = 1e-4 * 3e-3 / math.sqrt(4.5)
    assert model.offset_sigma(terms) == pytest.approx(2 * unit, rel=1e-9)
    owners = model.combine(terms, 1)
    assert owners["cell"] == pytest.approx(math.sqrt(2) * unit, rel=1e-9)
    assert owners["column"] == pytest.approx(math.sqrt(2) * unit, rel=1e-9)


def test_access_term_scales_with_junction():
    slopes = {"nfet_g5v0d10v5": 8.2e-3, "nfet_01v8": 0.0, "pfet_01v8_lvt": 0.0}
    gains = {"units": (2, 1, 1), "resistance": (5e3, 2.5e3, 5e3),
             "gm_read": (1e-4, 1e-4, 1e-4), "gm_access": 3e-4, "gm_mirror": 0.0,
             "latch_current": 0.0, "latch_level": 1.0}
    terms = model.offset_terms(slopes, gains)
    access = 8.2e-3 / math.sqrt(9 * 0.8)
    assert terms[0][2] == pytest.approx(1e-4 * 2 * 5e3 * 3e-4 * access, rel=1e-9)
    assert terms[1][2] == pytest.approx(1e-4 * 2.5e3 * 3e-4 * access, rel=1e-9)


def test_kit_slopes_from_model_cards():
    global_text = (CASES / "kit_global.spice").read_text()
    fet_text = (CASES / "kit_fet.spice").read_text()
    slopes = model.kit_mismatch_slopes(global_text, fet_text, ["nfet_01v8"])
    assert slopes == {"nfet_01v8": pytest.approx(3.356e-3)}

    # the lvt card of this case lacks the mult and switch terms
    with pytest.raises(model.ModelError):
        model.kit_mismatch_slopes(global_text, fet_text, ["pfet_01v8_lvt"])
    with pytest.raises(model.ModelError):
        model.kit_mismatch_slopes(global_text, fet_text, ["nokit_device"])


# ----------------------------------------------------------------------------
# Bit-error rate
# ----------------------------------------------------------------------------
def flat(value):
    return np.array([value, 0, 0, 0, 0, 0], dtype=float)


def test_read_error_known_answer():
    # no R_P dependence: a margin of 3 sigma of noise alone
    rates = model.error_rates(flat(3e-6), flat(3e-6), 0.0, 0.0, (0.0, 0.0), 1e-6)
    assert rates["read_p"] == pytest.approx(1.3499e-3, rel=1e-3)
    assert rates["read_ap"] == pytest.approx(1.3499e-3, rel=1e-3)
    expected = -math.expm1(256 * math.log1p(-1.3499e-3))
    assert rates["array"] == pytest.approx(expected, rel=1e-3)


def test_column_offset_adds_to_noise():
    # a shared Gaussian offset and the noise add in quadrature for one read
    margin = 3 * math.sqrt(2) * 1e-6
    rates = model.error_rates(flat(margin), flat(margin), 0.0, 1e-6, (0.0, 0.0), 1e-6)
    assert rates["read_p"] == pytest.approx(1.3499e-3, rel=1e-2)


def test_offset_sign_leans_toward_p():
    rates = model.error_rates(flat(3e-6), flat(3e-6), 1e-6, 0.0, (0.0, 0.0), 1e-6, points=61)
    assert rates["read_p"] == pytest.approx(model.gaussian_tail(4.0), rel=1e-3)
    assert rates["read_ap"] == pytest.approx(model.gaussian_tail(2.0), rel=1e-3)


def test_worse_state_per_column_in_both_orders():
    good, bad = flat(5e-6), flat(2e-6)
    first = model.error_rates(bad, good, 0.0, 0.5e-6, (0.2e-6, 0.4e-6), 1e-6, points=61)
    second = model.error_rates(good, bad, 0.0, 0.5e-6, (0.4e-6, 0.2e-6), 1e-6, points=61)
    assert first["read_p"] == pytest.approx(second["read_ap"], rel=1e-9)
    assert first["read_ap"] == pytest.approx(second["read_p"], rel=1e-9)
    assert first["array"] == pytest.approx(second["array"], rel=1e-9)
    assert first["array"] > 16 * first["read_p"]


def test_reference_sigma_lowers_margin():
    # 1 uA per sigma of the P reference, through both surfaces
    p_surface = np.array([3e-6, 0, -1e-6, 0, 0, 0])
    ap_surface = np.array([3e-6, 0, 1e-6, 0, 0, 0])
    rates = model.error_rates(p_surface, ap_surface, 0.0, 0.0, (0.0, 0.0), 1e-6, points=81)
    assert rates["read_p"] == pytest.approx(model.gaussian_tail(3 / math.sqrt(2)), rel=1e-2)
    assert rates["read_ap"] == pytest.approx(rates["read_p"], rel=1e-6)


def test_quadratic_surface_recovers_coefficients():
    truth = np.array([6.0, -0.5, 0.4, 0.01, -0.02, 0.03])
    samples = [(a, b, model.surface(truth, a, b)) for a in (-6, 0, 6) for b in (-6, -3, 0, 6)]
    assert model.quadratic_surface(samples) == pytest.approx(truth, abs=1e-9)


def test_log10_floor():
    assert model.log10_floor(1e-7) == pytest.approx(-7.0)
    assert model.log10_floor(0.0) == pytest.approx(-300.0)
    with pytest.raises(model.ModelError):
        model.log10_floor(1.5)


# ----------------------------------------------------------------------------
# Simulation results that are missing or garbled
# ----------------------------------------------------------------------------
def test_figures_read():
    text = (CASES / "path_ok.log").read_text()
    figures = model.parse_figures(text, ["path_sep_p_ua", "path_sep_ap_ua"])
    assert figures == {"path_sep_p_ua": 6.31526, "path_sep_ap_ua": 8.12035}


@pytest.mark.parametrize("case", ["path_garbled.log", "path_missing.log"])
def test_bad_figures_fail(case):
    text = (CASES / case).read_text()
    with pytest.raises(model.ModelError):
        model.parse_figures(text, ["path_sep_p_ua", "path_sep_ap_ua"])


def test_figure_printed_twice_fails():
    with pytest.raises(model.ModelError):
        model.parse_figures("a = 1\na = 2\n", ["a"])


@pytest.mark.parametrize("case", ["diode_garbled.txt", "diode_short.txt", "no_such_table.txt"])
def test_bad_tables_fail(case):
    with pytest.raises(model.ModelError):
        model.read_table(CASES / case, 3)
