# ----------------------------------------------------------------------------
# stat_eye.py : statistical and counted bit error ratio of the model
# ----------------------------------------------------------------------------

import numpy as np
from scipy.special import erfc

TARGET = 1e-12


class EyeError(Exception):
    pass


def q_function(x):
    return 0.5 * erfc(np.asarray(x) / np.sqrt(2))


def sampled(time, wave, instants, shift):
    """Wave at every instant plus shift, refusing instants outside the record."""
    when = instants + shift
    if when.size == 0 or when[0] < time[0] or when[-1] > time[-1]:
        raise EyeError("sampling instants fall outside the wave")
    return np.interp(when, time, wave)


def error_ratio(values, bits, offsets, sigma):
    """Mean probability of a wrong decision over the bits.

    A one is lost when noise pulls the sample below the slicer's offset, a
    zero when it lifts the sample above it.
    """
    values, bits, offsets = np.broadcast_arrays(values, bits, offsets)
    if sigma <= 0:
        raise EyeError(f"noise sigma {sigma!r} must be positive")
    margin = np.where(bits == 1, values - offsets, offsets - values)
    return float(np.mean(q_function(margin / sigma)))


def bathtub(time, wave, instants, bits, offsets, sigma, shifts):
    """Statistical bit error ratio at each sampling shift from the instants."""
    if instants.size != bits.size or offsets.size != bits.size:
        raise EyeError("instants, bits and offsets differ in length")
    return np.array([error_ratio(sampled(time, wave, instants, shift), bits, offsets, sigma)
                     for shift in shifts])


def counted(decisions, bits):
    """Counted bit error ratio and error count of aligned decisions."""
    decisions, bits = np.asarray(decisions), np.asarray(bits)
    if decisions.size != bits.size or decisions.size == 0:
        raise EyeError("decisions and bits differ in length or are empty")
    errors = int(np.count_nonzero(decisions != bits))
    return errors / decisions.size, errors


def timing_margin(shifts, ratios, target=TARGET):
    """Width of the opening around the best shift where the ratio meets target.

    Ends are interpolated in log ratio between neighbouring shifts. Returns 0
    where even the best shift misses the target.
    """
    shifts, ratios = np.asarray(shifts, dtype=float), np.asarray(ratios, dtype=float)
    if shifts.size != ratios.size or shifts.size < 3 or np.any(np.diff(shifts) <= 0):
        raise EyeError("shifts must rise, with one ratio each")
    logs = np.log10(np.clip(ratios, 1e-300, None))
    limit = np.log10(target)
    best = int(np.argmin(logs))
    if logs[best] > limit:
        return 0.0

    left = best
    while left > 0 and logs[left - 1] <= limit:
        left -= 1
    right = best
    while right < shifts.size - 1 and logs[right + 1] <= limit:
        right += 1

    def crossing(inside, outside):
        fraction = (limit - logs[inside]) / (logs[outside] - logs[inside])
        return shifts[inside] + fraction * (shifts[outside] - shifts[inside])

    start = crossing(left, left - 1) if left > 0 else shifts[0]
    stop = crossing(right, right + 1) if right < shifts.size - 1 else shifts[-1]
    return float(stop - start)


def sensitivity(swings, ratios, target=TARGET):
    """Smallest swing at which the ratio meets target, by log interpolation.

    Returns None where no swing of the sweep meets it. The ratio must fall
    as the swing rises from the first swing that meets the target upwards.
    """
    swings, ratios = np.asarray(swings, dtype=float), np.asarray(ratios, dtype=float)
    if swings.size != ratios.size or swings.size < 2 or np.any(np.diff(swings) <= 0):
        raise EyeError("swings must rise, with one ratio each")
    logs = np.log10(np.clip(ratios, 1e-300, None))
    limit = np.log10(target)
    meeting = np.flatnonzero(logs <= limit)
    if meeting.size == 0:
        return None
    first = meeting[0]
    if np.any(logs[first:] > limit):
        raise EyeError("the ratio rises above the target again at a larger swing")
    if first == 0:
        return float(swings[0])
    below, above = first - 1, first
    fraction = (limit - logs[below]) / (logs[above] - logs[below])
    return float(np.exp(np.log(swings[below]) + fraction * np.log(swings[above] / swings[below])))


def oma_dbm(swing_app, responsivity):
    """Optical modulation amplitude in dBm of a photocurrent swing."""
    if responsivity <= 0 or swing_app <= 0:
        raise EyeError("swing and responsivity must be positive")
    return float(10 * np.log10(swing_app / responsivity / 1e-3))
