# ----------------------------------------------------------------------------
# prbs_post.py : bit errors, eye and power of a PRBS run
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from prbs_source import I_MEAN, prbs7
from wrdata import read_table

RECORD_NAME = "prbs.txt"

DECISIONS = ("v(d0)", "v(d1)", "v(d2)", "v(d3)")
CLOCKS    = ("v(clk0)", "v(clk1)", "v(clk2)", "v(clk3)")
SLICER_P  = "v(xlane.xcore.vp)"
SLICER_N  = "v(xlane.xcore.vn)"
SUPPLY    = "v(vdd)"
SUPPLY_I  = "i(vidd)"
DIODE_I   = "i(vipd)"
PROBE     = ("v(clka)", "v(ap_p)", "v(ap_n)", "v(qa)")
LANE      = ("time",) + DECISIONS + CLOCKS + (SLICER_P, SLICER_N, SUPPLY, SUPPLY_I, DIODE_I)
COLUMNS   = LANE + PROBE

START_UP        = 2e-9
READ_DELAY      = 0.8
HYSTERESIS      = 0.1          # of the supply, on the clock threshold
SPACING_LIMIT   = 0.25
MIN_ROWS        = 100
MIN_BITS        = 480
DIODE_TOLERANCE = 0.05e-6
MIN_PROBES      = 20
PROBE_MISSES    = 0.1          # of the probe cycles, at most, off the best split


class MeasurementError(Exception):
    pass


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def read_record(path, columns=COLUMNS):
    """Columns of the lane's wrdata record by name, time checked."""
    record = read_table(path, columns, MIN_ROWS, MeasurementError)
    check_time(record["time"], path)
    return record


def check_time(time, source="record"):
    if time[0] != 0:
        raise MeasurementError(f"{source}: first time point is {time[0]:g} s, not 0")
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{source}: time is not monotonic")


# ----------------------------------------------------------------------------
# Waveform helpers
# ----------------------------------------------------------------------------

def time_mean(time, wave, start=0.0):
    """Mean over time from start to the end of a non-uniformly sampled record."""
    keep = time > start
    t = np.concatenate(([start], time[keep]))
    w = np.concatenate(([np.interp(start, time, wave)], wave[keep]))
    span = t[-1] - t[0]
    if span <= 0:
        raise MeasurementError(f"record ends before {start:g} s")
    return np.sum(0.5 * (w[1:] + w[:-1]) * np.diff(t)) / span


def rising_edges(time, wave, threshold, hysteresis):
    """Times where wave rises through threshold, after being below threshold - hysteresis."""
    state = np.full(wave.shape, -1)
    state[wave < threshold - hysteresis] = 0
    state[wave > threshold + hysteresis] = 1
    known = np.flatnonzero(state >= 0)
    if known.size < 2:
        return np.empty(0)
    settled = state[known]
    arrivals = known[1:][(settled[1:] == 1) & (settled[:-1] == 0)]

    # last sample below threshold ahead of each arrival high
    below = np.flatnonzero(wave < threshold)
    start = below[np.searchsorted(below, arrivals) - 1]
    stop = start + 1
    fraction = (threshold - wave[start]) / (wave[stop] - wave[start])
    return time[start] + fraction * (time[stop] - time[start])


def supply_threshold(record):
    return 0.5 * time_mean(record["time"], record[SUPPLY])


def clock_hysteresis(threshold):
    return HYSTERESIS * 2 * threshold


# ----------------------------------------------------------------------------
# Sampling and decisions
# ----------------------------------------------------------------------------

def clock_edges(record, threshold):
    edges = []
    for name in CLOCKS:
        found = rising_edges(record["time"], record[name], threshold, clock_hysteresis(threshold))
        if found.size < 2:
            raise MeasurementError(f"{name} shows no clock edges")
        edges.append(found)
    return edges


def clock_period(edges):
    return float(np.median(np.concatenate([np.diff(found) for found in edges])))


def sample_stream(record, start=START_UP):
    """Serial decisions in sampling order.

    Returns the sampling instants, the decisions (0/1) and the clock period.
    Slicer k's decision for an edge of clk_k is read from its SR latch
    READ_DELAY clock periods after that edge.
    """
    time = record["time"]
    threshold = supply_threshold(record)
    edges = clock_edges(record, threshold)
    period = clock_period(edges)

    instants, decisions = [], []
    for found, name in zip(edges, DECISIONS):
        found = found[found + READ_DELAY * period <= time[-1]]
        level = np.interp(found + READ_DELAY * period, time, record[name])
        instants.append(found)
        decisions.append((level > threshold).astype(np.uint8))
    instants = np.concatenate(instants)
    decisions = np.concatenate(decisions)
    order = np.argsort(instants, kind="stable")
    instants, decisions = instants[order], decisions[order]

    # the compared bits and the one ahead of them must be evenly interleaved
    first = max(int(np.searchsorted(instants, start)) - 1, 0)
    spacing = np.diff(instants[first:]) / (period / 4)
    if spacing.size and np.any(np.abs(spacing - 1) > SPACING_LIMIT):
        worst = spacing[np.argmax(np.abs(spacing - 1))]
        raise MeasurementError(
            f"sampling instants not interleaved: a spacing of {worst:.2f} UI after {start:g} s")
    return instants, decisions, period


