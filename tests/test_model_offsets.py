import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import error_model  # noqa: E402
import offsets  # noqa: E402
import simulate  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
TEMPS = [-20, 42.5, 105]
KELVIN = np.array(TEMPS) + offsets.ZERO_C


# PAIR OFFSETS
def pair_table(offset_list, gains):
    """Pair differences of cores with known constant offsets and PTAT gain errors on top of a common curve."""
    common = offsets.thermal_voltage(TEMPS) * (np.log(8) + 0.07 + 1e-4 * np.array(TEMPS))
    return np.array([common + v + g * offsets.BOLTZMANN_OVER_Q * KELVIN for v, g in zip(offset_list, gains)])


def test_pair_offsets_of_both_signs():
    known = np.array([250e-6, -400e-6, 150e-6])
    found = offsets.pair_offsets(TEMPS, pair_table(known, [0.01, -0.02, 0.005]))
    assert found == pytest.approx(known - known.mean(), abs=1e-9)


def test_pair_offset_scale_and_sign_are_caught():
    known = np.array([300e-6, -300e-6])
    found = offsets.pair_offsets(TEMPS, pair_table(known, [0, 0]))
    assert found[0] == pytest.approx(300e-6, abs=1e-9)
    assert found[0] != pytest.approx(600e-6, abs=50e-6)
    assert found[1] != pytest.approx(300e-6, abs=50e-6)


def test_gain_alone_is_no_offset():
    found = offsets.pair_offsets(TEMPS, pair_table([0, 0, 0], [0.03, -0.01, 0.0]))
    assert found == pytest.approx(np.zeros(3), abs=1e-9)


def test_one_temperature_is_refused():
    with pytest.raises(ValueError):
        offsets.constant_part([27], [[1e-3]])


# LEG OFFSETS
def leg_table(thresholds, betas):
    nominal = 2e-6 * KELVIN / offsets.ROOM_K
    ut = offsets.thermal_voltage(TEMPS)
    return np.array([nominal * (1 + beta) * np.exp(w / ut) for w, beta in zip(thresholds, betas)])


def test_leg_offsets_of_both_signs():
    known = np.array([120e-6, -80e-6, -40e-6])
    found = offsets.leg_offsets(TEMPS, leg_table(known, [0.004, -0.003, 0.0]))
    assert found == pytest.approx(known - known.mean(), abs=3e-6)


def test_leg_offset_scale_and_sign_are_caught():
    found = offsets.leg_offsets(TEMPS, leg_table([100e-6, -100e-6], [0, 0]))
    assert found[0] == pytest.approx(100e-6, abs=3e-6)
    assert found[0] != pytest.approx(200e-6, abs=30e-6)
    assert found[1] < 0


def test_leg_off_is_refused():
    table = leg_table([0, 0], [0, 0])
    table[1, 2] = 0
    with pytest.raises(ValueError):
        offsets.leg_offsets(TEMPS, table)


def test_mirror_offset_weights():
    assert offsets.mirror_offset(1e-4, 0, 0) == pytest.approx(1e-4)
    assert offsets.mirror_offset(0, 1e-4, 0) == pytest.approx(-(1 + np.log(8)) * 1e-4)
    assert offsets.mirror_offset(0, 0, -1e-4) == pytest.approx(-np.log(8) * 1e-4)


# ONE-POINT ERROR
def test_positive_offset_reads_low_when_hot():
    slope = 179e-6
    ideal = slope * KELVIN
    error = offsets.one_point_error(ideal[-1] + 1e-3, slope * offsets.ROOM_K + 1e-3, 105)
    assert error < 0
    assert error == pytest.approx(offsets.series_offset_error(1e-3, slope, 105), rel=0.02)
    assert offsets.series_offset_error(-1e-3, slope, 105) == pytest.approx(1.45, abs=0.02)


@pytest.mark.parametrize("threshold", [0.0, -21e-6, 15e-6])
def test_trim_residual_within_half_step_of_threshold(threshold):
    trim = error_model.Trim([-20, 27, 105], [-80e-6, -90e-6, -90e-6], [110e-6, 131e-6, 171.5e-6], threshold)
    ota = np.linspace(-2e-3, 2e-3, 4001)
    for temp in (-20, 27, 105):
        code = trim.search(temp, ota)
        residual = trim.residual(temp, code, ota)
        assert np.all(np.abs(residual + threshold) <= trim.step(temp) / 2 + 1e-12)
        assert np.mean(residual) == pytest.approx(-threshold, abs=3e-6)


