# ----------------------------------------------------------------------------
# conftest.py : measurement imports and synthetic lane records
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))

from prbs_post import COLUMNS, SLICER_N, SLICER_P  # noqa: E402
from prbs_source import (PROBE_AMPLITUDE, PROBE_COMMON, PROBE_EDGE,  # noqa: E402
                          prbs7, probe_points, pwl_points)

# Times are built on a 0.5 ps integer grid so that every corner is exact.
TICK = 0.5e-12

VDD          = 1.2
TONE         = 0.015
TONE_FREQ    = 150e6
COMMON_MODE  = 0.66
CLOCK_EDGE   = 50        # ticks, 25 ps
LATCH_EDGE   = 40        # ticks, 20 ps
START_UP     = 2e-9


def ticks(seconds):
    return int(round(seconds / TICK))


def pwl(knots, grid):
    """Piecewise-linear wave through (tick, value) knots, held outside them."""
    knots = sorted(knots)
    return np.interp(grid, [k[0] for k in knots], [k[1] for k in knots])


def lane_record(ui=125e-12, end=64e-9, first_sample=180e-12, phase=37, duty=0.5,
                latch_delay=100e-12, errors_at=(), invert=False, swap_inputs=False,
                power=6.5e-3, ipd_start=20e-6, ipd_sign=1.0, held=False, step=10e-12,
                kick=None, probe_delay=35e-12, probe_period=None):
    """Synthetic wrdata record of the lane, with what a measurement should find."""
    pattern = prbs7()
    ui_t, period_t = ticks(ui), 4 * ticks(ui)
    end_t = ticks(end)
    first_t = ticks(first_sample)
    count = (end_t - first_t) // ui_t + 1
    instants_t = first_t + ui_t * np.arange(count)
    stream = pattern[(np.arange(count) + phase) % pattern.size]
    decisions = stream.copy()
    decisions[list(errors_at)] ^= 1
    if invert:
        decisions ^= 1

    # eye of 40 mV after start-up, 20 mV before it
    rng = np.random.default_rng(11)
    late = instants_t * TICK >= START_UP
    ones = np.where(late, 0.020 + 0.015 * rng.random(count), 0.010)
    zeros = np.where(late, -0.020 - 0.010 * rng.random(count), -0.010)
    ones[np.flatnonzero(late & (stream == 1))[5]] = 0.020
    zeros[np.flatnonzero(late & (stream == 0))[9]] = -0.020
    differential_knots = list(zip(instants_t, np.where(stream == 1, ones, zeros)))

    clock_knots = [[(0, 0.0)] for _ in range(4)]
    latch_knots = [[(0, 0.0)] for _ in range(4)]
    half_clock, half_latch = CLOCK_EDGE // 2, LATCH_EDGE // 2
    for m, rise in enumerate(instants_t):
        k = m % 4
        fall = rise + int(round(duty * period_t))
        clock_knots[k] += [(rise - half_clock, 0.0), (rise + half_clock, VDD),
                           (fall - half_clock, VDD), (fall + half_clock, 0.0)]
        switch = rise + ticks(latch_delay)
        level = VDD * decisions[m]
        latch_knots[k] += [(switch - half_latch, latch_knots[k][-1][1]),
                           (switch + half_latch, level)]

    corners = {t for knots in clock_knots + latch_knots for t, _ in knots}
    corners |= set(int(t) for t in instants_t)
    grid = np.union1d(np.arange(0, end_t + 1, ticks(step)), np.array(sorted(corners)))
    grid = grid[(grid >= 0) & (grid <= end_t)]
    time = grid * TICK

    record = {"time": time}
    for k in range(4):
        record[f"v(clk{k})"] = np.zeros_like(time) if held else pwl(clock_knots[k], grid)
        record[f"v(d{k})"] = np.zeros_like(time) if held else pwl(latch_knots[k], grid)

    differential = pwl(differential_knots, grid)
    if kick is not None:
        differential = differential + kick(time, instants_t * TICK, decisions)
    if swap_inputs:
        differential = -differential
    supply = VDD + TONE * np.sin(2 * np.pi * TONE_FREQ * time)
    common = COMMON_MODE + 0.5 * (supply - VDD)
    record[SLICER_P] = common + differential / 2
    record[SLICER_N] = common - differential / 2
    record["v(vdd)"] = supply

    # the lane draws a constant power, plus a surge during start-up
    current = power / supply
    current[time < START_UP] += 0.1
    record["i(vidd)"] = current

    source = pwl_points(np.tile(pattern, 4), ui)
    ipd = np.interp(time, [t * 1e-12 for t, _ in source], [i for _, i in source])
    ipd[time < ui] = ipd_start
    record["i(vipd)"] = ipd_sign * ipd

    # probe slicer: its decision follows the input at probe_delay after its edge
    probe_period = 4 * ui if probe_period is None else probe_period
    steps = probe_points(probe_period)
    probe = pwl([(ticks(t * 1e-12), PROBE_AMPLITUDE * sign) for t, sign in steps], grid)
    edges_t = ticks(1e-9) + ticks(probe_period) * np.arange(int(end / probe_period) + 1)
    probe_clock, probe_latch = [(0, 0.0)], [(0, 0.0)]
    for rise in edges_t[edges_t + ticks(probe_period) < end_t]:
        fall = rise + ticks(probe_period) // 2
        probe_clock += [(rise - half_clock, 0.0), (rise + half_clock, VDD),
                        (fall - half_clock, VDD), (fall + half_clock, 0.0)]
        sampled = np.interp(rise + ticks(probe_delay), grid, probe)
        switch = rise + ticks(latch_delay)
        probe_latch += [(switch - half_latch, probe_latch[-1][1]),
                        (switch + half_latch, VDD * (sampled > 0))]
    record["v(clka)"] = pwl(probe_clock, grid)
    record["v(ap_p)"] = PROBE_COMMON + probe / 2
    record["v(ap_n)"] = PROBE_COMMON - probe / 2
    record["v(qa)"] = pwl(probe_latch, grid)

    truth = {
        "instants":  instants_t * TICK,
        "stream":    stream,
        "decisions": decisions,
        "period":    period_t * TICK,
    }
    return record, truth


def write_record(path, record, columns=COLUMNS):
    """Table in the layout of ngspice wrdata with wr_singlescale and wr_vecnames."""
    table = np.column_stack([record[name] for name in columns])
    header = " " + " ".join(f"{name:<14}" for name in columns)
    body = "\n".join(" " + "  ".join(f"{value:.7e}" for value in row) + " " for row in table)
    Path(path).write_text(header + "\n" + body + "\n")
    return path


@pytest.fixture(scope="session")
def make_record():
    return lane_record


@pytest.fixture(scope="session")
def save_record():
    return write_record
