# ----------------------------------------------------------------------------
# test_stat_eye.py : bit error ratio, margin and sensitivity
# ----------------------------------------------------------------------------

import numpy as np
import pytest
from scipy.special import erfc

import stat_eye as eye


def q(x):
    return 0.5 * erfc(x / np.sqrt(2))


# ----------------------------------------------------------------------------
# Error ratio
# ----------------------------------------------------------------------------

def test_error_ratio_of_a_clean_eye():
    bits = np.array([1, 0, 1, 0])
    values = np.where(bits == 1, 0.01, -0.01)
    assert eye.error_ratio(values, bits, 0.0, 0.002) == pytest.approx(q(5.0), rel=1e-9)


def test_offset_moves_errors_to_the_ones():
    # an offset of +4 mV leaves ones 6 mV and zeros 14 mV from the threshold
    bits = np.array([1, 0])
    values = np.array([0.01, -0.01])
    ratio = eye.error_ratio(values, bits, 0.004, 0.002)
    assert ratio == pytest.approx(0.5 * (q(3.0) + q(7.0)), rel=1e-9)
    assert eye.error_ratio(values, bits, -0.004, 0.002) == pytest.approx(ratio, rel=1e-9)
    assert eye.error_ratio(values, bits[::-1], 0.004, 0.002) == pytest.approx(q(-7.0) / 2 + q(-3.0) / 2)


def test_error_ratio_refuses_zero_noise():
    with pytest.raises(eye.EyeError):
        eye.error_ratio(np.array([0.01]), np.array([1]), 0.0, 0.0)


def test_bathtub_of_a_triangle_wave():
    # alternating bits joined by straight lines peak at each instant
    unit = 125e-12
    time = np.arange(0, 40 * unit, 1e-12)
    every = np.tile([1, 0], 18)
    instants = unit * (2 + np.arange(every.size))
    wave = np.interp(time, instants, np.where(every == 1, 0.01, -0.01))

    # the end bits have no neighbour on one side, so only inner bits count
    inner = slice(1, -1)
    shifts = np.array([-40e-12, 0.0, 40e-12])
    ratios = eye.bathtub(time, wave, instants[inner], every[inner], np.zeros(every.size - 2),
                         0.002, shifts)
    assert ratios[1] == pytest.approx(q(5.0), rel=1e-6)
    assert ratios[0] == pytest.approx(ratios[2], rel=1e-6)
    assert ratios[0] == pytest.approx(q(0.01 * (1 - 2 * 40 / 125) / 0.002), rel=1e-6)


def test_bathtub_refuses_samples_outside_the_wave():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(eye.EyeError):
        eye.bathtub(time, np.zeros(101), np.array([0.5e-9]), np.array([1]), np.zeros(1),
                    0.001, np.array([0.6e-9]))


def test_counted():
    assert eye.counted([1, 0, 1, 1], [1, 0, 0, 1]) == (0.25, 1)
    with pytest.raises(eye.EyeError):
        eye.counted([1, 0], [1, 0, 1])


# ----------------------------------------------------------------------------
# Margin and sensitivity
# ----------------------------------------------------------------------------

def test_timing_margin_of_a_known_bathtub():
    # log ratio -20 at the centre, rising 1 decade every 2 ps: the 1e-12
    # crossing sits 16 ps either side
    shifts = np.arange(-30, 31) * 1e-12
    ratios = 10.0 ** (-20 + np.abs(shifts) / 2e-12)
    assert eye.timing_margin(shifts, ratios) == pytest.approx(32e-12, rel=1e-6)
    shifts = np.arange(-40, 41) * 1e-12
    skewed = 10.0 ** (-20 + np.where(shifts < 0, np.abs(shifts) / 1e-12, shifts / 4e-12))
    assert eye.timing_margin(shifts, skewed) == pytest.approx(8e-12 + 32e-12, rel=1e-6)


def test_timing_margin_of_a_closed_eye():
    shifts = np.arange(-5, 6) * 1e-12
    assert eye.timing_margin(shifts, np.full(shifts.size, 1e-3)) == 0.0


def test_sensitivity_interpolates_in_log():
    swings = np.array([5e-6, 10e-6, 20e-6])
    ratios = np.array([1e-4, 1e-14, 1e-30])
    # log ratio -4 to -14 from 5 to 10 uA, -12 at 0.8 of the way in log swing
    expected = np.exp(np.log(5e-6) + 0.8 * np.log(2))
    assert eye.sensitivity(swings, ratios) == pytest.approx(expected, rel=1e-9)
    assert eye.sensitivity(swings, np.array([1e-3, 1e-4, 1e-5])) is None
    with pytest.raises(eye.EyeError):
        eye.sensitivity(swings, np.array([1e-3, 1e-14, 1e-5]))


def test_oma_dbm():
    assert eye.oma_dbm(20e-6, 1.0) == pytest.approx(-16.9897, abs=1e-4)
    assert eye.oma_dbm(20e-6, 0.5) == pytest.approx(-13.9794, abs=1e-4)
    with pytest.raises(eye.EyeError):
        eye.oma_dbm(20e-6, 0.0)
