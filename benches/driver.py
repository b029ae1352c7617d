#!/usr/bin/env python3
# ==============================================================================
# driver.py - driver bench: measured plant, logic trim, trimmed levels
# ==============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "blocks"))
import model_params as mp  # noqa: E402
from model_params import ModelParamsError  # noqa: E402
import level_comparator as lc  # noqa: E402
from signoff_env import bench_environment, report_cpu  # noqa: E402
import hot_start  # noqa: E402
from lane import device_checks  # noqa: E402
from parallel import side_by_side  # noqa: E402
from netlist import OUTPUT_STAGE, NetlistError, flatten, netlist_text, read_subcircuits  # noqa: E402
import rawfile  # noqa: E402
from rawfile import RawFileError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LEVEL_RATIO = ROOT / "build" / "measure" / "level_ratio"
BIOTEX_TRIM = ROOT / "build" / "model" / "logic" / "biotex_trim"

CONTROL_RESISTANCE = 200               # logic cell output
TRIM_CODES = mp.TRIM_CODES
TRIM_RESET = mp.TRIM_RESET
SCALE_CODES = lc.SCALES
SCALE_RESET = lc.RESET_SCALE
TAP_CODES = mp.TAP_CODES
LEVELS = mp.LEVELS
SELECTIONS = lc.SELECTIONS

HOLD_TIME = 200e-12
HOLD_STEP = 10e-12
STATIC_CLOCK = {"p": f"dc {mp.cml(0)}", "n": f"dc {mp.cml(1)}"}

# Held-level check: every held point's near end must lie within this share
# of one level step of the line through the seed's level 0 and its mirror.
LEVEL_TOLERANCE = 0.25

TRIM_FIGURES = ("trim1", "trim2", "trim3", "scale", "cal_done", "cal_fail", "trim_settle_us",
                "level_ratio_model")

CMP_PORTS = ("cmp_padp padn ref_sel0 ref_sel1 chop scale0 scale1 scale2 scale3 scale4 "
             "enable decision vbn vcc_die vdd 0").split()
BIAS_PORTS = "iref vbn vbcml vcc_die vdd 0".split()
LADDER_NODES = {3: ("vcc_die", "xcmp.a6"), 1: ("xcmp.a2", "xcmp.a4"),
                -1: ("xcmp.a4", "xcmp.a2"), -3: ("xcmp.a6", "vcc_die")}


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Bench circuit
# ------------------------------------------------------------------------------
# Every code comes from a 1.2 V bench source through 200 ohm, set by the
# parameters c1, c2, c3 (trim), tapc and cs (scale). A held point changes
# them by alterparam and reset.

PARAMETERS = {"c1": TRIM_RESET, "c2": TRIM_RESET, "c3": TRIM_RESET, "cs": SCALE_RESET, "chp": 0, "vpr": 0}


def code_sources(prefix, parameter, bits):
    lines = []
    for bit in range(bits):
        name = f"{prefix}{bit}"
        lines += [f"v{name} {name}_src 0 dc {{vdd * (floor({parameter} / {2 ** bit}) % 2)}}",
                  f"r{name} {name}_src {name} {CONTROL_RESISTANCE}"]
    return lines


def driver_circuit(vdd, comparator=False, klu=True, parameters=None):
    data = {cell: mp.data_dc(cell) for cell in (1, 2, 3)}
    lines = [line for line in mp.bench_circuit(data, vdd, clock=STATIC_CLOCK)
             if not line.startswith(("vtap", "vtrim"))]
    if klu:
        lines = [".option klu", ""] + lines
    values = {**PARAMETERS, **(parameters or {})}
    lines += ["", "* codes", ".param " + " ".join(f"{name}={value}" for name, value in values.items())]
    for cell in (1, 2, 3):
        lines += code_sources(f"trim{cell}_", f"c{cell}", 5)
    lines += code_sources("tap", "tapc", 3)
    if not comparator:
        return lines

    # The comparator comes last, so that its mismatch draws follow every
    # other device's and leaving it out changes none of theirs.
    sel1, sel0 = SELECTIONS[3]
    lines += ["", "* level comparator controls",
              f"vref_sel0 ref_sel0_src 0 dc {sel0 * vdd}",
              f"vref_sel1 ref_sel1_src 0 dc {sel1 * vdd}",
              "vchop     chop_src     0 dc {chp * vdd}",
              f"venable   enable_src   0 dc {vdd}"]
    for name in ("ref_sel0", "ref_sel1", "chop", "enable"):
        lines.append(f"r{name} {name}_src {name} {CONTROL_RESISTANCE}")
    lines += code_sources("scale", "cs", 5)
    lines += ["", "* series source for the trip sweeps, 0 V otherwise",
              "vprobe cmp_padp padp dc {vpr}",
              "", "* level comparator",
              "xcmp " + " ".join(CMP_PORTS) + " level_comparator"]
    return lines


def setting(level=None, codes=None, tap=None, scale=None):
    lines = [] if level is None else [f"alterparam lvl = {level}"]
    if codes is not None:
        lines += [f"alterparam c{cell} = {code}" for cell, code in zip((1, 2, 3), codes)]
    if tap is not None:
        lines.append(f"alterparam tapc = {tap}")
    if scale is not None:
        lines.append(f"alterparam cs = {scale}")
    return lines + ["reset"]


def bench_devices(text, comparator):
    blocks = [("output_stage", "xdut", mp.DUT_PORTS), ("bias", "xbias", BIAS_PORTS)]
    if comparator:
        blocks.append(("level_comparator", "xcmp", CMP_PORTS))
    try:
        subcircuits = read_subcircuits([text, OUTPUT_STAGE.read_text()])
        devices = []
        for cell, path, nodes in blocks:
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
# Held points
# ------------------------------------------------------------------------------
# ngspice holds .ic only in a transient's own operating point, so every held
# point is a short transient with static clocks whose operating point holds
# the slice and post-cursor latch nodes at the seed's values for the level.
# Its last point is read.

def hold_file(directory, seed_file, name, leave_out=None):
    expressions = {}
    for line in seed_file.read_text().splitlines():
        match = re.match(r"^\.nodeset v\(([^)]+)\)=(.*)$", line)
        if match:
            expressions[match.group(1)] = match.group(2)
    latches = sorted({node for positive, negative, _ in mp.slice_pairs(expressions)
                      for node in (positive, negative) if node.startswith("xdut.")})
    if not latches:
        raise BenchError(f"{seed_file.name} holds no latch node")
    lines = [f".nodeset v({node})={value}" for node, value in sorted(expressions.items())
             if not (leave_out and leave_out.match(node))]
    lines += [f".ic v({node})={expressions[node]}" for node in latches]
    path = directory / f"{name}.inc"
    path.write_text("\n".join(lines) + "\n")
    return path


def main_currents():
    return {f"main{cell}": mp.hv_current(f"xdut.xcore.xmc{cell}") for cell in (1, 2, 3)}


def tap_currents():
    return {f"tap{cell}": mp.hv_current(f"xdut.xcore.xmt{cell}") for cell in (1, 2, 3)}


def ladder_currents():
    names = {"cascode": "xmlc", "units": "xmlb", "finger": "xmlt"}
    names.update({f"scale{bit}": f"xmls{bit}" for bit in range(5)})
    return {name: mp.hv_current(f"xcmp.{device}") for name, device in names.items()}


def save_line(probes):
    vectors = set()
    for value in probes.values():
        vectors.update([value] if isinstance(value, str) else value)
    return ["save all " + " ".join(sorted(vectors))] if vectors else []


# After a temperature sweep that saves the HBTs' collector currents, ngspice
# writes some raw files with stray bytes after the first 18 characters of
# one node's name (the next byte may be printable), while every value stays
# whole (design notes 11.29 and 11.31). Where the run's node names are
# known, each such name is put back from the one missing node that shares
# its readable start, and a file that still lacks a node fails, as does
# any other garbled file.
GARBLE_START = 18


