#!/usr/bin/env python3
# ==============================================================================
# driver_search.py - driver trim searched on transistors, one session
# ==============================================================================

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_params as mp  # noqa: E402
from model_params import ModelParamsError  # noqa: E402
from signoff_env import bench_environment  # noqa: E402
from lane import device_checks  # noqa: E402
from netlist import NetlistError, flatten, read_subcircuits  # noqa: E402
import rawfile  # noqa: E402
from rawfile import RawFileError  # noqa: E402
from driver import BenchError, deemphasis_db, level_ratio, spread_pct  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

CONTROL_RESISTANCE = 200               # logic cell output
SELECTIONS = {-3: (0, 0), -1: (0, 1), 1: (1, 0), 3: (1, 1)}
TRIM_RESET = 8
CODE_MAX = 16
PASSES = 4                             # as the logic's trim loop
MOVE_ACCEPTED = 2                      # codes, last pass
TAP_CODES = range(8)
LEVELS = range(4)

# Items of a trim pass: code, held level, reference in units, and whether a
# pad above the reference asks for a lower code.
ITEMS = (("scale", 3, 3, False), ("trim1", 1, -1, True), ("trim3", 2, 1, False))

CMP_PORTS = ("padp padn ref_sel0 ref_sel1 chop scale0 scale1 scale2 scale3 scale4 "
             "enable decision vbn vcc_die vdd 0").split()
BIAS_PORTS = "iref vbn vbcml vcc_die vdd 0".split()


# ------------------------------------------------------------------------------
# Bench circuit
# ------------------------------------------------------------------------------
# Codes and comparator controls come from 1.2 V bench sources through 200 ohm,
# held at the parameters c1, c2, c3, cs and tapc. The parameter mode lets one
# code follow the bench's sweep source instead, so that a DC sweep steps
# through the codes as a chain of operating points, each starting from the
# last. Every analysis pays about 8 CPU s of device set-up here, against a
# few tenths of a second per point of a sweep.

SWEEP_CODE = "floor(v(sweep) + 0.5)"
MODES = {"held": 0, "scale": 1, "trim1": 2, "trim3": 3, "order": 4, "tap": 5}


def code_expression(name):
    x = SWEEP_CODE
    if name == "scale":
        return f"(mode == 1 ? {x} : cs)"
    if name == "tap":
        return f"(mode == 5 ? {x} : tapc)"
    cell = int(name[-1])
    order = f"({x} == 0 ? 8 : ({x} == 1 ? 16 : ({x} <= 4 ? ({x} == {1 + cell} ? 0 : 16) : 0)))"
    scan = f"mode == {MODES[name]} ? {x} : " if name in MODES else ""
    return f"({scan}(mode == 4 ? {order} : c{cell}))"


def bit_source(name, node, code, bit, vdd):
    value = f"floor(({code}) / {2 ** bit}) - 2 * floor(({code}) / {2 ** (bit + 1)})"
    return [f"b{name} {node}_src 0 v = {vdd} * ({value})",
            f"r{name} {node}_src {node} {CONTROL_RESISTANCE}"]


def driver_circuit(vdd):
    data = {cell: mp.data_dc(cell) for cell in (1, 2, 3)}
    lines = [line for line in mp.bench_circuit(data, vdd)
             if not line.startswith(("vtap", "vtrim"))]
    lines += ["", "* bench parameters",
              f".param c1={TRIM_RESET} c2={TRIM_RESET} c3={TRIM_RESET} cs={TRIM_RESET}",
              ".param rs1=1 rs0=1 chp=0 en=1 mode=0 x0=0",
              "", "* sweep source, no load but its own resistor",
              "vsweep sweep 0 dc {x0}", "rsweep sweep 0 1k",
              "", "* code sources"]
    for bit in range(3):
        lines += bit_source(f"tap{bit}", f"tap{bit}", code_expression("tap"), bit, vdd)
    for cell in (1, 2, 3):
        for bit in range(5):
            lines += bit_source(f"trim{cell}_{bit}", f"trim{cell}_{bit}", code_expression(f"trim{cell}"), bit, vdd)
    lines += ["", "* level comparator, controls from CMOS bench sources"]
    for name, value in (("ref_sel0", "rs0"), ("ref_sel1", "rs1"), ("chop", "chp"), ("enable", "en")):
        lines += [f"v{name} {name}_src 0 dc {{{value} * {vdd}}}",
                  f"r{name} {name}_src {name} {CONTROL_RESISTANCE}"]
    for bit in range(5):
        lines += bit_source(f"scale{bit}", f"scale{bit}", code_expression("scale"), bit, vdd)
    lines.append("xcmp " + " ".join(CMP_PORTS) + " level_comparator")
    return lines


