"""Tests of the converter model and its fits"""
import os
from dataclasses import replace
import sys

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path[:0] = [os.path.join(ROOT, "model"), os.path.join(ROOT, "scripts")]

import bench  # noqa: E402
import fit  # noqa: E402
import poiram_model as model  # noqa: E402

LEVELS = np.linspace(0.2, 1.8, 161)
CURRENT = 1.25e-6
CAPACITANCE = 8.5e-12


def flat_core(current=lambda level: CURRENT + 0 * level, varactor=0.0):
    """A core with the given current law, constant capacitance and a constant varactor."""
    vctrl = np.array([1.0, 1.2, 1.4, 1.6, 1.8])
    sweep = np.array([current(LEVELS) * (value / 1.4) for value in vctrl])
    return model.RampCore(sweep_level_v=LEVELS, sweep_vctrl_v=vctrl, current_a=sweep,
                          cap_level_v=LEVELS, c0_f=np.full(LEVELS.size, CAPACITANCE - varactor),
                          varactor_f=np.full(LEVELS.size, varactor), other_f=np.zeros(LEVELS.size))


def test_constant_current_gives_straight_ramp():
    print("model test: constant current into constant capacitance")
    levels = model.ramp(flat_core(), 1.4, 0.25)
    slope = CURRENT / CAPACITANCE
    assert levels[-1] - levels[0] == pytest.approx(slope * 1023 * model.PERIOD, rel=1e-9)
    assert np.max(np.abs(model.endpoint_error(levels))) < 1e-9


def test_quadratic_current_loss_matches_closed_form():
    print("model test: quadratic current loss against the tanh solution")
    loss = 0.02
    core = flat_core(lambda level: CURRENT * (1 - loss * (level - 0.25) ** 2))
    levels = model.ramp(core, 1.4, 0.25)

    # dV/dt = (I/C)(1 - a u^2) gives u = tanh(sqrt(a) I t / C) / sqrt(a)
    instants = model.PERIOD * np.arange(1024)
    exact = 0.25 + np.tanh(np.sqrt(loss) * CURRENT * instants / CAPACITANCE) / np.sqrt(loss)
    predicted = np.max(np.abs(model.endpoint_error(exact)))
    inl = np.max(np.abs(model.endpoint_error(levels)))
    assert predicted > 1e-3
    assert inl == pytest.approx(predicted, rel=1e-3)

    # a loss bends the ramp down, so the middle lies above the endpoint line
    assert model.signed_peak(model.endpoint_error(levels)) > 0
    gain = flat_core(lambda level: CURRENT * (1 + loss * (level - 0.25) ** 2))
    assert model.signed_peak(model.endpoint_error(model.ramp(gain, 1.4, 0.25))) < 0


def test_doubled_conductance_doubles_small_bow():
    print("model test: output conductance scaled by two")
    core = flat_core(lambda level: CURRENT * (1 - 1e-3 * (level - 0.2)))
    single = np.max(np.abs(model.endpoint_error(model.ramp(core, 1.4, 0.25))))
    double = np.max(np.abs(model.endpoint_error(model.ramp(model.with_errors(core, conductance=2.0), 1.4, 0.25))))
    assert double / single == pytest.approx(2.0, rel=0.01)


def test_varactor_left_out():
    print("model test: varactor left out of the capacitance")
    core = flat_core(varactor=0.5e-12)
    assert core.capacitance(1.0) == pytest.approx(CAPACITANCE)
    assert core.capacitance(1.0, varactor=False) == pytest.approx(CAPACITANCE - 0.5e-12)
    assert model.with_errors(core, varactor=2.0).capacitance(1.0) == pytest.approx(CAPACITANCE + 0.5e-12)


def test_signed_peak_in_both_orders():
    assert model.signed_peak([0.1, -0.3, 0.2]) == -0.3
    assert model.signed_peak([-0.1, 0.3, -0.2]) == 0.3


def test_linearity_of_known_transitions():
    print("model test: DNL and INL of one wide and one narrow code")
    transitions = np.arange(1, 1024, dtype=float)
    transitions[100:] += 0.5
    transitions[200:] -= 0.5
    dnl, inl, lsb = model.linearity(transitions)
    assert lsb == pytest.approx(1.0)
    assert dnl[99] == pytest.approx(0.5)
    assert dnl[199] == pytest.approx(-0.5)
    assert np.max(np.abs(np.delete(dnl, [99, 199]))) < 1e-12
    assert inl[150] == pytest.approx(0.5)
    assert inl[250] == pytest.approx(0.0)


