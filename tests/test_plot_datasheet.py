import os
import shutil
import struct
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
sys.path.insert(0, os.path.join(HERE, "cases"))
import datasheet_runs as runs  # noqa: E402
import plot_datasheet as pd  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "scripts", "plot_datasheet.py")
PNGS = ["ramp_error.png", "servo_settling.png", "comparator_offset.png", "noise_breakdown.png", "code_density.png"]


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return str(path)


def run_script(build, out, *extra):
    result = subprocess.run([sys.executable, SCRIPT, "--build", str(build), "--out", str(out), *extra],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def png_size(path):
    with open(path, "rb") as file:
        header = file.read(24)
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# Figure lines

def test_noise_figures_are_read(tmp_path):
    print("reading a noise post.log")
    path = write(tmp_path / "post.log", runs.noise_log(runs.NOISE))
    assert pd.read_noise(path) == runs.NOISE


def test_spaced_figure_line_is_read(tmp_path):
    path = write(tmp_path / "run.log", "offset_mv           =  -3.837890e+00\n")
    assert pd.read_figures(path, ["offset_mv"]) == {"offset_mv": pytest.approx(-3.83789)}


def test_missing_figure_fails(tmp_path):
    values = dict(runs.NOISE)
    del values["ktc_ramp_uv"]
    path = write(tmp_path / "post.log", runs.noise_log(values))
    with pytest.raises(pd.PlotError, match="ktc_ramp_uv"):
        pd.read_noise(path)


@pytest.mark.parametrize("line", ["preamp_uv = 12.3.4", "preamp_uv = nan", "preamp_uv = 12 uV", "preamp_uv ="])
def test_garbled_figure_fails(tmp_path, line):
    text = runs.noise_log(runs.NOISE).replace("preamp_uv = 120.00", line)
    path = write(tmp_path / "post.log", text)
    with pytest.raises(pd.PlotError, match="post.log:"):
        pd.read_noise(path)


def test_conflicting_figures_fail(tmp_path):
    path = write(tmp_path / "run.log", "offset_mv = 1.0\noffset_mv = 2.0\n")
    with pytest.raises(pd.PlotError, match="twice"):
        pd.read_figures(path, ["offset_mv"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(pd.PlotError, match="missing file"):
        pd.read_noise(str(tmp_path / "post.log"))


# Servo settling

def test_settling_in_file_order(tmp_path):
    errors = [100.0 / n for n in range(1, 17)]
    path = write(tmp_path / "run.log", runs.settling_log(errors))
    assert list(pd.read_settling(path)) == pytest.approx(errors)


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("order", [list(range(16, 0, -1)), [3, 1, 16, 2, 9, 4, 15, 5, 14, 6, 13, 7, 12, 8, 11, 10]])
def test_settling_keeps_conversion_order(tmp_path, rising, order):
    print(f"unordered lines, values {'rising' if rising else 'falling'}")
    errors = [0.5 * n - 3.2 for n in range(1, 17)]
    if not rising:
        errors = errors[::-1]
    path = write(tmp_path / "run.log", runs.settling_log(errors, order))
    assert list(pd.read_settling(path)) == pytest.approx(errors)


@pytest.mark.parametrize("line", [
    "conversion 5: ramp end error abc mV",
    "conversion 5: ramp end err 1.0 mV",
    "conversion 5: ramp end error 1.0",
    "conversion five: ramp end error 1.0 mV",
])
def test_garbled_settling_line_fails(tmp_path, line):
    errors = [float(n) for n in range(1, 17)]
    text = runs.settling_log(errors).replace("conversion 5: ramp end error 5.000000 mV", line)
    path = write(tmp_path / "run.log", text)
    with pytest.raises(pd.PlotError, match="run.log"):
        pd.read_settling(path)


def test_missing_conversion_fails(tmp_path):
    errors = [float(n) for n in range(1, 17)]
    path = write(tmp_path / "run.log", runs.settling_log(errors, [n for n in range(1, 17) if n != 9]))
    with pytest.raises(pd.PlotError, match="missing \\[9\\]"):
        pd.read_settling(path)


def test_repeated_conversion_fails(tmp_path):
    errors = [float(n) for n in range(1, 17)]
    path = write(tmp_path / "run.log", runs.settling_log(errors, list(range(1, 17)) + [4]))
    with pytest.raises(pd.PlotError, match="twice"):
        pd.read_settling(path)


# Comparator offset

def test_sigma_of_known_set():
    assert pd.sigma([1.0, 2.0, 3.0, 4.0, 5.0]) == pytest.approx(np.sqrt(2.5))
    assert pd.sigma([2.0, 4.0, 4.0, 4.0, 5.0, 5.0, 7.0, 9.0]) == pytest.approx(np.sqrt(32 / 7))


def test_sigma_needs_two_samples():
    with pytest.raises(pd.PlotError):
        pd.sigma([3.0])


def test_offsets_of_forty_samples(tmp_path):
    print("reading 40 offset samples")
    runs.write_build(str(tmp_path), skip={"ramp_inl", "ramp_inl_novar", "servo_settle", "noise", "model"})
    offsets = pd.read_offsets(str(tmp_path / "spec" / "comp_offset"))
    assert list(offsets) == pytest.approx(list(runs.OFFSETS_MV), abs=1e-5)
    # spacing d over n points: variance d^2 n (n + 1) / 12
    spacing = 12.0 / 39
    assert pd.sigma(offsets) == pytest.approx(spacing * np.sqrt(40 * 41 / 12), rel=1e-4)


def test_missing_sample_fails(tmp_path):
    runs.write_build(str(tmp_path), skip={"ramp_inl", "ramp_inl_novar", "servo_settle", "noise", "model"})
    shutil.rmtree(tmp_path / "spec" / "comp_offset" / "tt_sample_17")
    with pytest.raises(pd.PlotError, match="gaps"):
        pd.read_offsets(str(tmp_path / "spec" / "comp_offset"))


def test_short_sample_set_fails(tmp_path):
    runs.write_build(str(tmp_path), skip={"ramp_inl", "ramp_inl_novar", "servo_settle", "noise", "model"})
    shutil.rmtree(tmp_path / "spec" / "comp_offset" / "tt_sample_40")
    with pytest.raises(pd.PlotError, match="expected 40 samples"):
        pd.read_offsets(str(tmp_path / "spec" / "comp_offset"))


def test_sample_without_offset_fails(tmp_path):
    runs.write_build(str(tmp_path), skip={"ramp_inl", "ramp_inl_novar", "servo_settle", "noise", "model"})
    (tmp_path / "spec" / "comp_offset" / "tt_sample_3" / "run.log").write_text("decision = 1e-10\n")
    with pytest.raises(pd.PlotError, match="offset_mv"):
        pd.read_offsets(str(tmp_path / "spec" / "comp_offset"))


# Code density

def test_code_density_is_read(tmp_path):
    print("reading a generated code-density CSV")
    dnl, inl = runs.known_code_density()
    path = write(tmp_path / "code_density.csv", runs.code_density_csv(dnl, inl))
    codes, read_dnl, read_inl = pd.read_code_density(path)
    assert codes[0] == 1 and codes[-1] == 1022 and codes.size == 1022
    assert read_dnl[codes == 100][0] == pytest.approx(0.3)
    assert read_dnl[codes == 700][0] == pytest.approx(-0.2)
    assert np.max(read_inl) == pytest.approx(0.5, abs=1e-4)
    assert codes[np.argmax(read_inl)] == pytest.approx(511.5, abs=1)


@pytest.mark.parametrize("change", ["garbled", "short", "header", "missing_code", "swapped"])
def test_bad_code_density_fails(tmp_path, change):
    lines = runs.code_density_csv(*runs.known_code_density()).splitlines()
    if change == "garbled":
        lines[50] = "50,0.1;0.2"
    elif change == "short":
        lines = lines[:-1]
    elif change == "header":
        lines[0] = "code,inl_lsb,dnl_lsb"
    elif change == "missing_code":
        del lines[300]
    elif change == "swapped":
        lines[10], lines[11] = lines[11], lines[10]
    path = write(tmp_path / "code_density.csv", "\n".join(lines) + "\n")
    with pytest.raises(pd.PlotError):
        pd.read_code_density(path)


def test_missing_code_density_fails(tmp_path):
    with pytest.raises(pd.PlotError, match="missing file"):
        pd.read_code_density(str(tmp_path / "code_density.csv"))


# Ramp error

@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
@pytest.mark.parametrize("bump", [1.0e-3, -0.6e-3])
def test_ramp_error_of_known_bump(tmp_path, corner, bump):
    print(f"ramp with a {bump * 1e3:+.1f} mV bump at count 400, {corner}")
    supply = runs.SUPPLIES[corner]
    path = tmp_path / "ramp.dat"
    np.savetxt(path, runs.ramp_waveform(supply, bump_v=bump))
    counts, error = pd.ramp_error(str(path), supply)
    assert counts[0] == 1 and counts[-1] == 1023
    assert error[0] == pytest.approx(0, abs=1e-7) and error[-1] == pytest.approx(0, abs=1e-7)
    worst = int(np.argmax(np.abs(error)))
    assert error[worst] == pytest.approx(bump, rel=0.02)
    assert counts[worst] == pytest.approx(400, abs=2)


def test_garbled_ramp_fails():
    with pytest.raises(pd.PlotError, match="garbled_ramp.dat"):
        pd.ramp_error(os.path.join(HERE, "cases", "garbled_ramp.dat"), 3.3)


def test_missing_ramp_fails(tmp_path):
    with pytest.raises(pd.PlotError, match="missing file"):
        pd.ramp_error(str(tmp_path / "ramp.dat"), 3.3)


# Whole script

def test_script_draws_every_plot(tmp_path):
    print("drawing every plot from a generated run")
    build = runs.write_build(str(tmp_path / "build"))
    out = tmp_path / "plots"
    result = run_script(build, out)
    assert result.returncode == 0, result.stderr
    for name in PNGS:
        path = out / name
        assert path.is_file(), name
        width, height = png_size(path)
        assert 600 <= width <= 680 and 380 <= height <= 420, (name, width, height)
        assert path.stat().st_size < 60 * 1024, name
    assert "drew 5 plots" in result.stdout


@pytest.mark.parametrize("bench, plot", [
    ("ramp_inl_novar", "ramp_error"),
    ("servo_settle", "servo_settling"),
    ("comp_offset", "comparator_offset"),
    ("noise", "noise_breakdown"),
    ("model", "code_density"),
])
def test_script_fails_on_missing_bench(tmp_path, bench, plot):
    build = runs.write_build(str(tmp_path / "build"), skip={bench})
    result = run_script(build, tmp_path / "plots", "--only", plot)
    assert result.returncode != 0
    assert "missing" in result.stderr and bench in result.stderr


def test_script_draws_only_what_is_asked(tmp_path):
    build = runs.write_build(str(tmp_path / "build"), skip={"ramp_inl_novar", "model"})
    out = tmp_path / "plots"
    result = run_script(build, out, "--only", "servo_settling,comparator_offset,noise_breakdown")
    assert result.returncode == 0, result.stderr
    assert sorted(os.listdir(out)) == ["comparator_offset.png", "noise_breakdown.png", "servo_settling.png"]


def test_script_fails_on_unknown_plot(tmp_path):
    build = runs.write_build(str(tmp_path / "build"))
    result = run_script(build, tmp_path / "plots", "--only", "noise_breakdown,snr")
    assert result.returncode != 0
    assert "snr" in result.stderr


def test_script_fails_without_build(tmp_path):
    result = run_script(tmp_path / "absent", tmp_path / "plots")
    assert result.returncode != 0
    assert "missing folder" in result.stderr


def test_script_fails_on_garbled_settling_log(tmp_path):
    build = runs.write_build(str(tmp_path / "build"))
    log = tmp_path / "build" / "spec" / "servo_settle" / "slow" / "run.log"
    log.write_text(log.read_text().replace("conversion 7: ramp end error", "conversion 7: ramp end error ?"))
    result = run_script(build, tmp_path / "plots", "--only", "servo_settling")
    assert result.returncode != 0
    assert "slow" in result.stderr and "unparsed" in result.stderr


@pytest.mark.parametrize("values, expected", [([0.3, -0.5, 0.1], -0.5), ([-0.3, 0.5, -0.1], 0.5)])
def test_worst_keeps_sign_in_either_order(values, expected):
    assert pd.worst(values) == expected


def test_script_leaves_out_skipped_curves(tmp_path):
    print("drawing the ramp error without the no-varactor bench")
    build = runs.write_build(str(tmp_path / "build"), skip={"ramp_inl_novar", "model"})
    out = tmp_path / "plots"
    result = run_script(build, out, "--only", "ramp_error,noise_breakdown", "--skip", "ramp_inl_novar")
    assert result.returncode == 0, result.stderr
    assert sorted(os.listdir(out)) == ["noise_breakdown.png", "ramp_error.png"]
    assert "leaving out ramp_inl_novar" in result.stdout


def test_script_fails_when_skip_leaves_nothing(tmp_path):
    build = runs.write_build(str(tmp_path / "build"), skip={"model"})
    result = run_script(build, tmp_path / "plots", "--skip", "model")
    assert result.returncode != 0
    assert "code_density needs model" in result.stderr


def test_script_fails_on_unknown_skip(tmp_path):
    build = runs.write_build(str(tmp_path / "build"))
    result = run_script(build, tmp_path / "plots", "--skip", "ramp_novar")
    assert result.returncode != 0
    assert "unknown bench ramp_novar" in result.stderr
