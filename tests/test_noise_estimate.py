import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import noise_estimate as ne  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "scripts", "noise_estimate.py")
FREQUENCY = np.logspace(1, 9, 321)


def test_white_current_noise_over_one_ramp():
    print("checking white current noise against S*T/2/C^2")
    density = np.full_like(FREQUENCY, 1e-26)
    variance = ne.ramp_noise(FREQUENCY, density, 8.7e-12, servo_gain=0)
    expected = 1e-26 * ne.RAMP_TIME / 2 / 8.7e-12 ** 2
    assert variance == pytest.approx(expected, rel=0.03)


def test_servo_removes_slow_noise():
    density = 1e-20 / FREQUENCY
    open_loop = ne.ramp_noise(FREQUENCY, density, 8.7e-12, servo_gain=0)
    closed_loop = ne.ramp_noise(FREQUENCY, density, 8.7e-12)
    assert closed_loop < 0.5 * open_loop


def test_servo_error_gain_limits():
    assert ne.servo_error_gain(np.array([1.0]))[0] < 1e-6
    half_rate = ne.FRAME_RATE / 2
    assert ne.servo_error_gain(np.array([half_rate]))[0] == pytest.approx((2 / (2 - 0.7)) ** 2, rel=1e-6)


def test_preamp_single_pole():
    print("checking a single-pole preamplifier")
    pole = 50e6
    frequency = np.logspace(1, 11, 801)
    output = 4 * 20e-9 / np.sqrt(1 + (frequency / pole) ** 2)
    input_density = np.full_like(frequency, 20e-9)
    variance, gain = ne.preamp_noise(frequency, output, input_density)
    assert gain == pytest.approx(4.0)
    assert variance == pytest.approx((20e-9) ** 2 * np.pi / 2 * pole, rel=0.02)


def test_ktc_of_hold_capacitor():
    assert np.sqrt(ne.ktc(4e-12, 27.0)) == pytest.approx(32.2e-6, rel=0.01)
    assert ne.ktc(4e-12, 85.0) > ne.ktc(4e-12, -40.0)


def test_white_noise_over_a_window_has_bandwidth_one_over_two_t():
    print("checking a 200 ps window against S/(2T)")
    frequency = np.logspace(1, 11.3, 400)
    density = np.full_like(frequency, 1e-16)
    variance = ne.window_noise(frequency, density, 200e-12)
    assert variance == pytest.approx(1e-16 / (2 * 200e-12), rel=0.03)
    assert ne.window_noise(frequency, density, 400e-12) == pytest.approx(variance / 2, rel=0.03)


def test_window_noise_needs_a_positive_window():
    density = np.full_like(FREQUENCY, 1e-16)
    for window in (0.0, -1e-10, float("nan")):
        with pytest.raises(ValueError):
            ne.window_noise(FREQUENCY, density, window)


def test_latch_noise_is_referred_through_the_preamplifier_gain():
    print("checking that a gain of 4 divides the latch's noise by 4")
    frequency = np.logspace(1, 11.3, 400)
    density = np.full_like(frequency, 1e-8)
    at_latch = ne.latch_noise(frequency, density, 200e-12, 1.0)
    at_input = ne.latch_noise(frequency, density, 200e-12, 4.0)
    assert np.sqrt(at_latch) == pytest.approx(1e-8 / np.sqrt(400e-12), rel=0.02)
    assert np.sqrt(at_input) == pytest.approx(np.sqrt(at_latch) / 4, rel=1e-9)
    with pytest.raises(ValueError):
        ne.latch_noise(frequency, density, 200e-12, 0.0)


