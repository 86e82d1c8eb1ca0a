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


def single_pole_preamp(gain, density=20e-9, pole=50e6, frequency=None):
    frequency = np.logspace(1, 11, 801) if frequency is None else frequency
    output = gain * density / np.sqrt(1 + (frequency / pole) ** 2)
    return np.column_stack([frequency, output, np.full_like(frequency, density)])


def flat_latch(density=1e-8):
    frequency = np.logspace(1, 11.3, 400)
    return np.column_stack([frequency, np.full_like(frequency, 1.0), np.full_like(frequency, density)])


def expected_comparator(gain, density=20e-9, pole=50e6, latch_density=1e-8, window=200e-12):
    """Single-pole preamplifier plus a white latch over its window, at the comparator input."""
    return density ** 2 * np.pi / 2 * pole + latch_density ** 2 / (2 * window) / gain ** 2


def test_worst_level_has_the_known_comparator_noise():
    print("checking the worst level against the closed form, gains 8 and 4")
    spectra = {1.00: single_pole_preamp(8.0), 0.25: single_pole_preamp(4.0)}
    level, parts = ne.worst_comparator_noise(spectra, flat_latch(), 200e-12)
    assert level == 0.25
    preamp_variance, latch_variance, gain = parts[level]
    assert gain == pytest.approx(4.0)
    assert preamp_variance + latch_variance == pytest.approx(expected_comparator(4.0), rel=0.03)
    assert np.sqrt(latch_variance) == pytest.approx(1e-8 / np.sqrt(400e-12) / 4, rel=0.02)
    assert parts[1.00][1] == pytest.approx(latch_variance / 4, rel=1e-9)


@pytest.mark.parametrize("worst_first", [True, False])
def test_worst_level_does_not_depend_on_order(worst_first):
    print(f"checking the pick with the worst level {'first' if worst_first else 'last'}")
    levels = [(0.25, 3.0), (0.55, 7.0), (1.00, 7.5), (1.75, 6.0)]
    if not worst_first:
        levels.reverse()
    spectra = {level: single_pole_preamp(gain) for level, gain in levels}
    assert next(iter(spectra)) == (0.25 if worst_first else 1.75)
    level, parts = ne.worst_comparator_noise(spectra, flat_latch(), 200e-12)
    assert level == 0.25
    total = parts[level][0] + parts[level][1]
    assert total == pytest.approx(expected_comparator(3.0), rel=0.03)
    assert all(total > parts[other][0] + parts[other][1] for other in parts if other != level)


def test_worst_level_is_the_largest_variance_not_the_lowest_gain():
    print("checking that a noisier preamplifier outweighs a lower gain")
    spectra = {0.25: single_pole_preamp(4.0), 1.75: single_pole_preamp(5.0, density=40e-9)}
    level, parts = ne.worst_comparator_noise(spectra, flat_latch(), 200e-12)
    assert level == 1.75
    assert parts[level][0] + parts[level][1] == pytest.approx(expected_comparator(5.0, density=40e-9), rel=0.03)


def test_worst_level_needs_spectra():
    with pytest.raises(ValueError):
        ne.worst_comparator_noise({}, flat_latch(), 200e-12)


def test_latch_level_spread_is_checked():
    print("checking the limit on the latch input level's spread")
    ne.check_latch_level(1.3)
    for spread in (25.0, -1.0, float("nan")):
        with pytest.raises(ValueError):
            ne.check_latch_level(spread)


LATCH_FREQUENCY = np.logspace(1, 11.3, 400)
LATCH_DENSITY = 1e-8
CASE_LOG = "c_ramp_pf = 8.7\nc_hold_pf = 4.0\nlatch_window_ns = 0.2\nlatch_input_spread_mv = 1.3\n"


