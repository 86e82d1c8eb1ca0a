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


def single(level, previous=None):
    return convert.Run(level if previous is None else previous, (convert.Frame(level, convert.level_tag(level)),))


def test_stop_time_covers_the_crossing():
    short = convert.stop_time(single(0.55), 0.25, 1.75, "short")
    assert short > convert.FIRST_COUNT + convert.ideal_code(0.55, 0.25, 1.75) * 10e-9
    assert short < convert.stop_time(single(0.30), 0.25, 1.75, "short") + 2.1e-6
    below = convert.stop_time(single(0.20), 0.25, 1.75, "short")
    assert convert.FIRST_COUNT + 20e-9 < below < convert.stop_time(single(0.30), 0.25, 1.75, "short")


def test_stop_time_of_a_whole_frame_and_of_frame_after_frame():
    print("checking the stop of a whole frame and of a second frame at 0.30 V")
    assert convert.stop_time(single(1.80), 0.25, 1.75, "above") > convert.FIRST_COUNT + convert.FRAME
    two = convert.Run(0.25, (convert.Frame(1.60, "160"), convert.Frame(0.30, "160_030")))
    stop = convert.stop_time(two, 0.25, 1.75, "full")
    crossing = convert.FIRST_COUNT + convert.FRAME + convert.ideal_code(0.30, 0.25, 1.75) * 10e-9
    assert crossing < stop < crossing + 1e-6


def test_input_wave_steps_in_the_recovery_before_the_next_frame():
    assert convert.input_wave(single(0.55, previous=1.75)) == "0.55"
    two = convert.Run(0.25, (convert.Frame(1.60, "160"), convert.Frame(0.30, "160_030")))
    wave = convert.input_wave(two)
    assert wave.startswith("pwl(0 1.6 ")
    fields = [float(field) for field in wave[4:-1].split()]
    times, levels = fields[0::2], fields[1::2]
    assert levels == [1.6, 1.6, 0.3]
    ramp_end = convert.FIRST_COUNT + 1023 * 10e-9
    hold = convert.FIRST_COUNT + 1074 * 10e-9
    assert ramp_end < times[1] < times[2] < hold


def test_with_params_replaces_one_line_each():
    text = ".param held=1.0\nR1 a 0 1k\n.param vctrl_fixed=0\n"
    changed = convert.with_params(text, held=0.3, vctrl_fixed="1.2")
    assert ".param held=0.3\n" in changed
    assert ".param vctrl_fixed=1.2\n" in changed
    assert "R1 a 0 1k" in changed
    with pytest.raises(ValueError):
        convert.with_params(text, missing=1)
    with pytest.raises(ValueError):
        convert.with_params(text + ".param held=2\n", held=1)


def test_trim_deck_takes_the_held_input_and_a_fixed_vctrl():
    text = convert.with_params(convert.body(convert.TRIM_DECK), held=0.3, vctrl_fixed=1.5)
    assert "Vmid mid_src 0 {held}" in text


def test_every_run_names_its_frames_once():
    tags = [frame.tag for runs in convert.RUNS.values() for run in runs for frame in run.frames]
    assert len(tags) == len(set(tags))
    assert {"030", "055", "160"} <= set(tags)
    for runs in convert.RUNS.values():
        for run in runs:
            assert 0.2 <= run.previous <= 1.8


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


CASES = os.path.join(HERE, "cases")
TOP_CASE = os.path.join(CASES, "power_top.spice")


def read_case(name):
    with open(os.path.join(CASES, name)) as case:
        return case.read()


def test_statements_join_continuations_and_drop_comments():
    text = "* title\nxa a b\n+ c sub ; note\n\nR1 a 0 1k\n"
    assert convert.statements(text) == ["xa a b c sub", "R1 a 0 1k"]
    with pytest.raises(ValueError):
        convert.statements("+ a b\n")


def test_split_supply_gives_each_instance_its_own_node():
    print("splitting avdd over the instances of a small top")
    text, instances = convert.split_supply(read_case("power_top.spice"))
    assert instances == ["xls_clk", "xamp", "xbias"]
    lines = convert.statements(text)
    assert "xls_clk clk clk_a clk_a_b dvdd dvss avdd_xls_clk avss poiram_ls_up" in lines
    assert "Vpower_xls_clk avdd avdd_xls_clk 0" in lines
    assert "xamp in out clk_a avdd_xamp avss amp" in lines
    assert "xbias nbias avdd_xbias avss poiram_bias w=2u" in lines
    assert "xdown out comp dvdd dvss avss poiram_ls_down" in lines
    assert ".subckt poiram_top in out clk avdd avss dvdd dvss" in lines
    assert "R1 a avdd 1k" in lines
    assert lines.count(".ends poiram_top") == 1


def test_split_supply_of_the_product_top_matches_the_power_groups():
    print("checking that every avdd instance of poiram_top is in one power group")
    with open(os.path.join(HERE, "..", convert.TOP)) as top:
        _, instances = convert.split_supply(top.read())
    parts = convert.group_power({name: 1.0 for name in instances})
    assert sum(parts.values()) == len(instances)
    assert "xls_comp" not in instances


def test_split_supply_refuses_a_device_of_the_top_on_the_supply():
    text = read_case("power_top.spice").replace("xdown out", "Cdecouple avdd avss 1p\nxdown out")
    with pytest.raises(ValueError, match="Cdecouple"):
        convert.split_supply(text)


def test_split_supply_refuses_a_taken_node_name():
    text = read_case("power_top.spice").replace("xdown out comp", "xdown avdd_xamp comp")
    with pytest.raises(ValueError, match="avdd_xamp"):
        convert.split_supply(text)


