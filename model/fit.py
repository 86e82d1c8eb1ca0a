"""Model parameters from block runs"""
import glob
import os
import re

import numpy as np

import convert
from poiram_model import Pedestal, RampCore, Servo

CAPACITANCE = re.compile(r"^capacitance:\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
PEDESTAL_LINE = re.compile(r"^pedestal_\d")
PEDESTAL = re.compile(r"^pedestal_(\d{3})_lsb = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
PEDESTAL_LEVELS = 5
PEDESTAL_LIMIT_LSB = 20.0


def figures(text, names):
    """Named 'name = number' figures of a log; a missing one is an error."""
    found = convert.figures(text)
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"missing figures: {', '.join(missing)}")
    return {name: found[name] for name in names}


def current_sweeps(directory):
    """Source current against ramp level, one file a vctrl (current_VCTRL: level, current)."""
    paths = sorted(glob.glob(os.path.join(directory, "current_*")))
    if len(paths) < 4:
        raise ValueError(f"{directory}: expected at least four current sweeps, found {len(paths)}")
    vctrl = []
    rows = []
    levels = None
    for path in paths:
        vctrl.append(float(os.path.basename(path)[len("current_"):]))
        data = np.loadtxt(path, ndmin=2)
        if data.shape[1] != 2 or data.shape[0] < 50:
            raise ValueError(f"{path}: expected level and current, got shape {data.shape}")
        if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
            raise ValueError(f"{path}: non-finite values or levels not increasing")
        if levels is None:
            levels = data[:, 0]
        elif data.shape[0] != levels.size or np.max(np.abs(data[:, 0] - levels)) > 1e-9:
            raise ValueError(f"{path}: its levels differ from the first sweep's")
        rows.append(data[:, 1])
    order = np.argsort(vctrl)
    current = np.array(rows)[order]
    if np.any(current <= 0):
        raise ValueError(f"{directory}: the source current must flow into the ramp node")
    return levels, np.array(vctrl)[order], current


def capacitance(text):
    """Ramp-node and C0 capacitance against level, from the 'capacitance:' lines of a log."""
    points = []
    for line in text.splitlines():
        if line.startswith("capacitance:"):
            match = CAPACITANCE.match(line)
            if not match:
                raise ValueError(f"unparsed capacitance line: {line!r}")
            points.append([float(value) for value in match.groups()])
    expected = figures(text, ["capacitance_points"])["capacitance_points"]
    if len(points) != expected or len(points) < 10:
        raise ValueError(f"expected {expected:g} capacitance points, read {len(points)}")
    points = np.array(points)
    if np.any(np.diff(points[:, 0]) <= 0):
        raise ValueError("capacitance levels are not increasing")
    if np.any(points[:, 1:] < 1e-12) or np.any(points[:, 1:] > 100e-12):
        raise ValueError("capacitance outside 1 pF to 100 pF")
    return points[:, 0], points[:, 1], points[:, 2]


def ramp_core(directory, with_varactor_log, without_varactor_log):
    """RampCore from the current sweeps and the capacitance runs with and without the varactor."""
    levels, vctrl, current = current_sweeps(directory)
    cap_levels, node_with, c0 = capacitance(with_varactor_log)
    cap_levels_without, node_without, _ = capacitance(without_varactor_log)
    if cap_levels.size != cap_levels_without.size or np.max(np.abs(cap_levels - cap_levels_without)) > 1e-9:
        raise ValueError("the capacitance runs with and without the varactor used other levels")
    return RampCore(sweep_level_v=levels, sweep_vctrl_v=vctrl, current_a=current,
                    cap_level_v=cap_levels, c0_f=c0, varactor_f=node_with - node_without,
                    other_f=node_without - c0)


def servo(step_log):
    """Servo gain and its step at zero error, from the servo_step run."""
    values = figures(step_log, ["ratio_high", "ratio_low", "step_rest_mv"])
    gain = (values["ratio_high"] + values["ratio_low"]) / 2
    if not 0.05 < gain < 2.0:
        raise ValueError(f"servo gain {gain:.3f} is outside 0.05 to 2")
    return Servo(gain=gain, rest_step_v=values["step_rest_mv"] * 1e-3)


def offset_sigma(offsets_mv):
    """Comparator offset sigma in V from the mismatch samples' offsets in mV."""
    offsets = np.asarray(offsets_mv, dtype=float)
    if offsets.size < 4 or not np.all(np.isfinite(offsets)):
        raise ValueError(f"expected at least four finite offsets, got {offsets.size}")
    return float(np.std(offsets, ddof=1)) * 1e-3, float(np.mean(offsets)) * 1e-3


def pedestal(text, bottom_v, top_v):
    """Pedestal against input level from the sh_pedestal run's 'pedestal_LLL_lsb' lines.

    LLL is the level in units of 10 mV, and the values are in LSB of (VRT - VRB) / 1023.
    """
    lsb = (top_v - bottom_v) / 1023
    points = {}
    for line in text.splitlines():
        if not PEDESTAL_LINE.match(line):
            continue
        match = PEDESTAL.match(line)
        if not match:
            raise ValueError(f"unparsed pedestal line: {line!r}")
        level = int(match.group(1)) / 100
        if level in points:
            raise ValueError(f"pedestal at {level:.2f} V given twice")
        points[level] = float(match.group(2))
    if len(points) < PEDESTAL_LEVELS:
        raise ValueError(f"expected at least {PEDESTAL_LEVELS} pedestal levels, read {len(points)}")
    levels = np.array(sorted(points))
    values = np.array([points[level] for level in levels])
    if levels[0] > bottom_v + 1e-9 or levels[-1] < top_v - 1e-9:
        raise ValueError(f"pedestal levels {levels[0]:.2f} to {levels[-1]:.2f} V do not cover the span")
    if np.max(np.abs(values)) > PEDESTAL_LIMIT_LSB:
        raise ValueError(f"pedestal of {np.max(np.abs(values)):.3g} LSB, the sampler does not hold")

    # compare with the deck's own bow, so that a run cut short fails
    curve = Pedestal(level_v=levels, pedestal_v=values * lsb)
    printed = figures(text, ["pedestal_bow_lsb"])["pedestal_bow_lsb"]
    bow = curve.bow(levels[0], levels[-1]) / lsb
    if abs(bow - printed) > 1e-3:
        raise ValueError(f"pedestal bow of {printed:.4g} LSB in the run, {bow:.4g} LSB from its levels")
    return curve
