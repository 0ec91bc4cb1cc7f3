import re
import sys
from pathlib import Path

SUMMARY = re.compile(r"^SUMMARY (\w+) checks (\d+) (\w+) (\d+)$")
SIMULATOR_ERROR = re.compile(r"^(ERROR|FATAL|VVP error|Segmentation fault)", re.IGNORECASE)


class BenchError(Exception):
    pass


def summary(text, bench, figure, listed_prefix):
    lines = text.splitlines()
    errors = [line for line in lines if SIMULATOR_ERROR.match(line)]
    if errors:
        raise BenchError(f"{bench}: simulator error: {errors[0]}")
    found = [match for match in (SUMMARY.match(line.strip()) for line in lines) if match]
    if len(found) != 1:
        raise BenchError(f"{bench}: {len(found)} summary lines, expected one")
    name, checks, key, value = found[0].groups()
    if name != bench or key != figure:
        raise BenchError(f"{bench}: summary of {name} with {key}, expected {figure}")
    if int(checks) == 0:
        raise BenchError(f"{bench}: no checks ran")
    # Every counted failure is also printed, so the two must agree.
    listed = sum(1 for line in lines if line.startswith(listed_prefix))
    if listed != int(value):
        raise BenchError(f"{bench}: {value} counted and {listed} printed")
    return int(value)


def bench_failures(text):
    return summary(text, "weaktherm_cal_tb", "failures", "FAIL ")


def reset_unknowns(text):
    return summary(text, "weaktherm_cal_reset_tb", "unknown_outputs", "UNKNOWN ")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: figures.py BENCH_LOG RESET_LOG", file=sys.stderr)
        return 2
    try:
        failures = bench_failures(Path(argv[0]).read_text())
        unknown = reset_unknowns(Path(argv[1]).read_text())
    except (OSError, UnicodeDecodeError, BenchError) as error:
        print(f"logic figures: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
