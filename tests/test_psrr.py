import math

import pytest


def test_known_divider(run_bench):
    code, figures, log = run_bench("psrr.spice", "divider_loop.spice")
    assert code == 0, log[-2000:]
    assert figures["psrr_1meg_db"] == pytest.approx(40.0, abs=0.05)
    assert figures["epsilon_1meg"] == pytest.approx(0.0, abs=1e-6)


def test_weaker_divider_reads_lower(run_bench):
    code, figures, log = run_bench("psrr.spice", "divider_loop.spice", [("rtop VDD OUT 99k", "rtop VDD OUT 49k")])
    assert code == 0, log[-2000:]
    assert figures["psrr_1meg_db"] == pytest.approx(20 * math.log10(50), abs=0.05)


def test_zero_current_state_fails(run_bench):
    code, figures, log = run_bench("psrr.spice", "divider_loop.spice", [("vbias bias VSS 0.495", "vbias bias VSS -0.012")])
    assert code != 0
    assert "psrr_1meg_db" not in figures


def test_operating_point_off_the_power_up_refused(run_bench):
    # NA sits behind a time constant of 1 s. The transient's initial point charges it to 0.3 V, while the operating
    # point's own power-up starts it at zero and leaves it there.
    code, figures, log = run_bench("psrr.spice", "divider_loop.spice", [("rna NA VSS 100k", "vna NAS VSS 0.3\nrna NAS NA 1meg\ncna NA VSS 1u")])
    assert code != 0
    assert "psrr_1meg_db" not in figures
    assert figures["na_op_error_uv"] == pytest.approx(-3e5, rel=0.01)


def test_unsettled_output_refused(run_bench):
    code, figures, log = run_bench("psrr.spice", "divider_loop.spice", [("vbias bias VSS 0.495", "vbias bias VSS dc 0.495 sin(0.495 1m 1meg)")])
    assert code != 0
    assert "psrr_1meg_db" not in figures
    assert figures["out_ripple_uv"] == pytest.approx(1980, rel=0.05)
