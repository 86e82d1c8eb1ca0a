#!/usr/bin/env python3
"""Whole-converter conversions on transistors, each after a full frame, with the servo preset near lock."""
import argparse
import os
import re
import subprocess
import sys
import threading
from collections import namedtuple

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import ramp_inl  # noqa: E402

# A run starts where the frame before it left the converter: its ramp at VRT, its input
# on C_H and the sequence parked at R32. It then converts one input a frame.
Run = namedtuple("Run", "previous frames")
Frame = namedtuple("Frame", "level tag")
RUNS = {
    "short": [Run(0.20, (Frame(0.20, "020"),)), Run(0.30, (Frame(0.30, "030"),)),
              Run(0.55, (Frame(0.55, "055"),)), Run(1.75, (Frame(0.30, "175_030"),))],
    "full": [Run(0.25, (Frame(1.60, "160"), Frame(0.30, "160_030")))],
    "above": [Run(1.80, (Frame(1.80, "180"),))],
}
WHOLE_FRAME = ("full", "above")
INCLUDES = ["ip/poiram_servo.spice"]
TOP = "ip/poiram_top.spice"
TOP_COPY = "poiram_top_power.spice"
SUPPLY = "avdd"
COSIM = "benches/ctrl_cosim.inc"
LOGIC = "build/rtl/poiram_ctrl_cosim.vvp"
TRIM_DECK = "benches/ramp_inl.sp"
PERIOD = 10e-9
FRAME = 1088 * PERIOD
RAMP_COUNTS = 1023
FIRST_COUNT = 0.34e-6
STEP_AFTER = 1026 * PERIOD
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


def stop_time(run, bottom, top, mode):
    """Just past the last frame's strobe, or past a whole first frame for the power figure or a code of 1023."""
    frames = len(run.frames)
    last = run.frames[-1].level
    end = FIRST_COUNT + (frames - 1) * FRAME + (expected_code(last, bottom, top) + MARGIN_COUNTS) * PERIOD
    if mode in WHOLE_FRAME:
        end = max(end, FIRST_COUNT + FRAME + MARGIN_COUNTS * PERIOD)
    return end


def input_wave(run):
    """The input source: one level, or a step to each later frame's input in the recovery before it."""
    levels = [frame.level for frame in run.frames]
    if len(levels) == 1:
        return f"{levels[0]}"
    points = [f"0 {levels[0]}"]
    for index, level in enumerate(levels[1:]):
        step = FIRST_COUNT + index * FRAME + STEP_AFTER
        points.append(f"{step:.5g} {levels[index]} {step + PERIOD:.5g} {level}")
    return "pwl(" + " ".join(points) + ")"


def with_params(text, **values):
    """A deck with the value of each named .param line replaced; a name it lacks is an error."""
    for name, value in values.items():
        pattern = re.compile(rf"^\.param {name}=\S+$", re.M)
        if len(pattern.findall(text)) != 1:
            raise ValueError(f"the deck has no single .param {name} line")
        text = pattern.sub(f".param {name}={value}", text)
    return text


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
    """Tag of an input level: three digits in units of 10 mV (code_055), four in mV where finer (code_1234)."""
    millivolts = round(level * 1000)
    if millivolts % 10 == 0:
        return f"{millivolts // 10:03d}"
    return f"{millivolts:04d}"