def test_sine_histogram_finds_a_wide_code():
    print("model test: code density of a sine into a quantiser with one wide code")
    rng = np.random.default_rng(1)
    thresholds = np.arange(1, 1024, dtype=float)
    thresholds[500:] += 0.5
    thresholds[501:] -= 0.5
    inputs = 512 + 520 * np.sin(2 * np.pi * rng.random(2 ** 21))
    codes = np.searchsorted(thresholds, inputs, side="right")
    transitions, counts = model.sine_histogram(codes, 512, 520)
    dnl, _, _ = model.linearity(transitions)
    assert dnl[499] == pytest.approx(0.5, abs=0.06)
    assert np.max(np.abs(np.delete(dnl, [499, 500]))) < 0.2
    with pytest.raises(ValueError):
        model.sine_histogram(np.clip(codes, 1, 1022), 512, 520)


def test_code_latency():
    assert model.code_from_trip(0) == 0
    assert model.code_from_trip(517) == 517
    assert model.code_from_trip(1023) == 1023


def test_noise_free_conversion():
    print("model test: noise-free conversions on an ideal ramp")
    levels = 0.25 + 1.5 * np.arange(1024) / 1023
    servo = model.Servo(gain=0.33, rest_step_v=0.0)
    quiet = model.Noise(comparator_v=0.0, ramp_source_end_v=0.0, hold_ktc_v=0.0, ramp_ktc_v=0.0)
    converter = model.Converter(levels=levels, end_gain=3.0, servo=servo, noise=quiet)
    lsb = 1.5 / 1023
    inputs = np.array([0.2, 0.25 + 0.5 * lsb, 0.25 + 700.5 * lsb, 0.25 + 1022.5 * lsb, 1.8])
    codes = converter.convert(inputs, np.random.default_rng(2))
    assert list(codes) == [0, 1, 701, 1023, 1023]


def test_snr_of_ideal_quantiser():
    print("model test: SNR of an ideal 10-bit quantiser")
    phase = 2 * np.pi * 67 * np.arange(4096) / 4096
    codes = np.floor(511.5 + 511.4 * np.sin(phase) + 0.5)
    snr, sinad = model.snr(codes, 67)
    assert snr == pytest.approx(61.96, abs=0.5)
    assert sinad <= snr
    halved = np.floor(511.5 + 255.7 * np.sin(phase) + 0.5)
    assert model.snr(halved, 67)[0] == pytest.approx(61.96 - 6.02, abs=0.6)


def test_servo_settles_and_locks():
    print("model test: servo settling on a linear core")
    core = flat_core()
    servo = model.Servo(gain=0.9, rest_step_v=0.0)
    errors = model.settle(core, servo, 1.75, 0.25, initial_vctrl=1.75)
    assert abs(errors[0]) > 0.1
    assert abs(errors[-1]) < 1e-4
    lock = model.lock_vctrl(core, 1.75, 0.25)
    assert model.ramp(core, lock, 0.25)[-1] == pytest.approx(1.75, abs=1e-6)


def write_sweeps(directory, count=5):
    for index in range(count):
        vctrl = 1.0 + 0.2 * index
        np.savetxt(os.path.join(directory, f"current_{vctrl:.2f}"),
                   np.column_stack([LEVELS, np.full(LEVELS.size, 1e-6 * vctrl)]))


def capacitance_log(points=20, garble=False):
    lines = ["Note: something"]
    for index, level in enumerate(np.linspace(0.2, 1.8, points)):
        lines.append(f"capacitance: {level:.3f} {8.6e-12 + 1e-15 * index:.6e} 8.0207e-12")
    if garble:
        lines[5] = "capacitance: 0.5 nan-ish 8e-12"
    lines.append(f"capacitance_points = {points}")
    return "\n".join(lines)


def test_fit_reads_block_runs(tmp_path):
    print("model test: fitting a core from block runs")
    write_sweeps(tmp_path)
    core = fit.ramp_core(str(tmp_path), capacitance_log(), capacitance_log())
    assert core.current(1.0, 1.4) == pytest.approx(1.4e-6)
    assert np.max(np.abs(core.varactor_f)) == 0
    assert core.capacitance(0.2) == pytest.approx(8.6e-12)


