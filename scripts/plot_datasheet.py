#!/usr/bin/env python3
"""Datasheet plots from a signoff run"""
import argparse
import math
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ramp_inl  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CORNERS = {"tt": 3.3, "slow": 3.0, "fast": 3.6}
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
SETTLE_CONVERSIONS = 16
SETTLE_LIMIT_MV = 4.0
OFFSET_SAMPLES = 40
OFFSET_LIMIT_MV = 4.0
NOISE_PARTS = ["ramp_source_uv", "preamp_uv", "latch_uv", "ktc_hold_uv", "ktc_ramp_uv", "input_uv"]
NOISE_LABELS = ["ramp source", "preamplifier", "latch", "kT/C hold", "kT/C ramp", "total"]
NOISE_LIMIT_UV = 500
CODE_FIRST, CODE_LAST = 1, 1022
FIGURE_SIZE = (6.4, 4.0)
DPI = 100

SETTLE_LINE = re.compile(r"^\s*conversion\s+(\d+)\s*:\s*ramp end error\s+(\S+)\s+mV\s*$")
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class PlotError(Exception):
    pass


def log(message):
    print(f"plot_datasheet: {message}", flush=True)


def need_folder(path):
    if not os.path.isdir(path):
        raise PlotError(f"missing folder {path}")
    return path


def need_file(path):
    folder = os.path.dirname(path)
    if folder and not os.path.isdir(folder):
        raise PlotError(f"missing folder {folder}")
    if not os.path.isfile(path):
        raise PlotError(f"missing file {path}")
    return path


def split_list(text):
    return [item.strip() for item in text.split(",") if item.strip()]


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: unparsed value {text!r}") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: non-finite value {text!r}")
    return value


def read_figures(path, names):
    """Pick 'name = value' lines for the given names out of a bench log."""
    values = {}
    with open(need_file(path)) as lines:
        for number, line in enumerate(lines, 1):
            leading = re.match(r"^\s*(\w+)", line)
            if not leading or leading.group(1) not in names:
                continue
            where = f"{path}:{number}"
            match = FIGURE_LINE.match(line)
            if not match:
                raise PlotError(f"{where}: unparsed line {line.strip()!r}")
            name = match.group(1)
            value = parse_number(match.group(2), where)
            if name in values and values[name] != value:
                raise PlotError(f"{where}: {name} given twice ({values[name]} and {value})")
            values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)}")
    return values


def read_settling(path, conversions=SETTLE_CONVERSIONS):
    """Ramp-end error in mV of conversions 1 to N, in conversion order."""
    errors = {}
    with open(need_file(path)) as lines:
        for number, line in enumerate(lines, 1):
            if "ramp end error" not in line and not re.match(r"^\s*conversion\s+\d", line):
                continue
            where = f"{path}:{number}"
            match = SETTLE_LINE.match(line)
            if not match:
                raise PlotError(f"{where}: unparsed line {line.strip()!r}")
            conversion = int(match.group(1))
            if conversion in errors:
                raise PlotError(f"{where}: conversion {conversion} given twice")
            errors[conversion] = parse_number(match.group(2), where)
    # check that every conversion is there once
    expected = list(range(1, conversions + 1))
    if sorted(errors) != expected:
        missing = sorted(set(expected) - set(errors))
        extra = sorted(set(errors) - set(expected))
        raise PlotError(f"{path}: expected conversions 1 to {conversions}, missing {missing}, extra {extra}")
    return np.array([errors[conversion] for conversion in expected])


def sample_folders(bench, corner="tt"):
    """Mismatch sample folders CORNER_sample_N of a bench, in sample order."""
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    found = {}
    for name in os.listdir(need_folder(bench)):
        match = pattern.match(name)
        if match:
            found[int(match.group(1))] = os.path.join(bench, name)
    if not found:
        raise PlotError(f"no {corner}_sample_N folders in {bench}")
    numbers = sorted(found)
    if numbers != list(range(numbers[0], numbers[0] + len(numbers))):
        raise PlotError(f"{bench}: samples are not numbered without gaps ({numbers[0]} to {numbers[-1]}, {len(numbers)} found)")
    return [found[number] for number in numbers]


def read_offsets(bench, samples=OFFSET_SAMPLES):
    folders = sample_folders(bench)
    if len(folders) != samples:
        raise PlotError(f"{bench}: expected {samples} samples, found {len(folders)}")
    return np.array([read_figures(os.path.join(folder, "run.log"), ["offset_mv"])["offset_mv"]
                     for folder in folders])