def held_raw(path, run, nodes=None):
    try:
        raw = rawfile.read_raw(path)
    except (RawFileError, OSError) as error:
        raise BenchError(f"{run}: {error}")
    garbled = [name for name in raw if not re.fullmatch(r"[!-~]+", name)]
    if nodes:
        raw = recovered_names(raw, garbled, nodes, path, run)
    elif garbled:
        raise BenchError(f"the {run} run wrote {path.name} with {len(garbled)} garbled vector name(s), "
                         f"first {garbled[0]!r}")
    path.unlink()
    return raw


def recovered_names(raw, garbled, nodes, path, run):
    missing = [f"v({node})" for node in sorted(nodes) if f"v({node})" not in raw]
    names = {}
    for name in garbled:
        start = re.match(r"[!-~]*", name).group(0)[:GARBLE_START]
        matches = [candidate for candidate in missing if candidate.startswith(start)]
        if len(start) < 8 or len(matches) != 1 or matches[0] in names.values():
            raise BenchError(f"the {run} run wrote {path.name} with the garbled vector name {name!r}, "
                             f"which matches {len(matches)} missing node(s)")
        names[name] = matches[0]
    if len(missing) != len(garbled):
        raise BenchError(f"the {run} run's {path.name} lacks {len(missing)} node(s) and holds "
                         f"{len(garbled)} garbled name(s)")
    for name, node in names.items():
        print(f"{run}: {path.name} names {node} with stray bytes ({name!r}); the name is put back")
    return {names.get(name, name): values for name, values in raw.items()}


def end_of(path, run, probes, temperature=None, nodes=None, op=False):
    """Pads, VCC current, probes and node voltages at the end of a held point."""
    raw = held_raw(path, run, nodes)
    if op:
        if "time" in raw or any(len(values) != 1 for values in raw.values()):
            raise BenchError(f"the {run} run wrote {path.name} with more than one operating point")
    elif temperature is None:
        if raw["time"][-1] < HOLD_TIME * 0.999:
            raise BenchError(f"the {run} run stopped at {raw['time'][-1]:.4g} s in {path.name}")
    else:
        sweep = [values for name, values in raw.items() if "sweep" in name]
        if not sweep or abs(sweep[0][-1] - temperature) > 1e-3:
            raise BenchError(f"the {run} run's temperature sweep in {path.name} did not reach "
                             f"{temperature:g} C")

    def last(name):
        for key in (name, name.lower(), f"i({name})"):
            if key in raw:
                return float(raw[key][-1])
        raise BenchError(f"the {run} run saved no {name} in {path.name}")

    state = {name[2:-1]: float(values[-1]) for name, values in raw.items()
             if name.startswith("v(") and "#" not in name and "sweep" not in name}
    found = {"near": state["padp"] - state["padn"], "far": state["rxp"] - state["rxn"],
             "vcc_current": -last("i(vvcc)")}
    for name, vectors in probes.items():
        vectors = [vectors] if isinstance(vectors, str) else vectors
        found[name] = sum(last(vector) for vector in vectors)
    return found, state


class HeldPoints:
    """Checks each held point against its level and keeps its node voltages."""

    def __init__(self, seed_file):
        text = seed_file.read_text()
        padp = re.search(r"^\.nodeset v\(padp\)=\{lvl==0 \? (\S+) :", text, re.MULTILINE)
        padn = re.search(r"^\.nodeset v\(padn\)=\{lvl==0 \? (\S+) :", text, re.MULTILINE)
        if not padp or not padn:
            raise BenchError(f"{seed_file.name} holds no level-dependent pad voltages")
        # the seed's level 0 and its mirror at level 3
        self.zero = float(padp.group(1)) - float(padn.group(1))
        self.step = -2 * self.zero / 3
        self.rows = []
        self.comparator_rows = []

    def expected(self, level):
        return self.zero + self.step * level

    def check(self, found, state, tag, level, run, expected=None):
        expected = self.expected(level) if expected is None else expected
        if abs(found["near"] - expected) > LEVEL_TOLERANCE * abs(self.step):
            raise BenchError(f"{tag} of the {run} run sits at {1e3 * found['near']:+.2f} mV at the near end "
                             f"against {1e3 * expected:+.1f} mV for level {level}; a latch is lost or "
                             f"balanced (see {run}.log)")
        try:
            mp.check_slices(state, level, f"{run} ({tag})")
        except ModelParamsError as error:
            raise BenchError(str(error))
        (self.comparator_rows if "xcmp.o" in state else self.rows).append(state)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def held_session(env, directory, name, title, points, include, probes=None, comparator=False, level=0,
                 extra=(), taps=None):
    """Held points, each set by alterparam and reset, read at the end of its transient."""
    try:
        return transient_session(env, directory, name, title, points, include, probes, comparator, level,
                                 extra)
    except BenchError as error:
        if not taps:
            raise
        print(f"{name}: {error}; its points are taken again from tap code 0 at {mp.TEMP_START:g} C")
        return swept_session(env, directory, f"{name}_retake", title, points, include, probes, comparator,
                             level, extra, taps)


def transient_session(env, directory, name, title, points, include, probes=None, comparator=False, level=0,
                      extra=(), temperature=None):
    probes = probes or {}
    control = []
    for tag, lines in points:
        control += lines + off_lines(env, comparator) + save_line(probes)
        if temperature is not None:
            control.append(f"option temp={mp.number(temperature)}")
        # Every plot kept in memory slows each later reset, so a session of
        # 84 points took three times its points' own cost.
        control += [f"tran 1p {mp.number(HOLD_TIME)} 0 {mp.number(HOLD_STEP)}", f"write {tag}.raw", "destroy all"]
    circuit = driver_circuit(env["vdd"], comparator=comparator) + list(extra)
    try:
        mp.run_ngspice(directory, name, mp.deck(title, env, env["netlist"], circuit,
                                                ["set filetype=binary"] + control, include, level=level))
    except ModelParamsError as error:
        raise BenchError(str(error))
    results = {tag: end_of(directory / f"{tag}.raw", name, probes) for tag, _ in points}
    if env.get("settle") and temperature is None:
        results = settled(env, directory, name, title, points, results, probes, comparator, extra)
    return results


# At the end of the hold the near end has settled, but the far end and the
# die rail still show the transient's own operating point, in which the latch
# nodes sat at their .ic values, because the channel and the package feed
# answer the latches' release only after a nanosecond or more. At 105 C each
# held point is therefore also solved as an op from its exact end state,
# which keeps the latches, and that op is the point read.
SETTLE_LIMIT = 1e-3                    # op against the held near end (V)


def settled(env, directory, name, title, points, results, probes, comparator, extra):
    found = {}
    for tag, lines in points:
        session = f"{name}_{tag}_op"
        _, state = results[tag]
        parameters = dict(re.findall(r"^alterparam (\w+) = (\S+)$", "\n".join(lines), re.MULTILINE))
        level = int(parameters.pop("lvl"))
        code = int(parameters.pop("tapc", 0))
        nodeset = directory / f"{session}.inc"
        nodeset.write_text("".join(f".nodeset v({node})={value:.9g}\n" for node, value in sorted(state.items())
                                   if node != "0"))
        circuit = driver_circuit(env["vdd"], comparator=comparator, parameters=parameters) + list(extra)
        control = ["set filetype=binary"] + off_lines(env, comparator) + save_line(probes)
        control += ["op", f"write {session}.raw"]
        try:
            mp.run_ngspice(directory, session, mp.deck(f"{title}, op from the held point's end", env, env["netlist"],
                                                       circuit, control, nodeset, level=level, tap=code))
        except ModelParamsError as error:
            raise BenchError(str(error))
        nodeset.unlink()
        found[tag] = end_of(directory / f"{session}.raw", session, probes, op=True)
        moved = found[tag][0]["near"] - results[tag][0]["near"]
        if abs(moved) > SETTLE_LIMIT:
            raise BenchError(f"the op of {tag} sits {1e3 * moved:+.3f} mV from its held near end; it left the "
                             f"held state (see {session}.log)")
    return found


