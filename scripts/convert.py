#!/usr/bin/env python3
"""Whole-converter conversions on transistors, with the servo preset near lock."""
import argparse
import os
import re
import subprocess
import sys
import threading

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
LEVELS = {"short": [0.20, 0.30, 0.55], "full": [1.60], "above": [1.80]}
WHOLE_FRAME = ("full", "above")
INCLUDES = ["ip/poiram_servo.spice"]
TOP = "ip/poiram_top.spice"
TOP_COPY = "poiram_top_power.spice"
SUPPLY = "avdd"
COSIM = "benches/ctrl_cosim.inc"
LOGIC = "build/rtl/poiram_ctrl_cosim.vvp"
FRAME_STOP = 11.3e-6
FIRST_COUNT = 0.4e-6
MARGIN_COUNTS = 40
DECK_TIMEOUT = 3000
ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
               "SIGNOFF_VRB", "SIGNOFF_VRT", "PDK_ROOT")

# AVDD power groups, by instance of poiram_top
POWER_GROUPS = {
    "preamp_uw": ("xpre",),
    "latch_clock_uw": ("xlatch", "xls_clk"),
    "bias_uw": ("xbias",),
    "ramp_uw": ("xramp",),
    "servo_uw": ("xservo",),
    "control_shifters_uw": ("xls_rst", "xls_src", "xls_trk", "xls_samp", "xls_sbot", "xls_xfer", "xls_srst"),
    "sampler_uw": ("xsh",),
}
POWER_TOLERANCE_UW = 0.5


def stop_time(level, bottom, top, mode):
    """A whole frame for the power figure or a code of 1023, else just past the code's strobe."""
    if mode in WHOLE_FRAME:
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


def level_tag(level):
    """Three-digit tag of an input level in units of 10 mV, as in code_055."""
    return f"{round(level * 100):03d}"


def body(path):
    """A deck without its title line and without .end."""
    with open(os.path.join(ROOT, path)) as deck:
        lines = deck.read().splitlines()[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".end")


def statements(text):
    """SPICE statements of a netlist, each with its continuation lines joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.split(";", 1)[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise ValueError("continuation line before any statement")
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def split_supply(text, cell="poiram_top", supply=SUPPLY):
    """Give each instance of a subcircuit its own supply node, fed from the supply by a 0 V source.

    Returns the rewritten netlist and the instances in their order. A device of the cell itself
    on the supply, or a new node name that is taken already, is an error.
    """
    lines = statements(text)
    headers = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell]]
    if len(headers) != 1:
        raise ValueError(f"expected one .subckt {cell}, found {len(headers)}")
    start = headers[0]
    ends = [i for i in range(start + 1, len(lines)) if lines[i].lower().split()[0] == ".ends"]
    if not ends:
        raise ValueError(f".subckt {cell} has no .ends")
    end = ends[0]
    if supply not in lines[start].lower().split()[2:]:
        raise ValueError(f"{cell} has no {supply} port")

    # split the supply instance by instance
    nodes = {word for line in lines[start:end] for word in line.lower().split()}
    instances = []
    rewritten = [lines[start]]
    for line in lines[start + 1:end]:
        words = line.split()
        lowered = [word.lower() for word in words]
        if supply not in lowered[1:]:
            rewritten.append(line)
            continue
        name = lowered[0]
        if not name.startswith("x") or lowered.count(supply) != 1:
            raise ValueError(f"{words[0]}: only an instance with one {supply} pin can be split")
        node = f"{supply}_{name}"
        if node in nodes:
            raise ValueError(f"{node} is a node of {cell} already")
        words[lowered.index(supply)] = node
        rewritten.append(f"Vpower_{name} {supply} {node} 0")
        rewritten.append(" ".join(words))
        instances.append(name)
    if not instances:
        raise ValueError(f"no instance of {cell} is on {supply}")
    rewritten.append(lines[end])
    return "\n".join(lines[:start] + rewritten + lines[end + 1:]) + "\n", instances


def group_power(instance_power, groups=POWER_GROUPS):
    """Sum each group's instances; every instance must be in exactly one group, and every member present."""
    members = [name for names in groups.values() for name in names]
    twice = sorted({name for name in members if members.count(name) > 1})
    if twice:
        raise ValueError(f"in more than one power group: {', '.join(twice)}")
    orphans = sorted(set(instance_power) - set(members))
    if orphans:
        raise ValueError(f"in no power group: {', '.join(orphans)}")
    missing = sorted(set(members) - set(instance_power))
    if missing:
        raise ValueError(f"missing from the run: {', '.join(missing)}")
    return {group: sum(instance_power[name] for name in names) for group, names in groups.items()}