def bench_devices(netlist_text):
    try:
        subcircuits = read_subcircuits([netlist_text])
        devices = []
        for cell, path, nodes in (("output_stage", "xdut", mp.DUT_PORTS), ("bias", "xbias", BIAS_PORTS),
                                  ("level_comparator", "xcmp", CMP_PORTS)):
            if cell not in subcircuits:
                raise BenchError(f"{cell} is not defined")
            ports = subcircuits[cell][0]
            if len(ports) != len(nodes):
                raise BenchError(f"{cell} has {len(ports)} ports, the bench wires {len(nodes)}")
            flatten(subcircuits, cell, path, dict(zip(ports, nodes)), devices)
    except NetlistError as error:
        raise BenchError(str(error))
    return devices


# ------------------------------------------------------------------------------
# Comparator guess
# ------------------------------------------------------------------------------
# One operating point at level 3 against +3 units, near the comparator's
# trip point, gives its nodes, controls included. Every later analysis
# starts near a trip point as well, because an operating point with the
# comparator far off balance needed minutes of gmin stepping.

COMPARATOR_NODE = re.compile(r"^(ref_sel\d|chop|scale\d|enable|decision)(_src)?$|^xcmp\.")


def comparator_guess(env, directory, nodeset):
    control = ["set filetype=binary", "op", "write comparator_guess.raw"]
    mp.run_ngspice(directory, "comparator_guess", mp.deck(
        "driver bench at level 3, comparator against +3 units, self-heating on", env, env["netlist"],
        driver_circuit(env["vdd"]), control, nodeset, level=3))
    try:
        state = rawfile.read_raw(directory / "comparator_guess.raw")
    except RawFileError as error:
        raise BenchError(str(error))
    (directory / "comparator_guess.raw").unlink()
    values = {name[2:-1]: float(column[0]) for name, column in state.items()
              if name.startswith("v(") and "#" not in name}

    lines = nodeset.read_text().splitlines()
    lines += [f".nodeset v({node})={value:.7g}" for node, value in sorted(values.items())
              if COMPARATOR_NODE.match(node)]
    path = directory / "guess.inc"
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Control lines
# ------------------------------------------------------------------------------
# Every analysis makes a new plot and hides the vectors of the last, so the
# search keeps its state in shell variables. Each analysis is written out
# for the device checks.

def shell_let(variable, expression):
    return [f"let shell_value = {expression}", f'set {variable} = "$&shell_value"']


def setting(level, j=3, chop=0, mode="held", scale="$scale", tap=0, start=0):
    sel1, sel0 = SELECTIONS[j]
    return [f"alterparam lvl = {level}", f"alterparam x0 = {start}", "alterparam c1 = $trim1", "alterparam c2 = $trim2",
            "alterparam c3 = $trim3", f"alterparam cs = {scale}", f"alterparam tapc = {tap}",
            f"alterparam rs1 = {sel1}", f"alterparam rs0 = {sel0}", f"alterparam chp = {chop}",
            f"alterparam mode = {MODES[mode]}", "reset"]


def analysis(command):
    return [command, "write point$points"] + shell_let("points", "$points + 1")


def level_figures(tag):
    return mp.print_lines([
        (f"{tag}_far", "v(rxp) - v(rxn)"),
        (f"{tag}_near", "v(padp) - v(padn)"),
        (f"{tag}_vcc_current", "-i(vvcc)"),
    ])


def cell_current(cell, into):
    # collector currents of the data pairs into one pad
    devices = ("xqa_p", "xqb_p") if into == "set" else ("xqa_n", "xqb_n")
    return " + ".join(f"@q.xdut.{cell}.{device}.qnpn13g2[ic]" for device in devices)


def delivered_pairs(tag):
    pairs = []
    for index in (1, 2, 3):
        for kind, cell in (("main", f"xm{index}"), ("tap", f"xt{index}")):
            pairs.append((f"{tag}_{kind}{index}", f"{cell_current(cell, 'set')} + {cell_current(cell, 'unset')}"))
    return pairs


def held_point(tag, level):
    # Each level is held against its own reference, where the comparator
    # sits near its trip point and converges best.
    return setting(level, j=2 * level - 3) + analysis("op") + level_figures(tag)


