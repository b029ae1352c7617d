#!/usr/bin/env python3
# ==============================================================================
# lane.py - transistor lane bench: PRBS7 through pads and channel
# ==============================================================================

import os
import re
import struct
import subprocess
import sys
from pathlib import Path

from hot_start import hbt_off_lines, hot, stepped_points
from netlist import (OUTPUT_STAGE, NetlistError, flatten, logical_lines, netlist_text, read_subcircuits,
                     voltage)
from parallel import side_by_side
from signoff_env import bench_environment, report_cpu

ROOT = Path(__file__).resolve().parent.parent
MEASURE = ROOT / "build" / "measure"
MODEL = ROOT / "build" / "model"
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# ------------------------------------------------------------------------------
# Stimulus plan
# ------------------------------------------------------------------------------

UI = 100e-12
WORD_PERIOD = 32 * UI                 # CK312M period, 32 symbols per line cycle
PREAMBLE_WORDS = 1                    # fills the serialiser pipeline
CHECKED_WORDS = 4                     # 128 PRBS7 symbols
TAIL_WORDS = 1
LATENCY_MIN = 4.0e-9                  # line launch to far end, search range about
LATENCY_MAX = 6.0e-9                  # the 4.9 ns measured at tt and slow

# Bench clock phases: mid-swing crossing of the first rising edge at each
# source, in ps. One set for every corner. CK625M rises 580 ps after each
# CK312M edge, CK1G25 latches the level shifters' data in the middle of its
# 800 ps bit, CK2G5 rises 130 ps after each CK1G25 edge, and the output stage
# captures on the falling edge of its latch clock in the middle of the
# decoders' bit.
CLOCK_PHASES_PS = {
    "ck312m": 400.0,
    "ck625m": 980.0,
    "ck1g25": 380.0,
    "ck2g5": 110.0,
    "ck5g": 102.0,
}

# Retiming stages after the first rank: data, clock, latching edges
TIMING_STAGES = {
    "cmos_rank2": (("xlane.xser_cmos_m.r0", None), ("xlane.c625", None), "both"),
    "cml_input": (("xlane.sm0_p", "xlane.sm0_n"), ("xlane.c1g25_p", "xlane.c1g25_n"), "rise"),
    "output_capture": (("xlane.t1e_p", "xlane.t1e_n"), ("xlane.xout.xcore.lc1_p", "xlane.xout.xcore.lc1_n"),
                       "fall"),
}

CML_SWING = 0.5                       # Vppd at the pins
CML_EDGE = 25e-12
CMOS_EDGE = 60e-12
DATA_EDGE = 50e-12                    # ramp into each line buffer
TIME_STEP_MAX = 5e-12

POWER_UP_TIME = 500e-9                # lets vbn settle, see the design notes
POWER_UP_RAMP = 100e-9                # 20 ns stalled at slow and slow_cold
POWER_UP_STEP = 1e-9
IREF_RAMP = 20e-9                     # after the supplies
IKF_PER_UNIT = 2.25e-3                # npn13G2 model card, ikf per unit of Nx
RTH_UNIT4 = 3.26e3                    # npn13G2 rth at Nx = 4, K/W

# The logic's 64 flip-flop clock pins (2.8 fF each in the kit's Liberty)
# stay on the die-side logic clock, less the one that the timing run holds.
LOGIC_CLOCK_PIN = 2.8e-15
LINES = 64

DUTY_LIMIT_PCT = 2.0
DUTY_WINDOW = (2e-9, 8e-9)

DIE_CLOCKS = {
    "c5": ("xlane.c5_p", "xlane.c5_n"),
    "c2g5": ("xlane.c2g5_p", "xlane.c2g5_n"),
    "c1g25": ("xlane.c1g25_p", "xlane.c1g25_n"),
    "c625": ("xlane.c625", None),
    "c312": ("xlane.c312", None),
}

CODE_PINS = [f"trim{cell}_{bit}" for cell in (1, 2, 3) for bit in range(5)]
COMPARATOR_PINS = ["ref_sel0", "ref_sel1", "chop"] + [f"scale{bit}" for bit in range(5)] + ["cmp_enable"]
LANE_PORTS = (" ".join(f"dm{k}" for k in range(32)) + " " + " ".join(f"dl{k}" for k in range(32))
              + " ck5g_p ck5g_n ck2g5_p ck2g5_n ck1g25_p ck1g25_n ck625m ck312m"
              + " c312_logic iref tap0 tap1 tap2 " + " ".join(CODE_PINS)
              + " " + " ".join(COMPARATOR_PINS) + " decision"
              + " padp padn vcc_die vdd_die 0").split()

TRIM_FIGURES = ("trim1", "trim2", "trim3", "scale", "cal_done", "cal_fail", "trim_settle_us",
                "level_ratio_model")
MODEL_FIGURES = ("zoh_rolloff_db", "tap_code", "model_eye_lower_mv", "model_eye_middle_mv",
                 "model_eye_upper_mv", "log10_ser_estimate", "noise_mv_rms", "jitter_ps_rms",
                 "symbols_simulated")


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
# During the power-up run every source ramps from 0 V to its value at time 0,
# so the slice wakes up with static clocks and data.

def source(name, node, initial, waveform, power_up):
    if power_up:
        return f"{name} {node} 0 pwl(0 0 {POWER_UP_RAMP:.6g} {initial:.6g})"
    return f"{name} {node} 0 {waveform}"


def pulse_clock(name, node, low, high, period, crossing, edge, power_up):
    width = period / 2 - edge
    delay = (crossing - edge / 2) % period
    return source(f"v{name}", node, low,
                  f"pulse({low:.6g} {high:.6g} {delay:.6g} {edge:.6g} "
                  f"{edge:.6g} {width:.6g} {period:.6g})", power_up)


