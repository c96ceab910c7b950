# ----------------------------------------------------------------------------
# model_fit.py : lane model coefficients from the block runs
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from wrdata import read_table

# ----------------------------------------------------------------------------
# Fit bands and order
# ----------------------------------------------------------------------------

LOOP_BAND  = (1e4, 2e7)        # DC-cancellation loop, front end flat
FRONT_BAND = (3e7, 2e10)       # front end, loop already unity
POLES      = 6
ITERATIONS = 30
DELAYS     = np.arange(0, 61, 5) * 1e-12
NOISE_BAND = (1e6, 8e9)        # as the noise bench integrates
FIT_LIMIT  = 0.05              # worst relative error of the front-end fit

MIN_POINTS  = 20
MIN_SAMPLES = 5


class FitError(Exception):
    pass


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def read_response(path, columns=("zt_re", "zt_im")):
    """Frequency and complex response from an ngspice wrdata table."""
    table = read_table(path, ("frequency",) + tuple(columns), MIN_POINTS, FitError)
    frequency = table["frequency"]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise FitError(f"{path}: frequency is not positive and rising")
    return frequency, table[columns[0]] + 1j * table[columns[1]]


def band(frequency, limits):
    keep = (frequency >= limits[0]) & (frequency <= limits[1])
    if np.count_nonzero(keep) < MIN_POINTS:
        raise FitError(f"{np.count_nonzero(keep)} points from {limits[0]:g} to {limits[1]:g} Hz, "
                       f"at least {MIN_POINTS} needed")
    return keep


# ----------------------------------------------------------------------------
# DC-cancellation loop
# ----------------------------------------------------------------------------
# Sense low-pass ws and integrator wu around a flat front end zt0:
#   H(s) = zt0 s (s + ws) / (s^2 + ws s + wu ws)

def loop_response(frequency, zt0, wu, ws):
    s = 2j * np.pi * np.asarray(frequency)
    return zt0 * s * (s + ws) / (s * s + ws * s + wu * ws)


def fit_loop(frequency, response):
    """zt0 (Ohm), wu and ws (rad/s) of the loop's closed-loop high-pass."""
    keep = band(frequency, LOOP_BAND)
    f, h = frequency[keep], response[keep]
    zt0 = abs(h[-1])
    rising = np.flatnonzero(np.abs(h) > zt0 / np.sqrt(2))
    corner = 2 * np.pi * f[rising[0]] if rising.size else 2 * np.pi * f[0]

    def residual(p):
        error = np.log(loop_response(f, *np.exp(p)) / h)
        return np.concatenate((error.real, error.imag))

    start = np.log([zt0, corner, 5 * corner])
    result = least_squares(residual, start)
    if not result.success:
        raise FitError(f"loop fit did not converge: {result.message}")
    return tuple(float(value) for value in np.exp(result.x))


def highpass_corner(zt0, wu, ws):
    """Low -3 dB frequency of the loop's response against zt0, in Hz."""
    f = np.geomspace(1e2, 1e9, 20001)
    magnitude = np.abs(loop_response(f, zt0, wu, ws)) / zt0
    above = np.flatnonzero(magnitude >= 1 / np.sqrt(2))
    if above.size == 0 or above[0] == 0:
        raise FitError("loop response has no low -3 dB corner between 100 Hz and 1 GHz")
    k = above[0]
    return float(np.exp(np.interp(1 / np.sqrt(2), magnitude[k - 1:k + 1], np.log(f[k - 1:k + 1]))))


# ----------------------------------------------------------------------------
# Front end by vector fitting
# ----------------------------------------------------------------------------
# H(s) = d + sum r_k / (s - p_k), complex poles in conjugate pairs, times a
# pure delay exp(-s tau). Relative weighting keeps the roll-off in the fit.

def _basis(s, poles):
    """Real-valued basis columns for the poles, conjugate pairs as two columns."""
    columns = []
    k = 0
    while k < poles.size:
        p = poles[k]
        if p.imag == 0:
            columns.append(1 / (s - p))
            k += 1
        else:
            columns.append(1 / (s - p) + 1 / (s - p.conjugate()))
            columns.append(1j / (s - p) - 1j / (s - p.conjugate()))
            k += 2
    return np.array(columns).T


