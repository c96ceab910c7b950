# ----------------------------------------------------------------------------
# test_prbs_post.py : tests of the PRBS post measurement
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import prbs_post
from prbs_post import SLICER_P, MeasurementError, measure, read_record

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "measure" / "prbs_post.py"


def compared_count(truth, end):
    instants = truth["instants"]
    return int(np.count_nonzero((instants >= 2e-9) & (instants + 0.8 * truth["period"] <= end)))


def late_indices(truth, count):
    return list(np.flatnonzero(truth["instants"] >= 2e-9)[[10, 200, 400]][:count])


# ----------------------------------------------------------------------------
# Figures from synthetic records
# ----------------------------------------------------------------------------

def test_clean_record(make_record):
    record, truth = make_record()
    figures = measure(record)
    assert figures["errors"] == 0
    assert figures["bits"] == compared_count(truth, record["time"][-1])
    assert figures["bits"] >= 480
    assert figures["eye_mv"] == pytest.approx(40.0, abs=0.01)
    assert figures["power_mw"] == pytest.approx(6.5, abs=1e-3)
    assert figures["ipd0_ua"] == pytest.approx(20.0, abs=1e-6)


def test_ten_gigabit_record(make_record):
    record, truth = make_record(ui=100e-12, end=51.05e-9, phase=90)
    figures = measure(record)
    assert figures["errors"] == 0
    assert figures["bits"] == compared_count(truth, record["time"][-1])
    assert figures["eye_mv"] == pytest.approx(40.0, abs=0.01)


def test_planted_errors_counted_once(make_record):
    record, truth = make_record()
    early = int(np.flatnonzero(truth["instants"] < 2e-9)[-3])
    record, truth = make_record(errors_at=late_indices(truth, 3) + [early])
    assert measure(record)["errors"] == 3


def test_inverted_stream_is_half_wrong(make_record):
    record, _ = make_record(invert=True)
    figures = measure(record)
    assert 0.45 * figures["bits"] < figures["errors"] < 0.55 * figures["bits"]


def test_swapped_slicer_inputs_close_the_eye(make_record):
    record, _ = make_record(swap_inputs=True)
    figures = measure(record)
    assert figures["errors"] == 0
    assert figures["eye_mv"] < -40.0


def test_decisions_follow_their_own_sampling_edge(make_record):
    record, truth = make_record(latch_delay=275e-12, errors_at=[300, 301, 307])
    instants, decisions, period = prbs_post.sample_stream(record)
    assert period == pytest.approx(500e-12, rel=1e-6)
    index = np.searchsorted(truth["instants"], instants - 1e-13)
    assert np.allclose(truth["instants"][index], instants, atol=1e-14)
    assert np.array_equal(decisions, truth["decisions"][index])


def test_rising_edge_of_the_clock_is_used(make_record, monkeypatch):
    # with 37.5% duty the falling edges land on bit boundaries
    record, _ = make_record(duty=0.375)
    assert measure(record)["eye_mv"] == pytest.approx(40.0, abs=0.01)

    rising = prbs_post.rising_edges

    def falling_edges(record, threshold):
        return [rising(record["time"], -record[name], -threshold,
                       prbs_post.clock_hysteresis(threshold)) for name in prbs_post.CLOCKS]

    monkeypatch.setattr(prbs_post, "clock_edges", falling_edges)
    assert measure(record)["eye_mv"] < 10.0


def test_alignment_found_at_any_phase(make_record):
    for phase in (0, 126):
        record, _ = make_record(phase=phase)
        assert measure(record)["errors"] == 0


def test_photodiode_sign_does_not_matter(make_record):
    record, _ = make_record(ipd_sign=-1.0)
    assert measure(record)["ipd0_ua"] == pytest.approx(20.0, abs=1e-6)


# ----------------------------------------------------------------------------
# Core functions
# ----------------------------------------------------------------------------

