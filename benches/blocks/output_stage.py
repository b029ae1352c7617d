#!/usr/bin/env python3
# ==============================================================================
# output_stage.py - output stage block testbench
# ==============================================================================

import math
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from netlist import (OUTPUT_STAGE, NetlistError, core_extracted, flatten, netlist_text,  # noqa: E402
                     report_core, stage_subcircuits, voltage)
from signoff_env import bench_environment  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]

UI = 100e-12
PAIR = 2 * UI
EDGE = 25e-12
DATA_DELAY = 50e-12
CLOCK_DELAY = 187.5e-12
CML_SWING = 0.25                      # the on-die CML swing of the blocks that drive the stage
TIME_STEP_MAX = 2e-12
TRIM_CODE = 8
LEAD = 10                              # zeros ahead of the transitions
TRANSITIONS = [0, 1, 0, 2, 0, 3, 1, 3, 2, 1, 2, 3, 0]
HOLD = 24                              # symbols per held level
CHANNEL_DELAY = 1.3e-9
LATENCY_MARGIN = 0.9e-9                # block latency and the channel's tail

# Zeros, every transition, then each level held long enough for the far end
# to settle within 0.5%. Even symbols take the e inputs and odd ones the o
# inputs.
SYMBOLS = [0] * LEAD + TRANSITIONS + [0] * 4 + [1] * HOLD + [2] * HOLD + [3] * HOLD + [0] * HOLD
MARKER = LEAD + 5                      # the 3 after a 0
HELD_END = {level: LEAD + len(TRANSITIONS) + 4 + HOLD * (level if level else 4)
            for level in range(4)}
FIRST_CHECKED = LEAD
STOP_TIME = len(SYMBOLS) * UI + CHANNEL_DELAY + LATENCY_MARGIN
STRESS_STOP_TIME = (LEAD + len(TRANSITIONS) + 8) * UI + CHANNEL_DELAY + LATENCY_MARGIN

DUT_PORTS = ("t1e_p t1e_n t2e_p t2e_n t3e_p t3e_n t1o_p t1o_n t2o_p t2o_n t3o_p t3o_n "
             "c5_p c5_n tap0 tap1 tap2 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 "
             "trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim3_0 trim3_1 trim3_2 trim3_3 "
             "trim3_4 vbn vbcml padp padn vblk vdd 0").split()


def fail(message):
    print(f"output_stage: {message}", file=sys.stderr)
    sys.exit(1)


# ------------------------------------------------------------------------------
# Device voltage checks
# ------------------------------------------------------------------------------

# Matched on the name below xcore or xsup. A leaf's instance name ends in a
# dot in the schematic and in an underscore in the extracted core.
GROUPS = [
    (r"xck(\d)\.", "clock_buffer{}"),
    (r"xf[lmt]\d[._]", "followers"),
    (r"x[lb]\d_", "retiming"),
    (r"xm\d[._]", "main_cells"),
    (r"xt\d[._]", "tap_cells"),
    (r"xqd(\d|f)$", "dummy"),
]


def group(name):
    below = name.split(".", 2)[-1]
    for pattern, label in GROUPS:
        match = re.match(pattern, below)
        if match:
            return label.format(*match.groups())
    return "other"


def device_checks(devices):
    lines = []

    def worst(variable, expression, name):
        lines.append(f"let probe = vecmax({expression})")
        lines.append(f"if probe > {variable}")
        lines.append(f"let {variable} = probe")
        lines.append(f"set {variable}_at = {name}")
        lines.append("end")

    for name, model, nodes in devices:
        if model == "npn13g2":
            c, b, e = (voltage(nodes[t]) for t in ("c", "b", "e"))
            worst("worst_vce", f"{c} - {e}", name)
            worst("worst_vbc", f"{b} - {c}", name)
            worst(f"worst_vbc_{group(name)}", f"{b} - {c}", name)
            worst("worst_vbe_reverse", f"{e} - {b}", name)
        else:
            terminals = [nodes[t] for t in ("d", "g", "s", "b")]
            for first in range(4):
                for second in range(first + 1, 4):
                    a, b = terminals[first], terminals[second]
                    if a != b:
                        worst("worst_thin_oxide", f"abs({voltage(a)} - {voltage(b)})", name)
    return lines