def _pairs(poles):
    """Poles ordered as reals then (p, conj p) pairs, upper member first."""
    poles = np.asarray(poles, dtype=complex)
    real = np.sort(poles[np.abs(poles.imag) <= 1e-6 * np.abs(poles)].real)
    upper = poles[poles.imag > 1e-6 * np.abs(poles)]
    upper = upper[np.argsort(np.abs(upper))]
    ordered = [complex(p) for p in real]
    for p in upper:
        ordered += [complex(p), complex(p).conjugate()]
    return np.array(ordered)


def _stable(poles):
    return np.where(poles.real > 0, -poles.real + 1j * poles.imag, poles)


def _solve(matrix, target, weight):
    a = matrix * weight[:, None]
    b = target * weight
    stacked = np.vstack((a.real, a.imag))
    wanted = np.concatenate((b.real, b.imag))
    solution, *_ = np.linalg.lstsq(stacked, wanted, rcond=None)
    return solution


def _residues(coefficients, poles):
    residues = []
    k = 0
    while k < poles.size:
        if poles[k].imag == 0:
            residues.append(complex(coefficients[k]))
            k += 1
        else:
            r = coefficients[k] + 1j * coefficients[k + 1]
            residues += [r, r.conjugate()]
            k += 2
    return np.array(residues)


def _relocation(poles):
    """Real state matrix of the poles and its input vector, pairs as 2x2 blocks."""
    a = np.zeros((poles.size, poles.size))
    b = np.zeros(poles.size)
    k = 0
    while k < poles.size:
        p = poles[k]
        if p.imag == 0:
            a[k, k] = p.real
            b[k] = 1.0
            k += 1
        else:
            a[k:k + 2, k:k + 2] = [[p.real, p.imag], [-p.imag, p.real]]
            b[k] = 2.0
            k += 2
    return a, b