def cml_clock(name, frequency, phase, vcc, power_up):
    period = 1.0 / frequency
    centre = vcc - 0.5                 # open-circuit centre for vcc - 0.25 V at the pin
    low, high = centre - CML_SWING / 2, centre + CML_SWING / 2
    return [
        pulse_clock(f"{name}_p", f"{name}_ps", low, high, period, phase, CML_EDGE, power_up),
        pulse_clock(f"{name}_n", f"{name}_ns", high, low, period, phase, CML_EDGE, power_up),
        f"r{name}_p {name}_ps {name}_p 50",
        f"r{name}_n {name}_ns {name}_n 50",
    ]


def cmos_clock(name, frequency, phase, vdd, power_up):
    period = 1.0 / frequency
    return [
        pulse_clock(name, f"{name}_s", 0.0, vdd, period, phase, CMOS_EDGE, power_up),
        f"r{name} {name}_s {name} 50",
    ]


def ramp_pwl(values, starts, vdd):
    points = [(0.0, values[0] * vdd)]
    for before, value, start in zip(values, values[1:], starts):
        if value != before:
            points.append((start, before * vdd))
            points.append((start + DATA_EDGE, value * vdd))
    return "pwl(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in points) + ")"


# ------------------------------------------------------------------------------
# Netlist handling
# ------------------------------------------------------------------------------

def without_self_heating(text):
    # Cells' .nodeset lines act as initial conditions under uic, against
    # supplies at 0 V, so the copy drops them.
    lines = []
    count = 0
    for line in logical_lines(text):
        tokens = line.split()
        if tokens[0].lower() == ".nodeset":
            continue
        positional = [t for t in tokens[1:] if "=" not in t]
        if tokens[0].lower().startswith("x") and positional and positional[-1].lower() == "npn13g2":
            line += " selft=0"
            count += 1
        lines.append(line)
    return "\n".join(lines) + "\n", count


def lane_devices(text):
    try:
        texts = [text, OUTPUT_STAGE.read_text(), (ROOT / "circuits" / "lane.spice").read_text()]
        subcircuits = read_subcircuits(texts)
        if "biotex_lane" not in subcircuits:
            fail("biotex_lane is not defined")
        ports = subcircuits["biotex_lane"][0]
        if len(ports) != len(LANE_PORTS):
            fail(f"biotex_lane has {len(ports)} ports, the bench wires {len(LANE_PORTS)}")
        devices = []
        flatten(subcircuits, "biotex_lane", "xlane", {p: f"xlane_{p}" for p in ports}, devices)
    except NetlistError as error:
        fail(str(error))
    rename = {f"xlane_{p}": n for p, n in zip(ports, LANE_PORTS)}
    return [(n, m, {k: rename.get(v, v) for k, v in nodes.items()}) for n, m, nodes in devices]


def device_checks(devices):
    lines = ["let worst_vce = -10", "let worst_vbc_forward = -10",
             "let worst_vbe_reverse = -10", "let worst_thin_oxide = -10"]

    # Each new worst value names its device, so the last name printed for a
    # figure is the device that sets it.
    def worst(variable, expression, device):
        lines.append(f"let probe = vecmax({expression})")
        lines.append(f"if probe > {variable}")
        lines.append(f"let {variable} = probe")
        lines.append(f"echo worst_device {variable} {device}")
        lines.append("end")

    for name, model, nodes in devices:
        if model == "npn13g2":
            worst("worst_vce", f"{voltage(nodes['c'])} - {voltage(nodes['e'])}", name)
            worst("worst_vbc_forward", f"{voltage(nodes['b'])} - {voltage(nodes['c'])}", name)
            worst("worst_vbe_reverse", f"{voltage(nodes['e'])} - {voltage(nodes['b'])}", name)
        else:
            terminals = [nodes[t] for t in ("d", "g", "s", "b")]
            for first in range(4):
                for second in range(first + 1, 4):
                    a, b = terminals[first], terminals[second]
                    if a != b:
                        worst("worst_thin_oxide", f"abs({voltage(a)} - {voltage(b)})",
                              f"{name}:{'dgsb'[first]}{'dgsb'[second]}")
    lines.append("echo worst_hbt_vce_v = $&worst_vce")
    lines.append("echo worst_hbt_vbc_forward_v = $&worst_vbc_forward")
    lines.append("echo worst_hbt_vbe_reverse_v = $&worst_vbe_reverse")
    lines.append("echo worst_thin_oxide_v = $&worst_thin_oxide")
    return lines


# The copy's HBTs run without self-heating, so their thermal nodes sit at
# 0 K. Each one is seeded for the real operating point with the device's
# rise, its power in the copy times the kit's rth, because Newton from 0 K
# at 105 C gives NaN in the temperature limiting. Nx is read back from the
# instance's model card (ikf is 2.25 mA per unit of Nx), and the power is
# per device of a multiplied instance.

def thermal_seed_lines(devices):
    lines = []
    for name, model, _ in devices:
        if model != "npn13g2":
            continue
        lines += [
            f"let thermal_power = @q.{name}.qnpn13g2[p] / @q.{name}.qnpn13g2[m]",
            f"let thermal_units = @{name}:npn13g2_nx_vbic[ikf] / {IKF_PER_UNIT}",
            f"let thermal_rise = thermal_power * {RTH_UNIT4} * exp(0.9 * ln(4 / thermal_units))",
            f"echo thermal_seed {name} $&thermal_rise",
        ]
    return lines


def thermal_seeds(log, devices):
    wanted = {name for name, model, _ in devices if model == "npn13g2"}
    seeds = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "thermal_seed":
            try:
                seeds[fields[1]] = float(fields[2])
            except ValueError:
                fail(f"unreadable thermal seed: {line!r}")
    if set(seeds) != wanted:
        fail(f"{len(wanted - set(seeds))} HBTs have no thermal seed in op_copy.log")
    return sorted((f"{name}.t", rise) for name, rise in seeds.items())


