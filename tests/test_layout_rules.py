import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "cases"))
import rule_layouts  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "scripts", "layout_rules.py")
WIDE_RULES = ["m1_e", "m1_f", "m2_e", "m2_f", "m3_e", "m3_f", "m4_e", "m4_f", "m5_e", "m5_f", "tm2_br"]


def run(path, top=rule_layouts.TOP):
    return subprocess.run([sys.executable, SCRIPT, str(path), top], capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        if line.startswith("#"):
            continue
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def measure(folder, case):
    print(f"measuring {case}")
    return figures(run(rule_layouts.write(str(folder), case)))


@pytest.mark.parametrize("case, violations, worst", [
    ("lu_b_inside", 0, 19.9),
    ("lu_b_outside", 1, 20.1),
    ("lu_b_corner_near", 0, 18.439),
    ("lu_b_corner_far", 1, 21.932),
    ("lu_b_long_strip", 1, 30.0),
    ("lu_b_guard_ring", 1, 48.0),
    ("lu_b_nwell_tie", 1, 25.0),
    ("lu_b_nsd_block", 0, 5.0),
    ("lu_b_isolated_tie_inside", 0, 19.5),
    ("lu_b_isolated_tie_outside", 1, 30.0),
    ("lu_b_island_inside", 0, 19.5),
    ("lu_b_island_outside", 1, 30.0),
    ("hierarchy", 1, 22.0),
])
def test_lu_b_distance(tmp_path, case, violations, worst):
    values = measure(tmp_path, case)
    assert values["lu_b_violations"] == violations
    assert values["lu_b_worst_um"] == pytest.approx(worst, abs=0.003)


def test_lu_b_worst_in_both_orders(tmp_path):
    for case in ("lu_b_worst_first", "lu_b_worst_last"):
        values = measure(tmp_path, case)
        assert values["lu_b_nplus_areas"] == 2
        assert values["lu_b_violations"] == 0
        assert values["lu_b_worst_um"] == pytest.approx(17.0, abs=0.003)


def test_lu_b_without_nplus_has_nothing_to_check(tmp_path):
    print("measuring lu_b_ntap_only")
    result = run(rule_layouts.write(str(tmp_path), "lu_b_ntap_only"))
    values = figures(result)
    assert values["lu_b_nplus_areas"] == 0
    assert values["lu_b_violations"] == 0
    assert "lu_b_worst_um" not in values
    assert "nothing to check" in result.stdout


def test_lu_b_without_tie_fails_every_area(tmp_path):
    print("measuring lu_b_no_tie")
    result = run(rule_layouts.write(str(tmp_path), "lu_b_no_tie"))
    values = figures(result)
    assert values["lu_b_ties"] == 0
    assert values["lu_b_violations"] == 1
    assert "lu_b_worst_um" not in values
    assert "no substrate tie" in result.stdout


@pytest.mark.parametrize("case, expected", [
    ("m1_e_inside", {}),
    ("m1_e_outside", {"m1_e": 1}),
    ("m1_e_narrow", {}),
    ("m1_e_narrow_beside_wide", {"m1_e": 1}),
    ("m1_f_inside", {}),
    ("m1_f_outside", {"m1_f": 1}),
    ("m1_f_shielded", {"m1_e": 2, "m1_f": 2}),
    ("m1_f_partly_shielded", {"m1_e": 2, "m1_f": 1}),
    ("m2_e_inside", {}),
    ("m2_e_outside", {"m2_e": 1}),
    ("m2_e_narrow", {}),
    ("m2_e_narrow_beside_wide", {"m2_e": 1}),
    ("m2_e_short_run", {}),
    ("m2_e_run_1u5", {"m2_e": 1}),
    ("m2_e_comb", {"m2_e": 2}),
    ("m2_e_jog_inside", {}),
    ("m2_e_jog_outside", {"m2_e": 1}),
    ("m2_e_jog_long", {"m2_e": 1}),
    ("m2_e_jog_spaced", {}),
    ("m3_e_outside", {"m3_e": 1}),
    ("m4_e_outside", {"m4_e": 1}),
    ("m5_e_outside", {"m5_e": 1}),
    ("m2_f_inside", {}),
    ("m2_f_outside", {"m2_f": 1}),
    ("m2_f_short_run", {}),
    ("m2_f_narrow", {}),
    ("tm2_inside", {}),
    ("tm2_outside", {"tm2_br": 1}),
    ("tm2_narrow", {}),
    ("tm2_narrow_beside_wide", {"tm2_br": 1}),
    ("tm2_short_run", {}),
    ("hierarchy", {"m2_e": 1}),
])
def test_wide_metal_spacing(tmp_path, case, expected):
    values = measure(tmp_path, case)
    for rule in WIDE_RULES:
        assert values[f"{rule}_violations"] == expected.get(rule, 0), rule
    assert values["wide_metal_violations"] == sum(expected.values())


def check_fails(result):
    assert result.returncode != 0
    assert result.stdout.strip() == ""
    assert "error" in result.stderr


def test_missing_layout_fails(tmp_path):
    print("measuring a layout that does not exist")
    check_fails(run(tmp_path / "absent.gds"))


@pytest.mark.parametrize("writer", [rule_layouts.write_garbled, rule_layouts.write_truncated])
def test_garbled_layout_fails(tmp_path, writer):
    path = writer(str(tmp_path))
    print(f"measuring {os.path.basename(path)}")
    check_fails(run(path))


def test_absent_top_cell_fails(tmp_path):
    print("measuring m2_e_outside under a cell name that it lacks")
    check_fails(run(rule_layouts.write(str(tmp_path), "m2_e_outside"), top="poiram_ramp"))


def test_layout_without_rule_layers_fails(tmp_path):
    print("measuring metal_pin_only")
    check_fails(run(rule_layouts.write(str(tmp_path), "metal_pin_only")))


def test_blocks_combine_in_both_orders(tmp_path):
    print("measuring two blocks in both orders")
    near = rule_layouts.write(str(tmp_path), "lu_b_inside")
    far = rule_layouts.write(str(tmp_path), "lu_b_long_strip")
    for layouts in ([near, rule_layouts.TOP, far, rule_layouts.TOP], [far, rule_layouts.TOP, near, rule_layouts.TOP]):
        result = subprocess.run([sys.executable, SCRIPT, *layouts], capture_output=True, text=True)
        values = figures(result)
        assert values["lu_b_violations"] == 1
        assert values["lu_b_worst_um"] == pytest.approx(30.0, abs=0.003)
        assert values["lu_b_nplus_areas"] == 1


def test_block_without_nplus_shows_in_the_combined_count(tmp_path):
    print("measuring a block without N+ beside one with it")
    empty = rule_layouts.write(str(tmp_path), "lu_b_ntap_only")
    full = rule_layouts.write(str(tmp_path), "lu_b_worst_first")
    for layouts in ([empty, rule_layouts.TOP, full, rule_layouts.TOP], [full, rule_layouts.TOP, empty, rule_layouts.TOP]):
        values = figures(subprocess.run([sys.executable, SCRIPT, *layouts], capture_output=True, text=True))
        assert values["lu_b_nplus_areas"] == 0


def test_layout_without_top_cell_argument_fails(tmp_path):
    path = rule_layouts.write(str(tmp_path), "lu_b_inside")
    result = subprocess.run([sys.executable, SCRIPT, path, rule_layouts.TOP, path], capture_output=True, text=True)
    assert result.returncode != 0