# ------------------------------------------------------------------------------
# Trim search
# ------------------------------------------------------------------------------
# Each polarity's codes come from one sweep over all 17 codes, run from the
# end where the decision is low. The flip code is the lowest code at which
# that polarity asks for a lower code. Codes below both flips agree on up,
# codes from the higher flip on agree on down, and the codes between are the
# disagreement band. As in the logic, a code with no band settles on the last
# code that asks for up, and a band settles at its middle, rounded down.

def bisect(name, level, j, inverted, chop, vdd):
    tag = f"{name}_c{chop}"
    above = "decision_high" if chop == 0 else "(1 - decision_high)"
    want_down = above if inverted else f"(1 - {above})"
    parameter = {"scale": "cs", "trim1": "c1", "trim3": "c3"}[name]
    lines = [
        "set low = 0",
        f"set high = {CODE_MAX + 1}",
        "set tries = 0",
        "while $low lt $high",
        "let middle = floor(($low + $high) / 2)",
        "if $tries lt 2",
        "if $pass gt 0",
        f"let guess = $flip_{tag} - $tries",
        "if guess ge $low",
        "if guess lt $high",
        "let middle = guess",
        "end",
        "end",
        "end",
        "end",
        'set probe = "$&middle"',
    ]
    lines += setting(level, j=j, chop=chop) + [f"alterparam {parameter} = $probe", "reset"]
    lines += analysis("op")
    lines += [f"let decision_high = v(decision) gt {vdd / 2}"]
    lines += shell_let("down", want_down)
    lines += shell_let("answer", "decision_high")
    lines += ["if $down", "set high = $probe", "else"] + shell_let("low", "$probe + 1") + ["end"]
    lines += [f"echo search {name} pass $pass level {level} ref {j} chop {chop} code $probe decision $answer"]
    lines += shell_let("tries", "$tries + 1")
    lines += ["end", f"set flip_{tag} = $low"]
    return lines


def trim_item(name, level, j, inverted, vdd):
    lines = [f"* {name} at level {level} against {j:+d} units", f"set before = ${name}"]
    for chop in (0, 1):
        lines += bisect(name, level, j, inverted, chop, vdd)

    # settle in the band
    lines += [f"if $flip_{name}_c0 eq $flip_{name}_c1"]
    lines += shell_let(name, f"$flip_{name}_c0 - 1")
    lines += [f"if $flip_{name}_c0 eq 0", "set range_fail = 1", f"set {name} = 0", "end",
              f"if $flip_{name}_c0 gt {CODE_MAX}", "set range_fail = 1", f"set {name} = {CODE_MAX}", "end",
              "else"]
    lines += shell_let("band_low", f"$flip_{name}_c0")
    lines += shell_let("band_high", f"$flip_{name}_c1 - 1")
    lines += [f"if $flip_{name}_c1 lt $flip_{name}_c0"]
    lines += shell_let("band_low", f"$flip_{name}_c1")
    lines += shell_let("band_high", f"$flip_{name}_c0 - 1")
    lines += ["end"]
    lines += shell_let(name, "floor(($band_low + $band_high) / 2)")
    lines += ["end"]
    lines += shell_let("step", f"abs(${name} - $before)")
    lines += ["if $step gt $pass_move"] + shell_let("pass_move", "$step") + ["end"]
    lines += [f"echo item {name} pass $pass code ${name} flips $flip_{name}_c0 $flip_{name}_c1"]
    return lines


def trim_search(vdd):
    lines = ["* trim passes", "set range_fail = 0", "set pass = 0", "set searching = 1",
             "while $searching", "set pass_move = 0"]
    for item in ITEMS:
        lines += trim_item(*item, vdd)
    lines += shell_let("pass", "$pass + 1")
    lines += ["if $pass_move eq 0", "set searching = 0", "end",
              f"if $pass ge {PASSES}", "set searching = 0", "end", "end"]

    # mean code to mid-scale, as the logic does after the last pass
    lines += ["* mid-scale shift"]
    lines += shell_let("code_high", "$trim1")
    lines += ["if $trim2 gt $code_high"] + shell_let("code_high", "$trim2") + ["end"]
    lines += ["if $trim3 gt $code_high"] + shell_let("code_high", "$trim3") + ["end"]
    lines += shell_let("code_low", "$trim1")
    lines += ["if $trim2 lt $code_low"] + shell_let("code_low", "$trim2") + ["end"]
    lines += ["if $trim3 lt $code_low"] + shell_let("code_low", "$trim3") + ["end"]
    lines += shell_let("shift", "floor((49 - $trim1 - $trim2 - $trim3) / 3)")
    lines += shell_let("shift_ceiling", "24 - $code_high")
    lines += ["set shift_floor = 0", "if $code_low le 8"] + shell_let("shift_floor", "8 - $code_low") + ["end"]
    lines += ["if $shift gt $shift_ceiling", "set shift = $shift_ceiling", "end",
              "if $shift lt $shift_floor", "set shift = $shift_floor", "end"]
    for name in ("trim1", "trim2", "trim3"):
        lines += shell_let(name, f"${name} + $shift - 8")
    lines += ["echo trim_codes $trim1 $trim2 $trim3 $scale",
              "echo trim_result passes $pass last_move $pass_move range_fail $range_fail"]
    return lines