def test_fit_rejects_missing_and_garbled_runs(tmp_path):
    print("model test: missing and garbled block runs")
    with pytest.raises(ValueError):
        fit.current_sweeps(str(tmp_path))
    write_sweeps(tmp_path)
    with open(tmp_path / "current_2.00", "w") as garbled:
        garbled.write("0.2 1e-6\n0.3 oops\n")
    with pytest.raises(ValueError):
        fit.current_sweeps(str(tmp_path))
    with pytest.raises(ValueError):
        fit.capacitance(capacitance_log(garble=True))
    with pytest.raises(ValueError):
        fit.capacitance(capacitance_log().replace("capacitance_points = 20", "capacitance_points = 21"))
    with pytest.raises(ValueError):
        fit.capacitance("\n".join(capacitance_log().splitlines()[:-1]))
    with pytest.raises(ValueError):
        fit.servo("ratio_high = 0.33\nstep_rest_mv = 0.1\n")
    with pytest.raises(ValueError):
        fit.offset_sigma([1.0, 2.0])


def test_servo_fit():
    servo = fit.servo("ratio_high = 0.30\nratio_low = 0.36\nstep_rest_mv = 0.33\n")
    assert servo.gain == pytest.approx(0.33)
    assert servo.offset_v() == pytest.approx(1e-3)
    assert servo.update(1.5, 1.76, 1.75) == pytest.approx(1.5 - 0.33 * 0.01 + 0.33e-3)


def test_mismatch_header(tmp_path, monkeypatch):
    print("model test: mismatch header from a corner header")
    header = tmp_path / "header.spice"
    lines = ["* ss"] + [f".lib /kit/models/corner{name}.lib {section}" for name, section in
                        (("MOSlv", "mos_ss"), ("MOShv", "mos_ss"), ("RES", "res_wcs"),
                         ("CAP", "cap_wcs"), ("HBT", "hbt_wcs"), ("DIO", "dio_ss"))]
    header.write_text("\n".join(lines + [".option seed=1 method=gear", ".temp -40", ""]))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    text = open(bench.mismatch_header(str(tmp_path), 7)).read()
    assert "mos_ss_mismatch" in text and "res_wcs_mismatch" in text and "hbt_wcs_mismatch" in text
    assert "dio_ss\n" in text and "seed=7 " in text
    header.write_text("\n".join(lines + [".temp -40", ""]))
    with pytest.raises(ValueError):
        bench.mismatch_header(str(tmp_path), 7)


LSB = 1.5 / 1023


def ideal_converter(pedestal=None):
    levels = 0.25 + 1.5 * np.arange(1024) / 1023
    quiet = model.Noise(comparator_v=0.0, ramp_source_end_v=0.0, hold_ktc_v=0.0, ramp_ktc_v=0.0)
    return model.Converter(levels=levels, end_gain=3.0, servo=model.Servo(gain=0.33, rest_step_v=0.0),
                           noise=quiet, pedestal=pedestal)


def test_pedestal_shifts_codes():
    print("model test: a bowed pedestal moves the codes by its own value")
    pedestal = model.Pedestal(level_v=np.array([0.25, 1.0, 1.75]), pedestal_v=np.array([2.0, -3.0, -4.0]) * LSB)

    # mid-code inputs at two knots, one point between them and the top end
    inputs = 0.25 + np.array([0.5, 102.3, 511.5, 1022.5]) * LSB
    plain = ideal_converter().convert(inputs, np.random.default_rng(3))
    shifted = ideal_converter(pedestal).convert(inputs, np.random.default_rng(3))
    assert list(plain) == [1, 103, 512, 1023]
    assert list(shifted - plain) == [2, 1, -3, -4]


def test_pedestal_flat_beyond_the_levels():
    pedestal = model.Pedestal(level_v=np.array([0.25, 1.75]), pedestal_v=np.array([-1e-3, 2e-3]))
    assert pedestal(0.2) == pytest.approx(-1e-3)
    assert pedestal(1.8) == pytest.approx(2e-3)
    assert pedestal(1.0) == pytest.approx(0.5e-3)