# ------------------------------------------------------------------------------
# Hot starts
# ------------------------------------------------------------------------------
# ngspice starts an HBT at VBE = Vcrit, which at 105 C with self-heating
# meets a NaN in the temperature limiter, so every point there starts with
# each HBT marked off and from nodesets near its solution. reset drops the
# alters, so the off lines follow each reset.

def hot(env):
    return hot_start.hot(env["temp"])


def hbt_off(env, text):
    if not hot(env):
        return {False: [], True: []}
    return {comparator: hot_start.hbt_off_lines(bench_devices(text, comparator))
            for comparator in (False, True)}


def off_lines(env, comparator, keep=None):
    lines = env.get("off", {}).get(comparator, [])
    return [line for line in lines if keep is None or keep(line)]


# code parameter, bit, code input, inverter, on and off gates of each switch
def code_switches():
    switches = [(f"c{cell}", bit, f"trim{cell}_{bit}", f"xdut.xsup.xc{cell}_{bit}.inv",
                 f"xdut.xsup.on{cell}_{bit}", f"xdut.xsup.off{cell}_{bit}")
                for cell in (1, 2, 3) for bit in range(5)]
    switches += [("tapc", bit, f"tap{bit}", f"xdut.xsup.xct{bit}.inv", f"xdut.xsup.ton{bit}",
                  f"xdut.xsup.toff{bit}") for bit in range(3)]
    return switches


def seeded_hold(directory, name, states, codes, vdd, leave_out=None, override=None):
    """Nodesets and latch holds from exact held states by level, code switches set by the deck's codes."""
    levels = sorted(states)
    nodes = set.intersection(*(set(state) for state in states.values())) - {"0"}

    def value(node):
        values = [states[level][node] for level in levels]
        expression = f"{values[-1]:.9g}"
        if max(values) != min(values):
            for level, held in reversed(list(zip(levels[:-1], values[:-1]))):
                expression = f"lvl=={level} ? {held:.9g} : {expression}"
        return f"({expression})"

    # A switch whose bit differs from the held state's has its gates swapped
    # and its inverter turned over.
    switched = {}
    for parameter, bit, code, inverter, on, off in code_switches():
        if parameter not in codes:
            continue
        bit_set = f"(floor({parameter} / {2 ** bit}) % 2)"
        held_bit = (codes[parameter] >> bit) & 1
        switched[code] = switched[f"{code}_src"] = f"{vdd:.6g} * {bit_set}"
        switched[inverter] = f"{vdd:.6g} * (1 - {bit_set})"
        switched[on] = f"{bit_set} == {held_bit} ? {value(on)} : {value(off)}"
        switched[off] = f"{bit_set} == {held_bit} ? {value(off)} : {value(on)}"

    latches = sorted({node for positive, negative, _ in mp.latch_pairs(states[levels[0]])
                      for node in (positive, negative)})
    if not latches:
        raise BenchError(f"the states seeding {name} hold no latch node")
    override = override or {}
    lines = [f".nodeset v({node})={{{switched.get(node, value(node))}}}" for node in sorted(nodes)
             if node not in override and not (leave_out and leave_out.match(node))]
    lines += [f".nodeset v({node})={value:.9g}" for node, value in sorted(override.items()) if node != "0"]
    lines += [f".ic v({node})={{{value(node)}}}" for node in latches]
    path = directory / f"{name}_seed.inc"
    path.write_text("\n".join(lines) + "\n")
    return path


def hot_tap_session(env, directory, name, title, points, state, probes, tap_state=None, level=3):
    """Tap points held from the exact state at tap code 0, the tap switches set by the code."""
    # The tap cells carry no current at tap code 0, and a start from that
    # state at a tap code fell to source stepping. Their nodes come from a
    # held point at a tap code instead. Where there is none yet, the first
    # point starts from an op of the copy without self-heating.
    vdd = env["vdd"]
    every = list(points)
    results = {}
    try:
        if tap_state is None:
            (tag, lines), points = points[0], points[1:]
            guess = tap_guess(env, directory, f"{name}_guess", title, lines, state, level)
            first = seeded_hold(directory, f"{name}_{tag}", {level: state}, {"tapc": 0}, vdd, override=guess)
            results.update(transient_session(env, directory, f"{name}_{tag}", title, [(tag, lines)], first, probes,
                                             level=level))
            tap_state = results[tag][1]
        taps = {node: value for node, value in tap_state.items() if mp.tap_nodes(env).match(node)}
        seeded = seeded_hold(directory, name, {level: state}, {"tapc": 0}, vdd, override=taps)
        results.update(transient_session(env, directory, name, title, points, seeded, probes, level=level))
        return results
    except BenchError as error:
        print(f"{name}: {error}; its points are taken as ops from the state at tap code 0")
    latches = {node for positive, negative, _ in mp.latch_pairs(state) for node in (positive, negative)}
    return tap_ops(env, directory, f"{name}_ops", title, every, {tag: state for tag, _ in every}, latches,
                   probes, False, level, (), None)


def tap_guess(env, directory, session, title, lines, state, level):
    """Op of the copy without self-heating at a tap code, a guess only."""
    seeded = seeded_hold(directory, session, {level: state}, {"tapc": 0}, env["vdd"],
                         leave_out=mp.tap_nodes(env))
    control = ["set filetype=binary"] + lines + off_lines(env, False) + ["op", f"write {session}.raw"]
    try:
        mp.run_ngspice(directory, session, mp.deck(f"{title}, guess without self-heating", env,
                                                   directory / "cells_selft0.spice", driver_circuit(env["vdd"]),
                                                   control, seeded, level=level))
    except ModelParamsError as error:
        raise BenchError(str(error))
    return read_state(directory / f"{session}.raw", session)


# ------------------------------------------------------------------------------
# Tap points retaken from tap code 0
# ------------------------------------------------------------------------------
# A tap session that fails at tt, slow_cold or fast is taken again at 27 C
# from tap code 0 and brought to the corner by a one-point sweep at 27 C or
# an op below it.

SWEEP_WIDTH = 4                        # sweeps of one session at a time


def sweep_line(env):
    temperature = mp.number(env["temp"])
    return f"dc temp {temperature} {temperature} 1"


def tap_starts(env, directory, name, title, points, include, probes, comparator, level, extra):
    """Tap points at 27 C, each an op from an exact point at tap code 0."""
    # A held transient or a plain point at a nonzero tap code, from the seed
    # without the tap cells, failed every stepping at slow, and so did a DC
    # point from a transient that ramped the tap sources (notes 11.18 and
    # 11.20). A dc sweep or ops in small steps of the tap bits fell to gmin
    # stepping where the code inputs cross VDD/2 and balanced the slices
    # (note 11.26). Each point is therefore held at tap code 0, and its exact
    # state, with the code switches of the set bits turned over, is the
    # nodeset of an op at the tap code.
    starts = [(tag, [line for line in lines if not line.startswith("alterparam tapc")]) for tag, lines in points]
    start = transient_session(env, directory, f"{name}_start", f"{title}, held at tap code 0 and "
                              f"{mp.TEMP_START:g} C", starts, include, probes, comparator, level, extra,
                              temperature=mp.TEMP_START)
    latches = re.findall(r"^\.ic v\(([^)]+)\)", include.read_text(), re.MULTILINE)
    found = tap_ops(env, directory, name, title, points, {tag: state for tag, (_, state) in start.items()},
                    latches, {}, comparator, level, extra, mp.TEMP_START)
    return {tag: (start[tag][0], state) for tag, (_, state) in found.items()}