def check_power_sum(parts, total, tolerance=POWER_TOLERANCE_UW):
    """Fail unless the parts add up to the total within the tolerance."""
    difference = sum(parts.values()) - total
    if abs(difference) > tolerance:
        raise ValueError(f"block powers add up to {sum(parts.values()):.2f} uW against {total:.2f} uW")
    return difference


def power_measures(instances, supply_voltage, top_instance="xtop"):
    """Control lines that average each instance's supply current over the frame and print its power."""
    lines = []
    for name in instances:
        current = f"i_{name}"
        lines += [
            f"  let {current} = 1e9",
            f"  meas tran {current} avg i(v.{top_instance}.vpower_{name}) from=$&t_start to=$&t_end",
            f"  if {current} gt 1e8",
            f'    echo "convert: no supply current for {name}"',
            "    quit 1",
            "  end",
            f"  let power_{name}_uw = {current} * {supply_voltage} * 1e6",
            f'  echo "power_{name}_uw = $&power_{name}_uw"',
        ]
    return "\n".join(lines)


def power_saves(instances, top_instance="xtop"):
    return " ".join(f"i(v.{top_instance}.vpower_{name})" for name in instances)


def write_spiceinit(directory):
    pdk = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    with open(os.path.join(directory, ".spiceinit"), "w") as init:
        init.write("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n")
        for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
            init.write(f"osdi {os.path.join(pdk, model)}\n")
        init.write(f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")


def run_deck(directory, name, text, timeout=DECK_TIMEOUT):
    """Run one deck in the bench folder; return its figures and its own CPU seconds.

    The CPU time is taken from wait4 on the run itself, so that decks running side by side
    in threads each get their own figure.
    """
    path = os.path.join(directory, name + ".sp")
    with open(path, "w") as deck:
        deck.write(text)
    log_path = os.path.join(directory, name + ".log")
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", path], cwd=directory, stdout=log, stderr=subprocess.STDOUT)
        timer = threading.Timer(timeout, process.kill)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    with open(log_path) as log:
        text = log.read()
    if process.returncode != 0 or re.search(r"^\s*Error", text, re.M):
        raise RuntimeError(f"{name}: ngspice failed, see {name}.log")
    return figures(text), usage.ru_utime + usage.ru_stime


def require_environment(tool, names):
    """Stop unless every named variable is set and not empty."""
    for name in names:
        if not os.environ.get(name):
            sys.exit(f"{tool}: {name} is not set")


def header(title):
    return "\n".join([title, f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}"])


class Converter:
    """The trimmed lock point and the generated netlists of one run folder, for any number of levels."""

    def __init__(self, tool, directory):
        self.tool = tool
        self.directory = directory
        self.bottom = float(os.environ["SIGNOFF_VRB"])
        self.top = float(os.environ["SIGNOFF_VRT"])
        write_spiceinit(directory)

        # find the lock point on the ramp core
        print(f"{tool}: trimming vctrl on the ramp core", file=sys.stderr)
        trim, _ = run_deck(directory, "trim", header("poiram lock trim") + "\n" + body("benches/ramp_inl.sp") + "\n.end\n")
        if "vctrl_v" not in trim:
            sys.exit(f"{tool}: trim gave no lock point")
        self.lock = trim["vctrl_v"]

        # write the top with one supply node an instance
        with open(os.path.join(ROOT, TOP)) as source:
            top_text, self.instances = split_supply(source.read())
        with open(os.path.join(directory, TOP_COPY), "w") as copy:
            copy.write(top_text)
        print(f"{tool}: {TOP_COPY} splits {SUPPLY} over {len(self.instances)} instances", file=sys.stderr)

        # link the built logic into the run folder, since Icarus is given a short relative path
        logic = os.path.join(ROOT, LOGIC)
        if not os.path.isfile(logic):
            sys.exit(f"{tool}: {LOGIC} is not built (make rtl)")
        link = os.path.join(directory, "ctrl.vvp")
        if os.path.lexists(link):
            os.remove(link)
        os.symlink(logic, link)

        self.includes = "\n".join(f".include {os.path.join(ROOT, path)}" for path in INCLUDES)
        self.includes += f"\n.include {os.path.join(directory, TOP_COPY)}"
        with open(os.path.join(ROOT, COSIM)) as cosim:
            self.includes += "\n" + cosim.read().replace("$ROOT/" + LOGIC, "ctrl.vvp")
        self.frame = body("benches/convert.sp")

    def deck(self, level, mode):
        supply = os.environ["SIGNOFF_VDD"]
        replacements = {
            "@VIN@": f"{level}",
            "@VLOCK@": f"{self.lock:.5f}",
            "@TSTOP@": f"{stop_time(level, self.bottom, self.top, mode):.4g}",
            "@VDD@": supply,
            "@VRT@": os.environ["SIGNOFF_VRT"],
            "@INSPAN@": "1" if in_span(level, self.bottom, self.top) else "0",
            "@POWER_SAVE@": power_saves(self.instances),
            "@POWER_MEASURES@": power_measures(self.instances, supply),
        }
        text = self.frame
        for key, value in replacements.items():
            if key not in text:
                raise ValueError(f"benches/convert.sp has no {key}")
            text = text.replace(key, value)
        return header(f"poiram conversion of {level} V") + "\n" + self.includes + "\n" + text + "\n.end\n"

    def convert(self, level, mode):
        """Convert one level; return the figures that the mode needs and the CPU seconds."""
        print(f"{self.tool}: converting {level:.2f} V", file=sys.stderr)
        result, cpu = run_deck(self.directory, f"convert_{level_tag(level)}", self.deck(level, mode))
        needed = ["code"]
        if in_span(level, self.bottom, self.top):
            needed.append("vhold_change_mv")
        if mode == "full":
            needed += ["avdd_uw"] + [f"power_{name}_uw" for name in self.instances]
        missing = [name for name in needed if name not in result]
        if missing:
            raise RuntimeError(f"{', '.join(missing)} missing for {level} V")
        print(f"{self.tool}: {level:.2f} V gave code {int(result['code'])} in {cpu:.0f} s", file=sys.stderr)
        return result, cpu


def print_power(result, instances):
    """Print each group's AVDD power and check that the groups add up to the whole."""
    instance_power = {name: result[f"power_{name}_uw"] for name in instances}
    parts = group_power(instance_power)
    for group, power in parts.items():
        print(f"{group} = {power:.2f}")
    difference = check_power_sum(parts, result["avdd_uw"])
    print(f"power_sum_difference_uw = {difference:.3f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mode", choices=sorted(LEVELS), required=True)
    args = parser.parse_args()

    require_environment("convert", ENVIRONMENT)
    converter = Converter("convert", os.environ["SIGNOFF_DIR"])
    print(f"lock_vctrl_v = {converter.lock:.5f}")
    lsb = (converter.top - converter.bottom) / 1023

    # convert each level from the reset state
    for level in LEVELS[args.mode]:
        tag = level_tag(level)
        try:
            result, cpu = converter.convert(level, args.mode)
        except RuntimeError as error:
            sys.exit(f"convert: {error}")
        print(f"code_{tag} = {int(result['code'])}")
        print(f"error_{tag}_lsb = {code_error(result['code'], level, converter.bottom, converter.top):.3f}")
        if in_span(level, converter.bottom, converter.top):
            print(f"vhold_change_{tag}_lsb = {result['vhold_change_mv'] * 1e-3 / lsb:.4f}")
        print(f"cpu_{tag}_s = {cpu:.1f}")
        if args.mode == "full":
            print(f"avdd_uw = {result['avdd_uw']:.2f}")
            try:
                print_power(result, converter.instances)
            except ValueError as error:
                sys.exit(f"convert: {error}")


if __name__ == "__main__":
    main()