def vector_fit(frequency, response, order=POLES, iterations=ITERATIONS):
    """Poles, residues and direct term of a rational fit with stable poles.

    The fit runs on s over the band's geometric mean frequency, because the
    basis columns 1/(s - p) in rad/s lie ten decades below the direct term's
    and leave the least-squares problem ill-conditioned.
    """
    frequency = np.asarray(frequency)
    scale = 2 * np.pi * np.sqrt(frequency[0] * frequency[-1])
    s = 2j * np.pi * frequency / scale
    h = np.asarray(response)
    weight = 1 / np.abs(h)

    spread = 2 * np.pi * np.geomspace(frequency[0], frequency[-1], order // 2) / scale
    poles = _pairs(-spread / 100 + 1j * spread)

    for _ in range(iterations):
        basis = _basis(s, poles)
        matrix = np.hstack((basis, np.ones((s.size, 1)), -h[:, None] * basis))
        sigma = _solve(matrix, h, weight)[basis.shape[1] + 1:]

        # zeros of sigma are the new poles
        a, b = _relocation(poles)
        poles = _pairs(_stable(np.linalg.eigvals(a - np.outer(b, sigma))))

    basis = _basis(s, poles)
    solution = _solve(np.hstack((basis, np.ones((s.size, 1)))), h, weight)
    residues = _residues(solution[:-1], poles)
    return poles * scale, residues * scale, float(solution[-1])


def rational(frequency, poles, residues, direct, delay=0.0):
    s = 2j * np.pi * np.asarray(frequency)
    h = direct + np.sum(residues[None, :] / (s[:, None] - poles[None, :]), axis=1)
    return h * np.exp(-s * delay)


def fit_error(frequency, response, fitted):
    return float(np.max(np.abs(fitted / response - 1)))


def fit_front(frequency, response, loop, order=POLES):
    """Front-end fit above the loop's band, with the loop divided out.

    Returns poles, residues, direct term, delay and the worst relative error.
    """
    keep = band(frequency, FRONT_BAND)
    f = frequency[keep]
    h = response[keep] / (loop_response(f, *loop) / loop[0])

    # the error is ragged in the delay, so the delay is taken from a grid
    best = None
    for delay in DELAYS:
        shifted = h * np.exp(2j * np.pi * f * delay)
        poles, residues, direct = vector_fit(f, shifted, order)
        error = fit_error(f, h, rational(f, poles, residues, direct, delay))
        if best is None or error < best[-1]:
            best = (poles, residues, direct, float(delay), error)
    return best


def front_gain(poles, residues, direct):
    """Low-frequency gain of the rational part, in Ohm."""
    return float(np.real(direct - np.sum(residues / poles)))


# ----------------------------------------------------------------------------
# Supply modulation
# ----------------------------------------------------------------------------
# The tone s(t) = A sin(2 pi f t) moves the front end's gain and delay:
#   v(t) = (1 + kg s(t - lag)) v0(t - kd s(t - lag)) + ka s(t - lag)
# which for small s is v0 + s (kg v0 - kd v0') + ka s. A sine photocurrent
# gives v0 and v0' from one carrier fit.

MODULATION_START = 4e-9
MODULATION_STEP  = 1e-12
LAGS             = 50


def supply_modulation(time, differential, tone_amplitude, tone_frequency, carrier_frequency,
                      start=MODULATION_START):
    """Gain (1/V) and delay (s/V) per volt of supply, the additive gain (V/V),
    and the lag of the modulation behind the tone."""
    time, differential = np.asarray(time), np.asarray(differential)
    if time.size != differential.size or time.size < 2:
        raise FitError("modulation record needs one value for each time point")
    if time[-1] - start < 2 / tone_frequency:
        raise FitError(f"modulation record holds less than two tone periods after {start:g} s")
    grid = np.arange(start, time[-1], MODULATION_STEP)
    wave = np.interp(grid, time, differential)

    omega = 2 * np.pi * carrier_frequency
    carrier = np.column_stack((np.sin(omega * grid), np.cos(omega * grid), np.ones(grid.size)))
    a, b, c = np.linalg.lstsq(carrier, wave, rcond=None)[0]
    steady = a * np.sin(omega * grid) + b * np.cos(omega * grid)
    slope = omega * (a * np.cos(omega * grid) - b * np.sin(omega * grid))
    residual = wave - steady - c

    # a lag of half a tone period is the same fit with both signs turned, so
    # the lag is searched over half a period
    best = None
    for lag in np.arange(LAGS) / (2 * LAGS * tone_frequency):
        tone = tone_amplitude * np.sin(2 * np.pi * tone_frequency * (grid - lag))
        terms = np.column_stack((tone * steady, tone * slope, tone, np.ones(grid.size)))
        coefficients = np.linalg.lstsq(terms, residual, rcond=None)[0]
        error = float(np.std(residual - terms @ coefficients))
        if best is None or error < best[0]:
            best = (error, float(lag), coefficients)
    _, lag, (gain, delay, additive, _) = best
    return float(gain), float(-delay), float(additive), lag


# ----------------------------------------------------------------------------
# Noise and slicer offset
# ----------------------------------------------------------------------------

def noise_density(in_rms, frequency, response):
    """One-sided input-referred current density (A^2/Hz) that gives the noise
    bench's output noise through the measured response.

    The noise bench refers its output noise to the 100 MHz transimpedance, so
    in_rms times that gain is the output noise from 1 MHz to 8 GHz.
    """
    if not np.isfinite(in_rms) or in_rms <= 0:
        raise FitError(f"input-referred noise {in_rms!r} is not a positive number")
    keep = band(frequency, NOISE_BAND)
    f = frequency[keep]
    power = np.abs(response[keep]) ** 2
    zt100 = float(np.exp(np.interp(np.log(100e6), np.log(frequency), np.log(np.abs(response)))))
    area = np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(f))
    return (in_rms * zt100) ** 2 / area


def offset_sigma(offsets):
    """Sample standard deviation of slicer offsets."""
    values = np.asarray(offsets, dtype=float)
    if values.ndim != 1 or values.size < MIN_SAMPLES:
        raise FitError(f"{values.size} slicer offsets, at least {MIN_SAMPLES} needed")
    if not np.all(np.isfinite(values)):
        raise FitError("slicer offsets hold NaN or infinite values")
    return float(np.std(values, ddof=1))


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def front_parameters(poles, residues, direct, delay):
    """Parameter-file entries of the front end, each conjugate pair once."""
    listed = [(p, r) for p, r in zip(poles, residues) if p.imag >= 0]
    entries = {"fe_d": direct, "fe_poles": len(listed), "fe_delay": delay}
    for k, (p, r) in enumerate(listed):
        entries[f"fe_pole_re_{k}"] = p.real
        entries[f"fe_pole_im_{k}"] = p.imag
        entries[f"fe_res_re_{k}"] = r.real
        entries[f"fe_res_im_{k}"] = r.imag
    return entries


def write_parameters(path, entries):
    lines = []
    for name, value in entries.items():
        text = str(value) if isinstance(value, int) else f"{value:.9e}"
        lines.append(f"{name:<16} = {text}")
    Path(path).write_text("\n".join(lines) + "\n")