def test_trim_keeps_the_code_at_the_threshold():
    trim = error_model.Trim([-20, 27, 105], [-90.1e-6] * 3, [171.5e-6] * 3, -21e-6)
    assert trim.search(105, 0.0) == 31
    assert error_model.Trim([-20, 27, 105], [-90.1e-6] * 3, [171.5e-6] * 3).search(105, 0.0) == 32


def test_trim_threshold_at_each_temperature():
    trim = error_model.Trim([-20, 27, 105], [-90.1e-6] * 3, [171.5e-6] * 3, [-22e-6, -21e-6, 3e-6])
    assert trim.threshold(27) == pytest.approx(-21e-6)
    assert trim.search(27, 0.0) == 31
    assert trim.search(105, 0.0) == 32
    with pytest.raises(ValueError):
        error_model.Trim([-20, 27, 105], [-90.1e-6] * 3, [171.5e-6] * 3, [0.0, 0.0])


# COMPARATOR THRESHOLD
def test_decision_threshold_of_both_signs():
    assert offsets.decision_threshold(-27.6e-6, -1.0, -6.6e-6, 1, 0) == pytest.approx(-21.0e-6)
    assert offsets.decision_threshold(-27.6e-6, 1.0, 6.6e-6, 0, 1) == pytest.approx(-21.0e-6)
    assert offsets.decision_threshold(10e-6, -1.0, 5e-6, 1, 0) == pytest.approx(5e-6)


def test_decision_threshold_refuses_disagreeing_benches():
    with pytest.raises(ValueError):
        offsets.decision_threshold(-27.6e-6, 1.0, -6.6e-6, 1, 0)
    with pytest.raises(ValueError):
        offsets.decision_threshold(-27.6e-6, -1.0, -6.6e-6, 1, 1)
    with pytest.raises(ValueError):
        offsets.decision_threshold(-27.6e-6, 0.0, -6.6e-6, 1, 0)


# WORST CASES
def test_extremes_in_both_orders():
    labels = ["first", "second", "third"]
    assert offsets.extremes([-1.2, 0.4, 2.5], labels) == ((-1.2, "first"), (2.5, "third"))
    assert offsets.extremes([2.5, 0.4, -1.2], labels) == ((-1.2, "third"), (2.5, "first"))


def test_extremes_refuse_a_bad_value():
    with pytest.raises(ValueError):
        offsets.extremes([0.1, float("nan")], ["a", "b"])
    with pytest.raises(ValueError):
        offsets.extremes([0.1], ["a", "b"])


def test_worst_distance_in_both_orders():
    assert offsets.worst_distance({-20: 0.25, 105: 0.30}, {-20: 0.20, 105: 0.70}) == (pytest.approx(0.40), 105)
    assert offsets.worst_distance({-20: 0.70, 105: 0.25}, {-20: 0.30, 105: 0.20}) == (pytest.approx(0.40), -20)
    with pytest.raises(ValueError):
        offsets.worst_distance({-20: 0.1, 105: 0.2}, {-20: 0.1})


# NGSPICE LOGS
def test_log_values_are_read():
    figures = simulate.read_figures((CASES / "offsets.log").read_text(), ["pair_dv_0_0", "leg_a_0_2"])
    assert figures == {"pair_dv_0_0": 0.0486357, "leg_a_0_2": 2.65557e-06}


@pytest.mark.parametrize("case", ["missing_value.log", "empty_value.log", "not_a_number.log"])
def test_bad_log_fails(case):
    with pytest.raises(simulate.SimulationError):
        simulate.read_figures((CASES / case).read_text(), ["pair_dv_0_1", "pair_dv_0_2", "leg_a_0_1"])


def test_mismatch_header_swaps_sections():
    header = "\n".join([
        "* tt",
        ".lib /kit/cornerMOSlv.lib mos_tt",
        ".lib /kit/cornerMOShv.lib mos_tt",
        ".lib /kit/cornerRES.lib res_typ",
        ".lib /kit/cornerCAP.lib cap_typ",
        ".option seed=1 method=gear",
    ])
    swapped = simulate.mismatch_header(header, 11)
    assert ".lib /kit/cornerMOSlv.lib mos_tt_mismatch" in swapped
    assert ".lib /kit/cornerRES.lib res_typ_mismatch" in swapped
    assert ".lib /kit/cornerCAP.lib cap_typ\n" in swapped
    assert ".option seed=11 method=gear" in swapped
    with pytest.raises(simulate.SimulationError):
        simulate.mismatch_header("* empty\n.option seed=1\n", 11)