def sigma(values):
    """Sample standard deviation (n - 1)."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise PlotError("a sigma needs at least two samples")
    return float(np.std(values, ddof=1))


def read_noise(path):
    return read_figures(path, NOISE_PARTS)


def read_code_density(path):
    """Codes, DNL and INL in LSB from a code-density CSV."""
    with open(need_file(path)) as lines:
        rows = [line.strip() for line in lines]
    while rows and not rows[-1]:
        rows.pop()
    if not rows or rows[0].replace(" ", "") != "code,dnl_lsb,inl_lsb":
        raise PlotError(f"{path}: expected the header code,dnl_lsb,inl_lsb")
    table = []
    for number, row in enumerate(rows[1:], 2):
        where = f"{path}:{number}"
        fields = row.split(",")
        if len(fields) != 3:
            raise PlotError(f"{where}: unparsed line {row!r}")
        table.append([parse_number(field.strip(), where) for field in fields])
    # check one row a code, in order
    table = np.array(table).reshape(-1, 3)
    codes = np.arange(CODE_FIRST, CODE_LAST + 1)
    if table.shape[0] != codes.size or np.any(table[:, 0] != codes):
        raise PlotError(f"{path}: expected one row a code, {CODE_FIRST} to {CODE_LAST}, in order")
    return codes, table[:, 1], table[:, 2]


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values))])


def ramp_error(path, supply):
    """Counts 1 to 1023 and the ramp's error from its endpoint line there, in V."""
    try:
        time, ramp, reset = ramp_inl.load_waveform(need_file(path))
        start = ramp_inl.falling_edge(time, reset, supply / 2)
        _, _, samples = ramp_inl.endpoint_inl(time, ramp, start)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    return np.arange(1, ramp_inl.COUNTS + 1), ramp_inl.endpoint_error(samples)


def new_figure():
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    axes.grid(True, alpha=0.3)
    return figure, axes


def save(figure, out, name):
    path = os.path.join(out, name)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    log(f"wrote {path} ({os.path.getsize(path) // 1024} kB)")


def plot_ramp_error(build, out, benches):
    # read each corner's waveform
    curves = []
    for bench, style, label in (("ramp_inl", "-", "varactor"), ("ramp_inl_novar", "--", "no varactor")):
        if bench not in benches:
            log(f"leaving out {bench}")
            continue
        for corner, supply in CORNERS.items():
            path = os.path.join(build, "spec", bench, corner, "ramp.dat")
            log(f"reading {path}")
            counts, error = ramp_error(path, supply)
            curves.append((counts, error, style, corner, label))

    # draw the curves
    figure, axes = new_figure()
    for counts, error, style, corner, label in curves:
        inl = np.max(np.abs(error)) * 1e3
        axes.plot(counts, error * 1e3, style, color=COLOURS[corner], linewidth=1,
                  label=f"{corner}, {label}, INL {inl:.3f} mV")
    axes.set_xlabel("count")
    axes.set_ylabel("error from endpoint line (mV)")
    axes.set_xlim(0, ramp_inl.COUNTS)

    # keep the legend below the axes, since the curves fill the whole frame
    axes.legend(fontsize=7, ncol=2, loc="upper center", bbox_to_anchor=(0.5, -0.16))
    save(figure, out, "ramp_error.png")