def tap_ops(env, directory, name, title, points, starts, latches, probes, comparator, level, extra, temperature):
    """Ops at each point's tap code from its state at tap code 0, latch nodes put back where turned over."""
    vdd = env["vdd"]
    results = {}
    for tag, lines in points:
        code = int(re.search(r"^alterparam tapc = (\d+)$", "\n".join(lines), re.MULTILINE).group(1))
        state = dict(starts[tag])
        for bit in range(3):
            if (code >> bit) & 1:
                state[f"tap{bit}_src"] = state[f"tap{bit}"] = vdd
                on, off = f"xdut.xsup.ton{bit}", f"xdut.xsup.toff{bit}"
                state[f"xdut.xsup.xct{bit}.inv"] = 0.0
                state[on], state[off] = state[off], state[on]
        values, found = tap_op(env, directory, f"{name}_{tag}_tap", title, state, lines, probes, comparator,
                               extra, temperature)
        try:
            mp.check_slices(found, level, f"{name}_{tag}_tap")
        except ModelParamsError:
            # An op from that nodeset converged by gmin stepping with a slice
            # latch turned over in slow samples 1 and 2. The latch nodes are
            # put back on their side from tap code 0 and the op is taken again.
            found.update({node: starts[tag][node] for node in latches})
            values, found = tap_op(env, directory, f"{name}_{tag}_latches", title, found, lines, probes,
                                   comparator, extra, temperature)
        results[tag] = (values, found)
    return results


def tap_op(env, directory, session, title, state, lines, probes, comparator, extra, temperature):
    parameters = dict(re.findall(r"^alterparam (\w+) = (\S+)$", "\n".join(lines), re.MULTILINE))
    level = int(parameters.pop("lvl"))
    code = int(parameters.pop("tapc"))
    nodeset = directory / f"{session}.inc"
    nodeset.write_text("".join(f".nodeset v({node})={value:.9g}\n" for node, value in sorted(state.items())
                               if node != "0"))
    circuit = driver_circuit(env["vdd"], comparator=comparator, parameters=parameters) + list(extra)
    where = env["temp"] if temperature is None else temperature
    control = ["set filetype=binary"] + off_lines(env, comparator) + save_line(probes)
    if temperature is not None:
        control.append(f"option temp={mp.number(temperature)}")
    control += ["op", f"write {session}.raw"]
    try:
        mp.run_ngspice(directory, session, mp.deck(f"{title}, op at the tap code and {where:g} C", env,
                                                   env["netlist"], circuit, control, nodeset, level=level, tap=code))
    except ModelParamsError as error:
        raise BenchError(str(error))
    nodeset.unlink()
    return end_of(directory / f"{session}.raw", session, probes, op=True)


def plain_starts(env, directory, name, title, points, include, probes, comparator, level, extra):
    """Held points at 27 C, each from its own plain point at its tap code."""
    # A held transient at a nonzero tap code from the tap-0 seed without the
    # tap cells failed every stepping at slow and in one slow_cold sample.
    # A plain point at 27 C and the tap code gives the other nodes, and the
    # latch nodes are left to the hold.
    control = ["set filetype=binary"]
    for tag, lines in points:
        control += lines + [f"option temp={mp.number(mp.TEMP_START)}", "op", f"write {tag}_plain.raw"]
    circuit = driver_circuit(env["vdd"], comparator=comparator) + list(extra)
    try:
        mp.run_ngspice(directory, f"{name}_plain", mp.deck(f"{title}, plain points at {mp.TEMP_START:g} C",
                                                           env, env["netlist"], circuit, control, include,
                                                           level=level))
    except ModelParamsError as error:
        raise BenchError(str(error))
    holds = "".join(line + "\n" for line in include.read_text().splitlines() if line.startswith(".ic "))
    results = {}
    for tag, lines in points:
        try:
            raw = rawfile.read_raw(directory / f"{tag}_plain.raw")
        except (RawFileError, OSError) as error:
            raise BenchError(f"{name}_plain: {error}")
        (directory / f"{tag}_plain.raw").unlink()
        state = {key[2:-1]: float(values[-1]) for key, values in raw.items()
                 if key.startswith("v(") and "#" not in key}
        latches = {node for positive, negative, _ in mp.latch_pairs(state) for node in (positive, negative)}
        start = directory / f"{tag}_plain.inc"
        start.write_text("".join(f".nodeset v({node})={value:.9g}\n" for node, value in sorted(state.items())
                                 if node != "0" and node not in latches) + holds)
        results.update(transient_session(env, directory, f"{name}_{tag}_start",
                                         f"{title}, held at {mp.TEMP_START:g} C", [(tag, lines)], start,
                                         probes, comparator, level, extra, temperature=mp.TEMP_START))
    return results


def swept_session(env, directory, name, title, points, include, probes, comparator, level, extra, taps):
    probes = probes or {}
    # The op from tap code 0 is tried first, then the plain points.
    try:
        start = tap_starts(env, directory, name, title, points, taps, probes, comparator, level, extra)
        for tag, lines in points:
            held_level = int(re.search(r"^alterparam lvl = (\d)$", "\n".join(lines), re.MULTILINE).group(1))
            mp.check_slices(start[tag][1], held_level, f"{name}_start ({tag})")
    except (BenchError, ModelParamsError) as error:
        print(f"{name}: {error}; its points are taken again from plain points at {mp.TEMP_START:g} C")
        start = plain_starts(env, directory, f"{name}_plain", title, points, include, probes, comparator,
                             level, extra)
    for tag, lines in points:
        # slices only: the start's levels are those of 27 C
        _, state = start[tag]
        held_level = int(re.search(r"^alterparam lvl = (\d)$", "\n".join(lines), re.MULTILINE).group(1))
        try:
            mp.check_slices(state, held_level, f"{name}_start ({tag})")
        except ModelParamsError as error:
            raise BenchError(str(error))

    def sweep(tag, lines):
        if cold(env):
            held_level = int(re.search(r"^alterparam lvl = (\d)$", "\n".join(lines), re.MULTILINE).group(1))
            return cold_point(env, directory, f"{name}_{tag}", title, start[tag][1], lines, include, probes,
                              comparator, held_level, extra)
        nodeset = directory / f"{tag}_start.inc"
        nodeset.write_text("".join(f".nodeset v({node})={value:.9g}\n"
                                   for node, value in sorted(start[tag][1].items()) if node != "0"))
        # The codes go into the deck itself. A reset in these sessions was
        # followed once by stray bytes in a saved vector's name.
        parameters = dict(re.findall(r"^alterparam (\w+) = (\S+)$", "\n".join(lines), re.MULTILINE))
        deck_level = int(parameters.pop("lvl", level))
        deck_tap = int(parameters.pop("tapc", 0))
        circuit = driver_circuit(env["vdd"], comparator=comparator, parameters=parameters) + list(extra)
        control = ["set filetype=binary"] + save_line(probes) + [sweep_line(env), f"write {tag}.raw"]
        session = f"{name}_{tag}"
        try:
            mp.run_ngspice(directory, session, mp.deck(f"{title}, swept from {mp.TEMP_START:g} C", env,
                                                       env["netlist"], circuit, control, nodeset, level=deck_level,
                                                       tap=deck_tap))
        except ModelParamsError as error:
            raise BenchError(str(error))
        nodeset.unlink()
        return end_of(directory / f"{tag}.raw", session, probes, env["temp"], start[tag][1])

    found = side_by_side(*[lambda tag=tag, lines=lines: sweep(tag, lines) for tag, lines in points],
                         width=SWEEP_WIDTH)
    return {tag: values for (tag, _), values in zip(points, found)}


# ------------------------------------------------------------------------------
# Held points below 27 C
# ------------------------------------------------------------------------------
# A point that needs a start at 27 C is carried to -40 C by an op at the
# corner's temperature, not by a temperature sweep. The sweep of a tap point
# from its exact state at 27 C passed the thermal limiter's NaN, fell to true
# gmin stepping at its first step and lost a latch (design note 11.32).

def cold(env):
    return env["temp"] < mp.TEMP_START - 1


