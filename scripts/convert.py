#!/usr/bin/env python3
"""Whole-converter conversions on transistors, with the servo preset near lock."""
import argparse
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
LEVELS = {"short": [0.20, 0.30, 0.55], "full": [1.60], "above": [1.80]}
INCLUDES = ["ip/poiram_servo.spice", "ip/poiram_top.spice"]
COSIM = "benches/ctrl_cosim.inc"
LOGIC = "build/rtl/poiram_ctrl_cosim.vvp"
FRAME_STOP = 11.3e-6
FIRST_COUNT = 0.4e-6
MARGIN_COUNTS = 40


def stop_time(level, bottom, top, mode):
    """A whole frame for the power figure or a code of 1023, else just past the code's strobe."""
    if mode != "short":
        return FRAME_STOP
    return FIRST_COUNT + (expected_code(level, bottom, top) + MARGIN_COUNTS) * 10e-9


def figures(text):
    """All 'name = number' lines of an ngspice log, last value of each name."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def ideal_code(level, bottom, top):
    """Real-valued code of an input: counts of one LSB, (VRT - VRB)/1023, above VRB."""
    return (level - bottom) / ((top - bottom) / 1023)


def in_span(level, bottom, top):
    return bottom < level < top


def expected_code(level, bottom, top):
    """Ideal code, saturated at 0 and 1023 for an input outside the span."""
    return min(max(ideal_code(level, bottom, top), 0.0), 1023.0)


def code_error(code, level, bottom, top):
    return abs(code - expected_code(level, bottom, top))


def body(path):
    """A deck without its title line and without .end."""
    with open(os.path.join(ROOT, path)) as deck:
        lines = deck.read().splitlines()[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".end")


def write_spiceinit(directory):
    pdk = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    with open(os.path.join(directory, ".spiceinit"), "w") as init:
        init.write("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n")
        for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
            init.write(f"osdi {os.path.join(pdk, model)}\n")
        init.write(f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")


def run_deck(directory, name, text):
    """Run one deck in the bench folder; return its figures and the child CPU seconds."""
    path = os.path.join(directory, name + ".sp")
    with open(path, "w") as deck:
        deck.write(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(directory, name + ".log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", path], cwd=directory, stdout=log,
                                stderr=subprocess.STDOUT, timeout=3000)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(directory, name + ".log")) as log:
        text = log.read()
    if result.returncode != 0 or re.search(r"^\s*Error", text, re.M):
        raise RuntimeError(f"{name}: ngspice failed, see {name}.log")
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return figures(text), cpu


def require_environment(tool, names):
    """Stop unless every named variable is set and not empty."""
    for name in names:
        if not os.environ.get(name):
            sys.exit(f"{tool}: {name} is not set")


def header(title):
    return "\n".join([title, f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mode", choices=sorted(LEVELS), required=True)
    args = parser.parse_args()

    require_environment("convert", ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                                    "SIGNOFF_VRB", "SIGNOFF_VRT", "PDK_ROOT"))
    directory = os.environ["SIGNOFF_DIR"]
    bottom = float(os.environ["SIGNOFF_VRB"])
    top = float(os.environ["SIGNOFF_VRT"])
    write_spiceinit(directory)

    # find the lock point on the ramp core
    print("convert: trimming vctrl on the ramp core", file=sys.stderr)
    trim, cpu = run_deck(directory, "trim", header("poiram lock trim") + "\n" + body("benches/ramp_inl.sp") + "\n.end\n")
    if "vctrl_v" not in trim:
        sys.exit("convert: trim gave no lock point")
    lock = trim["vctrl_v"]
    print(f"lock_vctrl_v = {lock:.5f}")

    # convert each level from the reset state
    frame = body("benches/convert.sp")
    includes = "\n".join(f".include {os.path.join(ROOT, path)}" for path in INCLUDES)

    # link the built logic into the run folder, since Icarus is given a short relative path
    logic = os.path.join(ROOT, LOGIC)
    if not os.path.isfile(logic):
        sys.exit(f"convert: {LOGIC} is not built (make rtl)")
    link = os.path.join(directory, "ctrl.vvp")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(logic, link)
    with open(os.path.join(ROOT, COSIM)) as cosim:
        includes += "\n" + cosim.read().replace("$ROOT/" + LOGIC, "ctrl.vvp")
    for level in LEVELS[args.mode]:
        tag = f"{round(level * 100):03d}"
        print(f"convert: converting {level:.2f} V", file=sys.stderr)
        text = frame.replace("@VIN@", f"{level}").replace("@VLOCK@", f"{lock:.5f}")
        text = text.replace("@TSTOP@", f"{stop_time(level, bottom, top, args.mode):.4g}").replace("@VDD@", os.environ["SIGNOFF_VDD"])
        text = text.replace("@VRT@", os.environ["SIGNOFF_VRT"])
        text = text.replace("@INSPAN@", "1" if in_span(level, bottom, top) else "0")
        deck = header(f"poiram conversion of {level} V") + "\n" + includes + "\n" + text + "\n.end\n"
        result, cpu = run_deck(directory, f"convert_{tag}", deck)
        needed = ["code"]
        if in_span(level, bottom, top):
            needed.append("vhold_change_mv")
        if args.mode == "full":
            needed.append("avdd_uw")
        for name in needed:
            if name not in result:
                sys.exit(f"convert: {name} missing for {level} V")
        lsb = (top - bottom) / 1023
        print(f"code_{tag} = {int(result['code'])}")
        print(f"error_{tag}_lsb = {code_error(result['code'], level, bottom, top):.3f}")
        if "vhold_change_mv" in needed:
            print(f"vhold_change_{tag}_lsb = {result['vhold_change_mv'] * 1e-3 / lsb:.4f}")
        print(f"cpu_{tag}_s = {cpu:.1f}")
        if args.mode == "full":
            print(f"avdd_uw = {result['avdd_uw']:.2f}")


if __name__ == "__main__":
    main()
