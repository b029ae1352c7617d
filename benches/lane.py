#!/usr/bin/env python3
# ==============================================================================
# lane.py - transistor lane bench: PRBS7 through pads and channel
# ==============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MEASURE = ROOT / "build" / "measure"

# ------------------------------------------------------------------------------
# Stimulus plan
# ------------------------------------------------------------------------------

UI = 100e-12
WORD_PERIOD = 32 * UI                 # CK312M period, 32 symbols per line cycle
PREAMBLE_WORDS = 1                    # fills the serialiser pipeline
CHECKED_WORDS = 4                     # 128 PRBS7 symbols
TAIL_WORDS = 1
LATENCY_MIN = 2e-9                    # flop launch to far end, search range
LATENCY_MAX = 8e-9

# Bench clock phases: mid-swing crossing of the first rising edge at each pin,
# in ps. One set for every corner. CK625M rises 580 ps after each CK312M edge,
# CK1G25 latches the level shifters' data in the middle of its 800 ps bit,
# CK2G5 rises 130 ps after each CK1G25 edge, and the output stage captures on
# the falling edge of its latch clock in the middle of the decoders' bit.
CLOCK_PHASES_PS = {
    "ck312m": 400.0,
    "ck625m": 980.0,
    "ck1g25": 380.0,
    "ck2g5": 110.0,
    "ck5g": 102.0,
}

# Retiming stages: data, clock, latching edges
TIMING_STAGES = {
    "cmos_rank1": (("dm0", None), ("xlane.c312", None), "both"),
    "cmos_rank2": (("xlane.xser_cmos_m.r0", None), ("xlane.c625", None), "both"),
    "cml_input": (("xlane.sm0_p", "xlane.sm0_n"), ("xlane.c1g25_p", "xlane.c1g25_n"), "rise"),
    "output_capture": (("xlane.t1e_p", "xlane.t1e_n"), ("xlane.xout.lc1_p", "xlane.xout.lc1_n"), "fall"),
}

CML_SWING = 0.5                       # Vppd at the pins
CML_EDGE = 25e-12
CMOS_EDGE = 60e-12
DATA_EDGE = 50e-12
TIME_STEP_MAX = 5e-12

DUTY_LIMIT_PCT = 2.0
DUTY_WINDOW = (2e-9, 8e-9)

DIE_CLOCKS = {
    "c5": ("xlane.c5_p", "xlane.c5_n"),
    "c2g5": ("xlane.c2g5_p", "xlane.c2g5_n"),
    "c1g25": ("xlane.c1g25_p", "xlane.c1g25_n"),
    "c625": ("xlane.c625", None),
    "c312": ("xlane.c312", None),
}

KIT_DEVICES = {
    "npn13g2": ("c", "b", "e", "bn"),
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
}


def fail(message):
    print(f"lane: {message}", file=sys.stderr)
    sys.exit(1)


# ------------------------------------------------------------------------------
# PRBS7 symbols
# ------------------------------------------------------------------------------

def prbs7_bits(count):
    state = 0x7F
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


GRAY_TO_LEVEL = {(0, 0): 0, (0, 1): 1, (1, 1): 2, (1, 0): 3}


def symbol_stream(count):
    bits = prbs7_bits(2 * count)
    return [(bits[2 * n], bits[2 * n + 1]) for n in range(count)]


# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

SETTLE = {"on": False, "ramp": 20e-9, "options": ".option method=gear"}

# Power-up attempts, tried in order until one finishes: ramp time and options.
SETTLE_ATTEMPTS = [
    (20e-9, ".option method=gear", 2e-9),
    (60e-9, ".option method=gear rshunt=1e10", 0.5e-9),
    (5e-9, ".option rshunt=1e10", 0.5e-9),
]
SETTLE_TIME = 1.0e-6


def source(name, node, initial, waveform):
    if SETTLE["on"]:
        return f"{name} {node} 0 pwl(0 0 {SETTLE['ramp']:.6g} {initial:.6g})"
    return f"{name} {node} 0 {waveform}"


def pulse_clock(name, node, low, high, period, crossing, edge):
    width = period / 2 - edge
    delay = (crossing - edge / 2) % period
    return source(f"v{name}", node, low,
                  f"pulse({low:.6g} {high:.6g} {delay:.6g} {edge:.6g} "
                  f"{edge:.6g} {width:.6g} {period:.6g})")