def cold_point(env, directory, session, title, state, lines, include, probes, comparator, level, extra):
    """Op at the corner's temperature from the point's exact state at 27 C."""
    latches = re.findall(r"^\.ic v\(([^)]+)\)", include.read_text(), re.MULTILINE)
    parameters = dict(re.findall(r"^alterparam (\w+) = (\S+)$", "\n".join(lines), re.MULTILINE))
    parameters.pop("lvl", None)
    deck_tap = int(parameters.pop("tapc", 0))
    circuit = driver_circuit(env["vdd"], comparator=comparator, parameters=parameters) + list(extra)
    guess = state
    for attempt in ("cold", "cold_latches"):
        run = f"{session}_{attempt}"
        nodeset = directory / f"{run}.inc"
        nodeset.write_text("".join(f".nodeset v({node})={value:.9g}\n" for node, value in sorted(guess.items())
                                   if node != "0"))
        control = ["set filetype=binary"] + save_line(probes) + ["op", f"write {run}.raw"]
        try:
            mp.run_ngspice(directory, run, mp.deck(f"{title}, op at {env['temp']:g} C from {mp.TEMP_START:g} C",
                                                   env, env["netlist"], circuit, control, nodeset, level=level,
                                                   tap=deck_tap))
        except ModelParamsError as error:
            raise BenchError(str(error))
        nodeset.unlink()
        found, point = end_of(directory / f"{run}.raw", run, probes, nodes=state, op=True)
        try:
            mp.check_slices(point, level, run)
            return found, point
        except ModelParamsError as error:
            if attempt == "cold_latches":
                raise BenchError(str(error))
            print(f"{run}: {error}; the latch nodes are put back and the op is taken again")

        # A slice latch turned over: its nodes go back to the 27 C state
        # and the op is taken again, as at 27 C.
        guess = {**point, **{node: state[node] for node in latches}}


def binary_sum(base, bits, code):
    # a binary-weighted DAC from its code-0 point and each bit alone
    return base + sum(value - base for bit, value in bits.items() if (code >> bit) & 1)


def plant_runs(env, directory, include, notap, held, nominal):
    """Held levels at the reset codes and cell currents, comparator left out."""
    reset = (TRIM_RESET,) * 3
    bit_codes = [1 << bit for bit in range(5) if (1 << bit) <= TRIM_CODES[-1]]
    levels = [(f"plant{level}", setting(level=level, codes=reset)) for level in LEVELS]
    codes = [(f"code{code}", setting(level=0, codes=(code,) * 3))
             for code in [0] + bit_codes + ([15] if nominal else []) if code != TRIM_RESET]
    title = "driver plant, held levels and cell currents at level 0, self-heating on"
    probes = {**main_currents(), **tap_currents()}
    found, states = {}, {}

    def check(results, run):
        for tag, (values, state) in results.items():
            level = int(tag[5:]) if tag.startswith("plant") else 0
            held.check(values, state, tag, level, run)
            found.update({f"{tag}_{name}": value for name, value in values.items()})
            states[tag] = state

    # At 105 C the code points start from the held level 0 with their
    # switches set, where the seed leaves the switches free.
    if hot(env):
        check(held_session(env, directory, "plant", title, levels, include, probes), "plant")
        seeded = seeded_hold(directory, "plant_codes", {0: states["plant0"]}, {f"c{cell}": TRIM_RESET
                                                                             for cell in (1, 2, 3)}, env["vdd"])
        check(held_session(env, directory, "plant_codes", title, codes, seeded, probes, level=0), "plant_codes")
    else:
        check(held_session(env, directory, "plant", title, levels + codes, include, probes), "plant")
    for cell in (1, 2, 3):
        found[f"code{TRIM_RESET}_main{cell}"] = found[f"plant0_main{cell}"]

    # The trim DAC is binary weighted, so every code follows from code 0 and
    # each bit alone. A run without mismatch checks this at code 15.
    figures = {}
    for cell in (1, 2, 3):
        base = found[f"code0_main{cell}"]
        bits = {bit: found[f"code{1 << bit}_main{cell}"] for bit in range(5) if (1 << bit) <= TRIM_CODES[-1]}
        for code in TRIM_CODES:
            found[f"main{cell}_{code}"] = binary_sum(base, bits, code)
        if nominal:
            error = abs(found[f"main{cell}_15"] - found[f"code15_main{cell}"])
            figures["cell_sum_error_ua"] = max(figures.get("cell_sum_error_ua", 0.0), 1e6 * error)

    # tap currents, each bit alone at level 3; a nonzero tap code needs the
    # seed without the tap cells (model parameter runs)
    main = sum(found[f"plant3_main{cell}"] for cell in (1, 2, 3))
    points = [(f"tapbit{code}", setting(level=3, codes=reset, tap=code)) for code in (1, 2, 4)]
    title = "driver plant, tap currents at level 3, self-heating on"
    if hot(env):
        results = hot_tap_session(env, directory, "plant_taps", title, points, states["plant3"], tap_currents())
    else:
        results = held_session(env, directory, "plant_taps", title, points, notap, tap_currents(), level=3,
                               taps=include)
    bits = {}
    for bit, (tag, (values, state)) in enumerate(results.items()):
        expected = found["plant3_near"] * (main - 3 * values["tap1"]) / main
        held.check(values, state, tag, 3, "plant_taps", expected)
        bits[bit] = values["tap1"]
    for code in TAP_CODES:
        found[f"tap_{code}"] = binary_sum(found["plant3_tap1"], bits, code)
    plant = {level: states[f"plant{level}"] for level in LEVELS}
    return found, figures, plant, results["tapbit1"][1]


def write_cells(directory, found):
    points = {}
    for level in LEVELS:
        points[f"level{level}_near"] = found[f"plant{level}_near"]
        for cell in (1, 2, 3):
            points[f"level{level}_main{cell}"] = found[f"plant{level}_main{cell}"]
    try:
        mp.check_held(points)
    except ModelParamsError as error:
        raise BenchError(f"plant run: {error}")
    load, offset = mp.near_end_line(points)
    lines = ["# cell currents, load and rail offset at the near end, comparator left out"]
    lines += [f"main {cell} {code} {found[f'main{cell}_{code}']:.6e}" for cell in (1, 2, 3) for code in TRIM_CODES]
    lines += [f"tap {code} {found[f'tap_{code}']:.6e}" for code in TAP_CODES]
    lines += [f"load_ohm {load:.6f}", f"rail_offset_v {offset:.6e}"]
    try:
        mp.write_file(directory, "cells.txt", lines)
    except ModelParamsError as error:
        raise BenchError(str(error))
    return load, offset


def plant_differential(found, load, offset, level, codes):
    # as the logic's plant: PADP carries the clear cells, PADN the set ones
    padp = padn = 0.0
    for cell, code in zip((1, 2, 3), codes):
        current = found[f"main{cell}_{code}"]
        if level >= cell:
            padn += current
        else:
            padp += current
    return (offset - load / 2 * padp) - (offset - load / 2 * padn)


# ------------------------------------------------------------------------------
# Comparator: ladder and trip points
# ------------------------------------------------------------------------------
# A held point at level 3 with every scale finger on gives the ladder taps
# and each finger's current, and every scale code follows from them. The
# trips are operating points at the scale nearest the pad and the corner's
# temperature, with the pads and the die rail held by ideal sources at the
# ladder point's values. The second stage's output is read at four inputs
# about the trip in each polarity.

COMPARATOR_NODE = re.compile(r"^(scale\d(_src)?|chop(_src)?|decision|cmp_padp|xcmp\..*)$")
TRIP_OFFSETS = (-10e-3, -3.3e-3, 3.3e-3, 10e-3)


def comparator_guess(env, directory, name, state, cases):
    """Comparator nodes from a small deck on the pads' held level 3, a guess only."""
    vdd = env["vdd"]
    circuit = [
        "* die rail and pads at the plant's held level 3, for a guess only",
        f"vvcc  vcc_die 0 {state['vcc_die']:.7g}",
        "vvdd  vdd     0 {vdd}",
        f"vpadp padp    0 {state['padp']:.7g}",
        f"vpadn padn    0 {state['padn']:.7g}",
        "ibench 0 iref 100u",
        "rbench iref 0 1meg",
        "xbias  iref vbn vbcml vcc_die vdd 0 bias",
        ".param " + " ".join(f"{name}={value}" for name, value in PARAMETERS.items()),
    ]
    full = driver_circuit(vdd, comparator=True, klu=False)
    circuit += full[full.index("* level comparator controls"):]
    # the guess deck holds the bias and the comparator only
    off = off_lines(env, True, lambda line: line.startswith(("alter @q.xbias.", "alter @q.xcmp.")))
    control = []
    for case, (scale, chop) in cases.items():
        control += [f"alterparam cs = {scale}", f"alterparam chp = {chop}", "reset"] + off
        control += ["op", f"write guess_{case}.raw"]
    text = "\n".join([f"comparator guess at held level 3", f".include {env['header']}",
                      f".include {env['netlist']}", ".option warn=1 maxwarns=20 rshunt=1e10"] + circuit
                     + [".control", "set filetype=binary"] + control + ["echo run_complete", ".endc", ".end", ""])
    return guess_states(directory, name, text, cases, lambda node: node.startswith("xcmp."))


