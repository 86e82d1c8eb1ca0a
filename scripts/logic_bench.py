#!/usr/bin/env python3
"""Run the conversion-control testbench in Icarus and print its failures and unknown outputs."""
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SOURCES = [os.path.join(ROOT, "tests", "ctrl_tb.sv"), os.path.join(ROOT, "rtl", "poiram_ctrl.sv")]
CASES = ["power-up reset", "ramp length", "codes", "free-running frames", "reset at count 512",
         "reset during the transfer", "servo_init", "reset in a settling frame"]


def one(output, pattern):
    found = re.findall(pattern, output, re.M)
    if len(found) != 1:
        raise ValueError(f"expected one line matching {pattern!r}, found {len(found)}")
    return int(found[0])


def summarise(output):
    """Failures and unknown outputs of one testbench run; a case that did not run counts as a failure."""
    failures = one(output, r"^ctrl_tb: (\d+) failures$")
    unknown = one(output, r"^ctrl_tb: unknown outputs = (\d+)$")
    missing = [case for case in CASES if f"ctrl_tb: case {case}" not in output]
    return failures + len(missing), unknown, missing


def run(folder):
    for name in ("iverilog", "vvp"):
        if shutil.which(name) is None:
            raise RuntimeError(f"{name} is not installed")
    image = os.path.join(folder, "ctrl_tb.vvp")
    print("logic_bench: building ctrl_tb", file=sys.stderr)
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "ctrl_tb", "-o", image, *SOURCES],
                   check=True, timeout=120)
    print("logic_bench: running ctrl_tb", file=sys.stderr)
    result = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, timeout=600, check=True)
    return result.stdout


def main():
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp()
    output = run(folder)
    with open(os.path.join(folder, "ctrl_tb.log"), "w") as log:
        log.write(output)
    failures, unknown, missing = summarise(output)
    for case in missing:
        print(f"logic_bench: case {case} did not run", file=sys.stderr)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