def test_rising_edges_times_and_glitch():
    time = np.linspace(0, 1e-9, 1001)
    knots_t = [0, 100e-12, 120e-12, 400e-12, 420e-12, 600e-12, 620e-12, 900e-12, 920e-12]
    knots_v = [0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2, 0]
    wave = np.interp(time, knots_t, knots_v)

    # a dip to just under the threshold while high is no new edge
    wave[(time > 700e-12) & (time < 710e-12)] = 0.55
    edges = prbs_post.rising_edges(time, wave, 0.6, 0.12)
    assert np.allclose(edges, [110e-12, 610e-12], atol=1e-15)


def bit_grid(bits, unit=125e-12):
    """Sampling instants at bit centres, a 1 ps time grid and each point's bit."""
    instants = (np.arange(bits.size) + 0.5) * unit
    time = np.arange(0, bits.size * unit, 1e-12)
    slot = np.minimum((time / unit).astype(int), bits.size - 1)
    return instants, time, slot


def test_best_eye_looks_either_side_of_the_clock():
    unit = 125e-12
    bits = np.array([1, 0, 0, 1, 1, 0, 1, 0] * 8)
    instants, time, slot = bit_grid(bits, unit)
    phase = time / unit - slot
    level = np.where(bits[slot] == 1, 0.020, -0.020)
    for late in (True, False):
        # the data is settled only in one half of each bit, 30 ps away from the instant
        settled = phase > 0.74 if late else phase < 0.26
        differential = np.where(settled, level, 0.0)
        assert prbs_post.vertical_eye(np.interp(instants, time, differential), bits) == pytest.approx(0.0)
        assert prbs_post.best_eye(time, differential, instants, bits, unit) == pytest.approx(0.040)


def test_best_eye_stays_within_half_a_unit_interval():
    unit = 125e-12
    bits = np.array([1, 0, 1, 1, 0, 0, 1, 0] * 8)
    instants, time, slot = bit_grid(bits, unit)
    # the previous bit's level is what sits one UI away, so a search of a
    # whole UI would report a wide-open eye where the signal is late by a bit
    late_slot = np.maximum(slot - 1, 0)
    differential = np.where(bits[late_slot] == 1, 0.020, -0.020)
    assert prbs_post.best_eye(time, differential, instants, bits, unit) < 0.0


def test_vertical_eye_in_both_orders():
    expected = np.array([1, 1, 0, 0])
    for differential in ([0.030, 0.020, -0.025, -0.020], [0.020, 0.030, -0.020, -0.025]):
        assert prbs_post.vertical_eye(np.array(differential), expected) == pytest.approx(0.040)


def test_align_picks_fewest_errors():
    pattern = prbs_post.prbs7()
    bits = np.tile(pattern, 4)[50:550].copy()
    bits[[3, 99, 250]] ^= 1
    assert prbs_post.align(bits, pattern) == (50, 3)


def test_power_is_time_weighted_in_both_orders():
    dense = np.linspace(2e-9, 10e-9, 801)
    sparse = np.linspace(10e-9, 18e-9, 9)[1:]
    start = np.linspace(0, 2e-9, 5)[:-1]
    time = np.concatenate((start, dense, sparse))
    vdd = np.full(time.size, 1.2)
    for early, late in ((5e-3, 7e-3), (7e-3, 5e-3)):
        idd = np.where(time <= 10e-9, early, late)
        idd[time < 2e-9] = 0.1
        # the current steps between 10 ns and the next point at 11 ns
        mean = (early * 8.5e-9 + late * 7.5e-9) / 16e-9
        assert prbs_post.supply_power(time, vdd, idd) == pytest.approx(1.2 * mean, rel=1e-9)


def test_reversed_supply_ammeter_fails(make_record):
    record, _ = make_record()
    record["i(vidd)"] = -record["i(vidd)"]
    with pytest.raises(MeasurementError, match="not positive"):
        measure(record)


@pytest.mark.parametrize("start", [10e-6, 30e-6, 20.06e-6, 19.94e-6])
def test_photodiode_start_off_fails(make_record, start):
    record, _ = make_record(ipd_start=start)
    with pytest.raises(MeasurementError, match="t = 0"):
        measure(record)


@pytest.mark.parametrize("start", [20.04e-6, 19.96e-6])
def test_photodiode_start_within_tolerance(make_record, start):
    record, _ = make_record(ipd_start=start)
    assert measure(record)["ipd0_ua"] == pytest.approx(start * 1e6, abs=1e-6)


