import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import ramp_no_varactor  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "scripts", "ramp_no_varactor.py")
CASE = os.path.join(HERE, "cases", "ramp_novar_netlist.spice")
VARACTOR = "X38 tap2 ramp tap2 tap2 sg13_hv_pmos ad=0.85p pd=5.68u as=3.852p ps=24.6u w=2.5u l=2u pre_layout=0"


def read_case():
    with open(CASE) as case:
        return case.read()


def test_only_the_varactor_of_poiram_ramp_is_removed():
    print("removing the varactor; the look-alikes and the other subckts' devices stay")
    text = read_case()
    stripped, removed = ramp_no_varactor.strip_varactor(text)
    assert removed == VARACTOR
    assert stripped == text.replace(VARACTOR + "\n", "")
    for kept in ("X1 tap2 ramp tap2 tap2", "X39 tap3 ramp", "X40 tap2 ramp tap2 tap2 sg13_hv_nmos",
                 "X27 avdd avdd avdd avdd", "XM1 vcas ramp vcas vcas", "Cw173 ramp tap2"):
        assert kept in stripped


def test_a_continued_varactor_is_removed_whole():
    text = read_case().replace(" ad=0.85p pd=5.68u as=3.852p", "\n+ ad=0.85p pd=5.68u as=3.852p", 1)
    stripped, removed = ramp_no_varactor.strip_varactor(text)
    assert removed.splitlines()[0].startswith("X38 ") and removed.splitlines()[1].startswith("+ ")
    assert "3.852p" not in stripped and "X39 tap3" in stripped


def test_no_varactor_fails():
    text = read_case().replace(VARACTOR + "\n", "")
    with pytest.raises(ValueError, match="found 0"):
        ramp_no_varactor.strip_varactor(text)


def test_two_varactors_fail():
    text = read_case().replace(VARACTOR, VARACTOR + "\n" + VARACTOR.replace("X38 tap2", "X41 tap3")
                               .replace("tap2 tap2 sg13", "tap3 tap3 sg13"))
    with pytest.raises(ValueError, match="found 2"):
        ramp_no_varactor.strip_varactor(text)


def test_missing_netlist_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "missing.spice"), SIGNOFF_VDD="3.3",
               PDK_ROOT=os.environ.get("PDK_ROOT", "/nonexistent"))
    result = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing.spice" in result.stderr
    assert not (tmp_path / "ramp_inl_novar.sp").exists()
