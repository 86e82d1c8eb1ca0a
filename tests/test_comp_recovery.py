import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import comp_recovery  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "scripts", "comp_recovery.py")
PERIOD = 10e-9
COUNT0 = 340e-9
FIRST_EDGE = 9e-9


def clock(time, level=1.2):
    phase = np.mod(time - FIRST_EDGE, PERIOD)
    return np.where(phase < PERIOD / 2, level, 0.0)


def half(time, crossing, gain=2e6):
    """Preamplifier difference through zero at the crossing, and comp high from the next edge on."""
    difference = gain * (time - crossing)
    edges = FIRST_EDGE + PERIOD * np.ceil((crossing - FIRST_EDGE) / PERIOD)
    comp = np.where(time >= edges + 1e-9, 1.2, 0.0)
    return difference, comp


def write_case(directory, rest_crossing, top_crossing, slope=1, held=0.30, stop=900e-9, delay=37.5e-9):
    """A run whose ramp passes the held input delay ahead of the decision from rest."""
    time = np.arange(0, stop, 0.05e-9)
    rest = half(time, rest_crossing)
    top = half(time, top_crossing)
    input_difference = 1.466e-3 / PERIOD * slope * (time - (rest_crossing - delay))
    data = np.column_stack([time, clock(time), rest[0], rest[1], top[0], top[1], input_difference])
    np.savetxt(os.path.join(directory, comp_recovery.WAVEFORM_FILE), data)
    with open(os.path.join(directory, comp_recovery.CASE_FILE), "w") as handle:
        handle.write(f"{COUNT0:.4e} {slope} {held}\n")
    return str(directory)


def run_script(directory):
    return subprocess.run([sys.executable, SCRIPT, str(directory)], capture_output=True, text=True)


def figures(text):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in text.splitlines() if "=" in line}


def test_known_shift_is_measured(tmp_path):
    print("checking a crossing 3 ns earlier after a ramp at VRT")
    rest = COUNT0 + 384e-9
    directory = write_case(tmp_path, rest, rest - 3e-9)
    held, slope, decision, shift, cycles, delay = comp_recovery.recovery(directory)
    assert decision == pytest.approx(38.4, abs=0.01)
    assert shift == pytest.approx(-0.3, abs=0.005)
    assert cycles in (0, -1)
    assert delay == pytest.approx(3.75, abs=0.01)


@pytest.mark.parametrize("delay", [1.5, 4.2])
def test_known_delay_is_measured(tmp_path, delay):
    print(f"checking a decision {delay} periods after the ramp passes the held input")
    rest = COUNT0 + 300e-9
    directory = write_case(tmp_path, rest, rest, delay=delay * PERIOD)
    assert comp_recovery.recovery(directory).delay == pytest.approx(delay, abs=0.01)


def test_slope_scales_the_shift(tmp_path):
    rest = COUNT0 + 156e-9
    directory = write_case(tmp_path, rest, rest + 2e-9, slope=4)
    _, slope, decision, shift, _, _ = comp_recovery.recovery(directory)
    assert slope == 4
    assert decision == pytest.approx(62.4, abs=0.02)
    assert shift == pytest.approx(0.8, abs=0.01)


def test_late_and_early_keep_their_sign(tmp_path):
    rest = COUNT0 + 200e-9
    late = write_case(tmp_path, rest, rest + 5e-9)
    assert comp_recovery.recovery(late)[3] == pytest.approx(0.5, abs=0.005)
    early = write_case(tmp_path, rest + 5e-9, rest)
    assert comp_recovery.recovery(early)[3] == pytest.approx(-0.5, abs=0.005)


def test_cycle_shift_counts_whole_cycles(tmp_path):
    rest = COUNT0 + 205e-9
    directory = write_case(tmp_path, rest, rest - 20e-9)
    assert comp_recovery.recovery(directory).cycles == -2


def test_crossing_at_count0_has_no_cycle_figure(tmp_path):
    directory = write_case(tmp_path, COUNT0 + 2e-9, COUNT0 + 2e-9)
    _, _, decision, shift, cycles, delay = comp_recovery.recovery(directory)
    assert decision < 1
    assert shift == pytest.approx(0, abs=1e-6)
    assert cycles is None
    assert delay is None


def test_positive_at_first_edge_decides_there():
    edges = np.array([10e-9, 20e-9, 30e-9])
    time = np.linspace(0, 40e-9, 401)
    assert comp_recovery.decision_time(time, np.ones_like(time), edges) == pytest.approx(10e-9)


def test_script_prints_figures(tmp_path):
    rest = COUNT0 + 300e-9
    directory = write_case(tmp_path, rest, rest + 1e-9)
    result = run_script(directory)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["shift_lsb"] == pytest.approx(0.1, abs=0.005)
    assert found["decision_lsb"] == pytest.approx(30.0, abs=0.01)
    assert "cycle_shift" in found
    assert found["delay_periods"] == pytest.approx(3.75, abs=0.01)


@pytest.mark.parametrize("damage", ["missing_waveform", "missing_case", "garbled_case", "short_waveform",
                                    "never_positive", "columns", "never_crossed"])
def test_bad_input_fails(tmp_path, damage):
    rest = COUNT0 + 300e-9
    directory = write_case(tmp_path, rest, rest)
    waveform = os.path.join(directory, comp_recovery.WAVEFORM_FILE)
    case = os.path.join(directory, comp_recovery.CASE_FILE)
    if damage == "missing_waveform":
        os.remove(waveform)
    elif damage == "missing_case":
        os.remove(case)
    elif damage == "garbled_case":
        with open(case, "w") as handle:
            handle.write("count0 one\n")
    elif damage == "short_waveform":
        np.savetxt(waveform, np.loadtxt(waveform)[:5])
    elif damage == "never_positive":
        data = np.loadtxt(waveform)
        data[:, 2] = -1.0
        np.savetxt(waveform, data)
    elif damage == "columns":
        np.savetxt(waveform, np.loadtxt(waveform)[:, :6])
    elif damage == "never_crossed":
        data = np.loadtxt(waveform)
        data[:, 6] = -1.0
        np.savetxt(waveform, data)
    result = run_script(directory)
    assert result.returncode != 0
    assert "comp_recovery:" in result.stderr
