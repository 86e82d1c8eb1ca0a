#!/usr/bin/env python3
"""Input-referred noise estimate from .noise spectra plus kT/C."""
import argparse
import glob
import os
import re
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
RAMP_TIME = 10.23e-6
FRAME_RATE = 1 / 10.88e-6
SERVO_GAIN = 0.7
SENSE_GAIN = 1e6
PREAMP_LEVELS = (0.25, 0.30, 0.55, 1.00, 1.45, 1.75)
LATCH_INPUT_SPREAD_MV = 10.0


def load_spectrum(path, columns):
    """Read a wrdata file (frequency, then the given number of spectra) with increasing frequency."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if data.shape[1] != columns + 1 or data.shape[0] < 20:
        raise ValueError(f"{path}: expected {columns + 1} columns, got shape {data.shape}")
    if not np.all(np.isfinite(data)) or np.any(data[:, 1:] < 0):
        raise ValueError(f"{path}: non-finite or negative noise")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: frequency is not increasing")
    return data


def preamp_spectrum_name(level):
    return f"preamp_noise_{level:.2f}.dat"


def load_preamp_spectra(directory, levels=PREAMP_LEVELS):
    """Preamplifier spectra by held input level; a missing level or a level not asked for is an error."""
    expected = {preamp_spectrum_name(level) for level in levels}
    present = {os.path.basename(path) for path in glob.glob(os.path.join(directory, "preamp_noise_*.dat"))}
    unknown = sorted(present - expected)
    if unknown:
        raise ValueError(f"{directory}: spectra of levels not in the list ({', '.join(unknown)})")
    return {level: load_spectrum(os.path.join(directory, preamp_spectrum_name(level)), 2) for level in levels}


def check_latch_level(latch_input_spread_mv):
    """Refuse a run whose latch input level moves over the span by more than one latch run allows.

    The latch runs once, at the preamplifier's output level for a 1.0 V input, and stands for every level.
    """
    if not 0 <= latch_input_spread_mv <= LATCH_INPUT_SPREAD_MV:
        raise ValueError(f"latch input level moves by {latch_input_spread_mv} mV over the span, "
                         f"more than the {LATCH_INPUT_SPREAD_MV} mV one latch run allows")


def read_log(path, names):
    """Pick 'name = value' figures out of a bench log."""
    values = {}
    with open(path) as log:
        for line in log:
            match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
            if match and match.group(1) in names:
                values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return values


def servo_error_gain(frequency, gain=SERVO_GAIN, rate=FRAME_RATE):
    """|E|^2 of the per-frame servo, E(z) = (1 - 1/z) / (1 - (1 - gain)/z)."""
    z = np.exp(2j * np.pi * frequency / rate)
    return np.abs((1 - 1 / z) / (1 - (1 - gain) / z)) ** 2


def ramp_noise(frequency, current_density, capacitance, ramp_time=RAMP_TIME, servo_gain=SERVO_GAIN):
    """Ramp voltage variance from source current noise integrated over one ramp.

    sigma^2 = (1/C^2) * integral S_i(f) (sin(pi f T)/(pi f))^2 |E(f)|^2 df, one-sided S_i in A^2/Hz.
    Above 20/T the sine squared is replaced by its mean of one half, since the grid cannot follow it.
    """
    dense = np.geomspace(frequency[0], frequency[-1], 200000)
    spectrum = np.exp(np.interp(np.log(dense), np.log(frequency), np.log(current_density + 1e-60)))
    phase = np.pi * dense * ramp_time
    window = np.where(dense < 20 / ramp_time,
                      (np.sin(phase) / (np.pi * dense)) ** 2,
                      0.5 / (np.pi * dense) ** 2)
    if servo_gain > 0:
        window = window * servo_error_gain(dense, servo_gain)
    # add the flat part below the first point, which the servo removes when it runs
    low = 0.0 if servo_gain > 0 else current_density[0] * ramp_time ** 2 * frequency[0]
    return (np.trapezoid(spectrum * window, dense) + low) / capacitance ** 2


def preamp_noise(frequency, output_density, input_density):
    """Input-referred variance: output noise over all frequencies divided by the low-frequency gain squared."""
    gain = output_density[0] / input_density[0]
    return np.trapezoid(output_density ** 2, frequency) / gain ** 2, gain


def window_noise(frequency, input_density, window):
    """Variance of an input noise averaged over a window T, the integral of S(f) sinc^2(pi f T).

    Its noise bandwidth is 1/(2T) for white noise. Above 20/T the sine squared is replaced by
    its mean of one half, and the last density is carried flat past the end of the spectrum.
    """
    if not window > 0:
        raise ValueError(f"integration window must be positive, got {window}")
    dense = np.geomspace(frequency[0], frequency[-1], 200000)
    spectrum = np.exp(np.interp(np.log(dense), np.log(frequency), np.log(input_density + 1e-60)))
    phase = np.pi * dense * window
    weight = np.where(dense < 20 / window, (np.sin(phase) / phase) ** 2, 0.5 / phase ** 2)
    below = input_density[0] * frequency[0]
    beyond = input_density[-1] * 0.5 / (np.pi ** 2 * window ** 2 * frequency[-1])
    return np.trapezoid(spectrum * weight, dense) + below + beyond


def latch_noise(frequency, input_density, window, preamp_gain):
    """Latch input noise over its integration window, referred through the preamplifier's gain."""
    if not preamp_gain > 0:
        raise ValueError(f"preamplifier gain must be positive, got {preamp_gain}")
    return window_noise(frequency, input_density ** 2, window) / preamp_gain ** 2