def guess_states(directory, name, text, cases, keep):
    """Runs a deck that writes guess_CASE.raw per case and reads the kept nodes."""
    try:
        mp.run_ngspice(directory, name, text)
    except ModelParamsError as error:
        raise BenchError(str(error))
    guesses = {}
    for case in cases:
        path = directory / f"guess_{case}.raw"
        try:
            raw = rawfile.read_raw(path)
        except (RawFileError, OSError) as error:
            raise BenchError(f"{name}: {error}")
        path.unlink()
        guesses[case] = {key[2:-1]: float(values[-1]) for key, values in raw.items()
                         if key.startswith("v(") and "#" not in key and keep(key[2:-1])}
    return guesses


def trip_circuit(vdd, ladder, parameters):
    # Every instance keeps its place, so a sample's draws hold. The package
    # feed is cut from the held die rail.
    lines, cut = [], False
    for line in driver_circuit(vdd, comparator=True, parameters=parameters):
        if line.split()[:1] == ["rpkg"]:
            line, cut = "rpkg   vcc_l   vcc_feed 0.2", True
        lines.append(line)
    if not cut:
        raise BenchError("the trip deck found no rpkg to cut")
    lines += ["", "* die rail and pads at the ladder point",
              f"vdie  vcc_die 0 {ladder['vcc_die']:.9g}",
              f"vpadp padp    0 {ladder['padp']:.9g}",
              f"vpadn padn    0 {ladder['padn']:.9g}"]
    return lines


def trip_points(env, directory, ladder, guesses, reference, centre):
    """Second stage about the trip in each chop polarity, pads and die rail held."""
    # A dc sweep of vprobe failed even at 27 C, so each input is an op.
    states = {}
    for chop in (0, 1):
        name = f"comparator_trips{chop}"
        nodes = {node: value for node, value in ladder.items()
                 if node not in ("0", "padp", "padn", "vcc_die") and not COMPARATOR_NODE.match(node)}
        nodes.update(guesses[f"chop{chop}"])
        nodeset = directory / f"{name}.inc"
        nodeset.write_text("".join(f".nodeset v({node})={value:.9g}\n" for node, value in sorted(nodes.items())))
        circuit = trip_circuit(env["vdd"], ladder, {"cs": reference, "chp": chop})
        control = ["set filetype=binary"]
        for index, step in enumerate(TRIP_OFFSETS):
            control += [f"alter vprobe dc = {step - centre:.9g}"] + off_lines(env, True)
            control += ["op", f"write trip{chop}_{index}.raw"]
        try:
            mp.run_ngspice(directory, name, mp.deck(
                f"driver bench comparator about its trip with chop {chop}, pads and die rail held", env,
                env["netlist"], circuit, control, nodeset, level=3))
        except ModelParamsError as error:
            raise BenchError(str(error))
        nodeset.unlink()
        for index, step in enumerate(TRIP_OFFSETS):
            tag = f"trip{chop}_{index}"
            states[tag] = (read_state(directory / f"{tag}.raw", name), chop, step)
    return {tag: state for tag, (state, _, _) in states.items()}


def read_state(path, run):
    raw = held_raw(path, run)
    return {key[2:-1]: float(values[-1]) for key, values in raw.items()
            if key.startswith("v(") and "#" not in key and "sweep" not in key}


def comparator_runs(env, directory, include, held, found, load, offset):
    top = 31                           # every finger of the five-bit DAC
    plant3 = held.rows[3]
    guess = comparator_guess(env, directory, "comparator_guess_ladder", plant3, {"top": (top, 0)})["top"]
    if hot(env):
        start = seeded_hold(directory, "comparator_ladder", {3: plant3}, {}, env["vdd"], override=guess)
    else:
        start = directory / "hold_comparator.inc"
        start.write_text(include.read_text() + "".join(f".nodeset v({node})={value:.7g}\n"
                                                       for node, value in sorted(guess.items())))
    points = [("ladder", setting(level=3, scale=top))]
    values, state = held_session(env, directory, "comparator_ladder", "driver bench with the comparator at "
                                 "level 3, every scale finger on, self-heating on", points, start,
                                 ladder_currents(), comparator=True, level=3)["ladder"]
    held.check(values, state, "ladder", 3, "comparator_ladder")
    fixed = values["units"] + values["finger"]
    fingers = {bit: values[f"scale{bit}"] for bit in range(5)}
    total = fixed + sum(fingers.values())
    if abs(total - values["cascode"]) > 1e-3 * values["cascode"]:
        raise BenchError(f"the ladder's sources carry {1e6 * total:.3f} uA and its cascode "
                         f"{1e6 * values['cascode']:.3f} uA; see comparator_ladder.log")
    tops = {j: state[high] - state[low] for j, (high, low) in LADDER_NODES.items()}
    taps = {j: np.array([tops[j] * (fixed + sum(current for bit, current in fingers.items() if (scale >> bit) & 1))
                         / total for scale in SCALE_CODES]) for j in LADDER_NODES}

    # trip points at the scale nearest the pad
    reference = int(np.argmin(np.abs(taps[3] - found["plant3_near"])))
    centre = plant_differential(found, load, offset, 3, (TRIM_RESET,) * 3) - taps[3][reference]
    guesses = comparator_guess(env, directory, "comparator_guess_trips", plant3,
                               {"chop0": (reference, 0), "chop1": (reference, 1)})
    trips = trip_points(env, directory, state, guesses, reference, centre)

    # The sum over the fingers misses the fixed units' own change with the
    # cascode's source, about 1% at the reference scale. Each tap is
    # corrected in proportion to the DAC current, exact at code 31 and at the
    # reference scale.
    measured = {j: np.mean([point[high] - point[low] for point in trips.values()])
                for j, (high, low) in LADDER_NODES.items()}
    currents = np.array([fixed + sum(current for bit, current in fingers.items() if (scale >> bit) & 1)
                         for scale in SCALE_CODES])
    error = 1e3 * (measured[3] - taps[3][reference])
    if reference != top and currents[reference] != total:
        share = (total - currents) / (total - currents[reference])
        taps = {j: taps[j] + (measured[j] - taps[j][reference]) * share for j in LADDER_NODES}
    centre = plant_differential(found, load, offset, 3, (TRIM_RESET,) * 3) - taps[3][reference]

    # The plant's margin at the reset codes is its level less the tap, and
    # the comparator's is the pad less the tap less this trip, so the offset
    # also takes up the comparator's own load on the pads.
    offsets = {}
    for chop in (0, 1):
        points = [trips[f"trip{chop}_{index}"] for index in range(len(TRIP_OFFSETS))]
        inputs = np.array([point["cmp_padp"] - point["padn"] - taps[3][reference] for point in points])
        outputs = np.array([point["xcmp.o2p"] - point["xcmp.o2n"] for point in points])
        trip = root_near(inputs, outputs, 0.0, chop)
        offsets[chop] = trip + centre - (values["near"] - taps[3][reference])
    return taps, offsets, reference, error