def cml_clock(name, frequency, phase, vcc):
    period = 1.0 / frequency
    centre = vcc - 0.5                 # open-circuit centre for vcc - 0.25 V at the pin
    low, high = centre - CML_SWING / 2, centre + CML_SWING / 2
    lines = [
        pulse_clock(f"{name}_p", f"{name}_ps", low, high, period, phase, CML_EDGE),
        pulse_clock(f"{name}_n", f"{name}_ns", high, low, period, phase, CML_EDGE),
        f"r{name}_p {name}_ps {name}_p 50",
        f"r{name}_n {name}_ns {name}_n 50",
    ]
    return lines


def cmos_clock(name, frequency, phase, vdd):
    period = 1.0 / frequency
    return [
        pulse_clock(name, f"{name}_s", 0.0, vdd, period, phase, CMOS_EDGE),
        f"r{name} {name}_s {name} 50",
    ]


def data_pwl(name, node, values, change_times, vdd):
    points = [(0.0, values[0] * vdd)]
    for value_before, value, time in zip(values, values[1:], change_times[1:]):
        if value != value_before:
            points.append((time, value_before * vdd))
            points.append((time + DATA_EDGE, value * vdd))
    text = " ".join(f"{t:.6g} {v:.4g}" for t, v in points)
    return [source(f"v{name}", f"{node}_s", values[0] * vdd, f"pwl({text})"),
            f"r{name} {node}_s {node} 50"]


# ------------------------------------------------------------------------------
# Netlist flattening for the device voltage checks
# ------------------------------------------------------------------------------

