# ----------------------------------------------------------------------------
# test_curves.py : reading back the model's curve records
# ----------------------------------------------------------------------------

import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "model"))
import curves                                               # noqa: E402

BATHTUB = """# header
corner tt
noise_sigma_mv        0.6989
margin_noise_ps       60.6
shift_ps  ber_noise   ber_offsets
   -10.0  1.000e-20  3.000e-02
     0.0  1.000e-27  2.000e-02
    10.0  1.000e-21  4.000e-02
shift_ps  counted     errors  bits
     0.0  2.500e-02    100  4000

corner ss_hot
shift_ps  ber_noise   ber_offsets
   -10.0  1.000e-02  3.000e-01
     0.0  2.000e-03  2.000e-01
shift_ps  counted     errors  bits
     0.0  0.000e+00      0  4000
"""

SENSITIVITY = """corner tt
best_shift_ps         -4.0
swing_uapp  oma_dbm  ber_noise   ber_offsets  counted     errors  bits
       4.0   -23.98  1.000e-03  2.000e-01    1.100e-03    110  100000
      20.0   -16.99  1.000e-27  3.000e-02    0.000e+00      0  100000
"""


def test_bathtub_record_round_trip(tmp_path):
    path = tmp_path / "bathtub.txt"
    path.write_text(BATHTUB)
    read = curves.read_curves(path, "bathtub")
    assert list(read) == ["tt", "ss_hot"]
    shifts, clean, offset, counted_at, counted = read["tt"]
    assert np.allclose(shifts, [-10, 0, 10])
    assert np.allclose(clean, [1e-20, 1e-27, 1e-21])
    assert np.allclose(offset, [3e-2, 2e-2, 4e-2])
    assert np.allclose(counted_at, [0]) and np.allclose(counted, [2.5e-2])
    assert np.allclose(read["ss_hot"][1], [1e-2, 2e-3])


def test_sensitivity_record_round_trip(tmp_path):
    path = tmp_path / "sensitivity.txt"
    path.write_text(SENSITIVITY)
    swings, clean, offset, counted_at, counted = curves.read_curves(path, "sensitivity")["tt"]
    assert np.allclose(swings, [4, 20])
    assert np.allclose(clean, [1e-3, 1e-27])
    assert np.allclose(offset, [0.2, 0.03])
    assert np.allclose(counted, [1.1e-3, 0])


@pytest.mark.parametrize("garble", ["text", "columns", "empty corner"])
def test_garbled_records_are_refused(tmp_path, garble):
    text = {
        "text": BATHTUB.replace("1.000e-27", "1.0x0e-27"),
        "columns": BATHTUB.replace("   -10.0  1.000e-20  3.000e-02", "   -10.0  1.000e-20"),
        "empty corner": BATHTUB + "\ncorner ff_cold\n",
    }[garble]
    path = tmp_path / "bathtub.txt"
    path.write_text(text)
    with pytest.raises(curves.BenchError):
        curves.read_curves(path, "bathtub")


def test_missing_record_is_refused(tmp_path):
    with pytest.raises(curves.BenchError):
        curves.read_curves(tmp_path / "none.txt", "bathtub")