def root_near(inputs, outputs, guess, chop):
    if np.sign(outputs[0]) == np.sign(outputs[-1]):
        raise BenchError(f"the second stage does not cross zero over the trip inputs with chop {chop} "
                         f"({', '.join(f'{1e3 * value:+.1f}' for value in outputs)} mV); the trip is "
                         "outside the window")
    roots = np.roots(np.polyfit(inputs - guess, outputs, 3))
    roots = [root.real + guess for root in roots if abs(root.imag) < 1e-12
             and inputs[0] <= root.real + guess <= inputs[-1]]
    if len(roots) != 1:
        raise BenchError(f"the second stage's fit has {len(roots)} roots in the trip window with chop {chop}")
    return float(roots[0])


def write_comparator(directory, taps, offsets):
    lines = ["# level comparator on the driver bench, SI units",
             f"offset_normal_v {offsets[0]:.6e}",
             f"offset_chopped_v {offsets[1]:.6e}"]
    for scale in SCALE_CODES:
        for j in (-3, -1, 1, 3):
            lines.append(f"ladder {scale} {j} {taps[j][scale]:.6e}")
    lines += [f"decision_time_s {DECISION_TIME:.6e}", f"pad_load_f {PAD_LOAD:.6e}"]
    try:
        mp.write_file(directory, "comparator.txt", lines)
    except ModelParamsError as error:
        raise BenchError(str(error))


# Neither figure moves the trim codes: the decision time only sets the
# plant's answer lag in whole CK312M half periods, and the pad load is not
# used by the trim. Both are the block testbench's figures at tt.
DECISION_TIME = 15.09e-9
PAD_LOAD = 10.54e-15


# ------------------------------------------------------------------------------
# Logic trim
# ------------------------------------------------------------------------------

def run_trim(directory):
    if not BIOTEX_TRIM.exists():
        raise BenchError(f"{BIOTEX_TRIM} is missing; build it with make")
    result = subprocess.run([str(BIOTEX_TRIM), "--params", str(directory)], cwd=directory,
                            capture_output=True, text=True)
    (directory / "trim.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"biotex_trim exited with status {result.returncode}; see trim.log")
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"biotex_trim printed an unreadable figure: {line!r}")
    missing = [name for name in TRIM_FIGURES if name not in figures]
    if missing:
        raise BenchError(f"biotex_trim printed no {', '.join(missing)}; see trim.log")
    return figures


# ------------------------------------------------------------------------------
# Held levels at the trimmed codes
# ------------------------------------------------------------------------------

def order_settings():
    settings = [(code,) * 3 for code in TRIM_CODES]
    top = TRIM_CODES[-1]
    return settings + [tuple(0 if cell == low else top for cell in (1, 2, 3)) for low in (1, 2, 3)]


def trimmed_runs(env, directory, include, notap, held, found, plant, tap_state, codes, nominal):
    points = [(f"trimmed{level}", setting(level=level, codes=codes)) for level in LEVELS]
    if nominal:
        points += [(f"order{level}_{index}", setting(level=level, codes=setting_codes))
                   for level in LEVELS for index, setting_codes in enumerate(order_settings())]

    # At 105 C each point starts from the plant's held point at its level,
    # its code switches set as its own codes set them.
    if hot(env):
        include = seeded_hold(directory, "trimmed", plant, {f"c{cell}": TRIM_RESET for cell in (1, 2, 3)},
                              env["vdd"])
    results = held_session(env, directory, "trimmed", "driver held levels at the trimmed codes, "
                           "self-heating on", points, include)
    measured = {}
    for tag, (values, state) in results.items():
        level = int(tag[7:]) if tag.startswith("trimmed") else int(tag[5:].partition("_")[0])
        held.check(values, state, tag, level, "trimmed")
        measured.update({f"{tag}_{name}": value for name, value in values.items()})
    if not nominal:
        return measured

    # Tap codes at level 3. The de-emphasis takes the cells' currents from
    # their cascodes' drain currents: a temperature sweep that saves the
    # HBTs' collector currents garbles vector names (design note 11.33).
    main = sum(found[f"main{cell}_{code}"] for cell, code in zip((1, 2, 3), codes))
    points = [(f"tap{code}", setting(level=3, codes=codes, tap=code)) for code in TAP_CODES]
    title = "driver tap codes at level 3 and the trimmed codes, self-heating on"
    probes = {**main_currents(), **tap_currents()}
    if hot(env):
        results = hot_tap_session(env, directory, "trimmed_taps", title, points, results["trimmed3"][1], probes,
                                  tap_state)
    else:
        results = held_session(env, directory, "trimmed_taps", title, points, notap, probes, level=3, taps=include)
    for code in TAP_CODES:
        values, state = results[f"tap{code}"]
        expected = measured["trimmed3_near"] * (main - 3 * found[f"tap_{code}"]) / main
        held.check(values, state, f"tap{code}", 3, "trimmed_taps", expected)
        measured.update({f"tap{code}_{name}": value for name, value in values.items()})
    return measured


# With the bias off, KLU loses the extracted core's point at fast, from the
# held point's nodesets and from none. Sparse finds it from no nodesets by
# source stepping, so a failed point is solved again that way. A bias-off
# point carries none of the held point's currents, so its nodesets only
# mislead Newton there.
def bias_off_run(env, directory, include):
    control = ["alter venable dc = 0", "alter ibench dc = 0", "op", "write bias_off.raw"]
    title = "driver bench with IREF at 0 and the comparator disabled, self-heating on"
    try:
        try:
            mp.run_ngspice(directory, "bias_off", mp.deck(
                title, env, env["netlist"], driver_circuit(env["vdd"], comparator=True),
                ["set filetype=binary"] + control, include))
        except ModelParamsError as error:
            print(f"bias_off under KLU: {error}; solved again under Sparse")
            mp.run_ngspice(directory, "bias_off_sparse", mp.deck(
                title, env, env["netlist"], driver_circuit(env["vdd"], comparator=True, klu=False),
                ["set filetype=binary"] + control))
        raw = rawfile.read_raw(directory / "bias_off.raw")
    except (ModelParamsError, RawFileError, OSError) as error:
        raise BenchError(f"bias_off: {error}")
    (directory / "bias_off.raw").unlink()
    return {name[2:-1]: float(values[-1]) for name, values in raw.items()
            if name.startswith("v(") and "#" not in name}


# ------------------------------------------------------------------------------
# Device checks
# ------------------------------------------------------------------------------

def write_states(path, states):
    # one DC-like raw file, a point per held state, nodes that all hold
    columns = sorted(set.intersection(*(set(state) for state in states)))
    data = np.array([[state[key] for key in columns] for state in states])
    if not np.all(np.isfinite(data)):
        raise BenchError("a held point holds a node voltage that is not a number")
    header = ["Title: driver bench held points", "Date: none",
              "Plotname: DC transfer characteristic", "Flags: real",
              f"No. Variables: {len(columns) + 1}", f"No. Points: {len(states)}", "Variables:",
              "\t0\tpoint\tvoltage"]
    header += [f"\t{k + 1}\tv({key})\tvoltage" for k, key in enumerate(columns)]
    data = np.column_stack([np.arange(len(states), dtype=float), data])
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.astype("<f8").tobytes())


