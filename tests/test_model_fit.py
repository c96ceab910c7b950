# ----------------------------------------------------------------------------
# test_model_fit.py : model coefficients from known responses
# ----------------------------------------------------------------------------

import numpy as np
import pytest

import model_fit as fit

FREQUENCY = np.geomspace(1e4, 4e10, 400)
S = 2j * np.pi * FREQUENCY
GHZ = 2 * np.pi * 1e9


def front(zero=2.0, pole=6.0, delay=20e-12):
    """3 kOhm with a zero and four poles (GHz), one pair complex, and a delay."""
    pair = 5 * GHZ
    h = 3000 * (1 + S / (zero * GHZ)) / (1 + S / (pole * GHZ)) / (1 + S / (2.5 * GHZ))
    h = h / (1 + S / (0.7 * pair) + (S / pair) ** 2)
    return h * np.exp(-S * delay)


def write_table(path, frequency, response, header="frequency zt_re zt_im"):
    rows = [f"{f:.7e} {h.real:.7e} {h.imag:.7e}" for f, h in zip(frequency, response)]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    return path


# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------

def test_loop_fit_recovers_its_coefficients():
    loop = (3000.0, 2 * np.pi * 0.3e6, 2 * np.pi * 1.2e6)
    response = fit.loop_response(FREQUENCY, *loop) * front(delay=0) / 3000
    zt0, wu, ws = fit.fit_loop(FREQUENCY, response)
    assert zt0 == pytest.approx(3000, rel=0.02)
    assert wu == pytest.approx(loop[1], rel=0.02)
    assert ws == pytest.approx(loop[2], rel=0.02)


def test_highpass_corner_of_a_first_order_loop():
    # a sense filter far above the integrator leaves the corner at wu
    wu = 2 * np.pi * 0.25e6
    assert fit.highpass_corner(3000.0, wu, 1e4 * wu) == pytest.approx(0.25e6, rel=0.01)


def test_highpass_corner_moves_with_the_integrator():
    slow = fit.highpass_corner(3000.0, 2 * np.pi * 0.25e6, 2 * np.pi * 1.1e6)
    fast = fit.highpass_corner(3000.0, 2 * np.pi * 2.5e6, 2 * np.pi * 1.1e6)
    assert fast > 3 * slow


# ----------------------------------------------------------------------------
# Front end
# ----------------------------------------------------------------------------

def test_front_fit_follows_the_response():
    loop = (3000.0, 2 * np.pi * 0.3e6, 2 * np.pi * 1.2e6)
    response = fit.loop_response(FREQUENCY, *loop) * front() / 3000
    poles, residues, direct, delay, error = fit.fit_front(FREQUENCY, response, loop)
    assert error < 0.03
    assert np.all(poles.real < 0)
    assert fit.front_gain(poles, residues, direct) == pytest.approx(3000, rel=0.01)

    # a gain of two, or a lost delay, would miss the response at 4 GHz
    at = np.array([4e9])
    fitted = fit.rational(at, poles, residues, direct, delay)[0]
    assert fitted == pytest.approx(front(delay=20e-12)[np.argmin(abs(FREQUENCY - 4e9))], rel=0.05)


def test_front_fit_keeps_a_zero_below_its_pole():
    # zero at 1 GHz and pole at 4 GHz lift the top of the band by 4 against
    # a swapped pair, which would cut it by 4
    loop = (3000.0, 2 * np.pi * 0.3e6, 2 * np.pi * 1.2e6)
    lead = fit.loop_response(FREQUENCY, *loop) * front(zero=1.0, pole=4.0, delay=0) / 3000
    lag = fit.loop_response(FREQUENCY, *loop) * front(zero=4.0, pole=1.0, delay=0) / 3000
    at = np.array([3e9])
    for response, lift in ((lead, True), (lag, False)):
        poles, residues, direct, delay, _ = fit.fit_front(FREQUENCY, response, loop)
        ratio = abs(fit.rational(at, poles, residues, direct, delay)[0]) / 3000
        reference = abs(front(zero=1.0, pole=4.0, delay=0) if lift else front(zero=4.0, pole=1.0, delay=0))
        assert ratio == pytest.approx(reference[np.argmin(abs(FREQUENCY - 3e9))] / 3000, rel=0.03)
    assert abs(lead[np.argmin(abs(FREQUENCY - 3e9))]) > 3 * abs(lag[np.argmin(abs(FREQUENCY - 3e9))])