def comparator_noise(preamp, latch, window):
    """Preamplifier and latch variances at the comparator input, and the preamplifier's gain.

    preamp holds frequency, output and input density columns; latch the same for the latch,
    whose input density is integrated over its window and referred through that gain.
    """
    if not 1e-12 < window < 10e-9:
        raise ValueError(f"latch window out of range ({window})")
    preamp_variance, gain = preamp_noise(preamp[:, 0], preamp[:, 1], preamp[:, 2])
    return preamp_variance, latch_noise(latch[:, 0], latch[:, 2], window, gain), gain


def worst_comparator_noise(preamp_spectra, latch, window):
    """Comparator parts at every held level, and the level where they add up to the most.

    preamp_spectra maps a level to its preamplifier spectrum. Each level gives the preamplifier
    variance, the latch variance through that level's gain, and the gain.
    """
    if not preamp_spectra:
        raise ValueError("no preamplifier spectra")
    parts = {level: comparator_noise(spectrum, latch, window) for level, spectrum in preamp_spectra.items()}
    worst = max(parts, key=lambda level: parts[level][0] + parts[level][1])
    return worst, parts


def ktc(capacitance, temperature_c):
    return BOLTZMANN * (temperature_c + 273.15) / capacitance


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--temp", type=float, default=None)
    args = parser.parse_args()

    temperature = args.temp
    if temperature is None:
        if "SIGNOFF_TEMP" not in os.environ:
            sys.exit("noise_estimate: temperature unknown (give --temp or SIGNOFF_TEMP)")
        temperature = float(os.environ["SIGNOFF_TEMP"])

    print(f"noise_estimate: reading spectra in {args.dir}", file=sys.stderr)
    log_path = os.path.join(args.dir, "run.log")
    try:
        figures = read_log(log_path, ["c_ramp_pf", "c_hold_pf", "latch_window_ns", "latch_input_spread_mv"])
        check_latch_level(figures["latch_input_spread_mv"])
        ramp = load_spectrum(os.path.join(args.dir, "ramp_noise.dat"), 1)
        preamp_spectra = load_preamp_spectra(args.dir)
        latch = load_spectrum(os.path.join(args.dir, "latch_noise.dat"), 2)
    except (OSError, ValueError) as error:
        sys.exit(f"noise_estimate: {error}")

    c_ramp = figures["c_ramp_pf"] * 1e-12
    c_hold = figures["c_hold_pf"] * 1e-12
    if not (1e-12 < c_ramp < 100e-12 and 1e-12 < c_hold < 100e-12):
        sys.exit(f"noise_estimate: capacitance out of range ({c_ramp}, {c_hold})")

    window = figures["latch_window_ns"] * 1e-9
    try:
        level, comparator_parts = worst_comparator_noise(preamp_spectra, latch, window)
    except ValueError as error:
        sys.exit(f"noise_estimate: {error}")
    for held, (preamp_part, latch_part, gain) in comparator_parts.items():
        print(f"noise_estimate: {held:.2f} V held, gain {gain:.3f}, "
              f"comparator {np.sqrt(preamp_part + latch_part) * 1e6:.2f} uV", file=sys.stderr)
    preamp_variance, latch_variance, preamp_gain = comparator_parts[level]
    parts = {
        "ramp_source_uv": ramp_noise(ramp[:, 0], (ramp[:, 1] / SENSE_GAIN) ** 2, c_ramp),
        "preamp_uv": preamp_variance,
        "latch_uv": latch_variance,
        "ktc_hold_uv": ktc(c_hold, temperature),
        "ktc_ramp_uv": ktc(c_ramp, temperature),
    }
    print(f"comparator_level_v = {level:.2f}")
    print(f"preamp_gain = {preamp_gain:.3f}")
    print(f"latch_window_ps = {window * 1e12:.1f}")
    for name, variance in parts.items():
        print(f"{name} = {np.sqrt(variance) * 1e6:.2f}")
    print(f"input_uv = {np.sqrt(sum(parts.values())) * 1e6:.2f}")


if __name__ == "__main__":
    main()