def align(bits, pattern):
    """Offset into the repeating pattern with the fewest errors, and that count."""
    index = np.arange(bits.size)
    errors = np.array([np.count_nonzero(bits != pattern[(index + offset) % pattern.size])
                       for offset in range(pattern.size)])
    offset = int(np.argmin(errors))
    return offset, int(errors[offset])


def expected_bits(count, pattern, offset):
    return pattern[(np.arange(count) + offset) % pattern.size]


def best_eye(time, differential, instants, expected, unit_interval, step=1e-12):
    """Vertical eye at the best sampling phase within half a UI of the instants."""
    reach = int(unit_interval / 2 / step)
    offsets = np.arange(-reach, reach + 1) * step
    openings = [vertical_eye(np.interp(instants + offset, time, differential), expected)
                for offset in offsets]
    return max(openings)


def vertical_eye(differential, expected):
    ones = differential[expected == 1]
    zeros = differential[expected == 0]
    if ones.size == 0 or zeros.size == 0:
        raise MeasurementError("eye needs both ones and zeros")
    return float(ones.min() - zeros.max())


def horizontal_eye(time, differential, instants, expected, unit_interval, step=1e-12):
    """Horizontal opening around the instants, at the eye's vertical centre.

    The centre is taken at the best phase within half a UI. Returns the
    opening's left and right ends as offsets from the instants, or None where
    the eye is closed at the instants themselves.
    """
    reach = int(round(unit_interval / step))
    offsets = np.arange(-reach, reach + 1) * step
    ones_min, zeros_max = [], []
    for offset in offsets:
        sampled = np.interp(instants + offset, time, differential)
        ones_min.append(sampled[expected == 1].min())
        zeros_max.append(sampled[expected == 0].max())
    ones_min, zeros_max = np.array(ones_min), np.array(zeros_max)

    near = np.abs(offsets) <= unit_interval / 2
    best = np.flatnonzero(near)[np.argmax((ones_min - zeros_max)[near])]
    centre = 0.5 * (ones_min[best] + zeros_max[best])
    is_open = (ones_min > centre) & (zeros_max < centre)
    if not is_open[reach]:
        return None
    left = reach
    while left > 0 and is_open[left - 1]:
        left -= 1
    right = reach
    while right < offsets.size - 1 and is_open[right + 1]:
        right += 1
    return float(offsets[left]), float(offsets[right])


# ----------------------------------------------------------------------------
# Probe slicer
# ----------------------------------------------------------------------------

def probe_cycles(record, threshold, start=START_UP):
    """Step offsets from the probe clock edges, and whether the decision followed the step."""
    time = record["time"]
    edges = rising_edges(time, record[PROBE[0]], threshold, clock_hysteresis(threshold))
    if edges.size < 2:
        raise MeasurementError(f"{PROBE[0]} shows no clock edges")
    period = float(np.median(np.diff(edges)))
    differential = record[PROBE[1]] - record[PROBE[2]]

    offsets, followed = [], []
    for edge in edges:
        if edge < start or edge + READ_DELAY * period > time[-1]:
            continue
        window = (time >= edge - period / 2) & (time <= edge + period / 2)
        wave, when = differential[window], time[window]
        positive = wave > 0
        crossings = np.flatnonzero(positive[1:] != positive[:-1])
        if crossings.size == 0:
            continue
        if crossings.size > 1:
            raise MeasurementError(f"probe input crosses zero {crossings.size} times "
                                   f"around the clock edge at {edge:g} s")
        k = crossings[0]
        crossing = when[k] - wave[k] * (when[k + 1] - when[k]) / (wave[k + 1] - wave[k])
        decided_high = np.interp(edge + READ_DELAY * period, time, record[PROBE[3]]) > threshold
        offsets.append(crossing - edge)
        followed.append(decided_high == (wave[-1] > 0))
    return np.array(offsets), np.array(followed, dtype=bool)


