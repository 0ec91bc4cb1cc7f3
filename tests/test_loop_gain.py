import pytest


def test_known_loop(run_bench):
    code, figures, log = run_bench("stability.spice", "toy_loop.spice")
    assert code == 0, log[-2000:]
    assert figures["crossover_mhz"] == pytest.approx(0.786, rel=0.02)
    assert figures["phase_margin_deg"] == pytest.approx(51.8, abs=0.5)
    assert figures["dc_gain_db"] == pytest.approx(60.0, abs=0.1)


def test_positive_feedback_fails(run_bench):
    code, figures, log = run_bench("stability.spice", "toy_loop.spice", [(".param sign=-1", ".param sign=1")])
    assert code != 0
    assert "phase_margin_deg" not in figures


def test_open_loop_fails(run_bench):
    code, figures, log = run_bench("stability.spice", "toy_loop.spice", [("eamp first VSS level VOTA_LOAD", "eamp first VSS level level")])
    assert "phase_margin_deg" not in figures


# RUN-STATE CHECKS
# Each case spoils one condition of the power-up's last 10 us, and the bench must stop before the loop gain.

def test_oscillating_output_refused(run_bench):
    code, figures, log = run_bench("stability.spice", "toy_loop.spice", [("vout OUT VSS 0.5", "vout OUT VSS dc 0.5 sin(0.5 1m 3.4meg)")])
    assert code != 0
    assert "phase_margin_deg" not in figures
    assert figures["out_ripple_uv"] == pytest.approx(2000, rel=0.05)


def test_input_off_balance_refused(run_bench):
    code, figures, log = run_bench("stability.spice", "toy_loop.spice", [("vnb NB NA 0", "vnb NB NA 0.3m")])
    assert code != 0
    assert "phase_margin_deg" not in figures
    assert figures["input_high_uv"] == pytest.approx(300, rel=0.01)


def test_input_below_balance_refused(run_bench):
    code, figures, log = run_bench("stability.spice", "toy_loop.spice", [("vnb NB NA 0", "vnb NB NA -0.3m")])
    assert code != 0
    assert "phase_margin_deg" not in figures
    assert figures["input_low_uv"] == pytest.approx(-300, rel=0.01)


def test_kick_left_on_refused(run_bench):
    code, figures, log = run_bench("stability.spice", "toy_loop.spice", [("xis VSS VDD VDD VDD", "xis VSS VSS VDD VDD")])
    assert code != 0
    assert "phase_margin_deg" not in figures
    assert figures["kick_off_na"] > 10


def test_rdy_low_refused(run_bench):
    code, figures, log = run_bench("stability.spice", "toy_loop.spice", [("rrdy RDY VDD 1k", "rrdy RDY VSS 1k")])
    assert code != 0
    assert "phase_margin_deg" not in figures


def test_zero_current_state_refused(run_bench):
    code, figures, log = run_bench("stability.spice", "toy_loop.spice", [("vout OUT VSS 0.5", "vout OUT VSS 0")])
    assert code != 0
    assert "phase_margin_deg" not in figures