def tag_level(tag):
    """The input level of a tag from level_tag, in V."""
    if not re.fullmatch(r"\d{3,4}", tag):
        raise ValueError(f"not a level tag: {tag!r}")
    return int(tag) / (100 if len(tag) == 3 else 1000)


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
    """The trimmed lock points and the generated netlists of one run folder, for any number of runs."""

    def __init__(self, tool, directory):
        self.tool = tool
        self.directory = directory
        self.bottom = float(os.environ["SIGNOFF_VRB"])
        self.top = float(os.environ["SIGNOFF_VRT"])
        self.locks = {}
        self.lock_guards = {}
        self.guard = threading.Lock()
        write_spiceinit(directory)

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
        self.trim_deck = body(TRIM_DECK)

    def ramp(self, held, name, vctrl=None):
        """Run the ramp core loaded as the held input loads it, trimmed to end on VRT unless vctrl is given.

        Each run has a folder of its own, since the deck writes its waveform under a fixed name.
        Returns the figures and the ramp's waveform.
        """
        folder = os.path.join(self.directory, name)
        os.makedirs(folder, exist_ok=True)
        write_spiceinit(folder)
        values = {"held": held}
        if vctrl is not None:
            values["vctrl_fixed"] = f"{vctrl:.6f}"
        text = header(f"poiram ramp held at {held} V") + "\n" + with_params(self.trim_deck, **values) + "\n.end\n"
        result, _ = run_deck(folder, name, text)
        if "vctrl_v" not in result:
            raise RuntimeError(f"{name}: the ramp gave no vctrl")
        return result, ramp_inl.load_waveform(os.path.join(folder, ramp_inl.WAVEFORM))

    def lock(self, held):
        """vctrl at which the ramp ends on VRT with the preamplifier holding this input, trimmed once."""
        with self.guard:
            guard = self.lock_guards.setdefault(held, threading.Lock())
        with guard:
            if held not in self.locks:
                print(f"{self.tool}: trimming vctrl with {held:.2f} V held", file=sys.stderr)
                result, waveform = self.ramp(held, f"trim_{level_tag(held)}")
                self.locks[held] = (result["vctrl_v"], waveform)
            return self.locks[held]

    def lock_shift(self, previous, level):
        """Counts by which the ramp passes level later on the lock to the previous input than on its own.

        Both ramps hold the converted input, as the converter does in the frame after a step.
        """
        vctrl, _ = self.lock(previous)
        _, own = self.lock(level)
        _, stepped = self.ramp(level, f"lock_{level_tag(previous)}_{level_tag(level)}", vctrl=vctrl)
        return ramp_inl.crossing_count(*stepped, level) - ramp_inl.crossing_count(*own, level)

    def deck(self, run, mode):
        supply = os.environ["SIGNOFF_VDD"]
        vctrl, _ = self.lock(run.previous)
        replacements = {
            "@VIN@": input_wave(run),
            "@VPREVIOUS@": f"{run.previous}",
            "@VLOCK@": f"{vctrl:.5f}",
            "@TSTOP@": f"{stop_time(run, self.bottom, self.top, mode):.4g}",
            "@VDD@": supply,
            "@VRT@": os.environ["SIGNOFF_VRT"],
            "@FRAMES@": f"{len(run.frames)}",
            "@INSPAN@": " ".join("1" if in_span(frame.level, self.bottom, self.top) else "0"
                                 for frame in run.frames),
            "@POWER_SAVE@": power_saves(self.instances),
            "@POWER_MEASURES@": power_measures(self.instances, supply),
        }
        text = self.frame
        for key, value in replacements.items():
            if key not in text:
                raise ValueError(f"benches/convert.sp has no {key}")
            text = text.replace(key, value)
        title = ", then ".join(f"{frame.level} V" for frame in run.frames)
        return (header(f"poiram conversion of {title} after {run.previous} V") + "\n" + self.includes + "\n"
                + text + "\n.end\n")

    def convert(self, run, mode):
        """Convert the frames of one run; return the figures that the mode needs and the CPU seconds."""
        name = f"convert_{run.frames[0].tag}"
        print(f"{self.tool}: converting {', '.join(frame.tag for frame in run.frames)}", file=sys.stderr)
        result, cpu = run_deck(self.directory, name, self.deck(run, mode))
        needed = []
        for index, frame in enumerate(run.frames, start=1):
            needed.append(f"code_{index}")
            if in_span(frame.level, self.bottom, self.top):
                needed.append(f"vhold_change_mv_{index}")
        if mode == "full":
            needed += ["avdd_uw"] + [f"power_{name}_uw" for name in self.instances]
        missing = [name for name in needed if name not in result]
        if missing:
            raise RuntimeError(f"{', '.join(missing)} missing for {name}")
        codes = ", ".join(f"{int(result[f'code_{index}'])}" for index in range(1, len(run.frames) + 1))
        print(f"{self.tool}: {name} gave codes {codes} in {cpu:.0f} s", file=sys.stderr)
        return result, cpu

    def frame_figures(self, run, result):
        """Code, error and held-voltage change of each frame, under the frame's tag."""
        lsb = (self.top - self.bottom) / RAMP_COUNTS
        lines = []
        for index, frame in enumerate(run.frames, start=1):
            code = result[f"code_{index}"]
            lines.append(f"code_{frame.tag} = {int(code)}")
            lines.append(f"error_{frame.tag}_lsb = {code_error(code, frame.level, self.bottom, self.top):.3f}")
            if in_span(frame.level, self.bottom, self.top):
                change = result[f"vhold_change_mv_{index}"] * 1e-3 / lsb
                lines.append(f"vhold_change_{frame.tag}_lsb = {change:.4f}")
        return lines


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
    parser.add_argument("--mode", choices=sorted(RUNS), required=True)
    args = parser.parse_args()

    require_environment("convert", ENVIRONMENT)
    converter = Converter("convert", os.environ["SIGNOFF_DIR"])

    # convert each run from the state a full frame leaves
    try:
        for run in RUNS[args.mode]:
            result, cpu = converter.convert(run, args.mode)
            print(f"lock_vctrl_{level_tag(run.previous)}_v = {converter.lock(run.previous)[0]:.5f}")
            print("\n".join(converter.frame_figures(run, result)))
            print(f"cpu_{run.frames[0].tag}_s = {cpu:.1f}")
            if args.mode == "full":
                print(f"avdd_uw = {result['avdd_uw']:.2f}")
                print_power(result, converter.instances)

        # the servo's lock to the previous input after each input step, on the ramp core
        for run in RUNS[args.mode]:
            first = run.frames[0]
            if first.level != run.previous:
                print(f"lock_shift_{first.tag}_lsb = {converter.lock_shift(run.previous, first.level):.3f}")
    except (RuntimeError, ValueError) as error:
        sys.exit(f"convert: {error}")


if __name__ == "__main__":
    main()
