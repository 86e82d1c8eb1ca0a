#!/usr/bin/env python3
"""Converter model fitted to block runs and held to the transistor ramp"""
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path[:0] = [HERE, os.path.join(ROOT, "scripts")]

import fit  # noqa: E402
import poiram_model as model  # noqa: E402
from convert import body, require_environment, run_deck, write_spiceinit  # noqa: E402
from noise_estimate import (SENSE_GAIN, check_latch_level, load_preamp_spectra, load_spectrum,  # noqa: E402
                            ramp_noise, worst_comparator_noise)
from ramp_no_varactor import strip_varactor, trimmed_ramp  # noqa: E402
import transfer  # noqa: E402

OFFSET_SAMPLES = 8
DENSITY_SAMPLES = 2 ** 21
DENSITY_CYCLES = 1048573
DENSITY_SEED = 20261225
SNR_SAMPLES = 4096
SNR_CYCLES = 67


def deck_body(path, parameters=None):
    """A bench deck's body, with some of its .param lines set anew."""
    text = body(path)
    for name, value in (parameters or {}).items():
        text, found = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value}", text, flags=re.M)
        if found != 1:
            raise ValueError(f"{path}: no .param {name} to set")
    return text


def simulate(directory, name, title, netlist, text, header_path=None):
    """Run one block deck on the given netlist; return its log text."""
    lines = [title, f".include {header_path or os.environ['SIGNOFF_HEADER']}", f".include {netlist}", text, ".end", ""]
    _, cpu = run_deck(directory, name, "\n".join(lines))
    print(f"model: {name} ran in {cpu:.0f} s", file=sys.stderr)
    with open(os.path.join(directory, name + ".log")) as log:
        return log.read()


def mismatch_header(directory, seed):
    """The corner's header with the kit's mismatch libraries and a fixed seed."""
    with open(os.environ["SIGNOFF_HEADER"]) as source:
        text = source.read()
    text, swapped = re.subn(r"^(\.lib \S+ (?:mos|res|cap|hbt)_[a-z]+)$", r"\1_mismatch", text, flags=re.M)
    if swapped != 5:
        raise ValueError(f"expected five corner libraries in the header, found {swapped}")
    text, seeded = re.subn(r"seed=\d+", f"seed={seed}", text)
    if seeded != 1:
        raise ValueError("the header sets no seed")
    path = os.path.join(directory, f"header_mismatch_{seed}.spice")
    with open(path, "w") as target:
        target.write(text)
    return path


def transistor_ramp(directory, name, netlist):
    """Trimmed transistor ramp: its levels at counts 0 to 1023, its vctrl and its INL."""
    samples, vctrl, inl, _, cpu = trimmed_ramp(directory, name, netlist, float(os.environ["SIGNOFF_VDD"]))
    print(f"model: {name} ran in {cpu:.0f} s", file=sys.stderr)
    return samples, vctrl, inl


def noise_parts(directory, netlist):
    """Comparator (preamplifier and latch), ramp source and capacitances from the noise bench's .noise runs."""
    log = simulate(directory, "noise", "poiram noise", netlist, deck_body("benches/noise.sp"))
    values = fit.figures(log, ["c_ramp_pf", "c_hold_pf", "latch_window_ns", "latch_input_spread_mv"])
    check_latch_level(values["latch_input_spread_mv"])
    ramp_spectrum = load_spectrum(os.path.join(directory, "ramp_noise.dat"), 1)
    latch_spectrum = load_spectrum(os.path.join(directory, "latch_noise.dat"), 2)
    source = ramp_noise(ramp_spectrum[:, 0], (ramp_spectrum[:, 1] / SENSE_GAIN) ** 2, values["c_ramp_pf"] * 1e-12)

    # take the comparator at its noisiest held level
    level, parts = worst_comparator_noise(load_preamp_spectra(directory), latch_spectrum,
                                          values["latch_window_ns"] * 1e-9)
    preamp, latch, _ = parts[level]
    print(f"model: comparator noise taken at {level:.2f} V", file=sys.stderr)
    comparator = preamp + latch
    return np.sqrt(comparator), np.sqrt(source), values["c_hold_pf"] * 1e-12


def comparator_offsets(directory, netlist):
    """Comparator offset of each mismatch sample at this corner, in mV."""
    offsets = []
    for seed in range(1, OFFSET_SAMPLES + 1):
        log = simulate(directory, f"offset_{seed}", "poiram comparator offset", netlist,
                       deck_body("benches/comp_offset.sp"), mismatch_header(directory, seed))
        offsets.append(fit.figures(log, ["offset_mv"])["offset_mv"])
    return offsets


def code_density(converter, bottom, top, rng):
    """DNL and INL from a coherent sine that overranges the span by 10 mV at each end.

    Its phases fall on a uniform grid, so the histogram carries no sampling noise of its own.
    """
    centre = (bottom + top) / 2
    amplitude = (top - bottom) / 2 + 0.01
    grid = (np.arange(DENSITY_SAMPLES) * DENSITY_CYCLES % DENSITY_SAMPLES + 0.5) / DENSITY_SAMPLES
    inputs = centre + amplitude * np.sin(2 * np.pi * grid)
    codes = converter.convert(inputs, rng)
    transitions, counts = model.sine_histogram(codes, centre, amplitude)
    dnl, inl, _ = model.linearity(transitions)
    return dnl, inl, counts