def test_pedestal_bow_in_both_orders():
    print("model test: pedestal bow with the larger deviation first and last")
    levels = np.array([0.25, 0.75, 1.25, 1.75])
    first = model.Pedestal(level_v=levels, pedestal_v=np.array([0.0, 0.3, -0.1, 0.0]) * 1e-3)
    last = model.Pedestal(level_v=levels, pedestal_v=np.array([0.0, -0.1, 0.3, 0.0]) * 1e-3)
    assert first.bow(0.25, 1.75) == pytest.approx(0.3e-3)
    assert last.bow(0.25, 1.75) == pytest.approx(0.3e-3)

    # a straight pedestal has no bow, whatever its slope
    slope = model.Pedestal(level_v=levels, pedestal_v=(levels - 0.25) * 2e-3 - 1e-3)
    assert slope.bow(0.25, 1.75) == pytest.approx(0.0, abs=1e-15)


def pedestal_log(values=(-0.9, -0.7, -0.5, -0.3, -0.1, 0.2, 0.5), bow=None):
    tags = ["025", "050", "075", "100", "125", "150", "175"]
    lines = ["Reset re-loads circuit * run"]
    lines += [f"pedestal_{tag}_lsb = {value}" for tag, value in zip(tags, values)]
    if bow is None:
        line = values[0] + (values[-1] - values[0]) * np.arange(len(values)) / (len(values) - 1)
        bow = np.max(np.abs(np.array(values) - line))
    lines += [f"pedestal_bow_lsb = {bow:.6g}", "pedestal_peak_lsb = 0.9", "settle_lsb = 0.003"]
    return "\n".join(lines)


def test_pedestal_fit_reads_the_run():
    print("model test: pedestal fitted from an sh_pedestal log")
    pedestal = fit.pedestal(pedestal_log(), 0.25, 1.75)
    assert pedestal(0.25) == pytest.approx(-0.9 * LSB)
    assert pedestal(1.0) == pytest.approx(-0.3 * LSB)
    assert pedestal(1.375) == pytest.approx(0.05 * LSB)
    assert pedestal.bow(0.25, 1.75) == pytest.approx(0.4 / 3 * LSB)


def test_pedestal_fit_rejects_missing_and_garbled_runs():
    print("model test: missing and garbled pedestal runs")
    good = pedestal_log()
    with pytest.raises(ValueError):
        fit.pedestal("", 0.25, 1.75)
    with pytest.raises(ValueError):
        fit.pedestal(good.replace("pedestal_100_lsb = -0.3", "pedestal_100_lsb = -0.3x"), 0.25, 1.75)
    with pytest.raises(ValueError):
        fit.pedestal(good.replace("pedestal_100_lsb = -0.3", "pedestal_100_lsb = nan"), 0.25, 1.75)
    with pytest.raises(ValueError):
        fit.pedestal(good.replace("pedestal_100_lsb", "pedestal_075_lsb"), 0.25, 1.75)

    # a run cut short, a run that missed an end of the span, and a bow that disagrees
    with pytest.raises(ValueError):
        fit.pedestal("\n".join(good.splitlines()[:5]), 0.25, 1.75)
    with pytest.raises(ValueError):
        fit.pedestal("\n".join(line for line in good.splitlines() if "_175_" not in line), 0.25, 1.75)
    with pytest.raises(ValueError):
        fit.pedestal(pedestal_log(bow=0.4), 0.25, 1.75)

    # a pedestal printed in volts or microvolts instead of LSB
    with pytest.raises(ValueError):
        fit.pedestal(pedestal_log(values=(-900, -700, -500, -300, -100, 200, 500)), 0.25, 1.75)


def test_quiet_codes_leave_out_noise_and_offset():
    print("model test: the transfer's codes drop the noise and the offset but keep the pedestal")
    noisy = replace(ideal_converter(), noise=model.Noise(comparator_v=5 * LSB, ramp_source_end_v=5 * LSB,
                                                         hold_ktc_v=5 * LSB, ramp_ktc_v=5 * LSB),
                    offset_v=-7 * LSB)
    inputs = 0.25 + np.array([0.5, 102.3, 511.5, 1022.5]) * LSB
    assert list(model.quiet_codes(noisy, inputs)) == [1, 103, 512, 1023]
    # the offset alone moves the codes of the full converter down by 7
    plain = replace(noisy, noise=ideal_converter().noise)
    assert list(plain.convert(inputs[1:3], np.random.default_rng(4))) == [96, 505]
    pedestal = model.Pedestal(level_v=np.array([0.25, 1.75]), pedestal_v=np.array([2.0, 2.0]) * LSB)
    assert list(model.quiet_codes(replace(noisy, pedestal=pedestal), inputs[:3])) == [3, 105, 514]
