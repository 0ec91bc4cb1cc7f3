import math

import numpy as np

BOLTZMANN_OVER_Q = 8.617333262e-5  # V/K
ZERO_C = 273.15
ROOM_K = 300.15
LN8 = math.log(8.0)


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (np.asarray(temp_c, dtype=float) + ZERO_C)


# OFFSET AND GAIN SPLIT
def constant_part(temps_c, values):
    """Splits values taken at several temperatures into a constant and a part proportional to absolute temperature,
    and returns the constant. A constant in series with the pair difference survives one-point correction; the
    proportional part is a gain and does not. The last axis of values runs over temps_c."""
    kelvin = np.asarray(temps_c, dtype=float) + ZERO_C
    values = np.asarray(values, dtype=float)
    if kelvin.size < 2 or values.shape[-1] != kelvin.size:
        raise ValueError("an offset needs values at two temperatures or more, one for each temperature")
    if not np.all(np.isfinite(values)):
        raise ValueError("the values hold a number that is not finite")
    basis = np.stack([np.ones_like(kelvin), kelvin], axis=1)
    solution, *_ = np.linalg.lstsq(basis, values.reshape(-1, kelvin.size).T, rcond=None)
    return solution[0].reshape(values.shape[:-1])


def pair_offsets(temps_c, pair_dv):
    """DTMOS pair offsets v_dt, one for each core, from its pair difference at equal feeds (cores by temperatures),
    against the mean of the cores."""
    pair_dv = np.asarray(pair_dv, dtype=float)
    return constant_part(temps_c, pair_dv - pair_dv.mean(axis=0))


def leg_offsets(temps_c, currents):
    """Threshold part of a mirror leg's relative current error, in volts (UT times the error), one for each core,
    from the leg's current at equal gate voltage (cores by temperatures), against the mean of the cores. The beta
    part is a constant relative error, so UT times it is proportional to temperature and drops out."""
    currents = np.asarray(currents, dtype=float)
    if np.any(currents <= 0):
        raise ValueError("a leg current is zero or negative, so the mirror was off")
    relative = currents / currents.mean(axis=0) - 1
    return constant_part(temps_c, thermal_voltage(temps_c) * relative)


def mirror_offset(leg_a, leg_b, leg_out):
    """v_m = UT [a - (1 + ln 8) b + ln 8 o], with each leg's threshold part already in volts."""
    return np.asarray(leg_a) - (1 + LN8) * np.asarray(leg_b) + LN8 * np.asarray(leg_out)


def one_point_error(vout, vout_room, temp_c):
    """Error after the firmware's correction T = 300.15 K V / V(27 C), in kelvin."""
    return ROOM_K * np.asarray(vout) / np.asarray(vout_room) - (np.asarray(temp_c, dtype=float) + ZERO_C)


def series_offset_error(offset, slope, temp_c):
    """First-order error of an offset in series with the pair difference, slope in V/K, after one-point correction.
    A positive offset reads low above 27 C, because it adds the same voltage to a larger output."""
    kelvin = np.asarray(temp_c, dtype=float) + ZERO_C
    return -offset / slope * (kelvin - ROOM_K) / ROOM_K


# COMPARATOR
def decision_threshold(offset, per_shift, turn_shift, clears_at_low, clears_at_high):
    """The comparator's decision threshold as a calibration-state offset of the DAC bench. offset is that bench's
    offset at code 32, per_shift its change per volt of threshold shift on the NA input device, and turn_shift the
    shift at which the first trial's decision turns. The side that clears must be the side of the higher offset."""
    if clears_at_low not in (0, 1) or clears_at_high not in (0, 1) or clears_at_low == clears_at_high:
        raise ValueError("the decisions at the two ends of the shift range do not bracket the turn")
    if abs(per_shift) < 0.1:
        raise ValueError("the input device's threshold barely moves the offset, so the shift cannot be converted")
    if (per_shift < 0) != (clears_at_low == 1):
        raise ValueError("the comparator clears on the side of the lower offset, so the two benches disagree in sign")
    return offset + per_shift * turn_shift


# WORST CASES
def extremes(errors, labels):
    """The most negative and the most positive error, each with its label."""
    errors = np.asarray(errors, dtype=float).ravel()
    if errors.size == 0 or errors.size != len(labels):
        raise ValueError("the errors and their labels differ in number, or there are none")
    if not np.all(np.isfinite(errors)):
        raise ValueError("an error is not a finite number")
    low, high = int(np.argmin(errors)), int(np.argmax(errors))
    return (float(errors[low]), labels[low]), (float(errors[high]), labels[high])


def worst_distance(model, transistors):
    """Largest |model - transistors| over matching keys, with its key; a key missing on either side raises."""
    if not transistors or set(model) != set(transistors):
        raise ValueError("the model and the transistors are not given at the same temperatures")
    key = max(transistors, key=lambda name: abs(model[name] - transistors[name]))
    return abs(model[key] - transistors[key]), key
