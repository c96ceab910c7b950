# ----------------------------------------------------------------------------
# test_model_sim.py : known answers of the real-number lane model
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from scipy import signal

from prbs_source import maximal_sequence, prbs7, pwl_points

ROOT   = Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "model" / "Vrx_lane_tb"

UI    = 125e-12
STEPS = 32
DT    = UI / STEPS
Z0    = 3000.0
SLOW  = -2 * np.pi * 2e9       # rad/s, 80 ps
FAST  = -2 * np.pi * 20e9      # rad/s, 8 ps
SKIP  = 2e-9

BASE = {
    "dt":             DT,
    "steps_per_ui":   STEPS,
    "bit_rate":       1 / UI,
    "bits":           400,
    "prbs_order":     7,
    "i_mean":         20e-6,
    "swing_app":      20e-6,
    "edge":           20e-12,
    "fe_d":           0.0,
    "fe_poles":       1,
    "fe_pole_re_0":   SLOW,
    "fe_pole_im_0":   0.0,
    "fe_res_re_0":    -SLOW * Z0,
    "fe_res_im_0":    0.0,
    "fe_delay":       0.0,
    "dc_zt0":         Z0,
    "dc_wu":          1.0,
    "dc_ws":          2 * np.pi * 2e6,
    "supply_gain":    0.0,
    "supply_gain_mod":  0.0,
    "supply_delay_mod": 0.0,
    "supply_lag":       0.0,
    "tone_amplitude": 15e-3,
    "tone_freq":      150e6,
    "noise_density":  0.0,
    "noise_seed":     1,
    "offset_0":       0.0,
    "offset_1":       0.0,
    "offset_2":       0.0,
    "offset_3":       0.0,
    "sample_time":    1.5 * UI + 20e-12,
    "skip_s":         SKIP,
}

CLEAN      = {"fe_pole_re_0": FAST, "fe_res_re_0": -FAST * Z0}
POLE_NAMES = [name for name in BASE if name.startswith(("fe_pole_", "fe_res_"))]


# ----------------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------------