# ------------------------------------------------------------------------------
# Session
# ------------------------------------------------------------------------------

def order_settings():
    # Reset code, all at 16, the three extremes with one cell at 0, all at
    # 0. Every point of a sweep costs about 30 CPU s at tt (note 11.2), so
    # the codes between are left out.
    settings = [(TRIM_RESET,) * 3, (CODE_MAX,) * 3]
    settings += [tuple(0 if cell == low else CODE_MAX for cell in (1, 2, 3)) for low in (1, 2, 3)]
    return settings + [(0, 0, 0)]


def sweep_figures(tag, pairs, count):
    lines = []
    for index in range(count):
        lines += mp.print_lines([(f"{tag}{index}_{name}", f"({expression})[{index}]") for name, expression in pairs])
    return lines


def session_control(vdd):
    lines = ["set filetype=binary", "set points = 0"] + [f"set {name} = {TRIM_RESET}" for name in ("trim1", "trim2", "trim3", "scale")]
    lines += [f"set flip_{item[0]}_c{chop} = 0" for item in ITEMS for chop in (0, 1)]

    # held levels before trim
    for level in LEVELS:
        lines += held_point(f"untrimmed{level}", level)

    lines += trim_search(vdd)

    # held levels at the trimmed codes
    for level in LEVELS:
        lines += held_point(f"trimmed{level}", level)

    # tap codes 0 to 7 at level 3
    pairs = [("far", "v(rxp) - v(rxn)"), ("vcc_current", "-i(vvcc)")] + \
            [(name.partition("_")[2], expression) for name, expression in delivered_pairs("x")]
    # device quantities are kept over a sweep only when saved
    saved = sorted({term.strip() for _, expression in delivered_pairs("x")
                    for term in expression.replace("(", " ").replace(")", " ").replace("-", "+").split("+")
                    if term.strip().startswith("@")})
    lines += setting(3, mode="tap") + ["save all " + " ".join(saved)]
    lines += analysis(f"dc vsweep 0 {TAP_CODES[-1]} 1")
    lines += sweep_figures("tap", pairs, len(TAP_CODES))

    # level order over the trim codes, and the supply current over them at
    # level 3
    count = len(order_settings())
    for level in LEVELS:
        lines += setting(level, j=2 * level - 3, mode="order") + analysis(f"dc vsweep 0 {count - 1} 1")
        lines += sweep_figures(f"order{level}_", [("far", "v(rxp) - v(rxn)"), ("vcc_current", "-i(vvcc)")], count)
    lines += ["echo point_files $points"]
    return lines


def bias_off_control():
    # IREF and the comparator's enable both at 0
    return ["alterparam en = 0", "reset", "alter ibench dc = 0", "op", "write point0"]


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def parse_search(log):
    probes = [line.split() for line in log.splitlines() if line.startswith("search ")]
    items = [line.split() for line in log.splitlines() if line.startswith("item ")]
    codes = result = None
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] == ["trim_codes"]:
            codes = [int(float(value)) for value in fields[1:5]]
        elif fields[:1] == ["trim_result"]:
            result = {fields[k]: int(float(fields[k + 1])) for k in range(1, len(fields) - 1, 2)}
    if codes is None or result is None or not probes:
        raise BenchError("the trim search printed no result; see driver.log")
    return codes, result, probes, items