def test_split_supply_fails_without_the_cell_or_its_port():
    with pytest.raises(ValueError):
        convert.split_supply(read_case("power_top.spice"), cell="poiram_other")
    with pytest.raises(ValueError):
        convert.split_supply(read_case("power_top.spice").replace(".ends poiram_top\n", ""))
    with pytest.raises(ValueError):
        convert.split_supply(read_case("power_top.spice"), supply="vpp")


GROUPS = {"a_uw": ("xa",), "b_uw": ("xb", "xc")}


def test_group_power_adds_each_group():
    parts = convert.group_power({"xa": 10.0, "xb": 2.0, "xc": 5.0}, GROUPS)
    assert parts == {"a_uw": 10.0, "b_uw": 7.0}


def test_group_power_fails_on_an_instance_in_no_group():
    with pytest.raises(ValueError, match="xd"):
        convert.group_power({"xa": 10.0, "xb": 2.0, "xc": 5.0, "xd": 1.0}, GROUPS)


def test_group_power_fails_on_a_missing_instance():
    with pytest.raises(ValueError, match="xc"):
        convert.group_power({"xa": 10.0, "xb": 2.0}, GROUPS)


def test_group_power_fails_on_an_instance_in_two_groups():
    with pytest.raises(ValueError, match="xa"):
        convert.group_power({"xa": 1.0, "xb": 2.0}, {"a_uw": ("xa",), "b_uw": ("xa", "xb")})


def test_power_sum_holds_within_the_tolerance_either_way():
    print("checking the sum of block powers against the whole")
    parts = {"a_uw": 100.0, "b_uw": 50.0}
    assert convert.check_power_sum(parts, 150.2) == pytest.approx(-0.2)
    assert convert.check_power_sum(parts, 149.8) == pytest.approx(0.2)
    with pytest.raises(ValueError):
        convert.check_power_sum(parts, 151.0)
    with pytest.raises(ValueError):
        convert.check_power_sum(parts, 149.0)
    with pytest.raises(ValueError):
        convert.check_power_sum(parts, 300.0)


def test_print_power_reports_groups_and_fails_on_a_short_sum(capsys):
    instances = [name for names in convert.POWER_GROUPS.values() for name in names]
    result = {f"power_{name}_uw": 2.0 for name in instances}
    result["power_xpre_uw"] = 80.0
    result["avdd_uw"] = 80.0 + 2.0 * (len(instances) - 1)
    convert.print_power(result, instances)
    printed = convert.figures(capsys.readouterr().out)
    assert printed["preamp_uw"] == pytest.approx(80.0)
    assert printed["control_shifters_uw"] == pytest.approx(14.0)
    assert printed["latch_clock_uw"] == pytest.approx(4.0)
    result["avdd_uw"] += 5.0
    with pytest.raises(ValueError):
        convert.print_power(result, instances)


def test_power_measures_check_each_source():
    text = convert.power_measures(["xpre", "xsh"], "3.3")
    assert "meas tran i_xpre avg i(v.xtop.vpower_xpre) from=$&t_start to=$&t_end" in text
    assert "let power_xsh_uw = i_xsh * 3.3 * 1e6" in text
    assert text.count("quit 1") == 2
    assert convert.power_saves(["xpre", "xsh"]) == "i(v.xtop.vpower_xpre) i(v.xtop.vpower_xsh)"


def test_conversion_deck_has_every_placeholder():
    text = convert.body("benches/convert.sp")
    for key in ("@VIN@", "@VPREVIOUS@", "@VLOCK@", "@TSTOP@", "@VDD@", "@VRT@", "@FRAMES@", "@INSPAN@",
                "@POWER_SAVE@", "@POWER_MEASURES@"):
        assert key in text


def test_level_tags_in_ten_millivolts():
    assert convert.level_tag(0.55) == "055"
    assert convert.level_tag(1.07) == "107"
    assert convert.level_tag(0.2) == "020"


def test_level_tags_of_finer_levels_in_millivolts():
    assert convert.level_tag(1.234) == "1234"
    assert convert.level_tag(0.305) == "0305"
    assert convert.level_tag(1.23) != convert.level_tag(1.234)


def test_frame_figures_name_each_frame_by_its_tag():
    print("checking the figures of a two-frame run")
    converter = object.__new__(convert.Converter)
    converter.bottom, converter.top = 0.25, 1.75
    two = convert.Run(0.25, (convert.Frame(1.60, "160"), convert.Frame(0.30, "160_030")))
    result = {"code_1": 922, "vhold_change_mv_1": 1.5 / 1023 * 1e3, "code_2": 32, "vhold_change_mv_2": -0.0733}
    found = convert.figures("\n".join(converter.frame_figures(two, result)))
    assert found["code_160"] == 922
    assert found["error_160_lsb"] == pytest.approx(1.3, abs=1e-3)
    assert found["vhold_change_160_lsb"] == pytest.approx(1.0, abs=1e-4)
    assert found["code_160_030"] == 32
    assert found["error_160_030_lsb"] == pytest.approx(2.1, abs=1e-3)
    assert found["vhold_change_160_030_lsb"] == pytest.approx(-0.05, abs=1e-3)


def test_frame_figures_skip_the_held_change_outside_the_span():
    converter = object.__new__(convert.Converter)
    converter.bottom, converter.top = 0.25, 1.75
    found = convert.figures("\n".join(converter.frame_figures(single(0.20), {"code_1": 0})))
    assert found == {"code_020": 0, "error_020_lsb": 0.0}
    with pytest.raises(KeyError):
        converter.frame_figures(single(0.30), {"code_1": 36})
