# ----------------------------------------------------------------------------
# kickback.py : decision-dependent slicer kick at the sampling edges
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from prbs_post import (CLOCKS, SLICER_N, SLICER_P, START_UP, MeasurementError,
                       clock_hysteresis, format_figures, LANE, read_record, rising_edges,
                       sample_stream, supply_threshold)

WINDOW = 20e-12
STEP   = 1e-12


def kick_profile(clocked_time, clocked_differential, held_time, held_differential,
                 edges, previous, window=WINDOW, step=STEP):
    """Offsets and the mean kick after a one minus the mean kick after a zero.

    The kick is the clocked differential input minus the held one, both
    interpolated onto the same offsets around every sampling edge.
    """
    edges = np.asarray(edges, dtype=float)
    previous = np.asarray(previous)
    if edges.shape != previous.shape or edges.size == 0:
        raise MeasurementError("kick needs one previous decision for every sampling edge")
    after_one = previous == 1
    if not after_one.any() or after_one.all():
        raise MeasurementError("kick needs edges after both a one and a zero")

    count = int(round(window / step))
    offsets = step * np.arange(-count, count + 1)
    grid = edges[:, None] + offsets[None, :]
    for name, time in (("clocked", clocked_time), ("held", held_time)):
        if grid.min() < time[0] or grid.max() > time[-1]:
            raise MeasurementError(f"{name} record does not cover the sampling edges")

    kick = (np.interp(grid, clocked_time, clocked_differential)
            - np.interp(grid, held_time, held_differential))
    profile = kick[after_one].mean(axis=0) - kick[~after_one].mean(axis=0)
    return offsets, profile


def decision_kick(clocked_time, clocked_differential, held_time, held_differential,
                  edges, previous, window=WINDOW, step=STEP):
    """Largest decision-dependent kick within the window, in volts."""
    _, profile = kick_profile(clocked_time, clocked_differential, held_time,
                              held_differential, edges, previous, window, step)
    return float(np.max(np.abs(profile)))


def measure(clocked, held):
    threshold = supply_threshold(held)
    for name in CLOCKS:
        if rising_edges(held["time"], held[name], threshold, clock_hysteresis(threshold)).size:
            raise MeasurementError(f"{name} switches in the held record")

    # the slicer that switched last is the previous one in sampling order
    instants, decisions, _ = sample_stream(clocked)
    late = np.flatnonzero(instants >= START_UP)
    late = late[late > 0]
    kick = decision_kick(clocked["time"], clocked[SLICER_P] - clocked[SLICER_N],
                         held["time"], held[SLICER_P] - held[SLICER_N],
                         instants[late], decisions[late - 1])
    return {"kick_mv": kick * 1e3}


def resolve(name):
    """Relative names are looked up in $SIGNOFF_DIR when it is set."""
    path = Path(name)
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not path.is_absolute():
        path = Path(folder) / path
    return path


def main(arguments):
    if len(arguments) != 2:
        print("usage: kickback.py CLOCKED_RECORD HELD_RECORD", file=sys.stderr)
        return 2
    try:
        clocked, held = (read_record(resolve(name), LANE) for name in arguments)
        figures = measure(clocked, held)
    except MeasurementError as error:
        print(f"kickback: {error}", file=sys.stderr)
        return 1
    print(format_figures(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