def coherent_snr(converter, bottom, top, rng):
    """SNR and SINAD of a coherent sine 0.1 dB below full span."""
    centre = (bottom + top) / 2
    amplitude = (top - bottom) / 2 * 10 ** (-0.1 / 20)
    phase = 2 * np.pi * SNR_CYCLES * np.arange(SNR_SAMPLES) / SNR_SAMPLES
    codes = converter.convert(centre + amplitude * np.sin(phase), rng)
    return model.snr(codes.astype(float), SNR_CYCLES)


def main():
    require_environment("model", ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                                  "SIGNOFF_TEMP", "SIGNOFF_VRB", "SIGNOFF_VRT", "PDK_ROOT"))
    directory = os.environ["SIGNOFF_DIR"]
    bottom = float(os.environ["SIGNOFF_VRB"])
    top = float(os.environ["SIGNOFF_VRT"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    write_spiceinit(directory)

    # build the core without its varactor from the same netlist
    netlist = os.environ["SIGNOFF_NETLIST"]
    with open(netlist) as source:
        stripped, removed = strip_varactor(source.read())
    bare = os.path.join(directory, "netlist_without_varactor.spice")
    with open(bare, "w") as target:
        target.write(stripped)
    print(f"model: varactor left out: {removed.strip()}", file=sys.stderr)

    # fit the ramp core
    node = deck_body("benches/model_ramp_node.sp")
    with_log = simulate(directory, "node", "poiram ramp node", netlist, node)
    without_log = simulate(directory, "node_bare", "poiram ramp node without varactor", bare,
                           deck_body("benches/model_ramp_node.sp", {"current_sweep": 0}))
    core = fit.ramp_core(directory, with_log, without_log)

    # fit the servo, the noise and the comparator offset
    servo = fit.servo(simulate(directory, "servo_step", "poiram servo step", netlist, deck_body("benches/servo_step.sp")))
    comparator_v, source_v, hold_f = noise_parts(directory, netlist)
    sigma_v, mean_v = fit.offset_sigma(comparator_offsets(directory, netlist))

    # fit the sampler's pedestal over the span
    pedestal = fit.pedestal(simulate(directory, "pedestal", "poiram sample-and-hold pedestal", netlist,
                                     deck_body("benches/sh_pedestal.sp")), bottom, top)

    # run the transistor ramps that the model is held to
    ramp_with, vctrl_with, inl_with = transistor_ramp(directory, "ramp_with", netlist)
    ramp_without, vctrl_without, inl_without = transistor_ramp(directory, "ramp_without", bare)

    # model ramps at the transistors' vctrl
    print("model: integrating the ramps", file=sys.stderr)
    model_with = model.ramp(core, vctrl_with, bottom)
    model_without = model.ramp(core, vctrl_without, bottom, varactor=False)
    error_with = model.endpoint_error(model_with)
    error_without = model.endpoint_error(model_without)
    transistor_with = model.endpoint_error(ramp_with)
    transistor_without = model.endpoint_error(ramp_without)
    model_inl = np.max(np.abs(error_with))
    model_inl_without = np.max(np.abs(error_without))
    np.savetxt(os.path.join(directory, "model_ramp.csv"),
               np.column_stack([np.arange(1, model.COUNTS + 1), error_with * 1e3, error_without * 1e3,
                                transistor_with * 1e3, transistor_without * 1e3]),
               delimiter=",", fmt="%.6f", comments="",
               header="count,model_mv,model_without_varactor_mv,transistor_mv,transistor_without_varactor_mv")

    # sensitivity to a factor of two in output conductance and in the varactor
    sensitivity = {}
    for label, changed in (("conductance", model.with_errors(core, conductance=2.0)),
                           ("varactor", model.with_errors(core, varactor=2.0))):
        levels = model.ramp(changed, vctrl_with, bottom)
        sensitivity[f"double_{label}_end_mv"] = (levels[-1] - model_with[-1]) * 1e3
        sensitivity[f"double_{label}_curve_mv"] = np.max(np.abs(model.endpoint_error(levels) - error_with)) * 1e3
    levels = model.ramp(model.with_errors(core, conductance=2.0), vctrl_without, bottom, varactor=False)
    sensitivity["double_conductance_bare_curve_mv"] = np.max(np.abs(model.endpoint_error(levels) - error_without)) * 1e3

    # settle the servo from servo_init and lock it
    print("model: servo settling and lock", file=sys.stderr)
    settling = model.settle(core, servo, top, bottom, initial_vctrl=top)
    np.savetxt(os.path.join(directory, "settling.csv"),
               np.column_stack([np.arange(1, settling.size + 1), settling * 1e3]),
               delimiter=",", fmt="%.6f", comments="", header="conversion,model_error_mv")
    lock = model.lock_vctrl(core, top, bottom, servo.offset_v())
    levels = model.ramp(core, lock, bottom)
    step = 1e-3
    end_gain = (model.ramp(core, lock + step, bottom)[-1] - model.ramp(core, lock - step, bottom)[-1]) / (2 * step)

    # convert a sine for the code density and a coherent sine for the SNR
    print(f"model: code density over {DENSITY_SAMPLES} conversions", file=sys.stderr)
    noise = model.Noise(comparator_v=comparator_v, ramp_source_end_v=source_v,
                        hold_ktc_v=model.ktc(hold_f, temperature),
                        ramp_ktc_v=model.ktc(core.capacitance(bottom), temperature))
    converter = model.Converter(levels=levels, end_gain=end_gain, servo=servo, noise=noise, offset_v=mean_v,
                                pedestal=pedestal)
    rng = np.random.default_rng(DENSITY_SEED)
    dnl, inl, counts = code_density(converter, bottom, top, rng)
    np.savetxt(os.path.join(directory, "code_density.csv"),
               np.column_stack([np.arange(1, dnl.size + 1), dnl, inl[:-1]]),
               delimiter=",", fmt=["%d", "%.5f", "%.5f"], comments="", header="code,dnl_lsb,inl_lsb")
    snr_db, sinad_db = coherent_snr(converter, bottom, top, rng)

    # the transfer bench's levels, converted without noise, for its endpoint INL beside the transistors'
    levels_text = os.environ.get(transfer.LEVELS_VARIABLE)
    transfer_levels = transfer.parse_levels(levels_text, bottom, top) if levels_text else list(transfer.LEVELS)
    transfer_codes = model.quiet_codes(converter, transfer_levels)
    transfer_errors = transfer.code_errors(transfer_levels, dict(zip(transfer_levels, transfer_codes)), bottom, top)
    transfer_inl, transfer_peak = transfer.endpoint_inl(transfer_levels, transfer_errors)

    # report
    lsb = (top - bottom) / 1023
    figures = {
        "transistor_inl_mv": inl_with * 1e3,
        "inl_mv": model_inl * 1e3,
        "inl_delta_mv": abs(model_inl - inl_with) * 1e3,
        "curve_delta_mv": np.max(np.abs(error_with - transistor_with)) * 1e3,
        "transistor_end_v": ramp_with[-1],
        "end_v": model_with[-1],
        "end_delta_mv": (model_with[-1] - ramp_with[-1]) * 1e3,
        "transistor_inl_without_varactor_mv": inl_without * 1e3,
        "inl_without_varactor_mv": model_inl_without * 1e3,
        "inl_without_varactor_delta_mv": (model_inl_without - inl_without) * 1e3,
        "curve_without_varactor_delta_mv": np.max(np.abs(error_without - transistor_without)) * 1e3,
        "current_loss_ppm": (1 - core.current(top, vctrl_with) / core.current(bottom, vctrl_with)) * 1e6,
        "varactor_swing_ff": np.ptp(core.varactor_f) * 1e15,
        "varactor_mean_ff": np.mean(core.varactor_f) * 1e15,
        "other_swing_ff": np.ptp(core.other_f) * 1e15,
        **sensitivity,
        "servo_gain": servo.gain,
        "servo_offset_mv": servo.offset_v() * 1e3,
        "lock_vctrl_v": lock,
        "end_gain": end_gain,
        "settle_16_mv": settling[-1] * 1e3,
        "offset_sigma_mv": sigma_v * 1e3,
        "offset_mean_mv": mean_v * 1e3,
        "comparator_noise_uv": comparator_v * 1e6,
        "ramp_source_noise_uv": source_v * 1e6,
        "hold_ktc_uv": noise.hold_ktc_v * 1e6,
        "ramp_ktc_uv": noise.ramp_ktc_v * 1e6,
        "pedestal_bottom_lsb": pedestal(bottom) / lsb,
        "pedestal_mid_lsb": pedestal((bottom + top) / 2) / lsb,
        "pedestal_top_lsb": pedestal(top) / lsb,
        "pedestal_bow_lsb": pedestal.bow(bottom, top) / lsb,
        "density_min_hits": counts[1:-1].min(),
        "dnl_resolution_lsb": 1.0 / counts[1:-1].min(),
        "dnl_max_lsb": np.max(np.abs(dnl)),
        "inl_max_lsb": np.max(np.abs(inl)),
        "missing_codes": int(np.sum(counts[1:-1] == 0)),
        "snr_db": snr_db,
        "sinad_db": sinad_db,
        "enob": (sinad_db - 1.76) / 6.02,
    }
    for level, code, point in zip(transfer_levels, transfer_codes, transfer_inl):
        tag = transfer.convert.level_tag(level)
        figures[f"transfer_code_{tag}"] = int(code)
        figures[f"transfer_inl_{tag}_lsb"] = point
    figures["transfer_inl_peak_lsb"] = transfer_peak
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