def check_devices(directory, devices, states, name):
    write_states(directory / f"{name}.raw", states)
    # A deck with no circuit ends with an error after its control lines, so
    # the checks hold a resistor and an operating point of their own.
    text = "\n".join([f"driver bench device checks over {name}.raw", "rcheck check 0 1k", "vcheck check 0 1",
                      ".control", "op", f"load {name}.raw"]
                     + device_checks(devices) + ["echo run_complete", ".endc", ".end", ""])
    try:
        log, _ = mp.run_ngspice(directory, name, text)
    except ModelParamsError as error:
        raise BenchError(str(error))
    (directory / f"{name}.raw").unlink()
    found, named = {}, {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "worst_device":
            named[fields[1]] = fields[2]
        match = re.match(r"^(worst_\w+_v) = (\S+)$", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    if len(found) != 4:
        raise BenchError(f"the device checks gave {len(found)} of 4 figures; see {name}.log")
    return found, named


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def level_ratio(directory, name, levels):
    path = directory / f"{name}.txt"
    path.write_text("# far-end held levels, RXP - RXN (V)\n"
                    + "".join(f"level {level} {value:.9e}\n" for level, value in enumerate(levels)))
    if not LEVEL_RATIO.exists():
        raise BenchError(f"{LEVEL_RATIO} is missing; build measure/ first (make measure)")
    run = subprocess.run([str(LEVEL_RATIO), "--levels", str(path)], capture_output=True, text=True)
    if run.returncode != 0:
        raise BenchError(f"level_ratio failed on {path.name}: {run.stderr.strip()}")
    match = re.search(r"^level_ratio = (\S+)$", run.stdout, re.MULTILINE)
    if not match:
        raise BenchError(f"level_ratio printed no ratio for {path.name}")
    return float(match.group(1))


def spread_pct(values):
    values = np.asarray(values)
    return 100 * (values.max() - values.min()) / values.mean()


def deemphasis_db(main, tap):
    if main <= tap:
        raise BenchError(f"tap current {tap:.4g} A reaches the main current {main:.4g} A")
    return 20 * math.log10((main + tap) / (main - tap))


def nominal_figures(found, figures):
    emphasis = []
    for code in TAP_CODES:
        main = sum(found[f"tap{code}_main{cell}"] for cell in (1, 2, 3))
        tap = sum(found[f"tap{code}_tap{cell}"] for cell in (1, 2, 3))
        emphasis.append(deemphasis_db(main, tap))
    figures["deemphasis_code0_db"] = emphasis[0]
    figures["deemphasis_max_db"] = emphasis[-1]
    figures["deemphasis_reversals"] = sum(1 for low, high in zip(emphasis, emphasis[1:]) if high <= low)
    for code in TAP_CODES[1:-1]:
        figures[f"deemphasis_tap{code}_db"] = emphasis[code]

    settings = order_settings()
    violations = 0
    for index in range(len(settings)):
        levels = [found[f"order{level}_{index}_far"] for level in LEVELS]
        violations += sum(1 for low, high in zip(levels, levels[1:]) if high <= low)
    figures["level_order_violations"] = violations
    figures["level_order_settings"] = len(settings)

    data = [found[f"trimmed{level}_vcc_current"] for level in LEVELS]
    codes = [found[f"tap{code}_vcc_current"] for code in TAP_CODES]
    codes += [found[f"order3_{index}_vcc_current"] for index in range(len(settings))]
    figures["vcc_current_data_spread_pct"] = spread_pct(data)
    figures["vcc_current_code_spread_pct"] = spread_pct(codes)
    figures["vcc_current_level0_ma"] = 1e3 * data[0]


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def run(env, report):
    directory = env["dir"]
    directory.mkdir(parents=True, exist_ok=True)
    nominal = not os.environ.get("SIGNOFF_SEED", "").strip()
    text = netlist_text(env["netlist"])
    try:
        mp.core_form(env)
    except ModelParamsError as error:
        raise BenchError(str(error))
    mp.RUN_SECONDS.clear()
    env["off"] = hbt_off(env, text)
    env["settle"] = hot(env)

    # plant without the comparator
    try:
        seed_file = mp.seed(env, directory)
    except ModelParamsError as error:
        raise BenchError(str(error))
    include = hold_file(directory, seed_file, "hold")
    notap = hold_file(directory, seed_file, "hold_without_taps", leave_out=mp.tap_nodes(env))
    held = HeldPoints(seed_file)
    found, checks, plant, tap_state = plant_runs(env, directory, include, notap, held, nominal)
    load, offset = write_cells(directory, found)
    untrimmed = [found[f"plant{level}_far"] for level in LEVELS]
    report("level_ratio_untrimmed", level_ratio(directory, "levels_untrimmed", untrimmed))
    for name, value in checks.items():
        report(name, value)

    # comparator on the same netlist, last in order
    taps, offsets, reference, ladder_error = comparator_runs(env, directory, include, held, found, load, offset)
    write_comparator(directory, taps, offsets)
    report("comparator_offset_normal_mv", 1e3 * offsets[0])
    report("comparator_offset_chopped_mv", 1e3 * offsets[1])
    report("comparator_trip_scale", reference)
    report("ladder_sum_error_mv", ladder_error)

    # logic trim on the measured plant
    trim = run_trim(directory)
    codes = tuple(int(trim[f"trim{cell}"]) for cell in (1, 2, 3))
    for name in ("trim1", "trim2", "trim3", "scale", "cal_done", "cal_fail"):
        report(name, trim[name])
    report("trim_settle_us", trim["trim_settle_us"])
    report("plant_level_ratio_trimmed", trim["level_ratio_model"])
    # On CAL_FAIL the sample stops here and exits 0, so that its rows after
    # trim fail for want of a figure while the ratio before trim still counts.
    if trim["cal_fail"] != 0 or trim["cal_done"] != 1:
        print(f"driver: the logic's trim ended in CAL_FAIL (codes {codes}, scale {int(trim['scale'])}); "
              "its codes are not trimmed and the pads are not measured there", file=sys.stderr)
        report_run_cpu(report)
        return

    # pads at the logic's codes
    found.update(trimmed_runs(env, directory, include, notap, held, found, plant, tap_state, codes, nominal))
    trimmed = [found[f"trimmed{level}_far"] for level in LEVELS]
    report("level_ratio_trimmed", level_ratio(directory, "levels_trimmed", trimmed))
    report("outer_swing_vppd", trimmed[3] - trimmed[0])
    for level in LEVELS:
        report(f"far_level{level}_trimmed_mv", 1e3 * trimmed[level])

    if nominal:
        figures = {}
        nominal_figures(found, figures)
        for name, value in figures.items():
            report(name, value)
        # The comparator's devices are checked over its own held point.
        worst, named = check_devices(directory, bench_devices(text, comparator=False), held.rows,
                                     "device_checks")
        cmp_worst, cmp_named = check_devices(directory, bench_devices(text, comparator=True),
                                             held.comparator_rows, "device_checks_comparator")
        for name, value in cmp_worst.items():
            if value > worst[name]:
                worst[name] = value
                named[name.removesuffix("_v").replace("hbt_", "")] = cmp_named.get(
                    name.removesuffix("_v").replace("hbt_", ""), "none")
        for name, value in worst.items():
            report(name, value)
        for name, device in sorted(named.items()):
            print(f"{name} set by {device}")
        if env["corner"] == "fast":
            state = bias_off_run(env, directory, include)
            off, off_named = check_devices(directory, bench_devices(text, comparator=True), [state],
                                           "device_checks_bias_off")
            report("bias_off_worst_thin_oxide_v", off["worst_thin_oxide_v"])
            print(f"bias_off_worst_thin_oxide set by {off_named.get('worst_thin_oxide', 'none')}")

    report_run_cpu(report)


def report_run_cpu(report):
    for name, seconds in mp.RUN_SECONDS.items():
        report(f"cpu_s_{name}", seconds)
    report("cpu_s_total", sum(mp.RUN_SECONDS.values()))


# Every session's log is read for operating points that fell to gmin or
# source stepping, the run's own and those of a failed run alike.
def report_stepping(directory):
    counts = {}
    for name in mp.RUN_SECONDS:
        log = directory / f"{name}.log"
        if log.exists():
            counts[name] = hot_start.stepped_points(log.read_text(errors="replace"))
    for name, count in counts.items():
        if count:
            print(f"stepped in {name}: {count}")
    print(f"stepped_points = {sum(counts.values())}")


def main():
    sys.stdout.reconfigure(line_buffering=True)
    env = bench_environment("driver")
    report_cpu()
    printed = set()

    def report(name, value):
        if name in printed:
            raise BenchError(f"{name} would be printed twice")
        if not math.isfinite(value):
            raise BenchError(f"{name} is not a number")
        printed.add(name)
        print(f"{name} = {value:.6g}")

    try:
        run(env, report)
    except BenchError as error:
        print(f"driver: {error}", file=sys.stderr)
        report_stepping(env["dir"])
        sys.exit(1)
    report_stepping(env["dir"])
    print(f"mismatch seed: {os.environ.get('SIGNOFF_SEED', 'none')}")


if __name__ == "__main__":
    main()