def test_front_parameters_list_each_pair_once():
    poles = np.array([-1.0, -2 + 3j, -2 - 3j])
    residues = np.array([1.0, 4 + 5j, 4 - 5j])
    entries = fit.front_parameters(poles, residues, 0.5, 1e-12)
    assert entries["fe_poles"] == 2
    assert entries["fe_pole_im_1"] == 3
    assert entries["fe_res_im_1"] == 5
    assert entries["fe_d"] == 0.5


# ----------------------------------------------------------------------------
# Noise and slicer offset
# ----------------------------------------------------------------------------

def test_noise_density_of_a_flat_response():
    response = np.full(FREQUENCY.shape, 3000.0 + 0j)
    density = fit.noise_density(0.25e-6, FREQUENCY, response)
    keep = (FREQUENCY >= 1e6) & (FREQUENCY <= 8e9)
    span = FREQUENCY[keep][-1] - FREQUENCY[keep][0]
    assert density == pytest.approx(0.25e-6 ** 2 / span, rel=1e-6)


def test_noise_density_refuses_a_bad_figure():
    response = np.full(FREQUENCY.shape, 3000.0 + 0j)
    for value in (0.0, -1e-7, float("nan")):
        with pytest.raises(fit.FitError):
            fit.noise_density(value, FREQUENCY, response)


def test_offset_sigma():
    assert fit.offset_sigma([1, -1, 1, -1, 1, -1]) == pytest.approx(np.sqrt(6 / 5))
    with pytest.raises(fit.FitError):
        fit.offset_sigma([1, 2, 3])
    with pytest.raises(fit.FitError):
        fit.offset_sigma([1, 2, 3, 4, float("nan")])


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def test_read_response_round_trip(tmp_path):
    response = front()
    frequency, read = fit.read_response(write_table(tmp_path / "ac.txt", FREQUENCY, response))
    assert np.allclose(read, response, rtol=1e-6)
    assert frequency[0] == pytest.approx(1e4)


@pytest.mark.parametrize("garble", ["header", "text", "short", "missing", "falling"])
def test_read_response_refuses_garbled_input(tmp_path, garble):
    path = tmp_path / "ac.txt"
    if garble == "header":
        write_table(path, FREQUENCY, front(), header="frequency zt_re other")
    elif garble == "text":
        write_table(path, FREQUENCY, front())
        lines = path.read_text().splitlines()
        lines[5] = "1e6 abc 2"
        path.write_text("\n".join(lines))
    elif garble == "short":
        write_table(path, FREQUENCY, front())
        lines = path.read_text().splitlines()
        lines[5] = "1e6 2"
        path.write_text("\n".join(lines))
    elif garble == "falling":
        write_table(path, FREQUENCY[::-1], front()[::-1])
    with pytest.raises(fit.FitError):
        fit.read_response(path)


# ----------------------------------------------------------------------------
# Supply modulation
# ----------------------------------------------------------------------------

def modulated(gain=1.0, delay=300e-12, additive=0.01, lag=280e-12, end=30e-9):
    time = np.arange(0, end, 2e-12)
    tone = 0.015 * np.sin(2 * np.pi * 150e6 * (time - lag))
    shifted = time - 25e-12 - delay * tone
    wave = (1 + gain * tone) * 0.02 * np.sin(2 * np.pi * 1.5e9 * shifted) + additive * tone
    return time, wave


def test_supply_modulation_recovers_gain_delay_and_lag():
    gain, delay, additive, lag = fit.supply_modulation(*modulated(), 0.015, 150e6, 1.5e9)
    assert gain == pytest.approx(1.0, rel=0.03)
    assert delay == pytest.approx(300e-12, rel=0.03)
    assert additive == pytest.approx(0.01, rel=0.03)
    assert lag == pytest.approx(280e-12, abs=40e-12)


def test_supply_modulation_keeps_the_signs():
    gain, delay, _, _ = fit.supply_modulation(*modulated(gain=-0.5, delay=-150e-12, lag=1e-9),
                                              0.015, 150e6, 1.5e9)
    assert gain == pytest.approx(-0.5, rel=0.05)
    assert delay == pytest.approx(-150e-12, rel=0.05)


def test_supply_modulation_refuses_a_short_record():
    with pytest.raises(fit.FitError):
        fit.supply_modulation(*modulated(end=12e-9), 0.015, 150e6, 1.5e9)
