import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SOURCES = [os.path.join(ROOT, "tests", "ctrl_tb.sv"), os.path.join(ROOT, "rtl", "poiram_ctrl.sv")]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def run_bench(folder, latency):
    image = os.path.join(folder, f"ctrl_tb_latency{latency}.vvp")
    print(f"building ctrl_tb with LATENCY = {latency}")
    build = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-s", "ctrl_tb",
                            f"-Pctrl_tb.LATENCY={latency}", "-o", image, *SOURCES],
                           capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stdout + build.stderr
    print("running ctrl_tb")
    run = subprocess.run([tool("vvp"), "-n", image], capture_output=True, text=True, timeout=300)
    print(run.stdout)
    assert run.returncode == 0, run.stderr
    return run.stdout


def figure(output, pattern):
    found = re.findall(pattern, output, re.M)
    assert len(found) == 1, f"expected one line matching {pattern!r}"
    return int(found[0])


# Latency 5 is the default; 3 and 7 show that another calibration still gives exact codes.
@pytest.mark.parametrize("latency", [5, 3, 7])
def test_ctrl_bench(tmp_path, latency):
    output = run_bench(str(tmp_path), latency)
    assert figure(output, r"^ctrl_tb: LATENCY = (\d+)$") == latency
    assert figure(output, r"^ctrl_tb:   ramp_periods = (\d+)$") == 1023
    assert figure(output, r"^ctrl_tb:   (\d+) frames without valid after srst$") == 16
    assert figure(output, r"^ctrl_tb:   (\d+) frames without valid after the restart$") == 16
    assert figure(output, r"^ctrl_tb:   samp and sbot rose (\d+) edges after release$") == 3
    whole = re.findall(r"^ctrl_tb: whole frames = (\d+), masked = (\d+)$", output, re.M)
    assert len(whole) == 1, "no whole-frame count"
    whole_frames, masked_frames = (int(n) for n in whole[0])
    # Two start-ups, each an integrator reset frame and 16 settling frames, and the five whole
    # frames of the start-up that the reset in its fifth settling frame cuts short
    assert masked_frames == 39
    strobes = figure(output, r"^ctrl_tb: strobes = (\d+)$")
    # The run ends inside the frame of its last strobe, and the reset in the transfer
    # cuts short the frame of another, so neither frame counts as whole.
    assert strobes == whole_frames - masked_frames + 2
    assert strobes >= 12
    assert figure(output, r"^ctrl_tb: strobes at the crossing count plus LATENCY plus 1 = (\d+)$") == strobes
    assert figure(output, r"^ctrl_tb: unknown outputs = (\d+)$") == 0
    assert figure(output, r"^ctrl_tb: (\d+) failures$") == 0
    assert "FAIL" not in output
    checked = re.findall(r"^ctrl_tb:   .* gives code (\d+) at count (\d+)$", output, re.M)
    assert len(checked) == 14, f"{len(checked)} checked conversions, expected 14"
    for code, count in checked:
        assert int(count) == int(code) + latency + 1, f"code {code} strobed at count {count}"
    for case in ["power-up reset", "ramp length", "codes", "free-running frames", "reset at count 512",
                 "reset during the transfer", "servo_init", "reset in a settling frame"]:
        assert f"ctrl_tb: case {case}" in output, f"case {case} did not run"


def test_latency_out_of_range_is_refused(tmp_path):
    print("elaborating poiram_ctrl with LATENCY = 9")
    image = os.path.join(str(tmp_path), "refused.vvp")
    build = subprocess.run([tool("iverilog"), "-g2012", "-Wno-timescale", "-s", "poiram_ctrl",
                            "-Ppoiram_ctrl.LATENCY=9", "-o", image, SOURCES[1]],
                           capture_output=True, text=True, timeout=120)
    assert build.returncode != 0
    assert "LATENCY must lie between 0 and 7" in build.stdout + build.stderr
