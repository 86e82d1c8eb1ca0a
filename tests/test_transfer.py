import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import transfer  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "scripts", "transfer.py")
LEVELS = [0.27, 0.58, 0.92, 1.26, 1.71]


def test_straight_line_gives_zero_inl():
    print("checking that a gain and offset error alone leave no INL")
    errors = [1.5 + 2.0 * (level - 0.27) for level in LEVELS]
    inl, peak = transfer.endpoint_inl(LEVELS, errors)
    assert max(abs(value) for value in inl) < 1e-12
    assert abs(peak) < 1e-12


def test_bow_gives_its_peak_with_its_sign():
    print("checking a bow of +3 LSB and one of -3 LSB")
    bow = [3.0 * (1 - ((level - 0.99) / 0.72) ** 2) for level in LEVELS]
    inl, peak = transfer.endpoint_inl(LEVELS, [0.5 + value for value in bow])
    assert peak == pytest.approx(3.0 * (1 - ((0.92 - 0.99) / 0.72) ** 2))
    assert inl[0] == pytest.approx(0.0) and inl[-1] == pytest.approx(0.0)
    _, peak_down = transfer.endpoint_inl(LEVELS, [-value for value in bow])
    assert peak_down == pytest.approx(-peak)


def test_peak_picks_the_largest_magnitude_in_either_order():
    levels = [0.3, 0.6, 0.9, 1.2, 1.5]
    _, peak = transfer.endpoint_inl(levels, [0.0, 1.0, 0.0, -2.0, 0.0])
    assert peak == pytest.approx(-2.0)
    _, peak = transfer.endpoint_inl(levels, [0.0, -2.0, 0.0, 1.0, 0.0])
    assert peak == pytest.approx(-2.0)
    _, peak = transfer.endpoint_inl(levels, [0.0, 2.0, 0.0, -1.0, 0.0])
    assert peak == pytest.approx(2.0)


def test_points_out_of_order_are_sorted_by_level():
    inl, peak = transfer.endpoint_inl([1.5, 0.3, 0.9], [4.0, 0.0, 3.0])
    assert inl == pytest.approx([0.0, 1.0, 0.0])
    assert peak == pytest.approx(1.0)


def test_fewer_than_three_points_fail():
    with pytest.raises(ValueError):
        transfer.endpoint_inl([0.3, 1.5], [0.0, 1.0])
    with pytest.raises(ValueError):
        transfer.endpoint_inl([0.3, 0.9, 1.5], [0.0, 1.0])


def test_garbled_points_fail():
    with pytest.raises(ValueError):
        transfer.endpoint_inl([0.3, 0.9, 1.5], [0.0, float("nan"), 1.0])
    with pytest.raises(ValueError):
        transfer.endpoint_inl([0.3, 0.3, 1.5], [0.0, 0.5, 1.0])


def test_code_errors_against_the_ideal_code():
    print("checking signed code errors in LSB of 1.5 V / 1023")
    codes = {0.30: 35, 1.60: 919}
    errors = transfer.code_errors([0.30, 1.60], codes, 0.25, 1.75)
    assert errors == pytest.approx([0.9, -1.7], abs=1e-9)


def test_a_missing_code_fails():
    with pytest.raises(ValueError, match="0.92"):
        transfer.code_errors([0.27, 0.92, 1.71], {0.27: 14, 1.71: 997}, 0.25, 1.75)
    with pytest.raises(ValueError):
        transfer.code_errors([0.27], {0.27: float("nan")}, 0.25, 1.75)


def test_levels_from_the_environment():
    assert transfer.parse_levels("1.07,0.27, 0.92", 0.25, 1.75) == [0.27, 0.92, 1.07]
    for text in ("", "0.27,,0.92", "0.27;0.92", "0.20,0.92", "1.80", "0.2711,0.2712"):
        with pytest.raises(ValueError):
            transfer.parse_levels(text, 0.25, 1.75)


def test_job_count():
    assert transfer.parse_jobs("3") == 3
    for text in ("0", "-1", "two", ""):
        with pytest.raises(ValueError):
            transfer.parse_jobs(text)


def test_default_levels_are_inside_the_span_and_off_a_grid():
    levels = transfer.parse_levels(",".join(str(level) for level in transfer.LEVELS), 0.25, 1.75)
    assert len(levels) >= 9
    steps = {round(later - earlier, 3) for earlier, later in zip(levels, levels[1:])}
    assert len(steps) > 1


def test_script_fails_without_signoff_environment():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "inl_lsb" not in result.stdout