# ------------------------------------------------------------------------------
# Bench circuit
# ------------------------------------------------------------------------------

def data_sources():
    lines = []
    pairs = (len(SYMBOLS) + 1) // 2
    for cell in (1, 2, 3):
        for side, offset in (("e", 0), ("o", 1)):
            bits = [int(SYMBOLS[2 * j + offset] >= cell) if 2 * j + offset < len(SYMBOLS) else 0
                    for j in range(pairs)]
            for polarity in ("p", "n"):
                def level(bit):
                    high = bit if polarity == "p" else 1 - bit
                    return "{vcc}" if high else f"{{vcc-{CML_SWING}}}"
                points = [f"0 {level(bits[0])}"]
                for j in range(1, pairs):
                    if bits[j] != bits[j - 1]:
                        start = j * PAIR - EDGE / 2
                        points.append(f"{start * 1e12:.1f}p {level(bits[j - 1])}")
                        points.append(f"{(start + EDGE) * 1e12:.1f}p {level(bits[j])}")
                node = f"t{cell}{side}_{polarity}"
                lines.append(f"v{node} {node}_src 0 pwl({' '.join(points)}) td={DATA_DELAY * 1e12:.1f}p")
                lines.append(f"r{node} {node}_src {node} 50")
    return lines


def bench_circuit(tap_code):
    lines = [
        f".param tapc={tap_code} trimc={TRIM_CODE}",
        "",
        "* supplies, die rail behind the package feed",
        "vbench vbench 0     {vcc}",
        "lfeed  vbench vfeed 1n",
        "rfeed  vfeed  vdie  0.2",
        "xdecap vdie   0     decap",
        "vsense vdie   vblk  0",
        "vvdd   vdd    0     {vdd}",
        "vboard vboard 0     {vcc}",
        "",
        "* bias",
        "ibench 0 iref 100u",
        "rbench iref 0 1meg",
        "cbench iref 0 1p",
        "xbias  iref vbn vbcml vdie vdd 0 bias",
        "",
        "* codes",
    ]
    for bit in range(3):
        lines.append(f"vtap{bit} tap{bit} 0 {{vdd*(floor(tapc/{2 ** bit})%2)}}")
    for cell in (1, 2, 3):
        for bit in range(5):
            lines.append(f"vtrim{cell}_{bit} trim{cell}_{bit} 0 {{vdd*(floor(trimc/{2 ** bit})%2)}}")
    low, high = f"{{vcc-{CML_SWING}}}", "{vcc}"
    period = 2 * PAIR / 2
    width = PAIR / 2 - EDGE
    lines += [
        "",
        "* 5 GHz clock, 50 ohm CML source",
        f"vc5p c5_src_p 0 pulse({low} {high} {CLOCK_DELAY * 1e12:.1f}p 25p 25p {width * 1e12:.1f}p {period * 1e12:.1f}p)",
        f"vc5n c5_src_n 0 pulse({high} {low} {CLOCK_DELAY * 1e12:.1f}p 25p 25p {width * 1e12:.1f}p {period * 1e12:.1f}p)",
        "rc5p c5_src_p c5_p 50",
        "rc5n c5_src_n c5_n 50",
        "",
        "* thermometer data, 50 ohm CML sources",
    ]
    lines += data_sources()
    lines += [
        "",
        "* block",
        "xdut " + " ".join(DUT_PORTS) + " output_stage",
        "",
        "* pads, channel and receiver",
        "xpadp padp vdie 0 pad_esd",
        "xpadn padn vdie 0 pad_esd",
        "xch   padp padn farp farn channel",
        "cfarp farp 0 200f",
        "cfarn farn 0 200f",
        "rfarp farp vboard 50",
        "rfarn farn vboard 50",
    ]
    return lines


