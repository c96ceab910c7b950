# ----------------------------------------------------------------------------
# test_model_bench.py : model bench figures from known inputs
# ----------------------------------------------------------------------------

import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "model"))
import model_bench as bench                                 # noqa: E402
from prbs_source import prbs7                               # noqa: E402

UNIT = 125e-12


# ----------------------------------------------------------------------------
# Eye error
# ----------------------------------------------------------------------------

def test_eye_error_is_relative_to_the_transistors():
    assert bench.eye_error_pct(10.0, 8.0) == pytest.approx(25.0)
    assert bench.eye_error_pct(8.0, 10.0) == pytest.approx(20.0)
    assert bench.eye_error_pct(-2.0, -8.0) == pytest.approx(75.0)
    with pytest.raises(bench.BenchError):
        bench.eye_error_pct(1.0, 0.0)


def test_model_eye_of_a_known_wave():
    # every one sits at +9 mV or more and every zero at -7 mV or less at the
    # instants, with straight lines between them
    pattern = prbs7()
    count = 4 * pattern.size
    instants = 2 * UNIT + UNIT * np.arange(count)
    bits = pattern[np.arange(count) % pattern.size]
    levels = np.where(bits == 1, 0.009, -0.007)
    levels[np.flatnonzero(bits == 1)[40:]] = 0.012
    time = np.arange(0, instants[-1] + 2 * UNIT, 1e-12)
    wave = np.interp(time, instants, levels)
    decisions = (instants, bits.astype(np.uint8))
    eye = bench.model_eye((time, wave), decisions, pattern, UNIT)
    assert eye == pytest.approx(0.016, abs=1e-6)


def test_pulse_peak_of_one_pole():
    # a single real pole peaks at the end of the bit, plus the delay
    pole = -2 * np.pi * 3e9
    peak = bench.pulse_peak(np.array([pole]), np.array([-pole * 3000]), 0.0, 20e-12, UNIT)
    assert peak == pytest.approx(UNIT + 20e-12, abs=1e-12)


# ----------------------------------------------------------------------------
# Decks and records
# ----------------------------------------------------------------------------

def test_wrapped_deck_puts_the_cells_first(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include $ROOT/bench/lane_fixture.inc\n.end\n")
    lines = bench.wrapped(deck, "/runs/header.spice", "/runs/cells.spice").splitlines()
    assert lines[0] == "* title"
    assert lines[1] == ".include /runs/header.spice"
    assert lines[2] == ".include /runs/cells.spice"
    assert lines[3].endswith("lane_fixture.inc")


def test_printed_reads_the_last_value():
    log = "in_rms_ua = 2.1e-01\nother = 3\nin_rms_ua = 2.284e-01\n"
    assert bench.printed(log, ["in_rms_ua"], "noise") == {"in_rms_ua": pytest.approx(0.2284)}
    with pytest.raises(bench.BenchError):
        bench.printed(log, ["vn_rms_mv"], "noise")
    with pytest.raises(bench.BenchError):
        bench.printed("in_rms_ua = nan\n", ["in_rms_ua"], "noise")
    with pytest.raises(bench.BenchError):
        bench.printed("in_rms_ua = 0.2x\n", ["in_rms_ua"], "noise")


def test_netlist_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt rx_tia_pair a b\n.ends\n.SUBCKT rx_slicer a\n.ends\n")
    assert bench.netlist_cells(netlist) == ["rx_tia_pair", "rx_slicer"]


def test_wave_rows_become_one_record(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 2\n2e-12 3 4\n")
    time, wave = bench.read_wave(path, {"steps_per_ui": 2, "dt": 1e-12})
    assert np.allclose(time, [0, 1e-12, 2e-12, 3e-12])
    assert np.allclose(wave, [1, 2, 3, 4])
    with pytest.raises(bench.BenchError):
        bench.read_wave(path, {"steps_per_ui": 3, "dt": 1e-12})


@pytest.mark.parametrize("text", ["1e-10 0 1\n2e-10 1 2\n", "1e-10 0\n", "1e-10 0 x\n", ""])
def test_garbled_decisions_are_refused(tmp_path, text):
    path = tmp_path / "decisions.txt"
    path.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.read_decisions(path)


def test_missing_records_are_refused(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_decisions(tmp_path / "none.txt")
    with pytest.raises(bench.BenchError):
        bench.read_wave(tmp_path / "none.txt", {"steps_per_ui": 2, "dt": 1e-12})
