import csv
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import error_model  # noqa: E402
import offsets  # noqa: E402
import simulate  # noqa: E402
from simulate import ROOT, SimulationError  # noqa: E402

CELLS = ["bias", "ready", "core", "resistors", "ota", "trim_dac", "handover", "latch", "latch_coupling", "divider",
         "loop_start", "sg13g2_buf_1", "sg13g2_inv_1"]
CURVE_TEMPS = [-20, 0, 27, 60, 85, 105]
DAC_TEMPS = [-20, 27, 105]
DAC_CODES = [0, 31, 32, 63]
AGREEMENT_TEMPS = [-20, 105]
MISMATCH_TEMPS = [-20, 42.5, 105]  # one DC sweep of temperature, in equal steps
MISMATCH_CORES = 30
OTA_SAMPLES = 30
MODEL_SAMPLES = 200
MODEL_SEED = 2027
LOOP_LIMIT = 5e-6  # V, NA - NB left by a secant search, the limit of the core mismatch bench


def name(temp_c):
    return f"{temp_c:g}"


def show(label, value):
    print(f"{label} = {value:.6g}")


class Bench:
    def __init__(self):
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.corner = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])

    def run(self, label, text, names):
        log = simulate.run_deck(self.folder / label, text)
        return simulate.read_figures(log, names, source=str(self.folder / label / "run.log"))

    def project_deck(self, label, deck, names, params=None, header=None):
        body = simulate.deck_body(ROOT / deck, CELLS)
        for key, value in (params or {}).items():
            body, count = re.subn(rf"(^\.param\s.*\b{key}=)\S+", rf"\g<1>{value:.9g}", body, flags=re.M)
            if count != 1:
                raise SimulationError(f"{deck} has no parameter {key} to set")
        text = simulate.assemble(Path(deck).stem, header or self.header, self.netlist, body)
        return self.run(label, text, names)

    def own_header(self, label, text):
        path = self.folder / label / "header.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        return path

    # NOMINAL CORE
    def core(self):
        names = [f"{quantity}_{name(t)}" for t in CURVE_TEMPS
                 for quantity in ("loop_residual", "vout", "dv", "vg_base", "vg_offset_uv", "ileg", "vna")]
        names += [f"{quantity}_{side}" for side in ("low", "high") for quantity in ("supply_residual", "vout_vdd", "vdd")]
        figures = self.project_deck("core", "tb/model_core.spice", names, {"supply_temp": self.temp})
        for key, value in figures.items():
            if "residual" in key and value > LOOP_LIMIT:
                raise SimulationError(f"the secant search left {key} = {value:.3g} V")
        for t in CURVE_TEMPS:
            figures[f"vg_{name(t)}"] = figures[f"vg_base_{name(t)}"] + 1e-6 * figures[f"vg_offset_uv_{name(t)}"]
        return figures

    # CORE MISMATCH
    def core_mismatch(self, nominal):
        """The extracted core, one mismatch draw a seed, at the pair point (mirror off, equal feeds) and the leg point
        (NA held near 0 V through 1 kOhm), each swept over temperature. Feed current and gate voltage follow the
        nominal loop's, on a line between its values at -20 and 105 C. mc_source reads the deck
        again for each seed. Several cores in one deck were tried first: their spread fell from the first core to
        the third, so each pass holds a single core."""
        low, high = MISMATCH_TEMPS[0], MISMATCH_TEMPS[-1]
        span = high - low
        gate = f"{nominal['vg_-20']:.9g} + (temper-({low:g}))*({nominal['vg_105'] - nominal['vg_-20']:.9g})/{span:g}"
        feed = f"{nominal['ileg_-20']:.9g} + (temper-({low:g}))*({nominal['ileg_105'] - nominal['ileg_-20']:.9g})/{span:g}"
        sweep = f"dc temp {low:g} {high:g} {MISMATCH_TEMPS[1] - low:g}"
        lines = [
            ".option reltol=1e-5 vntol=1e-9 abstol=1e-12",
            f"vsup vdd 0 {self.vdd}",
            f"vcas vcasp 0 {self.vdd - 0.55:.6g}",
            "vstate state 0 0",
            f"bgate vg 0 v = (1-v(state))*{self.vdd} + v(state)*({gate})",
            f"bfeed 0 nfeed i = (1-v(state))*({feed})",
            "vfeed nfeed 0 0",
            "xcore vdd 0 vg vcasp na nb n8 outc core",
            "vleg nb nbr 0",
            "vout outc out 0",
            "xres nbr n8 out 0 resistors",
            "fa vdd na vfeed 1",
            "fb vdd nb vfeed 1",
            "bhold na 0 i = v(state)*v(na)*1e-3",
            ".control",
            "set seed = 1",
            f"while $seed le {MISMATCH_CORES}",
            "  setseed $seed",
            "  mc_source",
            f"  {sweep}",
            "  let x = v(na)-v(n8)",
        ]
        names = []
        for j in range(len(MISMATCH_TEMPS)):
            lines += [f"  let y = x[{j}]", f'  echo "pair_dv_{{$seed}}_{j} = $&y"']
        lines += ["  alter vstate dc = 1", f"  {sweep}"]
        for leg, probe in (("a", "v(na)*1e-3"), ("b", "i(vleg)"), ("out", "i(vout)")):
            lines.append(f"  let x = {probe}")
            for j in range(len(MISMATCH_TEMPS)):
                lines += [f"  let y = x[{j}]", f'  echo "leg_{leg}_{{$seed}}_{j} = $&y"']
        lines += ["  destroy all", "  let next_seed = $seed + 1", '  set seed = "$&next_seed"', "end", ".endc"]
        for i in range(1, MISMATCH_CORES + 1):
            for j in range(len(MISMATCH_TEMPS)):
                names += [f"{prefix}_{i}_{j}" for prefix in ("pair_dv", "leg_a", "leg_b", "leg_out")]
        header = simulate.mismatch_header(self.header.read_text(), 1)
        header = self.own_header("core_mismatch", re.sub(r"\s*\bseed=1\b", "", header))
        text = simulate.assemble("Error model: core mismatch", header, self.netlist, "\n".join(lines) + "\n")
        figures = self.run("core_mismatch", text, names)

        def table(prefix):
            return np.array([[figures[f"{prefix}_{i}_{j}"] for j in range(len(MISMATCH_TEMPS))]
                             for i in range(1, MISMATCH_CORES + 1)])

        return {
            "v_dt": offsets.pair_offsets(MISMATCH_TEMPS, table("pair_dv")),
            "leg_a": offsets.leg_offsets(MISMATCH_TEMPS, table("leg_a")),
            "leg_b": offsets.leg_offsets(MISMATCH_TEMPS, table("leg_b")),
            "leg_out": offsets.leg_offsets(MISMATCH_TEMPS, table("leg_out")),
        }

    # OTA MISMATCH
    def ota_mismatch(self):
        """The OTA and DAC at the middle code, one mismatch draw a seed. mc_source reads the deck again for each seed,
        which costs far less than a process a seed, so the header carries no seed of its own."""
        body = simulate.deck_body(ROOT / "tb/model_ota_offset.spice", CELLS)
        header = simulate.mismatch_header(self.header.read_text(), 1)
        header = re.sub(r"\s*\bseed=1\b", "", header)
        header_path = self.own_header("ota_mismatch", header)
        names = [f"ota_offset_{seed}" for seed in range(1, OTA_SAMPLES + 1)]
        body = body.replace("let last = 12", f"let last = {OTA_SAMPLES}")
        text = simulate.assemble("Error model: OTA offset under mismatch", header_path, self.netlist, body)
        figures = self.run("ota_mismatch", text, names)
        values = np.array([figures[key] for key in names])
        return values - values.mean()

    # TRIM, OTA AND NOISE
    def dac(self):
        names = [f"offset_{name(t)}_{code}" for t in DAC_TEMPS for code in DAC_CODES]
        names += [f"offset_{name(t)}_32_shifted" for t in DAC_TEMPS]
        figures = self.project_deck("dac", "tb/model_dac.spice", names)
        middle = [(figures[f"offset_{name(t)}_31"] + figures[f"offset_{name(t)}_32"]) / 2 for t in DAC_TEMPS]
        lsb = [(figures[f"offset_{name(t)}_63"] - figures[f"offset_{name(t)}_0"]) / 63 for t in DAC_TEMPS]
        if min(lsb) <= 0:
            raise SimulationError("the DAC's offset does not rise with the code")
        offset_32 = [figures[f"offset_{name(t)}_32"] for t in DAC_TEMPS]
        per_shift = [(figures[f"offset_{name(t)}_32_shifted"] - figures[f"offset_{name(t)}_32"]) / 100e-6
                     for t in DAC_TEMPS]
        return middle, lsb, offset_32, per_shift

    def comparator(self, temp_c):
        names = ["clears_at_low", "clears_at_high", "decision_shift_v"]
        return self.project_deck(f"comparator_{name(temp_c)}", "tb/model_comparator.spice", names,
                                 {"comparator_temp": temp_c})

    def ota(self):
        names = ["ota_offset_uv_low", "ota_offset_uv_high", "ota_vdd_low", "ota_vdd_high", "ota_noise_uv"]
        return self.project_deck("ota", "tb/model_ota.spice", names, {"supply_temp": self.temp})

    def core_noise(self, nominal):
        params = {"loop_vg": nominal["vg_27"], "loop_na": nominal["vna_27"],
                  "loop_n8": nominal["vna_27"] - nominal["dv_27"], "loop_out": nominal["vout_27"]}
        figures = self.project_deck("core_noise", "tb/model_core_noise.spice",
                                    ["core_loop_error", "core_noise_uv", "rppd_noise_ratio"], params)
        if figures["core_loop_error"] > 1e-5:
            raise SimulationError("the core's noise loop settled away from the secant solution")
        if not 0.8 < figures["rppd_noise_ratio"] < 1.25:
            raise SimulationError(f"an rppd segment gives {figures['rppd_noise_ratio']:.3g} of its thermal noise, "
                                  "so the noise estimate would miss the resistors")
        return figures

    # TRANSISTORS
    def transistor_error(self, temp_c):
        header = re.sub(r"^\.temp\s+\S+", f".temp {temp_c}", self.header.read_text(), flags=re.M)
        path = self.own_header(f"temp_error_{name(temp_c)}", header)
        figures = self.project_deck(f"temp_error_{name(temp_c)}", "tb/temp_error.spice",
                                    ["error_c", "temp_t_c"], header=path)
        if abs(figures["temp_t_c"] - temp_c) > 0.01:
            raise SimulationError(f"temp_error ran at {figures['temp_t_c']} C, not at {temp_c} C")
        return figures["error_c"]


