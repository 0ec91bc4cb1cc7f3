import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


# READING
def read_csv(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"{path} holds no rows")
    return [{key: float(value) for key, value in row.items()} for row in rows]


def model_folder(spec, corner):
    folders = sorted(path for path in (spec / "model").glob(f"{corner}*") if path.is_dir())
    if not folders:
        sys.exit(f"no model run at {corner} under {spec / 'model'}")
    return folders[0]


def transistor_points(spec, corner):
    points = []
    for folder in sorted((spec / "temp_error").glob(f"{corner}_temp_*")):
        figures = dict(VALUE.findall((folder / "run.log").read_text()))
        missing = {"temp_t_c", "vout_t_v", "vout_27", "error_c"} - figures.keys()
        if missing:
            sys.exit(f"{folder / 'run.log'} lacks {', '.join(sorted(missing))}")
        points.append({name: float(figures[name]) for name in ("temp_t_c", "vout_t_v", "vout_27", "error_c")})
    if not points:
        sys.exit(f"no temp_error run at {corner} under {spec / 'temp_error'}")
    return points


def read_sweep(path):
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows:
        sys.exit(f"{path} holds no sweep")
    return [float(row[0]) for row in rows], [float(row[1]) for row in rows]


# PLOTS
def figure():
    fig, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    axes.grid(True, alpha=0.3)
    return fig, axes


def save(fig, path, run):
    fig.text(0.99, 0.01, run, ha="right", va="bottom", fontsize=6, color="grey")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}")


def plot_curves(spec, out, run, column, point, ylabel, filename):
    fig, axes = figure()
    for corner in CORNERS:
        curve = read_csv(model_folder(spec, corner) / "model_curve.csv")
        axes.plot([row["temp_c"] for row in curve], [row[column] for row in curve], color=COLOURS[corner],
                  label=f"{corner}, model")
        temps, values = zip(*point(transistor_points(spec, corner)))
        axes.plot(temps, values, "o", color=COLOURS[corner], label=f"{corner}, transistors")
    axes.set_xlabel("Junction temperature (C)")
    axes.set_ylabel(ylabel)
    axes.legend(fontsize=7)
    save(fig, out / filename, run)


def output_points(points):
    return [(27, points[0]["vout_27"])] + [(point["temp_t_c"], point["vout_t_v"]) for point in points]


def error_points(points):
    return [(point["temp_t_c"], point["error_c"]) for point in points]


def plot_histogram(spec, out, run):
    fig, axes = figure()
    for corner in CORNERS:
        samples = read_csv(model_folder(spec, corner) / "model_samples.csv")
        hottest = max(row["temp_c"] for row in samples)
        errors = [row["error_c"] for row in samples if row["temp_c"] == hottest]
        axes.hist(errors, bins=25, histtype="step", color=COLOURS[corner],
                  label=f"{corner}, {hottest:.0f} C, {len(errors)} samples")
    axes.axvline(-3, color="grey", linestyle="--")
    axes.axvline(3, color="grey", linestyle="--")
    axes.set_xlabel("Error after one-point correction under mismatch (C)")
    axes.set_ylabel("Samples")
    axes.legend(fontsize=7)
    save(fig, out / "plot_histogram.png", run)


def plot_rejection(spec, out, run):
    fig, axes = figure()
    for corner in CORNERS:
        for name, label, style in (("psrr_open.txt", "switch open", "-"), ("psrr_closed.txt", "switch closed", ":")):
            frequency, rejection = read_sweep(spec / "psrr" / corner / name)
            axes.semilogx(frequency, rejection, style, color=COLOURS[corner], label=f"{corner}, {label}")
    axes.axhline(40, color="grey", linestyle="--")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Supply rejection at OUT (dB)")
    axes.legend(fontsize=7)
    save(fig, out / "plot_rejection.png", run)


# MAIN
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="build/signoff/weaktherm", help="folder of the signoff run")
    parser.add_argument("--label", required=True, help="name of the run, printed on every plot")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    spec = Path(args.run) / "spec"
    out = Path(args.out)
    if not spec.is_dir():
        sys.exit(f"{spec} is not a signoff run folder")
    plot_curves(spec, out, args.label, "vout_v", output_points, "OUT (V)", "plot_output.png")
    plot_curves(spec, out, args.label, "error_c", error_points, "Error after one-point correction (C)",
                "plot_error.png")
    plot_histogram(spec, out, args.label)
    plot_rejection(spec, out, args.label)


if __name__ == "__main__":
    main()