def plot_servo_settling(build, out, benches):
    # read each corner's conversions
    errors = {}
    for corner in CORNERS:
        path = os.path.join(build, "spec", "servo_settle", corner, "run.log")
        log(f"reading {path}")
        errors[corner] = read_settling(path)

    # draw the curves and the limit
    figure, axes = new_figure()
    conversions = np.arange(1, SETTLE_CONVERSIONS + 1)
    for corner, error in errors.items():
        axes.plot(conversions, error, "o-", color=COLOURS[corner], markersize=3, linewidth=1,
                  label=f"{corner}, 16th {error[-1]:+.3f} mV")
    for sign in (1, -1):
        axes.axhline(sign * SETTLE_LIMIT_MV, color="tab:red", linestyle="--", linewidth=1,
                     label=f"limit ±{SETTLE_LIMIT_MV:g} mV" if sign > 0 else None)
    # Scale linearly inside the limit and logarithmically beyond, so the first
    # conversions' errors of hundreds of mV still leave the 4 mV band readable.
    axes.set_yscale("symlog", linthresh=SETTLE_LIMIT_MV, linscale=1.5)
    top = max(10.0, max(float(np.max(error)) for error in errors.values()))
    bottom = min(-10.0, min(float(np.min(error)) for error in errors.values()))
    ticks = [-SETTLE_LIMIT_MV, 0, SETTLE_LIMIT_MV]
    ticks += [decade for decade in 10.0 ** np.arange(1, 5) if decade <= top * 1.5]
    ticks += [-decade for decade in 10.0 ** np.arange(1, 5) if decade <= -bottom * 1.5]
    axes.set_yticks(sorted(ticks))
    axes.yaxis.set_major_formatter(matplotlib.ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    axes.yaxis.set_minor_locator(matplotlib.ticker.NullLocator())
    axes.set_ylim(bottom * 1.5, top * 1.5)
    axes.set_xlabel("conversion after servo_init")
    axes.set_ylabel("ramp end minus VRT (mV)")
    axes.set_xticks(conversions)
    axes.legend(fontsize=8)
    save(figure, out, "servo_settling.png")


def plot_comparator_offset(build, out, benches):
    bench = os.path.join(build, "spec", "comp_offset")
    log(f"reading the samples in {bench}")
    offsets = read_offsets(bench)
    spread = sigma(offsets)

    # draw the histogram
    figure, axes = new_figure()
    counts, _, _ = axes.hist(offsets, bins=12, color="tab:blue", edgecolor="white",
                             label=f"{offsets.size} samples, mean {np.mean(offsets):+.2f} mV, "
                                   f"sigma {spread:.2f} mV (limit {OFFSET_LIMIT_MV:g} mV)")
    axes.set_xlabel("comparator offset (mV)")
    axes.set_ylabel("samples")
    axes.yaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    axes.set_ylim(0, np.max(counts) * 1.25 + 0.5)
    axes.legend(fontsize=8)
    save(figure, out, "comparator_offset.png")


def plot_noise_breakdown(build, out, benches):
    # read each corner's parts
    figures = {}
    for corner in CORNERS:
        path = os.path.join(build, "spec", "noise", corner, "post.log")
        log(f"reading {path}")
        figures[corner] = read_noise(path)

    # draw one group of bars a corner
    figure, axes = new_figure()
    width = 0.8 / len(NOISE_PARTS)
    positions = np.arange(len(CORNERS))
    for index, (name, label) in enumerate(zip(NOISE_PARTS, NOISE_LABELS)):
        heights = [figures[corner][name] for corner in CORNERS]
        axes.bar(positions + (index - (len(NOISE_PARTS) - 1) / 2) * width, heights, width, label=label)
    axes.axhline(NOISE_LIMIT_UV, color="tab:red", linestyle="--", linewidth=1, label=f"limit {NOISE_LIMIT_UV} uV")
    axes.set_xticks(positions, list(CORNERS))
    axes.set_ylabel("input-referred noise (uV rms)")
    axes.legend(fontsize=8, ncol=3, loc="upper center")
    axes.set_ylim(0, NOISE_LIMIT_UV * 1.35)
    save(figure, out, "noise_breakdown.png")


def plot_code_density(build, out, benches):
    path = os.path.join(build, "spec", "model", "tt", "code_density.csv")
    log(f"reading {path}")
    codes, dnl, inl = read_code_density(path)

    # draw DNL above INL
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE, dpi=DPI)
    upper.plot(codes, dnl, color="tab:blue", linewidth=0.8, label=f"worst {worst(dnl):+.2f} LSB")
    upper.set_ylabel("DNL (LSB)")
    lower.plot(codes, inl, color="tab:orange", linewidth=0.8, label=f"worst {worst(inl):+.2f} LSB")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    lower.set_xlim(0, CODE_LAST + 1)
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=8, loc="upper right")
    save(figure, out, "code_density.png")


# Each draws one PNG of doc/plots from its benches, and the PNGs are committed with this script
PLOTS = {
    "ramp_error": (plot_ramp_error, ["ramp_inl", "ramp_inl_novar"]),
    "servo_settling": (plot_servo_settling, ["servo_settle"]),
    "comparator_offset": (plot_comparator_offset, ["comp_offset"]),
    "noise_breakdown": (plot_noise_breakdown, ["noise"]),
    "code_density": (plot_code_density, ["model"]),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=os.path.join(ROOT, "build", "signoff", "poiram"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "plots"))
    parser.add_argument("--only", help=f"comma-separated plots to draw, of {','.join(PLOTS)} (default all)")
    parser.add_argument("--skip", default="", help="comma-separated benches whose curves are left out")
    args = parser.parse_args(argv)

    # pick the plots and their benches
    names = split_list(args.only) if args.only is not None else list(PLOTS)
    unknown = [name for name in names if name not in PLOTS]
    if unknown or not names:
        sys.exit(f"plot_datasheet: unknown plot {', '.join(unknown) or '(none given)'}; choose from {', '.join(PLOTS)}")
    skip = split_list(args.skip)
    known = {bench for _, benches in PLOTS.values() for bench in benches}
    unknown = [bench for bench in skip if bench not in known]
    if unknown:
        sys.exit(f"plot_datasheet: unknown bench {', '.join(unknown)}; choose from {', '.join(sorted(known))}")
    chosen = {}
    for name in names:
        chosen[name] = [bench for bench in PLOTS[name][1] if bench not in skip]
        if not chosen[name]:
            sys.exit(f"plot_datasheet: {name} needs {', '.join(PLOTS[name][1])}, which --skip leaves out; "
                     f"leave {name} out of --only")

    # draw them
    try:
        need_folder(os.path.join(args.build, "spec"))
        os.makedirs(args.out, exist_ok=True)
        for name, benches in chosen.items():
            log(f"drawing {name} from {', '.join(benches)}")
            PLOTS[name][0](args.build, args.out, benches)
    except (PlotError, OSError) as error:
        sys.exit(f"plot_datasheet: {error}")
    log(f"drew {len(names)} plots")


if __name__ == "__main__":
    main()