def write_case(directory, ramp_density=1e-20, with_log=True, log_text=None, with_latch=True, gains=None):
    frequency = FREQUENCY
    np.savetxt(directory / "ramp_noise.dat", np.column_stack([frequency, np.full_like(frequency, np.sqrt(ramp_density) * ne.SENSE_GAIN)]))
    for level in ne.PREAMP_LEVELS:
        gain = (gains or {}).get(level, 4.0)
        spectrum = single_pole_preamp(gain, frequency=frequency)
        np.savetxt(directory / ne.preamp_spectrum_name(level), spectrum)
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


@pytest.mark.parametrize("worst", [ne.PREAMP_LEVELS[0], ne.PREAMP_LEVELS[-1], 1.00])
def test_script_takes_the_level_of_lowest_gain(tmp_path, worst):
    print(f"checking the script's pick with a gain of 2 at {worst} V")
    write_case(tmp_path, gains={worst: 2.0})
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "comparator_level_v") == pytest.approx(worst)
    assert figure(result.stdout, "preamp_gain") == pytest.approx(2.0, rel=1e-3)
    assert figure(result.stdout, "latch_uv") == pytest.approx(1e-8 / np.sqrt(0.4e-9) / 2 * 1e6, rel=0.03)


def test_script_fails_without_a_level_spectrum(tmp_path):
    write_case(tmp_path)
    (tmp_path / ne.preamp_spectrum_name(0.30)).unlink()
    result = run(tmp_path)
    assert result.returncode != 0
    assert "preamp_noise_0.30.dat" in result.stderr
    assert "input_uv" not in result.stdout


@pytest.mark.parametrize("text", ["1 2 3\nfour five six\n", "", "1e3 2e-8 1e-8\n2e3 2e-8 1e-8\n"])
def test_script_fails_on_a_garbled_level_spectrum(tmp_path, text):
    write_case(tmp_path)
    (tmp_path / ne.preamp_spectrum_name(1.75)).write_text(text)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "preamp_noise_1.75.dat" in result.stderr
    assert "input_uv" not in result.stdout


def test_script_fails_on_a_level_it_does_not_know(tmp_path):
    write_case(tmp_path)
    np.savetxt(tmp_path / ne.preamp_spectrum_name(0.40), single_pole_preamp(1.0, frequency=FREQUENCY))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "preamp_noise_0.40.dat" in result.stderr
    assert "input_uv" not in result.stdout


def test_script_fails_without_the_latch_input_spread(tmp_path):
    write_case(tmp_path, log_text="c_ramp_pf = 8.7\nc_hold_pf = 4.0\nlatch_window_ns = 0.2\n")
    assert run(tmp_path).returncode != 0
    write_case(tmp_path, log_text=CASE_LOG.replace("1.3", "40"))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "input_uv" not in result.stdout


def test_script_fails_without_the_latch_spectrum(tmp_path):
    write_case(tmp_path, with_latch=False)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "input_uv" not in result.stdout


def test_script_fails_without_the_latch_window(tmp_path):
    write_case(tmp_path, log_text="c_ramp_pf = 8.7\nc_hold_pf = 4.0\nlatch_input_spread_mv = 1.3\n")
    assert run(tmp_path).returncode != 0
    write_case(tmp_path, log_text="c_ramp_pf = 8.7\nc_hold_pf = 4.0\nlatch_window_ns = 0\nlatch_input_spread_mv = 1.3\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "input_uv" not in result.stdout


def test_script_fails_without_log(tmp_path):
    write_case(tmp_path, with_log=False)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "input_uv" not in result.stdout


def test_script_fails_on_missing_capacitance(tmp_path):
    write_case(tmp_path, log_text="c_ramp_pf = 8.7\nlatch_window_ns = 0.2\nlatch_input_spread_mv = 1.3\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "c_hold_pf" in result.stderr


def test_script_fails_on_garbled_spectrum(tmp_path):
    write_case(tmp_path)
    (tmp_path / "ramp_noise.dat").write_text("1 2\nthree four\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "input_uv" not in result.stdout
