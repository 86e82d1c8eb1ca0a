#!/usr/bin/env python3
"""Converter transfer and endpoint INL over the span, on transistors."""
import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import convert  # noqa: E402

# Off a regular grid, so no two levels share a position inside their code. 1.234 V once
# stopped a conversion at slow with the time step collapsed on rst.
LEVELS = (0.27, 0.41, 0.58, 0.73, 0.92, 1.07, 1.234, 1.26, 1.44, 1.62, 1.71)
LEVELS_VARIABLE = "TRANSFER_LEVELS"
JOBS_VARIABLE = "TRANSFER_JOBS"
MODE = "transfer"


def parse_levels(text, bottom, top):
    """Comma-separated input levels in V, each inside the span, with distinct tags."""
    try:
        levels = [float(field) for field in text.split(",")]
    except ValueError:
        raise ValueError(f"{LEVELS_VARIABLE}: not a list of levels: {text!r}") from None
    outside = [level for level in levels if not convert.in_span(level, bottom, top)]
    if outside:
        raise ValueError(f"{LEVELS_VARIABLE}: outside the span: {outside}")
    tags = [convert.level_tag(level) for level in levels]
    if len(set(tags)) != len(tags):
        raise ValueError(f"{LEVELS_VARIABLE}: two levels share a tag: {text!r}")
    return sorted(levels)


def parse_jobs(text):
    try:
        jobs = int(text)
    except ValueError:
        raise ValueError(f"{JOBS_VARIABLE}: not a job count: {text!r}") from None
    if jobs < 1:
        raise ValueError(f"{JOBS_VARIABLE}: needs at least one job")
    return jobs


def code_errors(levels, codes, bottom, top):
    """Signed error of each code against the ideal, code minus (level - VRB) / LSB."""
    errors = []
    for level in levels:
        code = codes.get(level)
        if code is None or not math.isfinite(code):
            raise ValueError(f"no code for {level} V")
        errors.append(code - convert.ideal_code(level, bottom, top))
    return errors


def endpoint_inl(levels, errors):
    """INL of each point against the line through the first and the last point's errors.

    Returns the INL in level order and its peak, the value of largest magnitude with its sign.
    """
    if len(levels) != len(errors):
        raise ValueError("one error a level is needed")
    if len(levels) < 3:
        raise ValueError("an endpoint fit needs at least three points")
    points = sorted(zip(levels, errors))
    if any(not (math.isfinite(level) and math.isfinite(error)) for level, error in points):
        raise ValueError("a level or an error is not a number")
    if any(later[0] == earlier[0] for earlier, later in zip(points, points[1:])):
        raise ValueError("two points share a level")
    (first_level, first_error), (last_level, last_error) = points[0], points[-1]
    slope = (last_error - first_error) / (last_level - first_level)
    inl = [error - (first_error + slope * (level - first_level)) for level, error in points]
    peak = max(inl, key=abs)
    return inl, peak


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()

    convert.require_environment("transfer", convert.ENVIRONMENT)
    bottom = float(os.environ["SIGNOFF_VRB"])
    top = float(os.environ["SIGNOFF_VRT"])
    try:
        levels = parse_levels(os.environ[LEVELS_VARIABLE], bottom, top) if os.environ.get(LEVELS_VARIABLE) else list(LEVELS)
        jobs = parse_jobs(os.environ.get(JOBS_VARIABLE, "1"))
    except ValueError as error:
        sys.exit(f"transfer: {error}")
    print(f"transfer: {len(levels)} levels, {jobs} at a time", file=sys.stderr)
    converter = convert.Converter("transfer", os.environ["SIGNOFF_DIR"])

    # convert each level in the frame after one at the same input, side by side
    runs = {level: convert.Run(level, (convert.Frame(level, convert.level_tag(level)),)) for level in levels}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {level: pool.submit(converter.convert, runs[level], MODE) for level in levels}
    results = {}
    for level, future in futures.items():
        try:
            results[level] = future.result()
        except (RuntimeError, ValueError) as error:
            sys.exit(f"transfer: {level} V: {error}")

    # errors against ideal and the endpoint fit
    codes = {level: results[level][0]["code_1"] for level in levels}
    try:
        errors = code_errors(levels, codes, bottom, top)
        inl, peak = endpoint_inl(levels, errors)
    except ValueError as error:
        sys.exit(f"transfer: {error}")
    lsb = (top - bottom) / 1023
    for level, error, point in zip(levels, errors, inl):
        tag = convert.level_tag(level)
        figures, cpu = results[level]
        print(f"code_{tag} = {int(codes[level])}")
        print(f"error_{tag}_lsb = {error:.3f}")
        print(f"inl_{tag}_lsb = {point:.3f}")
        print(f"vhold_change_{tag}_lsb = {figures['vhold_change_mv_1'] * 1e-3 / lsb:.4f}")
        print(f"cpu_{tag}_s = {cpu:.1f}")
    print(f"inl_peak_lsb = {peak:.3f}")
    print(f"inl_lsb = {abs(peak):.3f}")
    print(f"cpu_total_s = {sum(cpu for _, cpu in results.values()):.1f}")


if __name__ == "__main__":
    main()
