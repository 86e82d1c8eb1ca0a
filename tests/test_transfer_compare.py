import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import transfer_compare  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "scripts", "transfer_compare.py")


def transistor_log(points, garble=None):
    """Transfer output with (tag, code, error, INL) a level."""
    lines = ["lock_vctrl_v = 1.40180"]
    for tag, code, error, inl in points:
        lines += [f"code_{tag} = {code}", f"error_{tag}_lsb = {error}", f"inl_{tag}_lsb = {inl}"]
    text = "\n".join(lines) + "\n"
    if garble:
        text = text.replace(f"{garble} = ", f"{garble} = abc", 1)
    return text


def model_log(points):
    return "".join(f"transfer_inl_{tag}_lsb = {inl}\n" for tag, inl in points) + "snr_db = 60.7\n"


TRANSISTOR = [("027", 14, 0.36, 0.0), ("058", 226, 0.94, 0.246), ("092", 458, 1.06, 0.0)]


def write_run(root, corner, transistor_text, model_text):
    for bench, text in (("transfer", transistor_text), ("model", model_text)):
        folder = os.path.join(root, bench, "spec", bench, corner)
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, "command.log"), "w") as handle:
            handle.write(text)


def run(root, corners="tt"):
    return subprocess.run([sys.executable, SCRIPT, "--transfer", os.path.join(root, "transfer"),
                           "--model", os.path.join(root, "model"), "--corners", corners],
                          capture_output=True, text=True)


def test_difference_is_transistor_less_model():
    print("checking the INL difference's sign and size at each level")
    transistor = transfer_compare.convert.figures(transistor_log(TRANSISTOR))
    model = transfer_compare.convert.figures(model_log([("027", 0.0), ("058", -0.3), ("092", 0.0)]))
    rows = transfer_compare.compare(transistor, model)
    assert [row[0] for row in rows] == ["027", "058", "092"]
    assert rows[1][1] == 226
    assert rows[1][5] == pytest.approx(0.546)
    assert [row[6] for row in rows] == [False, True, False]


def test_error_over_four_lsb_is_a_miss():
    points = [("027", 14, 0.36, 0.0), ("058", 229, 4.2, 0.1), ("092", 458, 1.06, 0.0)]
    rows = transfer_compare.compare(transfer_compare.convert.figures(transistor_log(points)),
                                    transfer_compare.convert.figures(model_log([("027", 0), ("058", 0.1), ("092", 0)])))
    assert [row[6] for row in rows] == [False, True, False]


def test_signed_worst_in_either_order():
    assert transfer_compare.signed_worst([0.2, -0.6]) == -0.6
    assert transfer_compare.signed_worst([-0.6, 0.2]) == -0.6
    assert transfer_compare.signed_worst([0.6, -0.2]) == 0.6
    assert transfer_compare.signed_worst([-0.2, 0.6]) == 0.6


def test_whole_run_passes_and_prints_its_worst(tmp_path):
    print("checking a run without misses end to end")
    write_run(str(tmp_path), "tt", transistor_log(TRANSISTOR), model_log([("027", 0.0), ("058", 0.1), ("092", 0.0)]))
    result = run(str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert "tt_worst_error_lsb = 1.060" in result.stdout
    assert "tt_worst_model_delta_lsb = 0.146" in result.stdout
    assert "misses = 0" in result.stdout


def test_whole_run_with_a_miss_fails_and_lists_it(tmp_path):
    write_run(str(tmp_path), "tt", transistor_log(TRANSISTOR), model_log([("027", 0.0), ("058", -0.3), ("092", 0.0)]))
    result = run(str(tmp_path))
    assert result.returncode != 0
    assert "0.58 V   226  +0.940  +0.246  -0.300  +0.546  MISS" in result.stdout
    assert "misses = 1" in result.stdout


@pytest.mark.parametrize("case", ["garbled", "model level missing", "corner missing", "two levels"])
def test_missing_or_garbled_input_fails(tmp_path, case):
    print(f"checking that a {case} input fails")
    model_points = [("027", 0.0), ("058", 0.1), ("092", 0.0)]
    transistor_text = transistor_log(TRANSISTOR)
    if case == "garbled":
        transistor_text = transistor_log(TRANSISTOR, garble="inl_058_lsb")
    if case == "model level missing":
        model_points = model_points[:2]
    if case == "two levels":
        transistor_text = transistor_log(TRANSISTOR[:2])
    write_run(str(tmp_path), "tt", transistor_text, model_log(model_points))
    result = run(str(tmp_path), "tt,slow" if case == "corner missing" else "tt")
    assert result.returncode != 0
    assert "transfer_compare:" in result.stderr


def test_levels_tagged_in_millivolts_sort_among_the_others():
    print("checking that 1.234 V sorts between 1.07 V and 1.26 V")
    figures = {"code_107": 559, "code_1234": 673, "code_126": 690, "code_027": 15}
    assert transfer_compare.tags(figures) == ["027", "107", "1234", "126"]


def test_tag_level_reads_both_widths_and_refuses_others():
    assert transfer_compare.convert.tag_level("055") == pytest.approx(0.55)
    assert transfer_compare.convert.tag_level("1234") == pytest.approx(1.234)
    for text in ("55", "12345", "1.2", "abc"):
        with pytest.raises(ValueError):
            transfer_compare.convert.tag_level(text)
