#!/usr/bin/env python3
"""Shift of the comparator's decision after a ramp at VRT, against the same circuit from rest."""
import argparse
import os
import sys
from collections import namedtuple

import numpy as np

WAVEFORM_FILE = "recovery.dat"
CASE_FILE = "recovery_case.txt"
# The logic ignores comp in the first LATENCY cycles, so a decision there reads as code 0.
SKIPPED_CYCLES = 5

Recovery = namedtuple("Recovery", "held slope decision shift cycles delay")


def load_waveform(path):
    """Read a wrdata file with wr_singlescale.

    Its columns are time, clock, the difference and comp of each half, and the ramp less the
    held input of the half from rest.
    """
    if not os.path.isfile(path):
        raise ValueError(f"{path}: missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != 7:
        raise ValueError(f"{path}: expected time and six vectors, got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: time is not increasing")
    time, clock = data[:, 0], data[:, 1]
    return time, clock, (data[:, 2], data[:, 3]), (data[:, 4], data[:, 5]), data[:, 6]


def read_case(path):
    """Count 0 in s, the slope in LSB a period and the held input in V."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: missing")
    with open(path) as handle:
        fields = handle.read().split()
    try:
        count0, slope, held = (float(field) for field in fields)
    except ValueError:
        raise ValueError(f"{path}: expected count 0, slope and held input, got {fields!r}") from None
    if not (count0 > 0 and slope > 0):
        raise ValueError(f"{path}: count 0 and the slope must be positive")
    return count0, slope, held


def rising_edges(time, signal, level):
    """Times of every rising crossing of level, by linear interpolation."""
    above = signal >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def clock_edges(time, clock, start):
    """Rising clock edges from one period before start, and the clock period."""
    level = (clock.max() + clock.min()) / 2
    edges = rising_edges(time, clock, level)
    if edges.size < 3:
        raise ValueError("fewer than three clock edges")
    period = float(np.median(np.diff(edges)))
    edges = edges[edges >= start - period]
    if edges.size < 2:
        raise ValueError("no clock edges after count 0")
    return edges, period


def decision_time(time, difference, edges):
    """Time at which the preamplifier's output, sampled at the latch clock edges, turns positive.

    The latch decides on the sign at each edge, so the crossing is interpolated between
    the last negative sample and the first one at or above zero. A first sample already at
    or above zero gives that edge.
    """
    samples = np.interp(edges, time, difference)
    positive = np.nonzero(samples >= 0)[0]
    if positive.size == 0:
        raise ValueError("the preamplifier output never turned positive")
    first = positive[0]
    if first == 0:
        return float(edges[0])
    before, after = samples[first - 1], samples[first]
    fraction = -before / (after - before)
    return float(edges[first - 1] + fraction * (edges[first] - edges[first - 1]))


def first_high_cycle(time, comp, edges, period, level, skipped=SKIPPED_CYCLES):
    """First cycle from the skipped ones on whose comp, read half a period after its edge, is high."""
    readings = np.interp(edges + period / 2, time, comp)
    high = np.nonzero(readings[skipped:] > level)[0]
    if high.size == 0:
        raise ValueError("comp never read high after count 0")
    return int(high[0]) + skipped


def input_crossing(time, input_difference, start):
    """First time from start at which the ramp passes the held input, by linear interpolation."""
    after = time >= start
    crossings = rising_edges(time[after], input_difference[after], 0.0)
    if crossings.size == 0:
        raise ValueError("the ramp never passed the held input")
    return float(crossings[0])


def decisions(time, clock, half, count0, slope):
    """Decision in LSB of the ramp after count 0, and the first cycle at which comp reads high."""
    difference, comp = half
    edges, period = clock_edges(time, clock, count0)
    lsb = (decision_time(time, difference, edges) - count0) / period * slope
    level = (clock.max() + clock.min()) / 2
    return lsb, first_high_cycle(time, comp, edges, period, level)


def recovery(directory):
    """Decision from rest in LSB, its shift after a ramp at VRT, comp's shift in cycles and
    the delay from rest in periods.

    The delay runs from the ramp passing the held input to the preamplifier's decision. It and
    the cycle shift are None where the crossing from rest lies within the skipped cycles,
    because there the ramp starts at the held input and comp resolves a balance.
    """
    count0, slope, held = read_case(os.path.join(directory, CASE_FILE))
    time, clock, rest, top, input_difference = load_waveform(os.path.join(directory, WAVEFORM_FILE))
    rest_lsb, rest_cycle = decisions(time, clock, rest, count0, slope)
    top_lsb, top_cycle = decisions(time, clock, top, count0, slope)
    cycles = None
    delay = None
    if rest_lsb / slope > SKIPPED_CYCLES + 1:
        cycles = top_cycle - rest_cycle
        _, period = clock_edges(time, clock, count0)
        crossing = input_crossing(time, input_difference, count0)
        delay = (count0 + rest_lsb / slope * period - crossing) / period
    return Recovery(held, slope, rest_lsb, top_lsb - rest_lsb, cycles, delay)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("directory", nargs="?", help="bench folder (default: SIGNOFF_DIR)")
    args = parser.parse_args()
    directory = args.directory or os.environ.get("SIGNOFF_DIR", ".")

    print(f"comp_recovery: reading {directory}", file=sys.stderr)
    try:
        result = recovery(directory)
    except ValueError as error:
        sys.exit(f"comp_recovery: {error}")
    print(f"comp_recovery: held {result.held} V, {result.slope:g} LSB a period", file=sys.stderr)
    print(f"decision_lsb = {result.decision:.4f}")
    print(f"shift_lsb = {result.shift:.4f}")
    if result.cycles is not None:
        print(f"cycle_shift = {result.cycles}")
    if result.delay is not None:
        print(f"delay_periods = {result.delay:.3f}")


if __name__ == "__main__":
    main()
