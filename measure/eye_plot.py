# ----------------------------------------------------------------------------
# eye_plot.py : eye diagram of the slicer input from a PRBS record
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from prbs_post import (SLICER_N, SLICER_P, START_UP, MeasurementError, clock_edges,
                       clock_period, LANE, read_record, supply_threshold)


def fold(record, start=START_UP):
    """Traces of vp - vn, two UI wide, centred on each sampling edge."""
    time = record["time"]
    edges = np.sort(np.concatenate(clock_edges(record, supply_threshold(record))))
    unit = clock_period(clock_edges(record, supply_threshold(record))) / 4
    edges = edges[(edges - unit >= start) & (edges + unit <= time[-1])]
    offsets = np.linspace(-unit, unit, 101)
    differential = record[SLICER_P] - record[SLICER_N]
    traces = np.array([np.interp(edge + offsets, time, differential) for edge in edges])
    return offsets, traces


def main(arguments):
    if len(arguments) != 2:
        print("usage: eye_plot.py RECORD PNG", file=sys.stderr)
        return 2
    try:
        offsets, traces = fold(read_record(arguments[0], LANE))
    except MeasurementError as error:
        print(f"eye_plot: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(4.0, 3.0), dpi=100)
    axes.plot(offsets * 1e12, traces.T * 1e3, color="tab:blue", linewidth=0.4, alpha=0.3)
    axes.axvline(0, color="grey", linewidth=0.8)
    axes.set_xlabel("time from clock edge at the lane port (ps)")
    axes.set_ylabel("vp - vn (mV)")
    axes.set_title("slicer input, PRBS7 at 8 Gb/s, drawn pairs extracted", fontsize=9)
    figure.tight_layout()
    Path(arguments[1]).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments[1])
    print(f"eye plot written to {arguments[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