def test_comparator_noise_takes_the_latch_through_the_preamplifier_gain():
    print("checking the comparator's two parts with a preamplifier gain of 5")
    frequency = np.logspace(1, 11.3, 400)
    preamp = np.column_stack([frequency, np.full_like(frequency, 5e-8), np.full_like(frequency, 1e-8)])
    latch = np.column_stack([frequency, np.full_like(frequency, 1.0), np.full_like(frequency, 1e-8)])
    preamp_variance, latch_variance, gain = ne.comparator_noise(preamp, latch, 200e-12)
    assert gain == pytest.approx(5.0)
    assert preamp_variance == pytest.approx(ne.preamp_noise(frequency, preamp[:, 1], preamp[:, 2])[0])
    assert np.sqrt(latch_variance) == pytest.approx(1e-8 / np.sqrt(400e-12) / 5, rel=0.02)
    for window in (0.0, 20e-9):
        with pytest.raises(ValueError):
            ne.comparator_noise(preamp, latch, window)


LATCH_FREQUENCY = np.logspace(1, 11.3, 400)
LATCH_DENSITY = 1e-8
CASE_LOG = "c_ramp_pf = 8.7\nc_hold_pf = 4.0\nlatch_window_ns = 0.2\n"


def write_case(directory, ramp_density=1e-20, with_log=True, log_text=None, with_latch=True):
    frequency = FREQUENCY
    np.savetxt(directory / "ramp_noise.dat", np.column_stack([frequency, np.full_like(frequency, np.sqrt(ramp_density) * ne.SENSE_GAIN)]))
    output = 4 * 20e-9 / np.sqrt(1 + (frequency / 50e6) ** 2)
    np.savetxt(directory / "preamp_noise.dat", np.column_stack([frequency, output, np.full_like(frequency, 20e-9)]))
    if with_latch:
        latch = np.full_like(LATCH_FREQUENCY, LATCH_DENSITY)
        np.savetxt(directory / "latch_noise.dat", np.column_stack([LATCH_FREQUENCY, latch * 1e-3, latch]))
    if with_log:
        (directory / "run.log").write_text(log_text or CASE_LOG)


def run(directory):
    return subprocess.run([sys.executable, SCRIPT, "--dir", str(directory), "--temp", "27"],
                          capture_output=True, text=True)


def figure(output, name):
    for line in output.splitlines():
        if line.startswith(name + " ="):
            return float(line.split("=")[1])
    raise AssertionError(f"{name} not printed")


def test_script_sums_in_quadrature(tmp_path):
    write_case(tmp_path)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    parts = [figure(result.stdout, name) for name in ("ramp_source_uv", "preamp_uv", "latch_uv", "ktc_hold_uv", "ktc_ramp_uv")]
    assert figure(result.stdout, "input_uv") == pytest.approx(np.sqrt(np.sum(np.square(parts))), rel=1e-3)
    assert figure(result.stdout, "ktc_hold_uv") == pytest.approx(32.2, rel=0.01)
    assert figure(result.stdout, "preamp_gain") == pytest.approx(4.0, rel=1e-3)
    assert figure(result.stdout, "latch_uv") == pytest.approx(1e-8 / np.sqrt(0.4e-9) / 4 * 1e6, rel=0.03)


def test_script_fails_without_the_latch_spectrum(tmp_path):
    write_case(tmp_path, with_latch=False)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "input_uv" not in result.stdout


def test_script_fails_without_the_latch_window(tmp_path):
    write_case(tmp_path, log_text="c_ramp_pf = 8.7\nc_hold_pf = 4.0\n")
    assert run(tmp_path).returncode != 0
    write_case(tmp_path, log_text="c_ramp_pf = 8.7\nc_hold_pf = 4.0\nlatch_window_ns = 0\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "input_uv" not in result.stdout


def test_script_fails_without_log(tmp_path):
    write_case(tmp_path, with_log=False)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "input_uv" not in result.stdout


def test_script_fails_on_missing_capacitance(tmp_path):
    write_case(tmp_path, log_text="c_ramp_pf = 8.7\n")
    assert run(tmp_path).returncode != 0


def test_script_fails_on_garbled_spectrum(tmp_path):
    write_case(tmp_path)
    (tmp_path / "ramp_noise.dat").write_text("1 2\nthree four\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "input_uv" not in result.stdout
