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
# Each case spoils one condition of the power-up's last 10 us, and the bench must stop before the loop gain. Where
# the spoiled figure has a known value, it is checked as well.
REFUSED = [
    ("oscillating output", ("vout OUT VSS 0.5", "vout OUT VSS dc 0.5 sin(0.5 1m 3.4meg)"), "out_ripple_uv", 2000, 0.05),
    ("input above balance", ("vnb NB NA 0", "vnb NB NA 0.3m"), "input_high_uv", 300, 0.01),
    ("input below balance", ("vnb NB NA 0", "vnb NB NA -0.3m"), "input_low_uv", -300, 0.01),
    ("kick left on", ("xis VSS VDD VDD VDD", "xis VSS VSS VDD VDD"), None, None, None),
    ("RDY low", ("rrdy RDY VDD 1k", "rrdy RDY VSS 1k"), "rdy_end", 0, None),
    ("zero-current state", ("vout OUT VSS 0.5", "vout OUT VSS 0"), "out_end", 0, None),
]


@pytest.mark.parametrize("case, change, figure, value, tolerance", REFUSED, ids=[case[0] for case in REFUSED])
def test_run_state_refused(run_bench, case, change, figure, value, tolerance):
    code, figures, log = run_bench("stability.spice", "toy_loop.spice", [change])
    assert code != 0
    assert "phase_margin_deg" not in figures
    if figure and tolerance:
        assert figures[figure] == pytest.approx(value, rel=tolerance)
    elif figure:
        assert figures[figure] == pytest.approx(value, abs=1e-6)


def test_kick_current_read(run_bench):
    code, figures, log = run_bench("stability.spice", "toy_loop.spice", [("xis VSS VDD VDD VDD", "xis VSS VSS VDD VDD")])
    assert figures["kick_off_na"] > 10
