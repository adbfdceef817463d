"""Post script of the cal testbench: the div_clk period inside each counting window."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from betal.measure import MeasurementError, read_wrdata

# Counting windows of betal_cal in the cal bench. The bench's clock rises at 10 ns + k 20 ns and
# reset is released at 100 ns, so clock edge k after release lies at 90 ns + k 20 ns. Window n
# (from 0) opens on edge 15 + 21 n and closes 16 edges later.
EDGE_ZERO = 90e-9
CLOCK_PERIOD = 20e-9
FIRST_WINDOW_EDGE = 15
WINDOW_PITCH_EDGES = 21
WINDOW_EDGES = 16
WINDOW_COUNT = 5


def window_bounds(index):
    start = EDGE_ZERO + (FIRST_WINDOW_EDGE + WINDOW_PITCH_EDGES * index) * CLOCK_PERIOD
    return start, start + WINDOW_EDGES * CLOCK_PERIOD


def rising_edges(time, level, threshold):
    """Times where level rises through threshold, by linear interpolation."""
    below = level[:-1] < threshold
    above = level[1:] >= threshold
    index = np.flatnonzero(below & above)
    fraction = (threshold - level[index]) / (level[index + 1] - level[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def window_periods(edges, start, stop):
    inside = edges[(edges >= start) & (edges <= stop)]
    return np.diff(inside)


def period_spread_pct(periods):
    """Largest minus smallest period over the median, in per cent."""
    return (periods.max() - periods.min()) / np.median(periods) * 100


def figures(path, threshold):
    time, vectors = read_wrdata(path, scale="time")
    if "div" not in vectors:
        raise MeasurementError(f"{path}: no column div")
    edges = rising_edges(time, vectors["div"], threshold)

    table = []
    for index in range(WINDOW_COUNT):
        start, stop = window_bounds(index)
        if time[0] > start or time[-1] < stop:
            raise MeasurementError(f"{path}: window {index + 1} lies outside the run")
        periods = window_periods(edges, start, stop)
        table.append((f"periods_w{index + 1}", len(periods)))
        # a tank that never started leaves nothing to spread; cal_fail reports that case
        if len(periods) >= 2:
            table.append((f"period_spread_pct_w{index + 1}", period_spread_pct(periods)))
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cal_post")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder holding div_clk.txt (default: $SIGNOFF_DIR)")
    parser.add_argument("--threshold", type=float,
                        default=float(os.environ.get("SIGNOFF_VDD", "1.8")) / 2,
                        help="div_clk threshold in volts (default: half of $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    if args.folder is None:
        parser.error("no folder given and SIGNOFF_DIR is not set")

    try:
        table = figures(Path(args.folder) / "div_clk.txt", args.threshold)
    except MeasurementError as error:
        print(f"cal_post: error: {error}", file=sys.stderr)
        return 1
    for name, value in table:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