def checked_nodes(devices):
    nodes = set()
    for _, _, terminals in devices:
        nodes.update(n for n in terminals.values() if n != "0")
    return nodes


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

def run_ngspice(directory, deck_name, text, log_name, what):
    (directory / deck_name).write_text(text)
    process = subprocess.Popen(["ngspice", "-b", "-o", log_name, deck_name], cwd=directory,
                               stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    _, status, usage = os.wait4(process.pid, 0)
    RUN_CPU[log_name] = usage.ru_utime + usage.ru_stime
    log_path = directory / log_name
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    if os.waitstatus_to_exitcode(status) != 0 or re.search(r"aborted|simulation\(s\) aborted|Error:", log):
        fail(f"{what} failed; see {log_name}")
    return log


RUN_CPU = {}


def convergence_aids(log):
    aids = []
    if re.search(r"gmin stepping", log, re.IGNORECASE):
        aids.append("gmin stepping")
    if re.search(r"source stepping", log, re.IGNORECASE):
        aids.append("source stepping")
    return ", ".join(aids) if aids else "plain Newton"


# ngspice's own analysis time follows the wall clock under load, so the CPU
# printed is the operating system's account of the run.
def run_cost(step, log, log_name):
    names = {
        "Total iterations": "iterations",
        "Transient timepoints": "timepoints",
        "Rejected timepoints": "rejected_timepoints",
    }
    for line in log.splitlines():
        key, _, value = line.partition("=")
        key = key.strip()
        if key in names:
            try:
                number = float(value.split()[0])
            except (ValueError, IndexError):
                fail(f"unreadable ngspice usage line: {line!r}")
            print(f"{step}_{names[key]} = {number:g}")
    print(f"{step}_cpu_s = {RUN_CPU[log_name]:.1f}")


def last_point(raw_path, index=-1):
    data = raw_path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        fail(f"{raw_path} is not a binary raw file")
    count = points = None
    names = []
    in_variables = False
    for line in data[:marker].decode(errors="replace").splitlines():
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
    if count is None or not points or len(names) != count or len(body) != 8 * count * points:
        fail(f"{raw_path} is truncated or garbled")
    row = index % points
    values = struct.unpack(f"<{count}d", body[8 * count * row:8 * count * (row + 1)])
    return {name: value for (name, kind), value in zip(names, values) if kind == "voltage"}


# Device-internal nodes (names with #) can't be seeded, so they are left out.

def write_nodeset(raw_path, path, title, thermal=(), index=-1, keep=False):
    lines = [f"* {title}"]
    for name, value in sorted(last_point(raw_path, index).items()):
        node = name[2:-1] if name.startswith("v(") else name
        if "#" in node or node == "0" or node.endswith(".t") and thermal:
            continue
        lines.append(f".nodeset v({node})={value:.6g}")
    if thermal:
        lines.append("* thermal nodes, rise over ambient from the copy's dissipation (K)")
        lines += [f".nodeset v({node})={rise:.6g}" for node, rise in thermal]
    path.write_text("\n".join(lines) + "\n")
    if not keep:
        raw_path.unlink()
    return sum(1 for line in lines if line.startswith(".nodeset"))


# ------------------------------------------------------------------------------
# Start of the transient
# ------------------------------------------------------------------------------
# A start by gmin stepping can leave a retiming latch at its unstable middle,
# which the first data resolves with a slow tail across the checked symbols.
# So every output-stage latch must hold a side at t=0, and the far end must
# sit on the DC level of the symbols that the main and post-cursor latches
# hold, from the model at the lane's codes.

OUTPUT_LATCH = re.compile(r"^xlane\.xout\.xcore\.(?:[ms]_[eo]|e|o|ep|op)\d_p$")
LATCH_HELD = 0.05                     # V, as for the model runs' held points
START_TOLERANCE = 0.2                 # of the smallest held level step


# The power-up holds its clocks still, and at the slow corners it ends with
# the slices' latches at their unstable middle, from which the copy's
# operating point can fail plain Newton and every stepping (slow_cold). Such
# a pair starts the copy's point from nodesets about the power-up's middle,
# at the difference that the model stage's seed of the output stage holds at
# level 0 at the same corner. The copy's point, found by gmin stepping, can
# still leave a pair at its middle, and the lane's own point then does too.
# Such a pair is held by .ic in the transient's operating point at the same
# difference, and released at t=0.
SEED_LEVEL0 = re.compile(r"^\.nodeset v\(xdut\.(\S+)\)=\{lvl==0 \? (\S+) :", re.MULTILINE)


def latch_holds(nodeset_path, seed_path, hold_path, card=".ic", figure="start_latches_held"):
    values = {node: float(value) for node, value in
              re.findall(r"^\.nodeset v\((\S+)\)=(\S+)$", nodeset_path.read_text(), re.MULTILINE)}
    pairs = [(node, node[:-2] + "_n") for node in values
             if OUTPUT_LATCH.match(node) and node[:-2] + "_n" in values]
    if not pairs:
        fail(f"{nodeset_path.name} holds no output-stage latch node")
    balanced = [(p, n) for p, n in pairs if abs(values[p] - values[n]) < LATCH_HELD]
    lines = nodeset_path.read_text().splitlines()
    if balanced:
        seed = {f"xlane.xout.{node}": float(value) for node, value in SEED_LEVEL0.findall(seed_path.read_text())}
        lines.append("* balanced latch pairs held at their level-0 difference in the model stage's seed")
        for positive, negative in sorted(balanced):
            if positive not in seed or negative not in seed:
                fail(f"{seed_path.name} gives no level-0 value for {positive} and {negative}")
            middle, half = (values[positive] + values[negative]) / 2, (seed[positive] - seed[negative]) / 2
            if abs(2 * half) < LATCH_HELD:
                fail(f"{seed_path.name} holds {positive} balanced too")
            if card == ".nodeset":
                lines = [line for line in lines
                         if not line.startswith((f".nodeset v({positive})=", f".nodeset v({negative})="))]
            lines += [f"{card} v({positive})={middle + half:.6g}", f"{card} v({negative})={middle - half:.6g}"]
    hold_path.write_text("\n".join(lines) + "\n")
    print(f"{figure} = {len(balanced)}")


def start_level(raw_path, directory):
    state = {name[2:-1] if name.startswith("v(") else name: value
             for name, value in last_point(raw_path, 0).items()}
    latches = [(name, state[name] - state[name[:-2] + "_n"]) for name in state
               if OUTPUT_LATCH.match(name) and name[:-2] + "_n" in state]
    if not latches:
        fail("lane.raw holds no output-stage latch node at t=0")
    weakest = min(latches, key=lambda latch: abs(latch[1]))
    print(f"start_latches = {len(latches)}")
    print(f"start_weakest_latch_mv = {1000 * abs(weakest[1]):.1f}")
    if abs(weakest[1]) < LATCH_HELD:
        fail(f"the lane's start leaves {weakest[0]} at {1000 * weakest[1]:+.1f} mV, no latch state")

    levels = {}
    for line in (directory / "model.log").read_text().splitlines():
        match = re.match(r"^start_far_(\d)(\d)_mv\s*=\s*(\S+)$", line.strip())
        if match:
            levels[int(match.group(1)), int(match.group(2))] = float(match.group(3))
    if len(levels) != 16:
        fail(f"model.log gives {len(levels)} of the 16 start levels")
    held = [levels[level, level] for level in range(4)]
    tolerance = START_TOLERANCE * min(high - low for low, high in zip(held, held[1:]))
    far = 1000 * (state["rxp"] - state["rxn"])
    (main_level, tap_level), expected = min(levels.items(), key=lambda item: abs(item[1] - far))
    print(f"start_far_mv = {far:.2f}")
    print(f"start_main_level = {main_level}")
    print(f"start_tap_level = {tap_level}")
    print(f"start_far_error_mv = {far - expected:.2f}")
    if not tolerance > abs(far - expected):
        fail(f"the far end starts at {far:.1f} mV, {far - expected:+.1f} mV from its nearest DC level "
             f"(main {main_level}, post-cursor {tap_level}), outside {tolerance:.1f} mV")


# ------------------------------------------------------------------------------
# Logic timing at the corner
# ------------------------------------------------------------------------------
# One kit flip-flop on the die-side logic clock and one kit buffer, each
# driving an input of a serialiser as in the lane. The flip-flop's D rises
# ahead of the logic clock's second rising edge and falls ahead of its third.

def timing_deck(env):
    vdd = env["vdd"]
    phase = CLOCK_PHASES_PS["ck312m"] * 1e-12
    buffer_rise, buffer_fall = 1.0e-9, 2.0e-9
    d_rise, d_fall = phase + 0.5 * WORD_PERIOD, phase + 1.5 * WORD_PERIOD
    lines = [
        f"logic last-stage timing at {env['corner']}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {os.environ['PDK_ROOT']}/{STDCELL}",
        "",
        "* supplies",
        f"vvdd vdd 0 {vdd}",
        f"vlogic vdd_logic 0 {vdd}",
        "",
        "* clocks as in the lane",
    ]
    lines += cmos_clock("ck625m", 625e6, CLOCK_PHASES_PS["ck625m"] * 1e-12, vdd, False)
    lines += cmos_clock("ck312m", 312.5e6, phase, vdd, False)
    lines += [
        "xclk ck625m ck312m c625 c625_b c312 c312_b c312_logic vdd 0 clock_rx_cmos",
        f"xwlogic c312_logic 0 cparasitic c={(LINES - 1) * LOGIC_CLOCK_PIN:.4g}",
        "",
        "* flip-flop and buffer",
        f"vd d 0 pwl(0 0 {d_rise:.6g} 0 {d_rise + DATA_EDGE:.6g} {vdd} "
        f"{d_fall:.6g} {vdd} {d_fall + DATA_EDGE:.6g} 0)",
        "xff q qb c312_logic d vdd_logic vdd_logic 0 sg13g2_dfrbp_1",
        f"va a 0 pwl(0 0 {buffer_rise:.6g} 0 {buffer_rise + DATA_EDGE:.6g} {vdd} "
        f"{buffer_fall:.6g} {vdd} {buffer_fall + DATA_EDGE:.6g} 0)",
        "xbuf x a vdd_logic 0 sg13g2_buf_1",
        "",
        "* serialiser inputs as loads",
        "xser q x " + " ".join(["0"] * 30)
        + " c312 c312_b c625 c625_b o0 o1 o2 o3 o4 o5 o6 o7 vdd 0 serialiser_cmos",
        "",
        ".control",
        f"tran {TIME_STEP_MAX:.6g} {phase + 2.5 * WORD_PERIOD:.6g}",
        f"meas tran source_to_pin trig v(ck312m_s) val={vdd / 2} rise=2 targ v(ck312m) val={vdd / 2} rise=2",
        f"meas tran pin_to_die trig v(ck312m) val={vdd / 2} rise=2 targ v(c312_logic) val={vdd / 2} rise=2",
        f"meas tran pin_to_serialiser trig v(ck312m) val={vdd / 2} rise=2 targ v(c312) val={vdd / 2} rise=2",
        f"meas tran clock_to_q_rise trig v(c312_logic) val={vdd / 2} rise=2 targ v(q) val={vdd / 2} rise=last",
        f"meas tran clock_to_q_fall trig v(c312_logic) val={vdd / 2} rise=3 targ v(q) val={vdd / 2} fall=last",
        f"meas tran buffer_rise trig v(a) val={vdd / 2} rise=1 targ v(x) val={vdd / 2} rise=1",
        f"meas tran buffer_fall trig v(a) val={vdd / 2} fall=1 targ v(x) val={vdd / 2} fall=1",
        "echo timing_source_to_pin = $&source_to_pin",
        "echo timing_pin_to_die = $&pin_to_die",
        "echo timing_pin_to_serialiser = $&pin_to_serialiser",
        "echo timing_clock_to_q_rise = $&clock_to_q_rise",
        "echo timing_clock_to_q_fall = $&clock_to_q_fall",
        "echo timing_buffer_rise = $&buffer_rise",
        "echo timing_buffer_fall = $&buffer_fall",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def logic_timing(env, directory):
    log = run_ngspice(directory, "timing.sp", timing_deck(env), "timing.log",
                      "the logic timing run of clock_rx_cmos with one flip-flop and one buffer")
    figures = {}
    for line in log.splitlines():
        match = re.match(r"^timing_(\w+)\s*=\s*(\S+)", line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                fail(f"the logic timing run could not measure {match.group(1)}; see timing.log")
    needed = ("source_to_pin", "pin_to_die", "pin_to_serialiser", "clock_to_q_rise",
              "clock_to_q_fall", "buffer_rise", "buffer_fall")
    for name in needed:
        if name not in figures or not 0 < figures[name] < 2e-9:
            fail(f"the logic timing run gave no valid {name}; see timing.log")
        print(f"logic_{name}_ps = {figures[name] * 1e12:.1f}")
    return figures


# ------------------------------------------------------------------------------
# Lane deck
# ------------------------------------------------------------------------------

# The slice's 1.2 V net is vdd_die. With the comparator's ports on the xlane
# line, ngspice read a node named vdd there as the parameter {vdd}, which
# became a net of its own with no supply on it (design note 6.11).

def lane_deck(env, netlist, drive, settings, timing, start=None, analysis=None, stage=OUTPUT_STAGE):
    vdd, vcc = env["vdd"], env["vcc"]
    power_up = analysis == "power_up"
    lines = [
        f"Biotex lane at {env['corner']}",
        f".include {env['header']}",
        f".include {netlist}",
        f".include {stage}",
        f".include {ROOT / 'circuits' / 'lane.spice'}",
        f".include {ROOT / 'channel' / 'channel.spice'}",
        f".include {os.environ['PDK_ROOT']}/{STDCELL}",
        ".option warn=1 maxwarns=20",
        "",
        "* supplies",
        source("vvcc", "vcc_pkg", vcc, f"{vcc}", power_up),
        "lpkg vcc_pkg vcc_l 1n",
        "rpkg vcc_l vcc_die 0.2",
        source("vvdd", "vdd_die", vdd, f"{vdd}", power_up),
        source("vvdd_logic", "vdd_logic", vdd, f"{vdd}", power_up),
        source("vboard", "board", vcc, f"{vcc}", power_up),
        "",
        "* reference current",
        "ibench 0 iref " + (f"pwl(0 0 {POWER_UP_RAMP:.6g} 0 {POWER_UP_RAMP + IREF_RAMP:.6g} 100u)"
                            if power_up else "100u"),
        "rbench iref 0 1meg",
        "cbench iref 0 1p",
        "",
        "* tap and trim codes from the model's trim run",
    ]
    for pin, bit in code_levels(settings).items():
        level = vdd if bit else 0.0
        lines.append(source(f"v{pin}", pin, level, f"{level}", power_up))
    lines += comparator_sources(settings, vdd, power_up)

    lines += ["", "* clocks"]
    phases = {k: v * 1e-12 for k, v in CLOCK_PHASES_PS.items()}
    lines += cml_clock("ck5g", 5e9, phases["ck5g"], vcc, power_up)
    lines += cml_clock("ck2g5", 2.5e9, phases["ck2g5"], vcc, power_up)
    lines += cml_clock("ck1g25", 1.25e9, phases["ck1g25"], vcc, power_up)
    lines += cmos_clock("ck625m", 625e6, phases["ck625m"], vdd, power_up)
    lines += cmos_clock("ck312m", 312.5e6, phases["ck312m"], vdd, power_up)
    lines.append(f"xwlogic c312_logic 0 cparasitic c={LINES * LOGIC_CLOCK_PIN:.4g}")

    # Line k shows word c from the die-side edge c of the logic clock plus the
    # flip-flop's clock-to-Q, so each buffer's ramp starts one buffer delay
    # and half a ramp earlier.
    lines += ["", "* logic's last stage: kit buffers timed as its flip-flops"]
    words = len(drive)
    edge_at = [phases["ck312m"] + c * WORD_PERIOD + timing["source_to_pin"] + timing["pin_to_die"]
               for c in range(words)]
    for stream, tag in ((0, "m"), (1, "l")):
        for line in range(32):
            values = [(drive[c][stream] >> line) & 1 for c in range(words)]
            starts = []
            for c in range(1, words):
                rising = values[c] > values[c - 1]
                launch = timing["clock_to_q_rise" if rising else "clock_to_q_fall"]
                buffer = timing["buffer_rise" if rising else "buffer_fall"]
                starts.append(edge_at[c] + launch - buffer - DATA_EDGE / 2)
            lines.append(source(f"va{tag}{line}", f"a{tag}{line}", values[0] * vdd,
                                ramp_pwl(values, starts, vdd), power_up))
            lines.append(f"xbuf_{tag}{line} d{tag}{line} a{tag}{line} vdd_logic 0 sg13g2_buf_1")

    pins = " ".join(f"dm{k}" for k in range(32)) + " " + " ".join(f"dl{k}" for k in range(32))
    lines += [
        "",
        "* slice",
        f"xlane {pins} ck5g_p ck5g_n ck2g5_p ck2g5_n ck1g25_p ck1g25_n ck625m ck312m",
        "+ c312_logic iref tap0 tap1 tap2 " + " ".join(CODE_PINS),
        "+ " + " ".join(COMPARATOR_PINS) + " decision",
        "+ padp padn vcc_die vdd_die 0 biotex_lane",
        "",
        "* channel and bench receiver",
        "xch padp padn rxp rxn channel",
        "crxp rxp 0 200f",
        "crxn rxn 0 200f",
        "rrxp rxp board 50",
        "rrxn rxn board 50",
        "",
    ]
    if start:
        lines.append(f".include {start}")
    lines += analysis_lines(analysis, env)
    lines += [".end", ""]
    return "\n".join(lines)


# The level comparator sits on the pads as the logic leaves it in run: the
# reference at +3 units, chop clear, the trimmed scale and enable low. Enable
# is high at every operating point and falls early in the transient, as at
# the end of trim, because the lane's operating point with the comparator
# disabled made no progress in 12 CPU minutes at tt (design note 6.11).

REF_PLUS3 = 0b11
DISABLE_AT = 200e-12


def comparator_levels(settings):
    levels = {"ref_sel0": REF_PLUS3 & 1, "ref_sel1": (REF_PLUS3 >> 1) & 1, "chop": 0, "cmp_enable": 1}
    levels.update({f"scale{bit}": (settings["scale"] >> bit) & 1 for bit in range(5)})
    return levels


def comparator_sources(settings, vdd, power_up):
    lines = ["", "* level comparator controls, enable falling as run starts"]
    for pin in COMPARATOR_PINS:
        level = vdd if comparator_levels(settings)[pin] else 0.0
        waveform = f"{level}"
        if pin == "cmp_enable":
            waveform = f"pwl(0 {vdd} {DISABLE_AT:.6g} {vdd} {DISABLE_AT + DATA_EDGE:.6g} 0)"
        lines.append(source(f"v{pin}", pin, level, waveform, power_up))
    return lines


def analysis_lines(analysis, env):
    if analysis == "power_up":
        return [".option method=gear", ".control", "set filetype=binary",
                f"tran {POWER_UP_STEP:.6g} {POWER_UP_TIME:.6g} 0 {POWER_UP_STEP:.6g} uic",
                "rusage all", "write power_up.raw", ".endc"]
    return analysis


# ------------------------------------------------------------------------------
# Starts at 105 C
# ------------------------------------------------------------------------------
# ngspice starts an HBT that is not marked off at VBE = Vcrit, and at 105 C
# that start meets the NaN of the kit's thermal limiter, so every operating
# point fell to gmin stepping (15 minutes and more on the lane). Marked off,
# from nodesets of the copy at the corner, Newton converges at once. The
# copy's own point starts the same way, because plain Newton at 105 C also
# stalls on pairs held off to one side.

def start_lines(env, devices):
    return hbt_off_lines(devices) if hot(env["temp"]) else []


def measured_vectors():
    vectors = {"v(rxp)", "v(rxn)", "v(vcc_die)"}
    vectors |= {f"v({p})" for pair in DIE_CLOCKS.values() for p in pair if p}
    vectors |= {f"v({p})" for stage in TIMING_STAGES.values() for pair in stage[:2] for p in pair if p}
    vectors |= {f"v(d{tag}{k})" for tag in "ml" for k in range(32)}
    return sorted(vectors)


def start_vectors(devices):
    latches = sorted(node for node in checked_nodes(devices) if OUTPUT_LATCH.match(node))
    return [f"v({node})" for positive in latches for node in (positive, positive[:-2] + "_n")]


def transient_lines(stop_time, devices, env):
    saved = measured_vectors() + sorted(f"v({n})" for n in checked_nodes(devices)) \
        + ["vvcc#branch", "vvdd#branch"]
    lines = []
    for start in range(0, len(saved), 20):
        lines.append(".save " + " ".join(saved[start:start + 20]))
    lines += [
        ".control",
        "set filetype=binary",
    ] + start_lines(env, devices) + [
        f"tran {TIME_STEP_MAX:.6g} {stop_time:.6g}",
        "rusage all",
        "write lane.raw i(vvcc) i(vvdd) " + " ".join(measured_vectors() + start_vectors(devices)),
    ]
    lines += device_checks(devices)
    lines.append(".endc")
    return lines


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


def measure(env, directory, drive, checked, launch, stop_time):
    raw = directory / "lane.raw"

    # die-side clock duty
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

    # first CMOS rank: every line must change while c312 is high, where d[k]
    # is deselected and the latch ahead of d[k+16] holds
    worst = None
    steady = 0
    for stream, tag in ((0, "m"), (1, "l")):
        for line in range(32):
            values = [(drive[c][stream] >> line) & 1 for c in range(len(drive))]
            if len(set(values)) == 1:
                steady += 1
                continue
            figures = run_tool("timing_margin", [
                "--raw", str(raw), "--data", f"v(d{tag}{line})", "--clock", "v(xlane.c312)",
                "--within", "high", "--from", f"{launch - WORD_PERIOD / 2:.6g}",
                "--to", f"{stop_time - 2e-10:.6g}"], directory)
            if worst is None or figures["margin_ps"] < worst[0]:
                worst = (figures["margin_ps"], f"d{tag}{line}")
    if worst is None:
        fail("no serialiser line changed during the checked words")
    print(f"margin_cmos_rank1_ps = {worst[0]:.1f}")
    print(f"first rank: worst line {worst[1]}; {steady} of {2 * 32} lines hold one value "
          "over the run and have no crossing")

    # later retiming stages
    for name, (data, clock, edge) in TIMING_STAGES.items():
        figures = run_tool("timing_margin", [
            "--raw", str(raw), "--data", ",".join(f"v({n})" for n in data if n),
            "--clock", ",".join(f"v({n})" for n in clock if n), "--edge", edge,
            "--from", f"{launch:.6g}", "--to", f"{stop_time - 2e-10:.6g}"], directory)
        print(f"margin_{name}_ps = {figures['margin_ps']:.1f}")

    # supplies during the checked symbols
    def stats(vector):
        return run_tool("raw_stats", ["--raw", str(raw), "--vec", vector, "--from",
                                      f"{data_start:.6g}", "--to", f"{data_stop:.6g}"], directory)

    rail = stats("v(vcc_die)")
    vcc_current = stats("i(vvcc)")
    vdd_current = stats("i(vvdd)")
    power = -env["vcc"] * vcc_current["mean"] - env["vdd"] * vdd_current["mean"]
    print(f"vcc_bounce_mvpp = {1000 * (rail['max'] - rail['min']):.2f}")
    print(f"vcc_current_ma = {-1000 * vcc_current['mean']:.2f}")
    print(f"vdd_current_ma = {-1000 * vdd_current['mean']:.2f}")
    print(f"power_mw = {1000 * power:.1f}")
    print(f"energy_pj_per_bit = {power / 20e9 * 1e12:.3f}")
    return duty_fail, eye


# ------------------------------------------------------------------------------
# Model, trim and logic
# ------------------------------------------------------------------------------

def code_levels(settings):
    levels = {f"tap{bit}": (settings["tap"] >> bit) & 1 for bit in range(3)}
    for cell, code in zip((1, 2, 3), settings["trim"]):
        levels.update({f"trim{cell}_{bit}": (code >> bit) & 1 for bit in range(5)})
    return levels


def run_program(path, arguments, directory, log_name, names):
    if not path.exists():
        fail(f"{path} is missing; build it with make")
    result = subprocess.run([str(path), *arguments], cwd=directory, capture_output=True, text=True)
    (directory / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"{path.name} exited with status {result.returncode}; see {log_name}")
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                fail(f"{path.name} printed an unreadable figure: {line!r}")
    missing = [name for name in names if name not in figures]
    if missing:
        fail(f"{path.name} printed no {', '.join(missing)}; see {log_name}")
    return figures


def model_stage(env, directory, mode):
    import level_comparator
    import model_params

    # The held levels and the comparator are all that the trim reads, so the
    # step and supply runs wait for a trim that ends in CAL_DONE. The
    # comparator's block run shares no file with the output stage runs.
    parameters = directory / "model_params"
    try:
        model_params.core_form(env)
        held, comparator = side_by_side(lambda: model_params.extract_held(env, parameters),
                                        lambda: level_comparator.run(env, parameters))
    except (model_params.ModelParamsError, level_comparator.BenchError) as error:
        fail(f"block runs for the model failed: {error}")

    for name in ("offset_normal_mv", "offset_chopped_mv", "ladder_unit_mv", "decision_time_ns",
                 "pad_load_ff"):
        print(f"comparator_{name} = {comparator['figures'][name]:g}")
    for name, (seconds, stepped) in comparator["runs"].items():
        print(f"comparator_cpu_s_{name} = {seconds:.6g}")
        print(f"comparator_stepped_points_{name} = {stepped}")
    comparator_stepped = sum(stepped for _, stepped in comparator["runs"].values())

    def totals():
        seconds, stepped = model_params.totals()
        print(f"model_cpu_s_total = {seconds:.6g}")
        print(f"model_stepped_points = {stepped + comparator_stepped}")

    trim = run_program(MODEL / "logic" / "biotex_trim", ["--params", str(parameters)], directory,
                       "trim.log", TRIM_FIGURES)
    for name in TRIM_FIGURES:
        print(f"{name} = {trim[name]:g}")

    # On CAL_FAIL the stage stops with cal_fail as its figure and exits 0, so
    # that the rows that need the later runs fail for want of a figure.
    if trim["cal_fail"] != 0:
        totals()
        print(f"lane: the trim loop on the model ended in CAL_FAIL (scale code {trim['scale']:g}); "
              "the step, supply and model runs and the lane are not run; see trim.log", file=sys.stderr)
        sys.exit(0)
    if trim["cal_done"] != 1:
        totals()
        fail("the trim loop on the model ended in neither CAL_DONE nor CAL_FAIL; see trim.log")
    codes = tuple(int(trim[f"trim{cell}"]) for cell in (1, 2, 3))

    try:
        model_params.extract_dynamic(env, parameters, held)
    except model_params.ModelParamsError as error:
        fail(f"block runs for the model failed: {error}")
    totals()

    model = run_program(MODEL / "biotex_model",
                        ["--params", str(parameters), "--trim", ",".join(str(c) for c in codes)],
                        directory, "model.log", MODEL_FIGURES)
    for name in MODEL_FIGURES:
        print(f"{name} = {model[name]:g}")
    return {
        "trim": codes,
        "scale": int(trim["scale"]),
        "tap": int(model["tap_code"]),
        "eyes": [model[f"model_eye_{eye}_mv"] for eye in ("lower", "middle", "upper")],
    }


def logic_lines(directory, cycles):
    result = subprocess.run([str(MODEL / "logic" / "biotex_lines"), "--cycles", str(cycles)],
                            cwd=directory, capture_output=True, text=True)
    (directory / "lines.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"biotex_lines exited with status {result.returncode}; see lines.log")
    drive = []
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields and fields[0] == "cycle":
            try:
                drive.append((int(fields[2], 16), int(fields[3], 16)))
            except (IndexError, ValueError):
                fail(f"unreadable line record: {line!r}")
    if len(drive) != cycles:
        fail(f"biotex_lines gave {len(drive)} of {cycles} cycles; see lines.log")
    return drive


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    sys.stdout.reconfigure(line_buffering=True)
    env = bench_environment("lane")
    report_cpu()
    directory = env["dir"]
    directory.mkdir(parents=True, exist_ok=True)
    mode = sys.argv[1] if len(sys.argv) > 1 else "lane"
    if mode not in ("model", "lane"):
        fail(f"unknown mode {mode!r}; give model or lane")

    # model's codes
    settings = model_stage(env, directory, mode)
    if mode == "model":
        return
    print(f"lane codes from the model: tap {settings['tap']}, trim "
          f"{', '.join(str(c) for c in settings['trim'])}, scale {settings['scale']}")

    # symbols sent, and the lines as the logic drives them
    words = PREAMBLE_WORDS + CHECKED_WORDS + TAIL_WORDS
    symbols = symbol_stream(32 * words)
    drive = logic_lines(directory, words)
    first_checked = 32 * PREAMBLE_WORDS
    checked = symbols[first_checked:first_checked + 32 * CHECKED_WORDS]
    with open(directory / "sent.txt", "w") as sent:
        sent.write("# PRBS7 PAM4 levels, in the order sent\n")
        for symbol in checked:
            sent.write(f"{GRAY_TO_LEVEL[symbol]}\n")

    text = netlist_text(env["netlist"])
    devices = lane_devices(text)
    print(f"devices_hbt = {sum(1 for d in devices if d[1] == 'npn13g2')}")
    print(f"devices_thin_oxide = {sum(1 for d in devices if d[1] != 'npn13g2')}")

    timing = logic_timing(env, directory)

    launch = CLOCK_PHASES_PS["ck312m"] * 1e-12 + first_checked / 32 * WORD_PERIOD
    stop_time = launch + LATENCY_MAX + (32 * CHECKED_WORDS + 2) * UI

    # Operating point in three steps, because the slice's own fails from
    # scratch: a power-up and an operating point of a copy without
    # self-heating, whose point and thermal rises seed the real one.
    copy_text, heated = without_self_heating(text)
    copy = directory / "cells_selft0.spice"
    copy.write_text(copy_text)
    stage_copy = directory / "output_stage_copy.spice"
    stage_copy.write_text(without_self_heating(OUTPUT_STAGE.read_text())[0])
    print(f"self_heating_off_in_copy = {heated}")

    log = run_ngspice(directory, "power_up.sp",
                      lane_deck(env, copy, drive, settings, timing, analysis="power_up", stage=stage_copy),
                      "power_up.log", "step 1, the power-up of the copy without self-heating")
    if not (directory / "power_up.raw").exists():
        fail("step 1 wrote no power_up.raw; see power_up.log")
    print(f"step 1, power-up of the copy: {convergence_aids(log)}")
    run_cost("power_up", log, "power_up.log")
    write_nodeset(directory / "power_up.raw", directory / "power_up.inc",
                  "last point of the power-up without self-heating")

    latch_holds(directory / "power_up.inc", directory / "model_params" / "seed.inc",
                directory / "power_up_start.inc", card=".nodeset", figure="power_up_latches_held")

    operating_point = [".control", "set filetype=binary"] + start_lines(env, devices) \
        + ["op", "rusage all", "write op.raw"]
    log = run_ngspice(directory, "op_copy.sp",
                      lane_deck(env, copy, drive, settings, timing,
                                start=directory / "power_up_start.inc",
                                analysis=operating_point + thermal_seed_lines(devices) + [".endc"],
                                stage=stage_copy),
                      "op_copy.log", "step 2, the operating point of the copy without self-heating")
    if not (directory / "op.raw").exists():
        fail("step 2 wrote no op.raw; see op_copy.log")
    print(f"step 2, operating point of the copy: {convergence_aids(log)}")
    run_cost("op_copy", log, "op_copy.log")
    stepped = stepped_points(log)
    seeds = thermal_seeds(log, devices)
    nodes = write_nodeset(directory / "op.raw", directory / "op_copy.inc",
                          "operating point without self-heating", seeds)
    print(f"nodeset_nodes = {nodes}")
    print(f"thermal_nodes_seeded = {len(seeds)}")
    print(f"hbt_off_start = {1 if hot(env['temp']) else 0}")
    latch_holds(directory / "op_copy.inc", directory / "model_params" / "seed.inc", directory / "lane_start.inc")

    log = run_ngspice(directory, "lane.sp",
                      lane_deck(env, env["netlist"], drive, settings, timing,
                                start=directory / "lane_start.inc",
                                analysis=transient_lines(stop_time, devices, env)),
                      "lane.log", "step 3, the lane's operating point and transient")
    if not (directory / "lane.raw").exists():
        fail("step 3 wrote no lane.raw; see lane.log")
    operating_point = log.split("Initial Transient Solution")[0]
    print(f"step 3, operating point of the lane as given: {convergence_aids(operating_point)}")
    run_cost("lane", log, "lane.log")
    stepped += stepped_points(operating_point)
    print(f"lane_stepped_points = {stepped}")
    start_level(directory / "lane.raw", directory)

    worst_device = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "worst_device":
            worst_device[fields[1]] = fields[2]
    for line in log.splitlines():
        match = re.match(r"^\s*(worst_\w+)\s*=\s*(\S+)", line)
        if match:
            print(f"{match.group(1)} = {float(match.group(2)):.4f}")
    for variable, device in sorted(worst_device.items()):
        print(f"{variable} set by {device}")
    print(f"soa_warnings = {sum(1 for line in log.splitlines() if 'exceeded' in line.lower())}")

    duty_fail, eye = measure(env, directory, drive, checked, launch, stop_time)
    errors = [abs(model - eye[f"eye_{name}_mv"]) / eye[f"eye_{name}_mv"]
              for model, name in zip(settings["eyes"], ("lower", "middle", "upper"))]
    print(f"model_eye_error_pct = {100 * max(errors):.2f}")

    for key, value in CLOCK_PHASES_PS.items():
        print(f"phase_{key}_ps = {value:g}")
    print("lane netlist: every block from its schematic in circuits/"
          + (", output_core from its extraction" if env["extracted"] else ", no extracted layout"))

    if duty_fail:
        fail("die-side clock duty outside 50 +/- 2%: " + ", ".join(duty_fail))


if __name__ == "__main__":
    main()
