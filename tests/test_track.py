import math

import pytest

from conftest import ROOT

RESISTORS = f"{ROOT}/spice/resistors.spice"
HOLD = ("xhold SAMPLE 0 cap_cmim w=36.5u l=36.5u", "chold SAMPLE 0 2p")
NOMINAL_V = 10 * 8.617333e-5 * 300.15 * math.log(8)
TAU_S = 500e3 * 3e-12



def expected_us(step_v, tau_s=TAU_S):
    return tau_s * math.log(step_v / 90e-6) * 1e6


def test_from_ground(run_bench):
    code, figures, log = run_bench("track.spice", "track_rc.spice", [(RESISTORS, "track_rc.spice"), HOLD])
    assert code == 0, log[-2000:]
    assert figures["vout_final"] == pytest.approx(NOMINAL_V, rel=1e-3)
    assert figures["track_time_us"] == pytest.approx(expected_us(NOMINAL_V * 2 / 3), rel=0.02)


def test_from_supply(run_bench):
    changes = [(RESISTORS, "track_rc.spice"), HOLD, (".param vdd=1.2 start=0", ".param vdd=1.2 start=1")]
    code, figures, log = run_bench("track.spice", "track_rc.spice", changes)
    assert code == 0, log[-2000:]
    assert figures["track_time_us"] == pytest.approx(expected_us((1.2 - NOMINAL_V) * 2 / 3), rel=0.02)


def test_half_resistance_halves_time(run_bench):
    changes = [(RESISTORS, "track_rc.spice"), HOLD, ("rout OUT VSS 500k", "rout OUT VSS 250k")]
    code, figures, log = run_bench("track.spice", "track_rc.spice", changes)
    assert code == 0, log[-2000:]
    assert figures["track_time_us"] == pytest.approx(expected_us(NOMINAL_V * 2 / 3, TAU_S / 2), rel=0.02)


def test_unsettled_output_fails(run_bench):
    changes = [(RESISTORS, "track_rc.spice"), HOLD, ("cout OUT VSS 1p", "cout OUT VSS 1n")]
    code, figures, log = run_bench("track.spice", "track_rc.spice", changes)
    assert code != 0
    assert "track_time_us" not in figures