@pytest.fixture(scope="session")
def lane_binary():
    result = subprocess.run(["make", "--no-print-directory", "model"], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0 or not BINARY.is_file():
        pytest.fail(f"make model failed:\n{result.stdout}\n{result.stderr}")
    return BINARY


def write_params(path, params):
    path.write_text("".join(f"{name} = {value!r}\n" for name, value in params.items()))
    return path


def run_lane(binary, directory, drop=(), **changes):
    params = {name: value for name, value in {**BASE, **changes}.items() if name not in drop}
    params_path = write_params(directory / "lane.params", params)
    wave_path = directory / "wave.txt"
    decisions_path = directory / "decisions.txt"
    result = subprocess.run([str(binary), f"+params={params_path}", f"+wave={wave_path}",
                             f"+decisions={decisions_path}"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    summary = dict(re.findall(r"^(errors|bits_checked|lock) = (\S+)$", result.stdout, re.M))
    assert set(summary) == {"errors", "bits_checked", "lock"}, result.stdout

    rows = np.loadtxt(wave_path, ndmin=2)
    assert rows.shape == (params["bits"] + 1, params["steps_per_ui"] + 1)
    decisions = np.loadtxt(decisions_path, ndmin=2)
    assert decisions.shape[1] == 3
    return SimpleNamespace(
        rows=rows,
        v=rows[:, 1:].ravel(),
        time=np.arange(rows[:, 1:].size) * params["dt"],
        instants=decisions[:, 0],
        slicers=decisions[:, 1].astype(int),
        bits=decisions[:, 2].astype(int),
        errors=int(summary["errors"]),
        bits_checked=int(summary["bits_checked"]),
        lock=summary["lock"],
    )


def run_status(binary, argument):
    return subprocess.run([str(binary), argument], capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Analytic references
# ----------------------------------------------------------------------------

def prbs(order, count):
    return np.resize(maximal_sequence(order, 2**order - 1), count)


def listed_poles(poles, residues):
    """Every pole of the partial fractions, conjugates of the listed pairs added."""
    full_poles, full_residues = [], []
    for pole, residue in zip(poles, residues):
        full_poles.append(pole)
        full_residues.append(residue)
        if pole.imag != 0:
            full_poles.append(pole.conjugate())
            full_residues.append(residue.conjugate())
    return np.array(full_poles, dtype=complex), np.array(full_residues, dtype=complex)


def pwl_response(time, bits, poles, residues, direct=0.0):
    """Exact response to the NRZ current less its mean, as a sum of ramps."""
    corners = pwl_points(bits, UI)
    corner_time = np.array([t for t, _ in corners]) * 1e-12
    current = np.array([i for _, i in corners])
    slope = np.diff(current) / np.diff(corner_time)
    kinks = np.diff(np.concatenate([[0.0], slope, [0.0]]))

    response = np.zeros_like(time)
    for start, kink in zip(corner_time, kinks):
        if kink == 0:
            continue
        tau = time - start
        late = tau > 0
        ramp = direct * tau[late] + sum(
            r * (np.exp(p * tau[late]) - 1 - p * tau[late]) / p**2
            for p, r in zip(poles, residues))
        response[late] += kink * np.real(ramp)
    return response


# ----------------------------------------------------------------------------
# Front end
# ----------------------------------------------------------------------------

def test_real_pole_step(lane_binary, tmp_path):
    run = run_lane(lane_binary, tmp_path)
    tau = -1 / SLOW

    # first edge, 20 to 10 uA over 115 to 135 ps, then six zeros
    for delay in (0.5, 1.0, 2.0, 4.0):
        n = int(round((135e-12 + delay * tau) / DT))
        t = n * DT
        expected = -10e-6 * Z0 * (1 - tau / 20e-12 * (np.exp(-(t - 135e-12) / tau)
                                                      - np.exp(-(t - 115e-12) / tau)))
        assert run.v[n] == pytest.approx(expected, rel=0.02)

    # settled levels at the end of the longest runs
    bits = prbs7()
    assert run.v[int(round(860e-12 / DT))] == pytest.approx(-0.030, rel=0.02)
    ones = "".join(map(str, bits)).index("1" * 7)
    assert run.v[int(round((ones + 8) * UI / DT)) - 4] == pytest.approx(0.030, rel=0.02)

    poles, residues = listed_poles([SLOW + 0j], [-SLOW * Z0 + 0j])
    reference = pwl_response(run.time, np.tile(bits, 4)[:400], poles, residues)
    assert np.max(np.abs(run.v - reference)) < 0.01 * 0.030


def test_complex_pair_overshoot(lane_binary, tmp_path):
    natural, damping = 2 * np.pi * 3e9, 0.4
    damped = natural * np.sqrt(1 - damping**2)
    pole = complex(-damping * natural, damped)
    residue = complex(0, -Z0 * natural**2 / (2 * damped))
    run = run_lane(lane_binary, tmp_path, fe_pole_re_0=pole.real, fe_pole_im_0=pole.imag,
                   fe_res_re_0=residue.real, fe_res_im_0=residue.imag)

    # a 10 uA fall at 125 ps, settled before the next edge at 875 ps
    window = (run.time > 125e-12) & (run.time < 860e-12)
    final = run.v[int(round(860e-12 / DT))]
    assert final == pytest.approx(-0.030, rel=0.005)
    overshoot = run.v[window].min() / (-10e-6 * Z0) - 1
    assert overshoot == pytest.approx(np.exp(-np.pi * damping / np.sqrt(1 - damping**2)), rel=0.02)

    poles, residues = listed_poles([pole], [residue])
    reference = pwl_response(run.time, np.tile(prbs7(), 4)[:400], poles, residues)
    assert np.max(np.abs(run.v - reference)) < 0.01 * 0.030


def test_direct_term(lane_binary, tmp_path):
    run = run_lane(lane_binary, tmp_path, drop=POLE_NAMES, fe_poles=0, fe_d=1000.0)
    middle = run.rows[1:, 1 + STEPS // 2]
    levels = np.where(np.tile(prbs7(), 4)[:400] == 1, 0.010, -0.010)
    assert np.allclose(middle, levels, rtol=0, atol=1e-9)


def test_delay_of_whole_steps_shifts_wave(lane_binary, tmp_path):
    plain = run_lane(lane_binary, tmp_path, fe_delay=0.0).v
    delayed = run_lane(lane_binary, tmp_path, fe_delay=64 * DT).v
    assert np.all(delayed[:64] == 0)
    assert np.allclose(delayed[64:], plain[:-64], rtol=0, atol=1e-9)
    misfit = [np.max(np.abs(delayed[shift:] - plain[:plain.size - shift])) for shift in range(80)]
    assert int(np.argmin(misfit)) == 64


# The wave file holds six digits, so values built from it agree to 1e-7 V or so.

def test_fractional_delay_interpolates(lane_binary, tmp_path):
    # 25.6 steps lie 0.4 of the way from 26 steps back towards 25
    plain = run_lane(lane_binary, tmp_path, fe_delay=0.0).v
    delayed = run_lane(lane_binary, tmp_path, fe_delay=25.6 * DT).v
    expected = 0.4 * plain[1:-25] + 0.6 * plain[:-26]
    assert np.allclose(delayed[26:], expected, rtol=0, atol=1e-7)


# ----------------------------------------------------------------------------
# Supply modulation
# ----------------------------------------------------------------------------

def ripple(steps, lag_steps=0):
    n = np.arange(steps) - lag_steps
    return np.where(n >= 0, BASE["tone_amplitude"] * np.sin(2 * np.pi * BASE["tone_freq"] * n * DT), 0.0)


def test_supply_modulates_gain_behind_its_lag(lane_binary, tmp_path):
    plain = run_lane(lane_binary, tmp_path, **CLEAN).v
    modulated = run_lane(lane_binary, tmp_path, **CLEAN, supply_gain_mod=2.0, supply_lag=40 * DT).v
    expected = (1 + 2.0 * ripple(plain.size, 40)) * plain
    assert np.allclose(modulated, expected, rtol=0, atol=1e-7)
    wrong_lag = (1 + 2.0 * ripple(plain.size, 0)) * plain
    assert np.max(np.abs(modulated - wrong_lag)) > 1e-5


def test_supply_modulates_delay(lane_binary, tmp_path):
    # 300 ps/V on a 15 mV tone swings the delay by 4.5 ps about its 10 steps
    base = 10 * DT
    plain = run_lane(lane_binary, tmp_path, **CLEAN, fe_delay=base).v
    modulated = run_lane(lane_binary, tmp_path, **CLEAN, fe_delay=base, supply_delay_mod=300e-12).v
    steps = np.arange(plain.size)
    wanted = steps - 300e-12 * ripple(plain.size) / DT
    expected = np.interp(wanted, steps, plain, left=0.0)
    assert np.allclose(modulated, expected, rtol=0, atol=2e-7)
    assert np.max(np.abs(modulated - plain)) > 1e-4


def test_delay_reserve_keeps_a_zero_delay_running(lane_binary, tmp_path):
    # a fitted delay of zero plus the bench's reserve, at either sign
    sys.path.insert(0, str(ROOT / "model"))
    import model_bench
    for modulation in (-300e-12, 300e-12):
        reserve = model_bench.delay_reserve(modulation, BASE["tone_amplitude"])
        assert reserve - 300e-12 * BASE["tone_amplitude"] == pytest.approx(DT)
        params = write_params(tmp_path / "lane.params",
                              {**BASE, "fe_delay": reserve, "supply_delay_mod": modulation})
        assert run_status(lane_binary, f"+params={params}").returncode == 0


def test_delay_modulation_beyond_the_line_stops_the_run(lane_binary, tmp_path):
    params = write_params(tmp_path / "lane.params", {**BASE, "supply_delay_mod": 300e-12})
    result = run_status(lane_binary, f"+params={params}")
    assert result.returncode != 0
    assert "delay" in result.stderr


# ----------------------------------------------------------------------------
# DC-cancellation loop
# ----------------------------------------------------------------------------

def test_dc_loop_high_pass(lane_binary, tmp_path):
    unity, sense = 2 * np.pi * 100e6, 2 * np.pi * 1e9
    bits = 600
    run = run_lane(lane_binary, tmp_path, bits=bits, dc_wu=unity, dc_ws=sense)

    # V/I = Z / (1 + Z L), with Z = r / (s - p) and L = (wu / zt0) ws / (s (s + ws))
    r, p, k = -SLOW * Z0, SLOW, unity / Z0
    numerator = np.polymul([r], [1.0, sense, 0.0])
    denominator = np.polyadd(np.polymul([1.0, -p], [1.0, sense, 0.0]), [r * k * sense])
    residues, poles, _ = signal.residue(numerator, denominator)
    pattern = np.tile(prbs7(), 5)[:bits]
    closed = pwl_response(run.time, pattern, poles, residues)
    open_loop = pwl_response(run.time, pattern, *listed_poles([SLOW + 0j], [r + 0j]))
    assert np.max(np.abs(run.v - closed)) < 0.02 * 0.030
    assert np.max(np.abs(run.v - open_loop)) > 0.2 * 0.030

    # mean over whole periods, long after start-up
    period = 127 * STEPS
    last = slice(run.v.size - 2 * period - STEPS, run.v.size - STEPS)
    assert abs(np.mean(open_loop[last])) > 0.2e-3
    assert abs(np.mean(run.v[last])) < 0.02e-3

    # decay in the run of seven ones of the fourth period
    start = 1 + 3 * 127 + "".join(map(str, prbs7())).index("1" * 7)
    early, late = (start + 2) * STEPS, (start + 6) * STEPS
    rate = np.log(run.v[early] / run.v[late]) / ((late - early) * DT)
    expected = np.log(closed[early] / closed[late]) / ((late - early) * DT)
    assert rate > 0
    assert rate == pytest.approx(expected, rel=0.1)


# ----------------------------------------------------------------------------
# Noise and supply
# ----------------------------------------------------------------------------

def test_noise_deviation(lane_binary, tmp_path):
    density = 1e-22
    run = run_lane(lane_binary, tmp_path, bits=4000, swing_app=0.0, noise_density=density)
    settled = run.v[run.time > SKIP]

    decay = np.exp(SLOW * DT)
    drive = (decay - 1) / SLOW
    discrete = np.sqrt(density / (2 * DT)) * abs(-SLOW * Z0 * drive) / np.sqrt(1 - decay**2)
    continuous = np.sqrt(density * Z0**2 * -SLOW / 4)
    assert np.std(settled) == pytest.approx(discrete, rel=0.05)
    assert np.std(settled) == pytest.approx(continuous, rel=0.05)
    assert abs(np.mean(settled)) < 0.1 * discrete


def test_noise_seed(lane_binary, tmp_path):
    first = run_lane(lane_binary, tmp_path, swing_app=0.0, noise_density=1e-22).v
    again = run_lane(lane_binary, tmp_path, swing_app=0.0, noise_density=1e-22).v
    other = run_lane(lane_binary, tmp_path, swing_app=0.0, noise_density=1e-22, noise_seed=2).v
    silent = run_lane(lane_binary, tmp_path, swing_app=0.0, noise_density=0.0).v
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)
    assert np.all(silent == 0)


def test_tone_amplitude(lane_binary, tmp_path):
    gain = 0.1
    run = run_lane(lane_binary, tmp_path, swing_app=0.0, supply_gain=gain)
    phase = 2 * np.pi * 150e6 * run.time
    basis = np.column_stack([np.sin(phase), np.cos(phase)])
    (sine, cosine), *_ = np.linalg.lstsq(basis, run.v, rcond=None)
    assert np.hypot(sine, cosine) == pytest.approx(gain * 15e-3, rel=0.01)
    assert sine == pytest.approx(gain * 15e-3, rel=0.01)


# ----------------------------------------------------------------------------
# Slicers and checker
# ----------------------------------------------------------------------------

def test_prbs7_clean_lane(lane_binary, tmp_path):
    run = run_lane(lane_binary, tmp_path, **CLEAN)
    count = run.bits.size
    assert count == 400
    assert np.array_equal(run.bits, np.tile(prbs7(), 4)[:count])
    assert np.array_equal(run.slicers, np.arange(count) % 4)
    instants = BASE["sample_time"] + np.arange(count) * UI
    assert np.allclose(run.instants, instants, rtol=0, atol=1e-15)
    assert run.errors == 0
    assert run.bits_checked == np.count_nonzero(run.instants >= SKIP)
    assert run.lock == "normal"


def test_prbs15_clean_lane(lane_binary, tmp_path):
    assert prbs(7, 127).tolist() == prbs7().tolist()
    run = run_lane(lane_binary, tmp_path, prbs_order=15, bits=1000, **CLEAN)
    assert np.array_equal(run.bits, prbs(15, 1000))
    assert run.errors == 0 and run.bits_checked > 900 and run.lock == "normal"


def test_offset_beyond_swing(lane_binary, tmp_path):
    run = run_lane(lane_binary, tmp_path, offset_2=0.040, **CLEAN)
    truth = np.tile(prbs7(), 4)[:run.bits.size]
    stuck = run.slicers == 2
    assert np.all(run.bits[stuck] == 0)
    assert np.array_equal(run.bits[~stuck], truth[~stuck])
    checked = run.instants >= SKIP
    assert run.errors == np.count_nonzero(stuck & checked & (truth == 1))
    assert run.errors > 0
    assert run.lock == "normal"


def test_negative_gain_lane(lane_binary, tmp_path):
    run = run_lane(lane_binary, tmp_path, fe_res_re_0=FAST * Z0, fe_pole_re_0=FAST)
    assert np.array_equal(run.bits, 1 - np.tile(prbs7(), 4)[:run.bits.size])
    assert run.bits_checked > 0
    assert run.errors == run.bits_checked
    assert run.lock == "inverted"


SAMPLING = {
    "pole lane":   ({}, UI + 56.3e-12),
    "direct lane": ({"drop": POLE_NAMES, "fe_poles": 0, "fe_d": 1000.0}, UI - 0.7 * DT),
}


@pytest.mark.parametrize("lane", sorted(SAMPLING))
def test_decisions_follow_wave(lane_binary, tmp_path, lane):
    # instants between steps and close to the zero crossings of the edges
    changes, sample_time = SAMPLING[lane]
    run = run_lane(lane_binary, tmp_path, sample_time=sample_time, **changes)
    level = np.interp(run.instants, run.time, run.v)
    clear = np.abs(level) > 1e-6
    assert np.array_equal(run.bits[clear], (level[clear] > 0).astype(int))
    near = np.abs(level) < np.abs(np.interp(run.instants + DT, run.time, run.v) - level)
    assert np.count_nonzero(near) > 20


def test_wave_rows(lane_binary, tmp_path):
    run = run_lane(lane_binary, tmp_path)
    assert np.allclose(run.rows[:, 0], np.arange(401) * UI, rtol=1e-6, atol=0)
    before_edge = run.time <= UI - 10e-12
    assert np.all(run.v[before_edge] == 0)
    assert np.all(run.v[~before_edge][:8] < 0)


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def base_lines():
    return [f"{name} = {value!r}" for name, value in BASE.items()]


BAD_FILES = {
    "unknown name":       lambda lines: lines + ["fe_gain = 1"],
    "missing name":       lambda lines: [line for line in lines if not line.startswith("dt ")],
    "non-numeric value":  lambda lines: [line.replace("= 3.90625e-12", "= fast") for line in lines],
    "trailing text":      lambda lines: lines[:-1] + [lines[-1] + " s"],
    "no equals sign":     lambda lines: lines + ["noise_seed 3"],
    "repeated name":      lambda lines: lines + ["bits = 10"],
    "unused pole":        lambda lines: lines + ["fe_pole_re_1 = -1e9"],
    "fractional integer": lambda lines: [line.replace("bits = 400", "bits = 400.5")
                                         for line in lines],
    "wrong step":         lambda lines: [line.replace("steps_per_ui = 32", "steps_per_ui = 16")
                                         for line in lines],
    "prbs order":         lambda lines: [line.replace("prbs_order = 7", "prbs_order = 9")
                                         for line in lines],
    "unstable pole":      lambda lines: [line.replace(f"fe_pole_re_0 = {SLOW!r}",
                                                      "fe_pole_re_0 = 1e9") for line in lines],
}


@pytest.mark.parametrize("fault", sorted(BAD_FILES))
def test_garbled_file_stops_run(lane_binary, tmp_path, fault):
    lines = BAD_FILES[fault](base_lines())
    assert lines != base_lines()
    text = "\n".join(lines) + "\n"
    path = tmp_path / "bad.params"
    path.write_text(text)
    result = run_status(lane_binary, f"+params={path}")
    assert result.returncode != 0
    assert result.stderr.strip()
    assert "errors =" not in result.stdout


def test_missing_file_stops_run(lane_binary, tmp_path):
    result = run_status(lane_binary, f"+params={tmp_path / 'absent.params'}")
    assert result.returncode != 0 and result.stderr.strip()
    result = run_status(lane_binary, "+wave=unused.txt")
    assert result.returncode != 0 and result.stderr.strip()


def test_clean_file_runs(lane_binary, tmp_path):
    path = tmp_path / "good.params"
    path.write_text("# lane\n\n" + "\n".join(base_lines()) + "  # last line\n")
    result = run_status(lane_binary, f"+params={path}")
    assert result.returncode == 0, result.stderr
    assert re.search(r"^errors = \d+$", result.stdout, re.M)
    assert re.search(r"^bits_checked = \d+$", result.stdout, re.M)
