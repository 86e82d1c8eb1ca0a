"""Small signoff run folders for the datasheet plots"""
import os

import numpy as np

PERIOD = 10e-9
START = 1e-6
SUPPLIES = {"tt": 3.3, "slow": 3.0, "fast": 3.6}
OFFSETS_MV = np.linspace(-6.0, 6.0, 40)
NOISE = {"ramp_source_uv": 80.0, "preamp_uv": 120.0, "latch_uv": 60.0, "ktc_hold_uv": 29.0, "ktc_ramp_uv": 23.0, "input_uv": 159.0}


def ramp_waveform(supply, bump_count=400, bump_v=1.0e-3, step=2e-9):
    """Straight 0.25 to 1.75 V ramp from START with one Gaussian bump, and rst high before START."""
    time = np.arange(0, START + 10.4e-6, step)
    count = (time - START) / PERIOD
    ramp = np.where(count > 0, 0.25 + 1.5 * count / 1023, 0.25)
    ramp = ramp + bump_v * np.exp(-(((count - bump_count) / 60.0) ** 2)) * (count > 0)
    reset = np.where(time < START, supply, 0.0)
    return np.column_stack([time, ramp, reset])


def settling_log(errors, order=None):
    order = order or range(1, len(errors) + 1)
    lines = ["Circuit: servo_settle", "No. of Data Rows : 9999"]
    for conversion in order:
        lines.append(f"conversion {conversion}: ramp end error {errors[conversion - 1]:.6f} mV")
    lines.append(f"top_error_mv = {abs(errors[-1]):.6f}")
    return "\n".join(lines) + "\n"


def noise_log(values):
    lines = ["noise_estimate: reading spectra in ."]
    lines += [f"{name} = {value:.2f}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def code_density_csv(dnl, inl):
    lines = ["code,dnl_lsb,inl_lsb"]
    lines += [f"{code},{d:.5f},{i:.5f}" for code, d, i in zip(range(1, 1023), dnl, inl)]
    return "\n".join(lines) + "\n"


def known_code_density():
    """DNL of +0.3 LSB at code 100 and -0.2 LSB at code 700, INL a half-sine of 0.5 LSB."""
    codes = np.arange(1, 1023)
    dnl = np.zeros(codes.size)
    dnl[codes == 100] = 0.3
    dnl[codes == 700] = -0.2
    inl = 0.5 * np.sin(np.pi * (codes - 1) / 1021)
    return dnl, inl


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as file:
        file.write(text)


def write_build(root, skip=()):
    """Write every input of the datasheet plots under root/spec, leaving out the benches in skip."""
    spec = os.path.join(root, "spec")
    for corner, supply in SUPPLIES.items():
        for bench, bump in (("ramp_inl", 0.2e-3), ("ramp_inl_novar", -0.4e-3)):
            if bench not in skip:
                path = os.path.join(spec, bench, corner, "ramp.dat")
                os.makedirs(os.path.dirname(path), exist_ok=True)
                np.savetxt(path, ramp_waveform(supply, bump_v=bump))
        if "servo_settle" not in skip:
            errors = [300.0 * 0.3 ** (n - 1) + 0.5 for n in range(1, 17)]
            write(os.path.join(spec, "servo_settle", corner, "run.log"), settling_log(errors))
        if "noise" not in skip:
            write(os.path.join(spec, "noise", corner, "post.log"), noise_log(NOISE))
    if "comp_offset" not in skip:
        for sample, offset in enumerate(OFFSETS_MV, 1):
            write(os.path.join(spec, "comp_offset", f"tt_sample_{sample}", "run.log"),
                  f"decision = 1e-10\noffset_mv = {offset:.5f}\n")
    if "model" not in skip:
        write(os.path.join(spec, "model", "tt", "code_density.csv"), code_density_csv(*known_code_density()))
    return root
