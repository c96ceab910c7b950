# ----------------------------------------------------------------------------
# test_kickback.py : tests of the slicer kickback analysis
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import kickback
from prbs_post import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "measure" / "kickback.py"


def triangles(time, centres, heights, half_width):
    """Sum of triangular bumps, one per centre."""
    wave = np.zeros_like(time)
    for centre, height in zip(centres, heights):
        near = np.abs(time - centre) < half_width
        wave[near] += height * (1 - np.abs(time[near] - centre) / half_width)
    return wave


def decision_bumps(time, instants, decisions, after_one=3e-3, after_zero=-1e-3, offset=8e-12):
    """Common kick at every edge plus a kick set by the previous decision."""
    previous = decisions[:-1]
    common = triangles(time, instants[1:] - 5e-12, np.full(previous.size, -10e-3), 8e-12)
    dependent = triangles(time, instants[1:] + offset,
                          np.where(previous == 1, after_one, after_zero), 10e-12)
    return common + dependent


def synthetic_pair(extra=None):
    rng = np.random.default_rng(3)
    edges = 1e-9 + 125e-12 * np.arange(120)
    previous = rng.integers(0, 2, edges.size)

    clocked_time = np.union1d(np.arange(0, 17e-9, 1e-12), edges)
    held_time = np.arange(0, 17e-9, 2.5e-12) + 0.3e-12
    held_time[0] = 0.0

    def base(time):
        return 0.05 * np.sin(2 * np.pi * 150e6 * time)

    instants = np.concatenate(([edges[0] - 125e-12], edges))
    clocked = base(clocked_time) + decision_bumps(clocked_time, instants, np.append(previous, 0))
    if extra is not None:
        clocked = clocked + extra(clocked_time, edges, previous)
    return clocked_time, clocked, held_time, base(held_time), edges, previous


# ----------------------------------------------------------------------------
# Core function
# ----------------------------------------------------------------------------

def test_known_kick_and_its_sign():
    clocked_time, clocked, held_time, held, edges, previous = synthetic_pair()
    offsets, profile = kickback.kick_profile(clocked_time, clocked, held_time, held, edges, previous)
    assert offsets[0] == pytest.approx(-20e-12) and offsets[-1] == pytest.approx(20e-12)
    peak = np.argmax(np.abs(profile))
    assert offsets[peak] == pytest.approx(8e-12)
    assert profile[peak] == pytest.approx(4e-3, abs=2e-6)
    assert kickback.decision_kick(clocked_time, clocked, held_time, held,
                                  edges, previous) == pytest.approx(4e-3, abs=2e-6)


def test_kick_outside_the_window_is_ignored():
    def late_bump(time, edges, previous):
        return triangles(time, edges + 45e-12, np.where(previous == 1, 10e-3, 0.0), 10e-12)

    clocked_time, clocked, held_time, held, edges, previous = synthetic_pair(late_bump)
    kick = kickback.decision_kick(clocked_time, clocked, held_time, held, edges, previous)
    assert kick == pytest.approx(4e-3, abs=2e-6)


@pytest.mark.parametrize("early, late", [(2e-3, -5e-3), (-5e-3, 2e-3), (5e-3, -2e-3), (-2e-3, 5e-3)])
def test_largest_magnitude_in_either_order(early, late):
    time = np.arange(0, 20e-9, 1e-12)
    edges = 2e-9 + 125e-12 * np.arange(100)
    previous = np.arange(100) % 3 == 0
    held = np.zeros_like(time)
    clocked = (triangles(time, edges - 10e-12, np.where(previous, early, 0.0), 5e-12)
               + triangles(time, edges + 10e-12, np.where(previous, late, 0.0), 5e-12))
    kick = kickback.decision_kick(time, clocked, time, held, edges, previous.astype(int))
    assert kick == pytest.approx(5e-3, abs=1e-9)


def test_edges_after_one_kind_only_fail():
    time = np.arange(0, 5e-9, 1e-12)
    edges = 2e-9 + 125e-12 * np.arange(10)
    with pytest.raises(MeasurementError, match="both"):
        kickback.decision_kick(time, time * 0, time, time * 0, edges, np.ones(10, dtype=int))


def test_mismatched_decisions_fail():
    time = np.arange(0, 5e-9, 1e-12)
    edges = 2e-9 + 125e-12 * np.arange(10)
    with pytest.raises(MeasurementError, match="every sampling edge"):
        kickback.decision_kick(time, time * 0, time, time * 0, edges, np.arange(9) % 2)


def test_short_held_record_fails():
    time = np.arange(0, 5e-9, 1e-12)
    short = np.arange(0, 3e-9, 1e-12)
    edges = 2e-9 + 125e-12 * np.arange(10)
    with pytest.raises(MeasurementError, match="held record"):
        kickback.decision_kick(time, time * 0, short, short * 0, edges, np.arange(10) % 2)


# ----------------------------------------------------------------------------
# Records and command line
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def record_pair(tmp_path_factory, make_record, save_record):
    folder = tmp_path_factory.mktemp("kickback")
    clocked, _ = make_record(end=20e-9, step=1e-12, errors_at=[40, 41, 90], kick=decision_bumps)
    held, _ = make_record(end=20e-9, step=2.5e-12, held=True)
    return (save_record(folder / "prbs.txt", clocked),
            save_record(folder / "prbs_held.txt", held))


def run_script(*arguments, folder=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


def test_records_give_known_kick(record_pair):
    clocked, held = (kickback.read_record(path) for path in record_pair)
    assert kickback.measure(clocked, held)["kick_mv"] == pytest.approx(4.0, abs=0.01)


def test_swapped_records_fail(record_pair):
    clocked, held = (kickback.read_record(path) for path in record_pair)
    with pytest.raises(MeasurementError, match="held record"):
        kickback.measure(held, clocked)


def test_script_prints_kick(record_pair):
    result = run_script("prbs.txt", "prbs_held.txt", folder=record_pair[0].parent)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "kick_mv"
    assert float(value) == pytest.approx(4.0, abs=0.01)


def test_script_fails_on_missing_record(record_pair):
    result = run_script(record_pair[0], record_pair[0].parent / "absent.txt")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not found" in result.stderr


def test_script_needs_two_records(record_pair):
    result = run_script(record_pair[0])
    assert result.returncode != 0
    assert result.stdout == ""