def sampling_delay(offsets, followed):
    """Effective sampling instant after the clock edge.

    A step that comes before the instant is followed by the decision, one that
    comes after it is not. The instant is placed at the split of the sorted
    offsets that leaves the fewest cycles on the wrong side.
    """
    if offsets.size < MIN_PROBES:
        raise MeasurementError(f"{offsets.size} probe cycles, at least {MIN_PROBES} needed")
    order = np.argsort(offsets)
    offsets, followed = offsets[order], followed[order]
    if followed.all() or not followed.any():
        raise MeasurementError("the probe steps do not bracket the sampling instant")

    # misses for a split after position k: late steps followed, early steps not
    late_followed = np.concatenate((np.cumsum(followed[::-1])[::-1], [0]))
    early_missed = np.concatenate(([0], np.cumsum(~followed)))
    misses = late_followed + early_missed
    split = int(np.argmin(misses))
    if misses[split] > PROBE_MISSES * offsets.size:
        raise MeasurementError(f"{misses[split]} of {offsets.size} probe decisions off the best split")
    if split == 0 or split == offsets.size:
        raise MeasurementError("the probe steps do not bracket the sampling instant")
    return 0.5 * float(offsets[split - 1] + offsets[split])


# ----------------------------------------------------------------------------
# Supply and photodiode
# ----------------------------------------------------------------------------

def supply_power(time, vdd, idd, start=START_UP):
    """Mean supply power after start.

    ngspice gives i(vidd) as the current entering vidd at its first node and
    leaving at its second. The bench places vidd from the supply to the lane,
    so the lane's draw reads positive, and a reversed ammeter is refused here.
    """
    power = time_mean(time, vdd * idd, start)
    if power <= 0:
        raise MeasurementError(
            f"supply power {power * 1e3:.3f} mW is not positive, vidd must run from supply to lane")
    return power


def photodiode_start(time, ipd):
    """Photodiode current at t = 0, whichever way round vipd is placed."""
    check_time(time)
    current = abs(float(ipd[0]))
    if abs(current - I_MEAN) > DIODE_TOLERANCE:
        raise MeasurementError(
            f"photodiode current at t = 0 is {current * 1e6:.3f} uA, must be "
            f"{I_MEAN * 1e6:g} +/- {DIODE_TOLERANCE * 1e6:g} uA for the operating point")
    return current


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def measure(record, pattern=None):
    pattern = prbs7() if pattern is None else pattern
    ipd0 = photodiode_start(record["time"], record[DIODE_I])

    instants, decisions, period = sample_stream(record)
    compared = instants >= START_UP
    instants, decisions = instants[compared], decisions[compared]
    if decisions.size < MIN_BITS:
        raise MeasurementError(f"{decisions.size} bits compared, at least {MIN_BITS} needed")

    offset, errors = align(decisions, pattern)
    expected = expected_bits(decisions.size, pattern, offset)
    slicer_input = record[SLICER_P] - record[SLICER_N]
    eye_clock = vertical_eye(np.interp(instants, record["time"], slicer_input), expected)
    eye = best_eye(record["time"], slicer_input, instants, expected, period / 4)
    power = supply_power(record["time"], record[SUPPLY], record[SUPPLY_I])

    figures = {
        "errors":   errors,
        "bits":     int(decisions.size),
        "eye_mv":   eye * 1e3,
        "eye_clock_mv": eye_clock * 1e3,
        "power_mw": power * 1e3,
        "ipd0_ua":  ipd0 * 1e6,
    }

    # A probe that gives no clean sampling instant leaves the horizontal eye
    # unmeasured, which fails its row, while the other figures still stand.
    try:
        delay = sampling_delay(*probe_cycles(record, supply_threshold(record)))
    except MeasurementError as error:
        figures["probe_error"] = str(error)
        return figures
    opening = horizontal_eye(record["time"], slicer_input, instants + delay, expected, period / 4)
    left, right = opening if opening is not None else (0.0, 0.0)
    figures.update({
        "sample_delay_ps": delay * 1e12,
        "eye_width_ps":    (right - left) * 1e12,
        "eye_left_ps":     left * 1e12,
        "eye_right_ps":    right * 1e12,
    })
    return figures



def format_figures(figures):
    lines = []
    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{value:.4f}"
        lines.append(f"{name} = {text}")
    return "\n".join(lines)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("prbs_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = measure(read_record(Path(folder) / RECORD_NAME))
    except MeasurementError as error:
        print(f"prbs_post: {error}", file=sys.stderr)
        return 1
    probe_error = figures.pop("probe_error", None)
    print(format_figures(figures))
    if probe_error:
        print(f"prbs_post: probe slicer: {probe_error}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
