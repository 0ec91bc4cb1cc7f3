import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_figures", ROOT / "tb" / "flow" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


def run(capsys, report, metrics, *corners):
    code = figures.main(["--drc-report", str(CASES / report), "--route-metrics", str(CASES / metrics)]
                        + [str(CASES / corner) for corner in corners])
    out = capsys.readouterr().out
    values = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    return code, {name: float(value) for name, value in values.items()}


@pytest.mark.parametrize("corners", [("timing_slow.log", "timing_fast.log"), ("timing_fast.log", "timing_slow.log")])
def test_worst_corner_in_either_order(capsys, corners):
    code, values = run(capsys, "route_drc_clean.rpt", "route_metrics_clean.json", *corners)
    assert code == 0
    assert values == {"violations": 0, "setup_slack_ns": pytest.approx(48.3764),
                      "hold_slack_ns": pytest.approx(0.1292)}


@pytest.mark.parametrize("corners", [("timing_slow.log", "timing_fast_antenna.log"),
                                     ("timing_fast_antenna.log", "timing_slow.log")])
def test_drc_and_antennas_add_up(capsys, corners):
    code, values = run(capsys, "route_drc_two.rpt", "route_metrics_two.json", *corners)
    assert code == 0
    assert values["violations"] == 3
    assert values["hold_slack_ns"] == pytest.approx(-0.0215)


@pytest.mark.parametrize("report, metrics, corners", [
    ("route_drc_two.rpt", "route_metrics_clean.json", ("timing_slow.log", "timing_fast.log")),
    ("route_drc_clean.rpt", "route_metrics_no_count.json", ("timing_slow.log", "timing_fast.log")),
    ("missing.rpt", "route_metrics_clean.json", ("timing_slow.log", "timing_fast.log")),
    ("route_drc_clean.rpt", "route_metrics_clean.json", ("timing_slow.log",)),
    ("route_drc_clean.rpt", "route_metrics_clean.json", ("timing_slow.log", "timing_slow.log")),
    ("route_drc_clean.rpt", "route_metrics_clean.json", ("timing_untimed.log", "timing_fast.log")),
    ("route_drc_clean.rpt", "route_metrics_clean.json", ("timing_cut_short.log", "timing_fast.log")),
])
def test_bad_input_gives_no_figure(capsys, report, metrics, corners):
    code, values = run(capsys, report, metrics, *corners)
    assert code != 0
    assert values == {}
