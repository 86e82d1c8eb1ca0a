#!/usr/bin/env python3
"""Ramp INL of the extracted ramp core without its varactor"""
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import ramp_inl  # noqa: E402
from convert import body, require_environment, run_deck, write_spiceinit  # noqa: E402

DECK = "benches/ramp_inl.sp"
SUBCKT = "poiram_ramp"
VARACTOR_MODEL = "sg13_hv_pmos"
GATE = "ramp"
NETLIST_NAME = "cells_novar.spice"
RUN_NAME = "ramp_inl_novar"
WAVEFORM = "ramp.dat"
ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "PDK_ROOT")


def _logical_lines(physical):
    """Group physical lines into SPICE statements: a '+' line continues the last statement.

    Returns a list of (first index, list of indices) for each statement; comment and blank
    lines belong to none.
    """
    statements = []
    for index, line in enumerate(physical):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and statements:
            statements[-1][1].append(index)
        else:
            statements.append((index, [index]))
    return statements


def _tokens(physical, indices):
    """The positional tokens and the parameter tokens of one statement, in lower case."""
    parts = []
    for index in indices:
        line = physical[index].strip()
        if line.startswith("+"):
            line = line[1:]
        line = re.split(r";|\s\$\s|\s\$$", line, maxsplit=1)[0]
        parts.append(line)
    text = re.sub(r"\s*=\s*", "=", " ".join(parts)).lower()
    words = text.split()
    return [w for w in words if "=" not in w], [w for w in words if "=" in w]


def _is_varactor(positional):
    """A varactor: a 4-terminal sg13_hv_pmos with its gate on ramp and d, s, b on one net."""
    if not positional or positional[0][0] not in "xm":
        return False
    if len(positional) != 6 or positional[-1] != VARACTOR_MODEL:
        return False
    drain, gate, source, bulk = positional[1:5]
    return gate == GATE and drain == source == bulk


def strip_varactor(text, subckt=SUBCKT):
    """Remove the varactor from the body of `.subckt SUBCKT` in a netlist's text.

    The varactor is the sg13_hv_pmos instance whose gate (second node) is `ramp` and whose
    drain, source and bulk are one net. Returns (new text, removed statement as written,
    continuation lines included). Every other line is kept byte for byte. Raises ValueError
    unless the subckt is defined once and holds exactly one such device.
    """
    physical = text.splitlines(keepends=True)
    depth = 0
    inside = False
    definitions = 0
    found = []
    for first, indices in _logical_lines(physical):
        positional, _ = _tokens(physical, indices)
        if not positional:
            continue
        keyword = positional[0]
        if keyword == ".subckt":
            depth += 1
            if depth == 1 and len(positional) > 1 and positional[1] == subckt.lower():
                inside = True
                definitions += 1
            continue
        if keyword == ".ends":
            depth -= 1
            if depth <= 0:
                depth = 0
                inside = False
            continue
        if inside and depth == 1 and _is_varactor(positional):
            found.append(indices)
    if definitions != 1:
        raise ValueError(f"expected one .subckt {subckt}, found {definitions}")
    if len(found) != 1:
        names = ", ".join(physical[i[0]].split()[0] for i in found)
        raise ValueError(f"expected exactly one varactor ({VARACTOR_MODEL}, gate {GATE}, drain = "
                         f"source = bulk) in .subckt {subckt}, found {len(found)}"
                         + (f": {names}" if names else ""))
    drop = set(found[0])
    removed = "".join(physical[i] for i in found[0]).rstrip("\r\n")
    kept = "".join(line for i, line in enumerate(physical) if i not in drop)
    return kept, removed


def trimmed_ramp(directory, name, netlist, supply):
    """Run the ramp_inl deck on a netlist; return the ramp at counts 0 to 1023, vctrl, INL, worst count and CPU seconds."""
    waveform = os.path.join(directory, WAVEFORM)
    if os.path.exists(waveform):
        os.remove(waveform)
    deck = "\n".join([f"poiram {name}", f".include {os.environ['SIGNOFF_HEADER']}", f".include {netlist}",
                      body(DECK), ".end", ""])
    result, cpu = run_deck(directory, name, deck)
    if "vctrl_v" not in result:
        raise RuntimeError(f"vctrl_v missing from {name}.log")
    if not os.path.isfile(waveform):
        raise RuntimeError(f"{WAVEFORM} was not written")
    time, ramp, reset = ramp_inl.load_waveform(waveform)
    start = ramp_inl.falling_edge(time, reset, supply / 2)
    inl, worst, samples = ramp_inl.endpoint_inl(time, ramp, start)
    return samples, result["vctrl_v"], inl, worst, cpu


def main():
    require_environment("ramp_no_varactor", ENVIRONMENT)
    directory = os.environ["SIGNOFF_DIR"]
    source = os.environ["SIGNOFF_NETLIST"]
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        sys.exit(f"ramp_no_varactor: SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}")
    if supply <= 0:
        sys.exit("ramp_no_varactor: SIGNOFF_VDD must be positive")
    if not os.path.isdir(directory):
        sys.exit(f"ramp_no_varactor: SIGNOFF_DIR {directory} is not a folder")

    # write the netlist without the varactor beside the run
    try:
        with open(source) as netlist:
            text = netlist.read()
    except OSError as error:
        sys.exit(f"ramp_no_varactor: cannot read the netlist {source}: {error}")
    try:
        stripped, removed = strip_varactor(text)
    except ValueError as error:
        sys.exit(f"ramp_no_varactor: {source}: {error}")
    target = os.path.join(os.path.abspath(directory), NETLIST_NAME)
    if os.path.abspath(source) == target:
        sys.exit(f"ramp_no_varactor: the netlist {source} would be overwritten")
    with open(target, "w") as netlist:
        netlist.write(stripped)
    print(f"ramp_no_varactor: removed from {SUBCKT}: {removed.strip()}", file=sys.stderr)

    # run the ramp_inl deck on that netlist and measure its INL
    write_spiceinit(directory)
    print("ramp_no_varactor: trimming vctrl and running the ramp", file=sys.stderr)
    try:
        samples, vctrl, inl, worst, cpu = trimmed_ramp(directory, RUN_NAME, target, supply)
    except (RuntimeError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"ramp_no_varactor: {error}")

    print(f"inl_mv = {inl * 1e3:.4f}")
    print(f"inl_count = {worst}")
    print(f"ramp_start_v = {samples[0]:.6f}")
    print(f"ramp_end_v = {samples[-1]:.6f}")
    print(f"vctrl_v = {vctrl:.5f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
