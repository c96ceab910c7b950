# ----------------------------------------------------------------------------
# test_plots.py : readers of the datasheet plots
# ----------------------------------------------------------------------------

import numpy as np
import pytest

import ac_plot
import eye_plot
from prbs_post import MeasurementError


def write_table(path, rows, header=" frequency         zt"):
    body = "\n".join(f" {f:.10e}  {z:.10e}" for f, z in rows)
    path.write_text(header + "\n" + body + "\n")
    return path


def test_response_read_as_written(tmp_path):
    rows = [(1e6, 71.0), (1e8, 69.5), (1e10, 40.0)]
    frequency, response = ac_plot.read_response(write_table(tmp_path / "ac.txt", rows))
    assert np.allclose(frequency, [1e6, 1e8, 1e10])
    assert np.allclose(response, [71.0, 69.5, 40.0])


def test_response_refuses_other_tables(tmp_path):
    with pytest.raises(ValueError):
        ac_plot.read_response(tmp_path / "missing.txt")
    with pytest.raises(ValueError):
        ac_plot.read_response(write_table(tmp_path / "noise.txt", [(1e6, 1.0)] * 3,
                                          header=" frequency onoise"))
    bad = tmp_path / "bad.txt"
    bad.write_text(" frequency zt\n 1e6 71\n 1e7 x\n")
    with pytest.raises(ValueError):
        ac_plot.read_response(bad)


def test_eye_traces_centred_on_the_sampling_edge(make_record):
    record, truth = make_record()
    offsets, traces = eye_plot.fold(record)
    assert offsets[0] == pytest.approx(-125e-12, rel=1e-3)
    assert offsets[-1] == pytest.approx(125e-12, rel=1e-3)
    centre = traces[:, offsets.size // 2]
    # the synthetic record is at least 20 mV from zero at every sampling instant
    assert np.abs(centre).min() == pytest.approx(0.020, abs=1e-4)


def test_eye_refuses_a_record_without_clocks(make_record):
    record, _ = make_record()
    for name in ("v(clk0)", "v(clk1)", "v(clk2)", "v(clk3)"):
        record[name] = np.zeros_like(record[name])
    with pytest.raises(MeasurementError):
        eye_plot.fold(record)
