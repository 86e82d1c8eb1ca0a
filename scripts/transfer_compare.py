#!/usr/bin/env python3
"""Transistor transfer beside the model's, level by level, with its misses listed.

Reads the `transfer` bench's and the `model` bench's output at each corner from two
`signoff sim` run folders. A level is a miss when its code is more than ERROR_LIMIT
from ideal or its endpoint INL more than MODEL_LIMIT from the model's at the same level.
"""
import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import convert  # noqa: E402

ERROR_LIMIT = 4.0
MODEL_LIMIT = 0.5


def read_figures(path):
    """The 'name = number' figures of a bench's output; a missing or empty file is an error."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path) as handle:
        found = convert.figures(handle.read())
    if not found:
        raise ValueError(f"{path}: no figures")
    return found


def tags(figures):
    """Level tags of the transfer's codes, in level order."""
    found = sorted((match.group(1) for name in figures if (match := re.fullmatch(r"code_(\d{3,4})", name))),
                   key=convert.tag_level)
    if len(found) < 3:
        raise ValueError(f"the transfer gives {len(found)} levels, at least three are needed")
    return found


def compare(transistor, model):
    """One row a level: tag, code, error, INL, the model's INL, their difference and whether it misses."""
    rows = []
    for tag in tags(transistor):
        names = [f"code_{tag}", f"error_{tag}_lsb", f"inl_{tag}_lsb"]
        missing = [name for name in names if name not in transistor]
        if f"transfer_inl_{tag}_lsb" not in model:
            missing.append(f"model transfer_inl_{tag}_lsb")
        if missing:
            raise ValueError(f"missing figures: {', '.join(missing)}")
        error = transistor[f"error_{tag}_lsb"]
        inl = transistor[f"inl_{tag}_lsb"]
        model_inl = model[f"transfer_inl_{tag}_lsb"]
        delta = inl - model_inl
        miss = abs(error) > ERROR_LIMIT or abs(delta) > MODEL_LIMIT
        rows.append((tag, int(transistor[f"code_{tag}"]), error, inl, model_inl, delta, miss))
    return rows


def signed_worst(values):
    """The value of largest magnitude, with its sign."""
    return max(values, key=abs)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--transfer", required=True, help="signoff sim folder of the transfer bench")
    parser.add_argument("--model", required=True, help="signoff sim folder of the model bench")
    parser.add_argument("--corners", default="tt,slow,fast")
    args = parser.parse_args()

    misses = 0
    try:
        for corner in args.corners.split(","):
            transistor = read_figures(os.path.join(args.transfer, "spec", "transfer", corner, "command.log"))
            model = read_figures(os.path.join(args.model, "spec", "model", corner, "command.log"))
            rows = compare(transistor, model)
            print(f"{corner}: level, code, error, INL, model INL, INL less the model's (LSB)")
            for tag, code, error, inl, model_inl, delta, miss in rows:
                mark = "  MISS" if miss else ""
                print(f"{corner} {convert.tag_level(tag):.{len(tag) - 1}f} V  {code:4d}  {error:+.3f}  {inl:+.3f}  {model_inl:+.3f}  {delta:+.3f}{mark}")
            print(f"{corner}_worst_error_lsb = {signed_worst([row[2] for row in rows]):.3f}")
            print(f"{corner}_worst_inl_lsb = {signed_worst([row[3] for row in rows]):.3f}")
            print(f"{corner}_worst_model_delta_lsb = {signed_worst([row[5] for row in rows]):.3f}")
            misses += sum(row[6] for row in rows)
    except ValueError as error:
        sys.exit(f"transfer_compare: {error}")
    print(f"misses = {misses}")
    if misses:
        sys.exit(f"transfer_compare: {misses} levels off by more than {ERROR_LIMIT} LSB or {MODEL_LIMIT} LSB from the model")


if __name__ == "__main__":
    main()
