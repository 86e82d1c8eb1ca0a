#!/usr/bin/env python3
"""Ramp INL, endpoint fit, from a ramp bench's waveform."""
import argparse
import os
import sys

import numpy as np

PERIOD = 10e-9
COUNTS = 1023
WAVEFORM = "ramp.dat"


def load_waveform(path):
    """Read an ngspice wrdata file written with wr_singlescale: time, then one column a vector."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] < 3:
        raise ValueError(f"{path}: expected time and two vectors, got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: time is not increasing")
    return data[:, 0], data[:, 1], data[:, 2]


def falling_edge(time, signal, level):
    """Time of the first falling crossing of level, by linear interpolation."""
    above = signal >= level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    if index.size == 0:
        raise ValueError("no falling edge found")
    i = index[0]
    fraction = (signal[i] - level) / (signal[i] - signal[i + 1])
    return time[i] + fraction * (time[i + 1] - time[i])


def crossing_count(time, ramp, reset, level, period=PERIOD):
    """Clock periods from the ramp's start, the falling edge of rst, to its rising crossing of level."""
    start = falling_edge(time, reset, (reset.max() + reset.min()) / 2)
    after = time >= start
    time, ramp = time[after], ramp[after]
    above = ramp >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    if index.size == 0:
        raise ValueError(f"the ramp never passes {level} V")
    i = index[0]
    fraction = (level - ramp[i]) / (ramp[i + 1] - ramp[i])
    return (time[i] + fraction * (time[i + 1] - time[i]) - start) / period


def endpoint_error(samples):
    """Transition levels (counts 1 to 1023) less the line through the first and the last."""
    levels = np.asarray(samples)[1:]
    line = levels[0] + (levels[-1] - levels[0]) * np.arange(levels.size) / (levels.size - 1)
    return levels - line


def endpoint_inl(time, ramp, start, period=PERIOD, counts=COUNTS):
    """Largest deviation of the transition levels from the line through the first and the last.

    The transition levels are the ramp at the clock edges of counts 1 to 1023, where the latch
    decides. Count 0 is the edge on which the reset switch opens and is no transition.
    """
    instants = start + period * np.arange(counts + 1)
    if instants[-1] > time[-1]:
        raise ValueError("waveform ends before the last count")
    samples = np.interp(instants, time, ramp)
    error = endpoint_error(samples)
    worst = int(np.argmax(np.abs(error)))
    return abs(error[worst]), worst + 1, samples


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", nargs="?", help="wrdata file: time, ramp, rst")
    parser.add_argument("--supply", type=float, help="level of rst when high (V)")
    args = parser.parse_args()

    directory = os.environ.get("SIGNOFF_DIR", ".")
    path = args.waveform or os.path.join(directory, WAVEFORM)
    supply = args.supply or float(os.environ.get("SIGNOFF_VDD", "0"))
    if supply <= 0:
        sys.exit("ramp_inl: supply level unknown (give --supply or SIGNOFF_VDD)")

    print(f"ramp_inl: reading {path}", file=sys.stderr)
    time, ramp, reset = load_waveform(path)
    start = falling_edge(time, reset, supply / 2)
    inl, worst, samples = endpoint_inl(time, ramp, start)
    print(f"ramp_start_v = {samples[0]:.6f}")
    print(f"ramp_end_v = {samples[-1]:.6f}")
    print(f"inl_count = {worst}")
    print(f"inl_mv = {inl * 1e3:.4f}")


if __name__ == "__main__":
    main()