def read_subcircuits(texts):
    subcircuits = {}
    for text in texts:
        logical = []
        for raw in text.splitlines():
            line = raw.split("$")[0].split(";")[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and logical:
                logical[-1] += " " + line[1:]
            else:
                logical.append(line)
        stack = []
        for line in logical:
            tokens = line.lower().split()
            if tokens[0] == ".subckt":
                ports = [t for t in tokens[2:] if "=" not in t]
                stack.append((tokens[1], ports, []))
            elif tokens[0] == ".ends":
                if not stack:
                    fail(f"unmatched .ends: {line}")
                name, ports, instances = stack.pop()
                subcircuits[name] = (ports, instances)
            elif stack and tokens[0].startswith("x"):
                stack[-1][2].append(tokens)
        if stack:
            fail(f".subckt {stack[-1][0]} has no .ends")
    return subcircuits


def flatten(subcircuits, cell, path, mapping, devices):
    ports, instances = subcircuits[cell]
    for tokens in instances:
        positional = [t for t in tokens[1:] if "=" not in t]
        model = positional[-1]
        nodes = positional[:-1]
        resolved = []
        for node in nodes:
            if node in mapping:
                resolved.append(mapping[node])
            elif node in ("0", "gnd"):
                resolved.append("0")
            else:
                resolved.append(f"{path}.{node}")
        name = f"{path}.{tokens[0]}"
        if model in subcircuits:
            child_ports = subcircuits[model][0]
            if len(child_ports) != len(resolved):
                fail(f"{name}: {len(resolved)} nodes for the {len(child_ports)} ports of {model}")
            flatten(subcircuits, model, name, dict(zip(child_ports, resolved)), devices)
        elif model in KIT_DEVICES:
            devices.append((name, model, dict(zip(KIT_DEVICES[model], resolved))))


def voltage(node):
    return "0" if node == "0" else f"v({node})"


def device_checks(devices):
    lines = ["let worst_vce = -10", "let worst_vbe_reverse = -10", "let worst_thin_oxide = -10"]

    def worst(variable, expression):
        lines.append(f"let probe = vecmax({expression})")
        lines.append(f"if probe > {variable}")
        lines.append(f"let {variable} = probe")
        lines.append("end")

    for name, model, nodes in devices:
        if model == "npn13g2":
            worst("worst_vce", f"{voltage(nodes['c'])} - {voltage(nodes['e'])}")
            worst("worst_vbe_reverse", f"{voltage(nodes['e'])} - {voltage(nodes['b'])}")
        else:
            terminals = [nodes[t] for t in ("d", "g", "s", "b")]
            for first in range(4):
                for second in range(first + 1, 4):
                    a, b = terminals[first], terminals[second]
                    if a != b:
                        worst("worst_thin_oxide", f"abs({voltage(a)} - {voltage(b)})")
    lines.append("echo worst_hbt_vce_v = $&worst_vce")
    lines.append("echo worst_hbt_vbe_reverse_v = $&worst_vbe_reverse")
    lines.append("echo worst_thin_oxide_v = $&worst_thin_oxide")
    return lines


# ------------------------------------------------------------------------------
# Tap code from the channel's pulse response
# ------------------------------------------------------------------------------

def channel_pulse_deck(header, vcc):
    return f"""channel pulse for the tap choice
.include {header}
.include {ROOT / 'channel' / 'channel.spice'}
vsp sp 0 pwl(0 0 100p 0 110p 1 200p 1 210p 0)
vsn sn 0 0
rsp sp padp 50
rsn sn padn 50
cpadp padp 0 200f
cpadn padn 0 200f
xch padp padn rxp rxn channel
crxp rxp 0 200f
crxn rxn 0 200f
rrxp rxp 0 50
rrxn rxn 0 50
.control
tran 1p 6n 0 1p
wrdata pulse.txt v(rxp)-v(rxn)
.endc
.end
"""


def choose_tap(directory, header, vcc):
    deck = directory / "pulse.sp"
    deck.write_text(channel_pulse_deck(header, vcc))
    run = subprocess.run(["ngspice", "-b", "-o", "pulse.log", "pulse.sp"], cwd=directory,
                         stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    if run.returncode != 0 or not (directory / "pulse.txt").exists():
        fail("the channel pulse run failed; see pulse.log")
    samples = []
    for line in (directory / "pulse.txt").read_text().split("\n"):
        fields = line.split()
        if len(fields) >= 2:
            samples.append((float(fields[0]), float(fields[1])))
    if len(samples) < 100:
        fail("the channel pulse run wrote too few points")
    peak_time = max(samples, key=lambda s: s[1])[0]

    def at(time):
        for (t0, v0), (t1, v1) in zip(samples, samples[1:]):
            if t0 <= time <= t1:
                return v0 + (v1 - v0) * (time - t0) / (t1 - t0) if t1 > t0 else v0
        return 0.0

    cursors = [at(peak_time + k * UI) for k in range(-2, 12)]
    main = cursors[2]
    best_code, best_eye = 0, -1e9
    for code in range(8):
        weight = 0.75 * code / 15.0            # tap current over main current
        response = [c - weight * p for c, p in zip(cursors, [0.0] + cursors[:-1])]
        centre = response[2]
        distortion = sum(abs(r) for i, r in enumerate(response) if i != 2)
        eye = (centre - 3 * distortion) / 3
        if eye > best_eye:
            best_code, best_eye = code, eye
    return best_code, main, cursors[3] / main if main else float("nan")


# ------------------------------------------------------------------------------
# Lane deck
# ------------------------------------------------------------------------------

def lane_deck(env, symbols, tap_code, stop_time, devices_text, nodeset=None):
    vdd, vcc = env["vdd"], env["vcc"]
    lines = [
        f"Biotex lane at {env['corner']}" + (", power-up" if SETTLE["on"] else ""),
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT / 'circuits' / 'lane.spice'}",
        f".include {ROOT / 'channel' / 'channel.spice'}",
        f".include {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        ".option warn=1 maxwarns=20",
        "",
        "* supplies",
        source("vvcc", "vcc_pkg", vcc, f"{vcc}"),
        "lpkg vcc_pkg vcc_l 1n",
        "rpkg vcc_l vcc_die 0.2",
        source("vvdd", "vdd", vdd, f"{vdd}"),
        source("vvdd_logic", "vdd_logic", vdd, f"{vdd}"),
        source("vboard", "board", vcc, f"{vcc}"),
        "",
        "* reference current",
        "ibench 0 iref " + (f"pwl(0 0 {SETTLE['ramp']:.6g} 0 {2 * SETTLE['ramp']:.6g} 100u)"
                            if SETTLE["on"] else "100u"),
        "rbench iref 0 1meg",
        "cbench iref 0 1p",
        "",
        "* tap code",
    ]
    for bit in range(3):
        level = vdd if (tap_code >> bit) & 1 else 0.0
        lines.append(source(f"vtap{bit}", f"tap{bit}", level, f"{level}"))

    lines += ["", "* clocks"]
    phases = {k: v * 1e-12 for k, v in CLOCK_PHASES_PS.items()}
    lines += cml_clock("ck5g", 5e9, phases["ck5g"], vcc)
    lines += cml_clock("ck2g5", 2.5e9, phases["ck2g5"], vcc)
    lines += cml_clock("ck1g25", 1.25e9, phases["ck1g25"], vcc)
    lines += cmos_clock("ck625m", 625e6, phases["ck625m"], vdd)
    lines += cmos_clock("ck312m", 312.5e6, phases["ck312m"], vdd)

    # Each flop captures word c on CK312M rising edge c, so D changes half a
    # period ahead of that edge.
    lines += ["", "* logic's last stage: 64 kit flip-flops on the die-side CK312M"]
    words = len(symbols) // 32
    first_edge = phases["ck312m"] % WORD_PERIOD
    change_times = [max(0.0, first_edge + (c - 0.5) * WORD_PERIOD) for c in range(words)]
    for stream, tag in ((0, "m"), (1, "l")):
        for line in range(32):
            values = [symbols[32 * c + line][stream] for c in range(words)]
            lines += data_pwl(f"d{tag}{line}", f"dsrc_{tag}{line}", values, change_times, vdd)
            lines.append(f"xff_{tag}{line} d{tag}{line} qb_{tag}{line} c312_logic dsrc_{tag}{line} "
                         f"vdd_logic vdd_logic 0 sg13g2_dfrbp_1")

    pins = " ".join(f"dm{k}" for k in range(32)) + " " + " ".join(f"dl{k}" for k in range(32))
    lines += [
        "",
        "* slice",
        f"xlane {pins} ck5g_p ck5g_n ck2g5_p ck2g5_n ck1g25_p ck1g25_n ck625m ck312m",
        "+ c312_logic iref tap0 tap1 tap2 padp padn vcc_die vdd 0 biotex_lane",
        "",
        "* channel and bench receiver",
        "xch padp padn rxp rxn channel",
        "crxp rxp 0 200f",
        "crxn rxn 0 200f",
        "rrxp rxp board 50",
        "rrxn rxn board 50",
        "",
    ]
    if nodeset:
        lines.append(f".include {nodeset}")
    if SETTLE["on"]:
        lines += [SETTLE["options"], ".control", "set filetype=binary",
                  f"tran {SETTLE['step']:.6g} {SETTLE_TIME:.6g} 0 {SETTLE['step']:.6g} uic", "write settle.raw", ".endc", ".end", ""]
        return "\n".join(lines)
    lines += [
        ".control",
        "set filetype=binary",
        f"tran {TIME_STEP_MAX:.6g} {stop_time:.6g}",
        "write lane.raw v(rxp) v(rxn) v(vcc_die) i(vvcc) i(vvdd) "
        + " ".join(sorted({f"v({p})" for pair in DIE_CLOCKS.values() for p in pair if p}
                          | {f"v({p})" for stage in TIMING_STAGES.values()
                             for pair in stage[:2] for p in pair if p})),
    ]
    lines += devices_text
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Power-up state
# ------------------------------------------------------------------------------

def last_point(raw_path):
    data = raw_path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        fail(f"{raw_path} is not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    count = points = None
    names = []
    in_variables = False
    for line in header:
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            in_variables = True
        elif in_variables:
            fields = line.split()
            if len(fields) >= 3:
                names.append((fields[1], fields[2]))
    body = data[marker + len(b"Binary:\n"):]
    if count is None or points is None or len(names) != count or len(body) != 8 * count * points:
        fail(f"{raw_path} is truncated or garbled")
    import struct
    values = struct.unpack(f"<{count}d", body[-8 * count:])
    return {name: value for (name, kind), value in zip(names, values) if kind == "voltage"}


def write_nodeset(raw_path, path):
    state = last_point(raw_path)
    lines = ["* operating point guess from the power-up run"]
    for name, value in sorted(state.items()):
        if "#" in name or name == "0":
            continue
        node = name[2:-1] if name.startswith("v(") else name
        lines.append(f".nodeset v({node})={value:.6g}")
    path.write_text("\n".join(lines) + "\n")
    return len(lines) - 1


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def run_tool(name, arguments, directory):
    tool = MEASURE / name
    if not tool.exists():
        fail(f"{tool} is missing; build measure/ first (make)")
    run = subprocess.run([str(tool)] + arguments, cwd=directory, capture_output=True, text=True)
    if run.returncode != 0:
        fail(f"{name} failed: {run.stderr.strip()}")
    figures = {}
    for line in run.stdout.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not match:
            fail(f"{name} printed a line that is not a figure: {line!r}")
        figures[match.group(1)] = float(match.group(2))
    return figures


def raw_window_stats(raw_path, vector, start, stop):
    figures = run_tool("raw_stats", ["--raw", str(raw_path), "--vec", vector,
                                     "--from", f"{start:.6g}", "--to", f"{stop:.6g}"],
                       raw_path.parent)
    return figures


def main():
    try:
        env = {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "corner": os.environ.get("SIGNOFF_CORNER", "unknown"),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vcc": float(os.environ["SIGNOFF_VCC"]),
        }
    except KeyError as missing:
        fail(f"{missing} is not set; the bench runs under signoff")
    directory = env["dir"]
    directory.mkdir(parents=True, exist_ok=True)

    # tap code from the channel
    tap_code, main_cursor, post_ratio = choose_tap(directory, env["header"], env["vcc"])
    print("tap code chosen from the channel's pulse response (no model yet)")
    print(f"tap_code = {tap_code}")
    print(f"channel_post_cursor_pct = {100 * post_ratio:.2f}")

    # symbols
    words = PREAMBLE_WORDS + CHECKED_WORDS + TAIL_WORDS
    symbols = symbol_stream(32 * words)
    first_checked = 32 * PREAMBLE_WORDS
    checked = symbols[first_checked:first_checked + 32 * CHECKED_WORDS]
    with open(directory / "sent.txt", "w") as sent:
        sent.write("# PRBS7 PAM4 levels, in the order sent\n")
        for symbol in checked:
            sent.write(f"{GRAY_TO_LEVEL[symbol]}\n")

    # device checks
    texts = [Path(env["netlist"]).read_text(), (ROOT / "circuits" / "lane.spice").read_text()]
    subcircuits = read_subcircuits(texts)
    if "biotex_lane" not in subcircuits:
        fail("biotex_lane is not defined")
    lane_ports = subcircuits["biotex_lane"][0]
    devices = []
    flatten(subcircuits, "biotex_lane", "xlane", {p: f"xlane_{p}" for p in lane_ports}, devices)
    top_nodes = (" ".join(f"dm{k}" for k in range(32)) + " " + " ".join(f"dl{k}" for k in range(32))
                 + " ck5g_p ck5g_n ck2g5_p ck2g5_n ck1g25_p ck1g25_n ck625m ck312m"
                 + " c312_logic iref tap0 tap1 tap2 padp padn vcc_die vdd 0").split()
    rename = {f"xlane_{p}": n for p, n in zip(lane_ports, top_nodes)}
    devices = [(n, m, {k: rename.get(v, v) for k, v in nodes.items()}) for n, m, nodes in devices]
    print(f"devices_hbt = {sum(1 for d in devices if d[1] == 'npn13g2')}")
    print(f"devices_thin_oxide = {sum(1 for d in devices if d[1] != 'npn13g2')}")

    # lane transient
    first_edge = CLOCK_PHASES_PS["ck312m"] * 1e-12 % WORD_PERIOD
    launch = first_edge + first_checked / 32 * WORD_PERIOD
    stop_time = launch + LATENCY_MAX + (32 * CHECKED_WORDS + 2) * UI
    # Power-up with static clocks and data, then the lane from that state: the
    # whole slice's operating point does not converge from a cold guess.
    # Nodesets inside the cells act as initial conditions under uic, against
    # supplies at 0 V, so the power-up run takes the cells without them.
    cells = Path(env["netlist"]).read_text().splitlines()
    (directory / "settle_cells.spice").write_text(
        "\n".join(line for line in cells if not line.strip().lower().startswith(".nodeset")) + "\n")
    for attempt, (ramp, options, step) in enumerate(SETTLE_ATTEMPTS, 1):
        SETTLE.update(on=True, ramp=ramp, options=options, step=step)
        (directory / "settle.sp").write_text(
            lane_deck(dict(env, netlist=directory / "settle_cells.spice"), symbols, tap_code,
                      stop_time, []))
        SETTLE["on"] = False
        (directory / "settle.raw").unlink(missing_ok=True)
        run = subprocess.run(["ngspice", "-b", "-o", f"settle{attempt}.log", "settle.sp"],
                             cwd=directory, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
        log = (directory / f"settle{attempt}.log").read_text(errors="replace")
        if run.returncode == 0 and "aborted" not in log and (directory / "settle.raw").exists():
            break
        print(f"power-up attempt {attempt} failed (ramp {ramp * 1e9:g} ns); see settle{attempt}.log")
    else:
        fail("every power-up attempt failed")
    print(f"power_up_attempt = {attempt}")
    nodes = write_nodeset(directory / "settle.raw", directory / "nodeset.inc")
    print(f"nodeset_nodes = {nodes}")
    (directory / "settle.raw").unlink()

    deck = lane_deck(env, symbols, tap_code, stop_time, device_checks(devices),
                     nodeset=directory / "nodeset.inc")
    (directory / "lane.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "-o", "lane.log", "lane.sp"], cwd=directory,
                         stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    log = (directory / "lane.log").read_text(errors="replace")
    if run.returncode != 0 or "aborted" in log or not (directory / "lane.raw").exists():
        fail("the lane transient failed; see lane.log")
    for line in log.splitlines():
        match = re.match(r"^\s*(worst_\w+)\s*=\s*(\S+)", line)
        if match:
            print(f"{match.group(1)} = {float(match.group(2)):.4f}")
    warnings = sum(1 for line in log.splitlines() if "exceeded" in line.lower())
    print(f"soa_warnings = {warnings}")

    raw = directory / "lane.raw"

    # duty of the die-side clocks
    duty_fail = []
    for name, (positive, negative) in DIE_CLOCKS.items():
        arguments = ["--raw", str(raw), "--pos", f"v({positive})", "--from", f"{DUTY_WINDOW[0]:.6g}",
                     "--to", f"{DUTY_WINDOW[1]:.6g}"]
        if negative:
            arguments += ["--neg", f"v({negative})"]
        figures = run_tool("clock_check", arguments, directory)
        print(f"duty_{name}_pct = {figures['duty_pct']:.2f}")
        if abs(figures["duty_pct"] - 50.0) > DUTY_LIMIT_PCT:
            duty_fail.append(name)

    # eye and symbol errors
    window = round((LATENCY_MAX - LATENCY_MIN) / UI)
    eye = run_tool("pam4_eye", ["--raw", str(raw), "--pos", "v(rxp)", "--neg", "v(rxn)",
                                "--symbols", "sent.txt", "--ui", f"{UI:.6g}",
                                "--start", f"{launch + LATENCY_MIN:.6g}", "--window", str(window),
                                "--dump", "eye.txt"], directory)
    for key in ("symbol_errors", "symbols_checked", "eye_lower_mv", "eye_middle_mv",
                "eye_upper_mv", "eye_phase_ps"):
        print(f"{key} = {eye[key]:g}")
    print(f"latency_ui = {round(LATENCY_MIN / UI) + eye['latency_ui']:g}")
    for level in range(4):
        print(f"level{level}_mv = {eye[f'level{level}_mv']:.1f}")
    data_start = launch + LATENCY_MIN + eye["latency_ui"] * UI
    data_stop = data_start + len(checked) * UI

    # retiming margins
    for name, (data, clock, edge) in TIMING_STAGES.items():
        figures = run_tool("timing_margin", [
            "--raw", str(raw), "--data", ",".join(f"v({n})" for n in data if n),
            "--clock", ",".join(f"v({n})" for n in clock if n), "--edge", edge,
            "--from", f"{launch:.6g}", "--to", f"{stop_time - 2e-10:.6g}"], directory)
        print(f"margin_{name}_ps = {figures['margin_ps']:.1f}")

    # supply
    rail = raw_window_stats(raw, "v(vcc_die)", data_start, data_stop)
    print(f"vcc_bounce_mvpp = {1000 * (rail['max'] - rail['min']):.2f}")
    vcc_current = raw_window_stats(raw, "i(vvcc)", data_start, data_stop)
    vdd_current = raw_window_stats(raw, "i(vvdd)", data_start, data_stop)
    power = -env["vcc"] * vcc_current["mean"] - env["vdd"] * vdd_current["mean"]
    print(f"vcc_current_ma = {-1000 * vcc_current['mean']:.2f}")
    print(f"vdd_current_ma = {-1000 * vdd_current['mean']:.2f}")
    print(f"power_mw = {1000 * power:.1f}")
    print(f"energy_pj_per_bit = {power / 20e9 * 1e12:.3f}")

    for key, value in CLOCK_PHASES_PS.items():
        print(f"phase_{key}_ps = {value:g}")
    print("lane netlist: every block from its schematic in circuits/, no extracted layout")

    if duty_fail:
        fail("die-side clock duty outside 50 +/- 2%: " + ", ".join(duty_fail))


if __name__ == "__main__":
    main()