def test_too_few_bits_fails(make_record):
    record, _ = make_record(end=40e-9)
    with pytest.raises(MeasurementError, match="bits compared"):
        measure(record)


def test_held_clocks_fail(make_record):
    record, _ = make_record(held=True)
    with pytest.raises(MeasurementError, match="no clock edges"):
        measure(record)


def test_missing_clock_edge_fails(make_record):
    record, truth = make_record()
    late = truth["instants"][(truth["instants"] > 30e-9) & (np.arange(truth["instants"].size) % 4 == 2)]
    pulse = (record["time"] > late[0] - 20e-12) & (record["time"] < late[0] + 270e-12)
    record["v(clk2)"][pulse] = 0.0
    with pytest.raises(MeasurementError, match="interleaved"):
        measure(record)


# ----------------------------------------------------------------------------
# Record files
# ----------------------------------------------------------------------------

def test_file_round_trip(tmp_path, make_record, save_record):
    record, _ = make_record()
    path = save_record(tmp_path / "prbs.txt", record)
    figures = measure(read_record(path))
    assert figures["errors"] == 0
    assert figures["eye_mv"] == pytest.approx(40.0, abs=0.01)
    assert figures["power_mw"] == pytest.approx(6.5, abs=1e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        read_record(tmp_path / "prbs.txt")


def test_missing_column_fails(tmp_path, make_record, save_record):
    record, _ = make_record()
    columns = [name for name in prbs_post.COLUMNS if name != "i(vipd)"]
    path = save_record(tmp_path / "prbs.txt", record, columns)
    with pytest.raises(MeasurementError, match=r"missing column i\(vipd\)"):
        read_record(path)


def test_non_numeric_row_fails(tmp_path, make_record, save_record):
    record, _ = make_record()
    path = save_record(tmp_path / "prbs.txt", record)
    lines = path.read_text().splitlines()
    fields = lines[500].split()
    fields[3] = "1.2O00000e+00"
    lines[500] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="line 501: non-numeric"):
        read_record(path)


def test_short_row_fails(tmp_path, make_record, save_record):
    record, _ = make_record()
    path = save_record(tmp_path / "prbs.txt", record)
    lines = path.read_text().splitlines()
    lines[800] = " ".join(lines[800].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="line 801"):
        read_record(path)


def test_too_few_rows_fails(tmp_path, make_record, save_record):
    record, _ = make_record()
    path = save_record(tmp_path / "prbs.txt", {name: values[:20] for name, values in record.items()})
    with pytest.raises(MeasurementError, match="rows"):
        read_record(path)


def test_nan_fails(tmp_path, make_record, save_record):
    record, _ = make_record()
    record[SLICER_P][1000] = np.nan
    path = save_record(tmp_path / "prbs.txt", record)
    with pytest.raises(MeasurementError, match="NaN"):
        read_record(path)


def test_record_not_starting_at_zero_fails(tmp_path, make_record, save_record):
    record, _ = make_record()
    path = save_record(tmp_path / "prbs.txt", {name: values[1:] for name, values in record.items()})
    with pytest.raises(MeasurementError, match="not 0"):
        read_record(path)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def run_script(folder):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def test_script_prints_figures(tmp_path, make_record, save_record):
    record, _ = make_record()
    save_record(tmp_path / "prbs.txt", record)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["errors", "bits", "eye_mv", "eye_clock_mv", "power_mw", "ipd0_ua",
                                                     "sample_delay_ps", "eye_width_ps",
                                                     "eye_left_ps", "eye_right_ps"]
    figures = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    assert figures["errors"] == 0
    assert figures["eye_mv"] == pytest.approx(40.0, abs=0.01)


def test_script_fails_without_figures(tmp_path, make_record, save_record):
    record, _ = make_record(ipd_start=10e-6)
    save_record(tmp_path / "prbs.txt", record)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "t = 0" in result.stderr


