import pytest


def test_known_loop(run_bench):
    code, figures, log = run_bench("stability.spice", "toy_loop.spice")
    assert code == 0, log[-2000:]
    assert figures["unity_hz"] == pytest.approx(786e3, rel=0.02)
    assert figures["phase_margin_deg"] == pytest.approx(51.8, abs=0.5)
    assert figures["dc_gain_db"] == pytest.approx(60.0, abs=0.1)


def test_positive_feedback_fails(run_bench):
    code, figures, log = run_bench("stability.spice", "toy_loop.spice", [(".param sign=-1", ".param sign=1")])
    assert code != 0
    assert "phase_margin_deg" not in figures


def test_open_loop_fails(run_bench):
    code, figures, log = run_bench("stability.spice", "toy_loop.spice", [("eamp first VSS level VOTA_LOAD", "eamp first VSS level level")])
    assert "phase_margin_deg" not in figures
