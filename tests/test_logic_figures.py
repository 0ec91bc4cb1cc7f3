import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"

spec = importlib.util.spec_from_file_location("logic_figures", ROOT / "tb" / "logic" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


def run(capsys, bench, reset):
    code = figures.main([str(CASES / bench), str(CASES / reset)])
    return code, capsys.readouterr().out


def test_known_answer(capsys):
    code, out = run(capsys, "bench_two_failures.log", "reset_one_unknown.log")
    assert code == 0
    assert out.splitlines() == ["failures = 2", "unknown_outputs = 1"]


def test_clean_run(capsys):
    code, out = run(capsys, "bench_pass.log", "reset_pass.log")
    assert code == 0
    assert out.splitlines() == ["failures = 0", "unknown_outputs = 0"]


@pytest.mark.parametrize("bench", ["bench_cut_short.log", "bench_uncounted_failure.log", "bench_no_checks.log",
                                   "bench_simulator_error.log", "reset_pass.log", "missing.log"])
def test_bad_bench_log_gives_no_figure(capsys, bench):
    code, out = run(capsys, bench, "reset_pass.log")
    assert code != 0
    assert out == ""


@pytest.mark.parametrize("reset", ["reset_two_summaries.log", "reset_garbled.log", "bench_pass.log", "missing.log"])
def test_bad_reset_log_gives_no_figure(capsys, reset):
    code, out = run(capsys, "bench_pass.log", reset)
    assert code != 0
    assert out == ""
