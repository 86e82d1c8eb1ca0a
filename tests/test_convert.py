import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import convert  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "scripts", "convert.py")


def test_ideal_code_of_known_inputs():
    print("checking ideal codes against one LSB of 1.5 V / 1023")
    assert convert.ideal_code(0.25, 0.25, 1.75) == pytest.approx(0.0)
    assert convert.ideal_code(1.75, 0.25, 1.75) == pytest.approx(1023.0)
    assert convert.ideal_code(0.30, 0.25, 1.75) == pytest.approx(34.1, abs=1e-9)
    assert convert.ideal_code(1.60, 0.25, 1.75) == pytest.approx(920.7, abs=1e-9)


def test_code_error_is_a_magnitude_in_lsb():
    assert convert.code_error(36, 0.30, 0.25, 1.75) == pytest.approx(1.9, abs=1e-9)
    assert convert.code_error(32, 0.30, 0.25, 1.75) == pytest.approx(2.1, abs=1e-9)
    assert convert.code_error(34, 0.30, 0.25, 1.75) < convert.code_error(36, 0.30, 0.25, 1.75)


def test_inputs_outside_the_span_expect_the_end_codes():
    print("checking saturated codes at 0.20 V and 1.80 V")
    assert convert.expected_code(0.20, 0.25, 1.75) == 0.0
    assert convert.expected_code(1.80, 0.25, 1.75) == 1023.0
    assert convert.code_error(0, 0.20, 0.25, 1.75) == 0.0
    assert convert.code_error(3, 0.20, 0.25, 1.75) == pytest.approx(3.0)
    assert convert.code_error(1020, 1.80, 0.25, 1.75) == pytest.approx(3.0)
    assert convert.expected_code(0.30, 0.25, 1.75) == pytest.approx(34.1, abs=1e-9)


def test_span_test_excludes_both_references():
    assert convert.in_span(0.30, 0.25, 1.75)
    assert not convert.in_span(0.20, 0.25, 1.75)
    assert not convert.in_span(1.80, 0.25, 1.75)
    assert not convert.in_span(0.25, 0.25, 1.75)


def test_swapped_references_move_the_code():
    assert convert.ideal_code(0.30, 1.75, 0.25) == pytest.approx(988.9, abs=1e-9)


def test_figures_take_the_last_value_and_skip_other_lines():
    text = "code = 12\nnoise here\nvhold_change_mv = -0.25\ncode = 34\nbad = nan\n"
    found = convert.figures(text)
    assert found == {"code": 34.0, "vhold_change_mv": -0.25}


def test_stop_time_covers_the_crossing():
    short = convert.stop_time(0.55, 0.25, 1.75, "short")
    assert short > convert.FIRST_COUNT + convert.ideal_code(0.55, 0.25, 1.75) * 10e-9
    assert short < convert.stop_time(0.30, 0.25, 1.75, "short") + 2.1e-6
    assert convert.stop_time(0.30, 0.25, 1.75, "full") == convert.FRAME_STOP
    assert convert.stop_time(1.80, 0.25, 1.75, "above") == convert.FRAME_STOP
    below = convert.stop_time(0.20, 0.25, 1.75, "short")
    assert convert.FIRST_COUNT + 20e-9 < below < convert.stop_time(0.30, 0.25, 1.75, "short")


def test_body_drops_title_and_end(tmp_path, monkeypatch):
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\nR1 a 0 1k\n.end\n")
    monkeypatch.setattr(convert, "ROOT", str(tmp_path))
    assert convert.body("deck.sp") == "R1 a 0 1k"


def test_script_fails_without_signoff_environment():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, SCRIPT, "--mode", "short"], capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "error_" not in result.stdout


def test_script_refuses_an_unknown_mode():
    result = subprocess.run([sys.executable, SCRIPT, "--mode", "long"], capture_output=True, text=True)
    assert result.returncode != 0
