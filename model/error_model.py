import numpy as np

from offsets import LN8, one_point_error, thermal_voltage

CODES = 64
MIDDLE = (CODES - 1) / 2


def interpolate(temps_c, values, temp_c):
    """Quadratic through three simulated temperatures, or a line through two."""
    degree = min(2, len(temps_c) - 1)
    return np.polyval(np.polyfit(temps_c, values, degree), temp_c)


class Trim:
    """The search and its residual. offset_mid is the calibration-state offset NA - NB at the middle of the codes,
    half step included, and lsb the mean step, both from the DAC bench at three temperatures. A trial code is kept
    while its offset is not above the comparator's decision threshold, one figure or one at each temperature."""

    def __init__(self, temps_c, offset_mid, lsb, threshold=0.0):
        self.temps_c, self.offset_mid, self.lsb = list(temps_c), list(offset_mid), list(lsb)
        self.thresholds = list(np.broadcast_to(np.asarray(threshold, dtype=float), (len(self.temps_c),)))

    def step(self, temp_c):
        return interpolate(self.temps_c, self.lsb, temp_c)

    def threshold(self, temp_c):
        return interpolate(self.temps_c, self.thresholds, temp_c)

    def calibration_offset(self, temp_c, code, ota_offset):
        return interpolate(self.temps_c, self.offset_mid, temp_c) + ota_offset + (code - MIDDLE) * self.step(temp_c)

    def search(self, temp_c, ota_offset):
        """Code kept by the search: the highest whose calibration-state offset is not above the threshold."""
        start = interpolate(self.temps_c, self.offset_mid, temp_c) + ota_offset
        return np.clip(np.floor(MIDDLE + (self.threshold(temp_c) - start) / self.step(temp_c)), 0, CODES - 1)

    def residual(self, temp_c, code, ota_offset):
        """Residual r = NB - NA in the run state, where the half step is off: within LSB/2 of minus the threshold
        for the code searched at the same temperature."""
        return -(self.calibration_offset(temp_c, code, ota_offset) + self.step(temp_c) / 2)


class Sensor:
    """V = G (kT/q [ln 8 + curvature(T)] + v_dt + v_m + r), with G and the curvature from the nominal closed loop."""

    def __init__(self, temps_c, vout, dv, trim):
        self.temps_c = list(temps_c)
        self.gain = dict(zip(temps_c, np.asarray(vout) / np.asarray(dv)))
        self.curvature = dict(zip(temps_c, np.asarray(dv) / thermal_voltage(temps_c) - LN8))
        self.trim = trim

    def output(self, temp_c, v_dt=0.0, v_m=0.0, r=0.0):
        return self.gain[temp_c] * (thermal_voltage(temp_c) * (LN8 + self.curvature[temp_c]) + v_dt + v_m + r)

    def mirror_offset(self, temp_c, leg_a, leg_b, leg_out):
        """Leg errors a, b, o from threshold mismatch at this temperature, from their parts in volts."""
        ut = thermal_voltage(temp_c)
        a, b, o = leg_a / ut, leg_b / ut, leg_out / ut
        return ut * (a - (1 + LN8) * b + LN8 * o)

    def errors(self, temp_c, v_dt=0.0, leg_a=0.0, leg_b=0.0, leg_out=0.0, ota_offset=0.0):
        """Error after one-point correction, fresh power-ups at 27 C and at temp_c, and with the 27 C code held."""
        v_m_room = self.mirror_offset(27, leg_a, leg_b, leg_out)
        v_m = self.mirror_offset(temp_c, leg_a, leg_b, leg_out)
        code_room = self.trim.search(27, ota_offset)
        room = self.output(27, v_dt, v_m_room, self.trim.residual(27, code_room, ota_offset))
        code = self.trim.search(temp_c, ota_offset)
        fresh = self.output(temp_c, v_dt, v_m, self.trim.residual(temp_c, code, ota_offset))
        held = self.output(temp_c, v_dt, v_m, self.trim.residual(temp_c, code_room, ota_offset))
        return one_point_error(fresh, room, temp_c), one_point_error(held, room, temp_c)


def draw_samples(count, seed, sigma_dtmos, sigma_legs, sigma_ota):
    """Mismatch samples with a fixed seed: pair offset, the three legs' threshold parts and the OTA offset."""
    generator = np.random.default_rng(seed)
    return {
        "v_dt": generator.normal(0, sigma_dtmos, count),
        "leg_a": generator.normal(0, sigma_legs[0], count),
        "leg_b": generator.normal(0, sigma_legs[1], count),
        "leg_out": generator.normal(0, sigma_legs[2], count),
        "ota_offset": generator.normal(0, sigma_ota, count),
    }