def deck(title, env, netlist, body_control, tap_code, nodeset=None):
    lines = [
        title,
        f".include {env['header']}",
        f".include {netlist}",
        f".include {OUTPUT_STAGE}",
        f".include {ROOT / 'channel' / 'channel.spice'}",
        ".option warn=1 maxwarns=20 rshunt=1e10",
        "",
    ]
    lines += bench_circuit(tap_code)
    if nodeset:
        lines += ["", f".include {nodeset}"]
    lines += ["", ".control"] + body_control + [".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Operating point guess without self-heating
# ------------------------------------------------------------------------------

def without_self_heating(text):
    lines = []
    for line in text.splitlines():
        body, _, comment = line.partition("$")
        tokens = body.split()
        if tokens and tokens[0].lower().startswith("x") and "npn13g2" in (t.lower() for t in tokens):
            line = body.rstrip() + " selft=0" + (f" ${comment}" if comment else "")
        lines.append(line)
    return "\n".join(lines) + "\n"


def read_ascii_raw(path):
    names = []
    values = []
    section = None
    for line in path.read_text().splitlines():
        if line.startswith("Variables:"):
            section = "variables"
            continue
        if line.startswith("Values:"):
            section = "values"
            continue
        if section == "variables":
            fields = line.split()
            if len(fields) >= 3:
                names.append((fields[1], fields[2]))
        elif section == "values":
            fields = line.split()
            if fields:
                values.append(float(fields[-1]))
    if len(values) < len(names):
        fail(f"{path} holds {len(values)} values for {len(names)} vectors")
    return {name: value for (name, kind), value in zip(names, values[:len(names)])
            if kind == "voltage"}


def run_ngspice(directory, name, text):
    (directory / f"{name}.sp").write_text(text)
    start = time.time()
    run = subprocess.run(["ngspice", "-b", "-o", f"{name}.log", f"{name}.sp"], cwd=directory,
                         stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    elapsed = time.time() - start
    log = (directory / f"{name}.log").read_text(errors="replace")
    if run.returncode != 0:
        fail(f"{name} run failed (ngspice {run.returncode}); see {name}.log")
    for marker in ("simulation(s) aborted", "Timestep too small", "no convergence",
                   "doAnalyses:", "iteration limit reached"):
        if marker.lower() in log.lower():
            fail(f"{name} run: '{marker}'; see {name}.log")
    return log, elapsed


def guess(env, directory, tap_code):
    copy = directory / "cells_no_self_heating.spice"
    if not copy.exists():
        copy.write_text(without_self_heating(netlist_text(env["netlist"])))
    name = f"guess_tap{tap_code}"
    control = ["set filetype=ascii", "op", f"write {name}.raw"]
    log, elapsed = run_ngspice(directory, name,
                               deck("output stage, operating point without self-heating",
                                    env, copy, control, tap_code))
    state = read_ascii_raw(directory / f"{name}.raw")
    nodeset = directory / f"nodeset_tap{tap_code}.inc"
    lines = ["* operating point without self-heating, a guess only"]
    for node_name, value in sorted(state.items()):
        node = node_name[2:-1] if node_name.startswith("v(") else node_name
        if "#" in node or node == "0":
            continue
        lines.append(f".nodeset v({node})={value:.6g}")
    nodeset.write_text("\n".join(lines) + "\n")
    return nodeset, elapsed


GUESSES = {}


def session(env, directory, name, title, control, tap_code):
    # Each session first finds a guess without self-heating at its own tap
    # code, because the operating point with self-heating gives NaN from a
    # guess taken at another code.
    if tap_code in GUESSES:
        nodeset, guess_seconds = GUESSES[tap_code], 0.0
    else:
        nodeset, guess_seconds = guess(env, directory, tap_code)
        GUESSES[tap_code] = nodeset
    log, seconds = run_ngspice(directory, name,
                               deck(title, env, env["netlist"], control + ["echo session_complete"],
                                    tap_code, nodeset))
    if "session_complete" not in log:
        fail(f"the {name} run stopped early; see {name}.log")
    figures = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = match.group(2)
    names = {}
    for line in log.splitlines():
        match = re.match(r"^(worst_\w+_device): (\S+)$", line.strip())
        if match:
            names[match.group(1)] = match.group(2)
    return figures, names, guess_seconds, seconds


# ------------------------------------------------------------------------------
# Measurement session
# ------------------------------------------------------------------------------

def hv(device, quantity):
    return f"@n.{device}.nsg13_hv_nmos[{quantity}]"


def echo(name, expression=None):
    return [f"let {name} = {expression}", f"echo {name} = $&{name}"] if expression else \
        [f"echo {name} = $&{name}"]


def keep(name):
    return f'set {name}_kept = "$&{name}"'


def operating_point(code):
    lines = ["op"]
    lines += echo("vcc_current_ma", "1e3*i(vsense)")
    if code == 0:
        for cell in (1, 2, 3):
            lines += echo(f"main{cell}_ma", f"1e3*{hv(f'xdut.xcore.xmc{cell}', 'ids')}")
        lines += echo("main_source_vds_v", "v(xdut.ms1)")
        lines += echo("main_source_vdsat_v", hv("xdut.xcore.xms1", "vdss"))
        lines += echo("trim_code8_ma", f"1e3*{hv('xdut.xsup.xg1_3.xmc', 'ids')}")
        lines += echo("trim_companion_ratio",
                      f"{hv('xdut.xsup.xg1_3.xmp', 'ids')}/{hv('xdut.xsup.xg1_3.xmc', 'ids')}")
        lines += echo("trim_segment_vdsat_v", hv("xdut.xsup.xg1_3.xmc", "vdss"))
        lines += echo("dummy_source_vds_v", "v(xdut.xsup.md)")
        lines += echo("dummy_segment_vdsat_v", hv("xdut.xsup.xg1_0.xmd", "vdss"))
        lines += echo("main_cascode_vds_v", "v(xdut.xcore.tm1) - v(xdut.ms1)")
        lines += echo("main_cascode_vdsat_v", hv("xdut.xcore.xmc1", "vdss"))
        lines += echo("main_tail_v", "v(xdut.xcore.tm1)")
        lines += echo("dummy_cascode_vds_v", "v(xdut.xsup.dt) - v(xdut.xsup.md)")
        lines += echo("dummy_cascode_vdsat_v", hv("xdut.xsup.xmdc", "vdss"))
        lines += echo("vcas_v", "v(xdut.vcas)")
        lines += echo("vbn_v", "v(vbn)")
    if code == 7:
        for cell in (1, 2, 3):
            lines += echo(f"tap{cell}_code7_ma", f"1e3*{hv(f'xdut.xcore.xmt{cell}', 'ids')}")
        lines += echo("tap_source_vds_v", "v(xdut.mt1)")
        lines += echo("tap_segment_vdsat_v", hv("xdut.xsup.xh1_2.xmc", "vdss"))
        lines += echo("tap_cascode_vds_v", "v(xdut.xcore.tt1) - v(xdut.mt1)")
        lines += echo("tap_cascode_vdsat_v", hv("xdut.xcore.xmt1", "vdss"))
        lines += echo("tap_companion_ratio",
                      f"{hv('xdut.xsup.xh1_2.xmp', 'ids')}/{hv('xdut.xsup.xh1_2.xmc', 'ids')}")
    return lines


def read_symbols(signal, marker_from):
    # The second rising zero crossing is the middle of the edge from 0 to 3,
    # which marks the start of symbol MARKER, and each symbol is read over
    # its middle 30 ps from there. A held level is the mean of six symbols
    # that end three before the level does.
    lines = [
        f"meas tran {signal}_marker when {signal}=0 rise=2 from={marker_from * 1e12:.0f}p",
        f"let {signal}_got = vector({len(SYMBOLS)})",
        "let j = 0",
        f"while j < {len(SYMBOLS)}",
        f"let i0 = floor(({signal}_marker + (j - {MARKER} + 0.5)*100p)/1p) - 15",
        "let i1 = i0 + 30",
        f"let {signal}_got[j] = mean({signal}[i0,i1])",
        "let j = j + 1",
        "end",
    ]
    for level, end in HELD_END.items():
        lines.append(f"let {signal}_level{level} = mean({signal}_got[{end - 9},{end - 4}])")
    sent = " ".join(str(symbol) for symbol in SYMBOLS)
    lines += [
        f"compose sent values {sent}",
        f"let lo = ({signal}_level0 + {signal}_level1)/2",
        f"let mid = ({signal}_level1 + {signal}_level2)/2",
        f"let hi = ({signal}_level2 + {signal}_level3)/2",
        f"let {signal}_errors = 0",
        f"let j = {FIRST_CHECKED}",
        f"while j < {len(SYMBOLS)}",
        f"let read = ({signal}_got[j] gt lo) + ({signal}_got[j] gt mid) + ({signal}_got[j] gt hi)",
        f"let {signal}_errors = {signal}_errors + (read ne sent[j])",
        "let j = j + 1",
        "end",
    ]
    return lines


def pattern_run(checks):
    lines = [
        "",
        "* pattern at tap 0",
        f"tran 1p {STOP_TIME * 1e12:.0f}p 0 {TIME_STEP_MAX * 1e12:.0f}p",
    ]
    lines += checks
    lines += [
        "linearize v(farp) v(farn) v(padp) v(padn) i(vsense) v(c5_p) v(c5_n) "
        "v(xdut.k2_p) v(xdut.k2_n) v(xdut.k3_p) v(xdut.k3_n)",
        "let far = v(farp) - v(farn)",
        "let pad = v(padp) - v(padn)",
        "let idie = 1e3*i(vsense)",
    ]
    lines += read_symbols("pad", LEAD * UI)
    lines += read_symbols("far", LEAD * UI + CHANNEL_DELAY)
    lines += [f"let symbols_checked = {len(SYMBOLS) - FIRST_CHECKED}"]
    lines += echo("symbols_checked") + echo("pad_symbol_errors", "pad_errors")
    lines += echo("far_symbol_errors_tap0", "far_errors")
    for level in range(4):
        lines += echo(f"pad_level{level}_v", f"pad_level{level}")
    for level in range(4):
        lines += echo(f"far_level{level}_v", f"far_level{level}")
    lines += echo("outer_swing_vppd", "far_level3 - far_level0")

    # die current over the same windows of each held level
    lines += ["let held = vector(4)"]
    for level, end in HELD_END.items():
        lines += [
            f"let i0 = floor((pad_marker + ({end - 9} - {MARKER})*100p)/1p)",
            "let i1 = i0 + 600",
            f"let held[{level}] = mean(idie[i0,i1])",
        ]
        lines += echo(f"vcc_current_level{level}_ma", f"held[{level}]")
    lines += echo("vcc_current_data_spread_pct", "100*(vecmax(held) - vecmin(held))/mean(held)")

    # 5 GHz chain: block input to the cell clock (k2) and latch clock (k3)
    lines += [
        "let vc5 = v(c5_p) - v(c5_n)",
        "let vk2 = v(xdut.k2_p) - v(xdut.k2_n)",
        "let vk3 = v(xdut.k3_p) - v(xdut.k3_n)",
        "meas tran c5_rise when vc5=0 rise=1 from=1n",
        "meas tran k2_rise when vk2=0 rise=1 from=1n",
        "meas tran k3_rise when vk3=0 rise=1 from=1n",
    ]
    lines += echo("chain_delay_cell_ps", "1e12*(k2_rise - c5_rise)")
    lines += echo("chain_delay_latch_ps", "1e12*(k3_rise - c5_rise)")
    lines += echo("clock_buffer_swing_v", "vecmax(v(xdut.k2_p)) - vecmin(v(xdut.k2_p))")
    return lines


def stress_run(checks):
    # Tap code 7 moves the pads furthest, so the device voltages are taken
    # over every transition at that code as well.
    return [
        "",
        "* transitions at tap 7",
        f"tran 1p {STRESS_STOP_TIME * 1e12:.0f}p 0 {TIME_STEP_MAX * 1e12:.0f}p",
    ] + checks + [
        "let low_p = vecmin(v(padp))",
        "let low_n = vecmin(v(padn))",
    ] + echo("pad_low_tap7_v", "(low_p + low_n - abs(low_p - low_n))/2")


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def main():
    env = bench_environment("output_stage")
    directory = env["dir"]
    directory.mkdir(parents=True, exist_ok=True)

    try:
        subcircuits = stage_subcircuits(env["netlist"])
        extracted = core_extracted(subcircuits)
        devices = []
        ports = subcircuits["output_stage"][0]
        flatten(subcircuits, "output_stage", "xdut", dict(zip(ports, DUT_PORTS)), devices)
    except NetlistError as error:
        fail(str(error))
    report_core(extracted)
    print(f"devices_hbt = {sum(1 for d in devices if d[1] == 'npn13g2')}")
    print(f"devices_thin_oxide = {sum(1 for d in devices if d[1] != 'npn13g2')}")

    figures = {}
    timing = []

    # operating points over the tap codes
    die = []
    for code in range(8):
        found, _, guess_seconds, seconds = session(
            env, directory, f"op_tap{code}", f"output stage at tap {code}, self-heating on",
            operating_point(code), code)
        timing.append((f"op_tap{code}", guess_seconds, seconds))
        die.append(float(found.pop("vcc_current_ma")))
        figures[f"vcc_current_code{code}_ma"] = f"{die[-1]:.6g}"
        figures.update(found)
    figures["vcc_current_code_spread_pct"] = f"{100 * (max(die) - min(die)) / (sum(die) / len(die)):.4g}"
    main_total = sum(float(figures[f"main{cell}_ma"]) for cell in (1, 2, 3))
    tap_total = sum(float(figures[f"tap{cell}_code7_ma"]) for cell in (1, 2, 3))
    figures["deemphasis_code7_db"] = (
        f"{20 * math.log10((main_total + tap_total) / (main_total - tap_total)):.4g}")

    # pattern at tap 0 and transitions at tap 7, device voltages over both
    checks = device_checks(devices)
    groups = sorted({group(name) for name, model, _ in devices if model == "npn13g2"})
    worst = ("worst_vce", "worst_vbc", "worst_vbe_reverse", "worst_thin_oxide") + tuple(
        f"worst_vbc_{name}" for name in groups)
    labels = {"worst_vce": "worst_hbt_vce", "worst_vbc": "worst_hbt_vbc_forward",
              "worst_vbe_reverse": "worst_hbt_vbe_reverse", "worst_thin_oxide": "worst_thin_oxide"}
    labels.update({f"worst_vbc_{name}": f"worst_hbt_vbc_forward_{name}" for name in groups})
    # Linearizing makes a new plot, so the worst values are carried in shell
    # variables.
    checks = [f"let {name} = -10" for name in worst] + checks + [keep(name) for name in worst]
    report = []
    for name in worst:
        report += [f"echo {labels[name]}_v = ${name}_kept", f"echo {labels[name]}_device: ${name}_at"]
    extremes = {}
    for run, control, code in (("pattern_tap0", pattern_run(checks), 0),
                               ("transitions_tap7", stress_run(checks), 7)):
        found, names, guess_seconds, seconds = session(
            env, directory, run, f"output stage {run}, self-heating on",
            ["set filetype=binary"] + control + report, code)
        timing.append((run, guess_seconds, seconds))
        for name in worst:
            value = float(found.pop(f"{labels[name]}_v"))
            device = names.get(f"{labels[name]}_device", "")
            if name not in extremes or value > extremes[name][0]:
                extremes[name] = (value, device)
        figures.update(found)

    failed = False
    for name, value in figures.items():
        print(f"{name} = {value}")
        if str(value).lower() in ("nan", "-nan", "inf", "-inf"):
            failed = True
    for name in worst:
        value, device = extremes[name]
        print(f"{labels[name]}_v = {value:.6g}")
        print(f"{labels[name]}_device: {device}")
    print("operating point: a guess with selft=0 on every npn13G2, then self-heating on")
    for run, guess_seconds, seconds in timing:
        print(f"{run}_guess_seconds = {guess_seconds:.1f}")
        print(f"{run}_seconds = {seconds:.1f}")
    if failed:
        fail("a figure is not a number; see the session logs")


if __name__ == "__main__":
    main()