def test_script_fails_on_missing_record(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not found" in result.stderr


def test_script_fails_without_run_folder():
    result = run_script(None)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


# ----------------------------------------------------------------------------
# Sampling instant and horizontal eye
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("delay", [35e-12, 70e-12, -20e-12])
def test_probe_finds_its_sampling_delay(make_record, delay):
    record, _ = make_record(probe_delay=delay)
    threshold = prbs_post.supply_threshold(record)
    found = prbs_post.sampling_delay(*prbs_post.probe_cycles(record, threshold))
    assert found == pytest.approx(delay, abs=2e-12)


def test_probe_at_ten_gigabit(make_record):
    record, _ = make_record(ui=100e-12, end=51.05e-9, phase=90, probe_delay=45e-12)
    assert measure(record)["sample_delay_ps"] == pytest.approx(45.0, abs=2.0)


def test_inverted_probe_decisions_leave_the_width_unmeasured(make_record):
    record, _ = make_record()
    record["v(qa)"] = 1.2 - record["v(qa)"]
    figures = measure(record)
    assert "eye_width_ps" not in figures and "sample_delay_ps" not in figures
    assert "bracket" in figures["probe_error"] or "off the best split" in figures["probe_error"]
    assert figures["errors"] == 0


def test_probe_without_steps_leaves_the_width_unmeasured(make_record):
    record, _ = make_record()
    record["v(ap_p)"] = np.full_like(record["time"], 0.67)
    record["v(ap_n)"] = np.full_like(record["time"], 0.65)
    figures = measure(record)
    assert "eye_width_ps" not in figures
    assert "probe cycles" in figures["probe_error"]


def test_probe_misses_beyond_the_limit_fail():
    offsets = np.arange(40, dtype=float) * 2e-12
    followed = offsets < 40e-12
    followed[[1, 5, 9, 30, 34]] = ~followed[[1, 5, 9, 30, 34]]
    with pytest.raises(MeasurementError, match="off the best split"):
        prbs_post.sampling_delay(offsets, followed)


def test_script_prints_errors_without_a_probe(tmp_path, make_record, save_record):
    record, _ = make_record()
    record["v(qa)"] = np.zeros_like(record["time"])
    save_record(tmp_path / "prbs.txt", record)
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["errors", "bits", "eye_mv", "eye_clock_mv", "power_mw", "ipd0_ua"]
    assert "probe slicer" in result.stderr


def test_split_picks_fewest_misses_in_both_orders():
    offsets = np.array([-10, -5, 0, 5, 10, 15, 20, 25, 30, 35] * 2, dtype=float) * 1e-12
    followed = offsets < 12e-12
    followed[3] = False                      # one stray miss below the instant
    for order in (slice(None), slice(None, None, -1)):
        assert prbs_post.sampling_delay(offsets[order], followed[order]) == pytest.approx(12.5e-12)


def trapezoid_eye(left, right, unit=125e-12, count=64):
    """Alternating bits whose eye is open, at zero, from left to right of each instant."""
    bits = np.array([1, 0, 0, 1, 1, 0, 1, 0] * (count // 8))
    instants, time, slot = bit_grid(bits, unit)
    offset = time - instants[slot]
    level = np.where(bits[slot] == 1, 0.020, -0.020)
    inside = (offset > left) & (offset < right)
    return time, np.where(inside, level, -level), instants, bits


@pytest.mark.parametrize("left, right", [(-20e-12, 30e-12), (-30e-12, 20e-12)])
def test_horizontal_eye_ends_in_both_orders(left, right):
    time, differential, instants, bits = trapezoid_eye(left, right)
    found = prbs_post.horizontal_eye(time, differential, instants, bits, 125e-12)
    assert found[0] == pytest.approx(left, abs=1.5e-12)
    assert found[1] == pytest.approx(right, abs=1.5e-12)


def test_horizontal_eye_closed_at_the_instant():
    time, differential, instants, bits = trapezoid_eye(15e-12, 45e-12)
    assert prbs_post.horizontal_eye(time, differential, instants, bits, 125e-12) is None


def test_eye_width_of_the_synthetic_lane(make_record):
    figures = measure(make_record(probe_delay=0.0)[0])
    assert figures["eye_left_ps"] < 0 < figures["eye_right_ps"]
    assert figures["eye_width_ps"] == pytest.approx(
        figures["eye_right_ps"] - figures["eye_left_ps"])