def merge_points(directory, count, name):
    # The points of every analysis in one file, so that the device checks
    # run once over all of them. Only nodes held by every analysis are kept.
    tables = []
    for index in range(count):
        path = directory / f"point{index}"
        try:
            raw = rawfile.read_raw(path)
        except (RawFileError, OSError) as error:
            raise BenchError(f"analysis {index}: {error}")
        tables.append({key: value for key, value in raw.items() if key.startswith("v(")})
        path.unlink()
    columns = sorted(set.intersection(*(set(table) for table in tables)))
    rows = []
    for table in tables:
        rows += list(np.column_stack([table[key] for key in columns]))
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchError("an operating point holds a node voltage that is not a number")
    header = ["Title: driver bench operating points", "Date: none",
              "Plotname: DC transfer characteristic", "Flags: real",
              f"No. Variables: {len(columns) + 1}", f"No. Points: {len(rows)}", "Variables:",
              "\t0\tpoint\tvoltage"]
    header += [f"\t{k + 1}\t{key}\tvoltage" for k, key in enumerate(columns)]
    data = np.column_stack([np.arange(len(rows), dtype=float), data])
    (directory / name).write_bytes(("\n".join(header) + "\nBinary:\n").encode()
                                   + data.astype("<f8").tobytes())


def check_devices(directory, devices, raw_name, run_name):
    text = "\n".join([f"driver bench device checks over {raw_name}", ".control", f"load {raw_name}"]
                     + device_checks(devices) + ["echo run_complete", ".endc", ".end", ""])
    log, _ = mp.run_ngspice(directory, run_name, text)
    found, named = {}, {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "worst_device":
            named[fields[1]] = fields[2]
        match = re.match(r"^(worst_\w+_v) = (\S+)$", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    if len(found) != 4:
        raise BenchError(f"the device checks gave {len(found)} of 4 figures; see {run_name}.log")
    return found, named


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def run(env):
    directory = env["dir"]
    directory.mkdir(parents=True, exist_ok=True)
    vdd = env["vdd"]
    devices = bench_devices(Path(env["netlist"]).read_text())
    mp.RUN_SECONDS.clear()

    # The copy's seed leaves the comparator out, because with it the copy's
    # operating point needed minutes of dynamic gmin stepping at tt.
    nodeset = comparator_guess(env, directory, mp.seed(env, directory))

    log, _ = mp.run_ngspice(directory, "driver", mp.deck(
        "driver bench, held levels and trim search, self-heating on", env, env["netlist"],
        driver_circuit(vdd), session_control(vdd), nodeset))
    found = mp.figures(log, "driver")
    codes, result, probes, items = parse_search(log)
    count = re.search(r"^point_files (\d+)", log, re.MULTILINE)
    if not count:
        raise BenchError("the driver run printed no count of analyses; see driver.log")
    settings = order_settings()
    names = [f"{stage}{level}_{item}" for stage in ("untrimmed", "trimmed") for level in LEVELS
             for item in ("far", "near", "vcc_current")]
    names += [f"tap{code}_{item}" for code in TAP_CODES
              for item in ("far", "vcc_current", "main1", "main2", "main3", "tap1", "tap2", "tap3")]
    names += [f"order{level}_{index}_{item}" for level in LEVELS for index in range(len(settings))
              for item in ("far", "vcc_current")]
    mp.require(found, names, "driver")

    figures = {}

    # levels and ratios
    untrimmed = [found[f"untrimmed{level}_far"] for level in LEVELS]
    trimmed = [found[f"trimmed{level}_far"] for level in LEVELS]
    figures["level_ratio_untrimmed"] = level_ratio(directory, "levels_untrimmed", untrimmed)
    figures["level_ratio_trimmed"] = level_ratio(directory, "levels_trimmed", trimmed)
    figures["outer_swing_vppd"] = trimmed[3] - trimmed[0]
    for level in LEVELS:
        figures[f"far_level{level}_untrimmed_mv"] = 1e3 * untrimmed[level]
        figures[f"far_level{level}_trimmed_mv"] = 1e3 * trimmed[level]
    for name, value in zip(("trim1", "trim2", "trim3", "scale"), codes):
        figures[name] = value
    figures["trim_passes"] = result["passes"]
    figures["trim_last_pass_move"] = result["last_move"]
    figures["trim_range_fail"] = result["range_fail"]
    figures["trim_moved_fail"] = int(result["last_move"] > MOVE_ACCEPTED and result["passes"] >= PASSES)
    figures["trim_points"] = len(probes)

    # level order over the trim codes
    violations = 0
    for index in range(len(settings)):
        levels = [found[f"order{level}_{index}_far"] for level in LEVELS]
        violations += sum(1 for low, high in zip(levels, levels[1:]) if high <= low)
    figures["level_order_violations"] = violations
    figures["level_order_settings"] = len(settings)

    # de-emphasis from the delivered currents, and from the far end
    emphasis, far_emphasis, lost = [], [], 0
    for code in TAP_CODES:
        main = sum(found[f"tap{code}_main{cell}"] for cell in (1, 2, 3))
        tap = sum(found[f"tap{code}_tap{cell}"] for cell in (1, 2, 3))
        emphasis.append(deemphasis_db(main, tap))
        figures[f"deemphasis_code{code}_db"] = emphasis[-1]
        figures[f"tap_current_code{code}_ma"] = 1e3 * tap / 3
        # A sweep point that fell to gmin stepping can leave a retiming
        # latch at its other state, which shows as a far-end level far off
        # the line. Such a point is counted and left out of the cross-check.
        ratio = found[f"tap{code}_far"] / found["tap0_far"]
        if 0.5 < ratio <= 1.0 + 1e-6:
            far_emphasis.append((code, 20 * math.log10((2 - ratio) / ratio)))
            figures[f"deemphasis_far_code{code}_db"] = far_emphasis[-1][1]
        else:
            lost += 1
    figures["main_current_level3_ma"] = 1e3 * sum(found[f"tap0_main{cell}"] for cell in (1, 2, 3)) / 3
    figures["deemphasis_max_db"] = emphasis[-1]
    figures["deemphasis_reversals"] = sum(1 for low, high in zip(emphasis, emphasis[1:]) if high <= low)
    if far_emphasis:
        figures["deemphasis_far_max_error_db"] = max(abs(emphasis[code] - value) for code, value in far_emphasis)
    figures["tap_points_latch_lost"] = lost

    # die supply current
    data_currents = [found[f"trimmed{level}_vcc_current"] for level in LEVELS]
    tap_currents = [found[f"tap{code}_vcc_current"] for code in TAP_CODES]
    trim_currents = [found[f"order3_{index}_vcc_current"] for index in range(len(settings))]
    figures["vcc_current_data_spread_pct"] = spread_pct(data_currents)
    figures["vcc_current_tap_spread_pct"] = spread_pct(tap_currents)
    figures["vcc_current_trim_spread_pct"] = spread_pct(trim_currents)
    figures["vcc_current_code_spread_pct"] = spread_pct(tap_currents + trim_currents)
    figures["vcc_current_level0_ma"] = 1e3 * data_currents[0]

    # device voltages over every point
    merge_points(directory, int(count.group(1)), "points.raw")
    worst, named = check_devices(directory, devices, "points.raw", "device_checks")
    figures.update(worst)
    figures["analyses"] = int(count.group(1))
    figures["soa_warnings"] = sum(1 for line in log.splitlines() if "exceeded" in line.lower())

    # bias off, at fast only
    if env["corner"] == "fast":
        mp.run_ngspice(directory, "bias_off", mp.deck(
            "driver bench with IREF at 0 and the comparator disabled, self-heating on", env,
            env["netlist"], driver_circuit(vdd), bias_off_control(), None))
        merge_points(directory, 1, "bias_off.raw")
        off, off_named = check_devices(directory, devices, "bias_off.raw", "device_checks_bias_off")
        figures["bias_off_worst_thin_oxide_v"] = off["worst_thin_oxide_v"]
        named["bias_off_worst_thin_oxide"] = off_named.get("worst_thin_oxide", "none")

    for name, seconds in mp.RUN_SECONDS.items():
        figures[f"cpu_s_{name}"] = seconds
    figures["cpu_s_total"] = sum(mp.RUN_SECONDS.values())
    return figures, named, probes, items


def main():
    sys.stdout.reconfigure(line_buffering=True)
    env = bench_environment("driver_search")
    try:
        figures, named, probes, items = run(env)
    except (BenchError, ModelParamsError) as error:
        print(f"driver_search: {error}", file=sys.stderr)
        sys.exit(1)

    for fields in items:
        print("trim " + " ".join(fields[1:]))
    print(f"level ratio before trim {figures['level_ratio_untrimmed']:.4f}, after trim "
          f"{figures['level_ratio_trimmed']:.4f}, codes trim1 {figures['trim1']}, trim2 {figures['trim2']}, "
          f"trim3 {figures['trim3']}, scale {figures['scale']}")
    print("outer swing: far end, level 3 minus level 0, tap code 0, trimmed codes, levels held")
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"driver_search: {name} is not a number", file=sys.stderr)
            sys.exit(1)
        print(f"{name} = {value:.6g}")
    for name, device in sorted(named.items()):
        print(f"{name} set by {device}")
    print(f"mismatch seed: {os.environ.get('SIGNOFF_SEED', 'none')}")


if __name__ == "__main__":
    main()
