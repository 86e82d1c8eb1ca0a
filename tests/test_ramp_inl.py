import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import ramp_inl  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "scripts", "ramp_inl.py")
START = 1e-6


def make_ramp(bumps, supply=3.3, start=START, step=2e-9):
    time = np.arange(0, start + 10.4e-6, step)
    count = (time - start) / ramp_inl.PERIOD
    ramp = np.where(count > 0, 0.25 + 1.5 * count / 1023, 0.25)
    for centre, height in bumps:
        ramp = ramp + height * np.exp(-(((count - centre) / 60.0) ** 2))
    reset = np.where(time < start, supply, 0.0)
    return time, ramp, reset


def write(path, time, ramp, reset):
    np.savetxt(path, np.column_stack([time, ramp, reset]))
    return str(path)


def run_script(path, supply="3.3"):
    return subprocess.run([sys.executable, SCRIPT, path, "--supply", supply],
                          capture_output=True, text=True)


def test_known_bow_is_measured():
    print("checking a 1.0 mV bump at count 400")
    time, ramp, reset = make_ramp([(400, 1.0e-3)])
    start = ramp_inl.falling_edge(time, reset, 1.65)
    assert start == pytest.approx(START, abs=2e-9)
    inl, worst, _ = ramp_inl.endpoint_inl(time, ramp, start)
    assert inl == pytest.approx(1.0e-3, rel=0.02)
    assert worst == pytest.approx(400, abs=2)


def test_straight_ramp_has_no_inl():
    time, ramp, reset = make_ramp([])
    inl, _, samples = ramp_inl.endpoint_inl(time, ramp, START)
    assert inl < 1e-6
    assert samples[-1] == pytest.approx(1.75, abs=1e-4)


def test_negative_bump_counts_by_magnitude():
    time, ramp, reset = make_ramp([(700, -0.6e-3)])
    inl, worst, _ = ramp_inl.endpoint_inl(time, ramp, START)
    assert inl == pytest.approx(0.6e-3, rel=0.02)
    assert worst == pytest.approx(700, abs=2)


@pytest.mark.parametrize("bumps, expected", [
    ([(300, 0.4e-3), (800, -0.9e-3)], 800),
    ([(300, -0.9e-3), (800, 0.4e-3)], 300),
])
def test_worst_of_two_in_either_order(bumps, expected):
    time, ramp, reset = make_ramp(bumps)
    inl, worst, _ = ramp_inl.endpoint_inl(time, ramp, START)
    assert inl == pytest.approx(0.9e-3, rel=0.03)
    assert worst == pytest.approx(expected, abs=2)


def test_rising_reset_is_not_a_start():
    time, ramp, reset = make_ramp([])
    with pytest.raises(ValueError):
        ramp_inl.falling_edge(time, 3.3 - reset, 1.65)


def test_short_waveform_fails():
    time, ramp, reset = make_ramp([])
    keep = time < 8e-6
    with pytest.raises(ValueError):
        ramp_inl.endpoint_inl(time[keep], ramp[keep], START)


def test_script_prints_figure(tmp_path):
    time, ramp, reset = make_ramp([(512, 2.0e-3)])
    result = run_script(write(tmp_path / "ramp.dat", time, ramp, reset))
    assert result.returncode == 0, result.stderr
    figure = [line for line in result.stdout.splitlines() if line.startswith("inl_mv")]
    assert float(figure[0].split("=")[1]) == pytest.approx(2.0, rel=0.02)


def test_script_fails_on_missing_file(tmp_path):
    result = run_script(str(tmp_path / "absent.dat"))
    assert result.returncode != 0
    assert "inl_mv" not in result.stdout


def test_script_fails_on_garbled_file():
    result = run_script(os.path.join(HERE, "cases", "garbled_ramp.dat"))
    assert result.returncode != 0
    assert "inl_mv" not in result.stdout


def test_crossing_count_of_a_known_ramp():
    print("checking the count at which a straight ramp passes 1.0 V")
    time, ramp, reset = make_ramp([])
    # The reset's edge falls between two samples, a tenth of a count before the ramp starts.
    assert ramp_inl.crossing_count(time, ramp, reset, 1.0) == pytest.approx(511.6, abs=0.02)
    assert ramp_inl.crossing_count(time, ramp, reset, 1.6) == pytest.approx(920.8, abs=0.02)


def test_crossing_count_moves_with_the_slope():
    time, ramp, reset = make_ramp([])
    faster = 0.25 + (ramp - 0.25) * 1.01
    assert ramp_inl.crossing_count(time, faster, reset, 1.6) < ramp_inl.crossing_count(time, ramp, reset, 1.6)
    assert ramp_inl.crossing_count(time, faster, reset, 1.6) == pytest.approx(920.7 / 1.01 + 0.1, abs=0.02)


def test_crossing_count_fails_where_the_ramp_never_gets():
    time, ramp, reset = make_ramp([])
    with pytest.raises(ValueError):
        ramp_inl.crossing_count(time, ramp, reset, 1.9)