def main():
    start = time.process_time()
    bench = Bench()

    # TRANSISTORS
    # The two power-ups at tt run beside the block simulations, each ngspice on one thread, so that the bench takes
    # about as long as one power-up and not three.
    transistor_runs = {}
    if bench.corner == "tt":
        pool = ThreadPoolExecutor(max_workers=len(AGREEMENT_TEMPS))
        transistor_runs = {t: pool.submit(bench.transistor_error, t) for t in AGREEMENT_TEMPS}

    # BLOCK SIMULATIONS
    nominal = bench.core()
    mismatch = bench.core_mismatch(nominal)
    ota_offsets = bench.ota_mismatch()
    middle, lsb, offset_32, per_shift = bench.dac()
    # The decision threshold follows the run state's N1 - ND, which changes with temperature, so it is found at each
    # of the DAC bench's temperatures. The three decks run side by side, each ngspice on one thread.
    with ThreadPoolExecutor(max_workers=len(DAC_TEMPS)) as comparators:
        decisions = list(comparators.map(bench.comparator, DAC_TEMPS))
    thresholds = [offsets.decision_threshold(offset, shift, decision["decision_shift_v"], decision["clears_at_low"],
                                             decision["clears_at_high"])
                  for offset, shift, decision in zip(offset_32, per_shift, decisions)]
    trim = error_model.Trim(DAC_TEMPS, middle, lsb, thresholds)
    ota = bench.ota()
    noise = bench.core_noise(nominal)

    # PARAMETERS
    sensor = error_model.Sensor(CURVE_TEMPS, [nominal[f"vout_{name(t)}"] for t in CURVE_TEMPS],
                                [nominal[f"dv_{name(t)}"] for t in CURVE_TEMPS], trim)
    slope_v_per_k = nominal["vout_27"] / offsets.ROOM_K
    pair_slope = nominal["dv_27"] / offsets.ROOM_K
    sigma_dtmos = np.std(mismatch["v_dt"], ddof=1)
    sigma_legs = [np.std(mismatch[leg], ddof=1) for leg in ("leg_a", "leg_b", "leg_out")]
    sigma_mirror = np.std(offsets.mirror_offset(mismatch["leg_a"], mismatch["leg_b"], mismatch["leg_out"]), ddof=1)
    sigma_ota = np.std(ota_offsets, ddof=1)
    gain_27 = sensor.gain[27]
    supply_core = (nominal["vout_vdd_high"] - nominal["vout_vdd_low"]) / (nominal["vdd_high"] - nominal["vdd_low"])
    supply_ota = 1e-6 * (ota["ota_offset_uv_high"] - ota["ota_offset_uv_low"]) / (ota["ota_vdd_high"] - ota["ota_vdd_low"])
    supply_gain = (supply_core + gain_27 * supply_ota) / slope_v_per_k
    noise_out_uv = np.hypot(noise["core_noise_uv"], gain_27 * ota["ota_noise_uv"])

    show("slope_mv_per_c", 1e3 * slope_v_per_k)
    show("vout_27_v", nominal["vout_27"])
    for t in CURVE_TEMPS:
        show(f"curvature_{name(t)}".replace("-", "m"), sensor.curvature[t])
    for t in DAC_TEMPS:
        show(f"lsb_{name(t)}_uv".replace("-", "m"), 1e6 * trim.step(t))
        show(f"offset_mid_{name(t)}_uv".replace("-", "m"), 1e6 * trim.offset_mid[DAC_TEMPS.index(t)])
    for t, threshold in zip(DAC_TEMPS, thresholds):
        show(f"comparator_threshold_{name(t)}_uv".replace("-", "m"), 1e6 * threshold)
    show("sigma_dtmos_uv", 1e6 * sigma_dtmos)
    show("sigma_mirror_uv", 1e6 * sigma_mirror)
    for leg, sigma in zip(("a", "b", "out"), sigma_legs):
        show(f"sigma_leg_{leg}_uv", 1e6 * sigma)
    show("sigma_ota_uv", 1e6 * sigma_ota)
    show("supply_gain_c_per_v", supply_gain)
    print("noise, estimate only (ngspice has no periodic noise analysis):")
    show("noise_ota_input_uv_estimate", ota["ota_noise_uv"])
    show("noise_core_out_uv_estimate", noise["core_noise_uv"])
    show("noise_out_uv_estimate", noise_out_uv)
    show("noise_out_c_estimate", 1e-6 * noise_out_uv / slope_v_per_k)
    show("rppd_noise_ratio", noise["rppd_noise_ratio"])

    # FIRST-ORDER CHECK
    # A millivolt in series with the pair, against (v / slope) (T - 300.15) / 300.15 at 105 C.
    check_model = error_model.one_point_error(sensor.output(105, v_dt=1e-3), sensor.output(27, v_dt=1e-3), 105) - \
        error_model.one_point_error(sensor.output(105), sensor.output(27), 105)
    show("first_order_model_c_per_mv", check_model)
    show("first_order_formula_c_per_mv", offsets.series_offset_error(1e-3, pair_slope, 105))

    # NOMINAL CURVE
    nominal_error = {}
    with open(bench.folder / "model_curve.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["temp_c", "vout_v", "error_c"])
        for t in CURVE_TEMPS:
            fresh, _ = sensor.errors(t)
            code = trim.search(t, 0.0)
            vout = sensor.output(t, r=trim.residual(t, code, 0.0))
            nominal_error[t] = float(fresh)
            writer.writerow([t, f"{vout:.7g}", f"{fresh:.5g}"])
            show(f"nominal_error_{name(t)}_c".replace("-", "m"), fresh)

    # MISMATCH SAMPLES
    samples = error_model.draw_samples(MODEL_SAMPLES, MODEL_SEED, sigma_dtmos, sigma_legs, sigma_ota)
    fresh_all, labels, held_105 = [], [], None
    with open(bench.folder / "model_samples.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["sample", "temp_c", "error_c", "held_error_c"])
        for t in CURVE_TEMPS:
            fresh, held = sensor.errors(t, **samples)
            for index in range(MODEL_SAMPLES):
                writer.writerow([index, t, f"{fresh[index]:.5g}", f"{held[index]:.5g}"])
            if t != 27:
                fresh_all += list(fresh)
                labels += [f"sample {index} at {name(t)} C" for index in range(MODEL_SAMPLES)]
            if t == 105:
                held_105, fresh_105 = held, fresh
    (low, low_at), (high, high_at) = offsets.extremes(fresh_all, labels)
    print(f"most negative error: {low_at}; most positive: {high_at}")
    show("mismatch_error_c", low)
    show("mismatch_error_c", high)
    show("mismatch_error_sigma_c", np.std(fresh_all))
    show("held_trim_error_c", np.min(held_105))
    show("held_trim_error_c", np.max(held_105))
    show("held_trim_shift_c", np.min(held_105 - fresh_105))
    show("held_trim_shift_c", np.max(held_105 - fresh_105))

    # TRIM DECISIONS
    # A nominal margin of a few microvolts leaves the code, and with it one LSB of residual, open between two
    # neighbours, since the bisection ends on an interval of 1.9 uV.
    for t in DAC_TEMPS:
        code = trim.search(t, 0.0)
        margin = min(trim.threshold(t) - trim.calibration_offset(t, code, 0.0),
                     trim.calibration_offset(t, code + 1, 0.0) - trim.threshold(t))
        show(f"nominal_code_{name(t)}".replace("-", "m"), code)
        show(f"trim_decision_margin_{name(t)}_uv".replace("-", "m"), 1e6 * margin)
        for shift, side in ((-1, "below"), (1, "above")):
            residual = trim.residual(t, code + shift, 0.0)
            error = error_model.one_point_error(sensor.output(t, r=residual), sensor.output(
                27, r=trim.residual(27, trim.search(27, 0.0), 0.0)), t)
            if t != 27:
                show(f"nominal_error_{name(t)}_code_{side}_c".replace("-", "m"), error)

    # AGREEMENT WITH THE TRANSISTORS
    if bench.corner == "tt":
        transistors = {t: run.result() for t, run in transistor_runs.items()}
        for t in AGREEMENT_TEMPS:
            show(f"transistor_error_{name(t)}_c".replace("-", "m"), transistors[t])
        distance, where = offsets.worst_distance({t: nominal_error[t] for t in AGREEMENT_TEMPS}, transistors)
        print(f"largest difference at {where} C")
        show("agreement_c", distance)
    show("bench_cpu_s", time.process_time() + sum(os.times()[2:4]) - start)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, KeyError, OSError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
