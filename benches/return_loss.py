#!/usr/bin/env python3
# ==============================================================================
# return_loss.py - differential return loss at the pads
# ==============================================================================

import math
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "blocks"))
import hot_start  # noqa: E402
import level_comparator  # noqa: E402
import model_params  # noqa: E402
from model_params import ModelParamsError  # noqa: E402
from netlist import (OUTPUT_STAGE, NetlistError, flatten, logical_lines, netlist_text,  # noqa: E402
                     read_subcircuits)
from signoff_env import bench_environment, report_cpu  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "build" / "measure" / "return_loss"

BAND_FROM = 10e6
BAND_TO = 5e9
PER_DECADE = 20
SWEEP_STEPS = 54                       # 5 GHz lands on the grid, first point just under 10 MHz

CONTROL_RESISTANCE = 200               # logic cell output
PORT_RESISTANCE = 50
# The tee shunts the port by 8e-5 and adds 3e-5 in series at 10 MHz. Larger
# parts cost the AC solution digits: with 1 H and 1 F a known 350 fF per pad
# read as 349.95 fF.
TEE_INDUCTANCE = 10e-3
TEE_CAPACITANCE = 10e-6

# Each state is a held level and the comparator's enable. The logic leaves
# cmp_enable low in run, and the enabled state shows what the trim sees.
# Each enable gets its own seed, because a point solved from the other
# enable's seed passed the thermal limiter's NaN and failed every stepping.
# Level 3 is left out: it gave the same figure as level 0 within 0.0001 dB
# at tt, and its AC operating point failed every stepping (design note 12.3).
STATES = (("level0_enabled", 0, 1), ("level0", 0, 0))
SEED_ENABLE = 1
CMP_BIAS_ON = 0.3                      # V on the gated bias, vbn is near 0.9 V

# Tap code 0 leaves the tap cells without current, and code 7 puts the most
# current through their switches on the pads, which loads the pads most
# (design note 12.13). Each code is a whole session of its own, from its own
# seed, because its held pads lie a tap step away from code 0's.
TAP_CODES = (0, 7)

# Held points. A plain operating point holds no latch, so each state is the
# end of a short transient with the clock stopped, whose own operating point
# holds the slice and post-cursor latch nodes at the seed's values for the
# level. The pads there and at the AC analysis's own operating point must lie
# within HELD_TOLERANCE of the seed's pads, a fifth of the 257 mV between
# adjacent levels at tt.
HELD_TIME = 200e-12
HELD_TIME_STEP = 4e-12
HELD_TOLERANCE = 0.05                  # V, PADP minus PADN

# A later state at the same level is reached in the same run by switching the
# enable after HELD_TIME, as a logic cell does, because the disabled state's
# own operating point failed dynamic gmin stepping at tt (design note 12.7).
ENABLE_DELAY = 50e-12
ENABLE_EDGE = 50e-12
SETTLE_TIME = 20e-9
SETTLE_TIME_STEP = 50e-12
DRIFT_WINDOW = 1e-9

# The disabled comparator stops plain Newton at tt, and dynamic gmin stepping
# from its usual 1e-3 S can take the latches off their state. A seed that
# loses its level is solved again from the same woken state with every HBT
# off (note 12.11). The AC operating points are solved under KLU, whose
# stepping kept the level (note 12.9), and which was measured on this deck
# at every corner (note 12.11).
PORT_SOLVER = (".option klu",)

LATCH_NODE = re.compile(r"^xdut\.xcore\.(?:[ms]_[eo]|e|o|ep|op)\d_[pn]$")


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Bench circuit
# ------------------------------------------------------------------------------

def comparator_lines(vdd, enable, enable_wave=None):
    controls = {"ref_sel0": 0, "ref_sel1": 0, "chop": 0}
    controls.update({f"scale{bit}": (level_comparator.RESET_SCALE >> bit) & 1 for bit in range(5)})
    lines = ["* level comparator on the pads, controls from logic cells", f".param en={enable}"]
    for name, bit in controls.items():
        lines += [f"v{name} {name}_src 0 dc {model_params.number(vdd * bit)}",
                  f"r{name} {name}_src {name} {CONTROL_RESISTANCE}"]
    lines += [f"vcmp_enable cmp_enable_src 0 {enable_wave or f'dc {{en*{model_params.number(vdd)}}}'}",
              f"rcmp_enable cmp_enable_src cmp_enable {CONTROL_RESISTANCE}"]
    lines += ["xcmp padp padn ref_sel0 ref_sel1 chop scale0 scale1 scale2 scale3 scale4 cmp_enable",
              "+ decision vbn vcc_die vdd 0 level_comparator"]
    return lines


# The channel and receiver keep the pads at the lane's operating point
# through the tee's chokes, and the port sees the die alone through its
# blocking capacitors.
def port_lines():
    lines = ["", "* differential port, 50 ohm a side, behind a bias tee"]
    for side, phase in (("p", 0), ("n", 180)):
        lines += [
            f"vport{side} port{side}_src 0 dc 0 ac 0.5 {phase}",
            f"rport{side} port{side}_src port{side} {PORT_RESISTANCE}",
            f"ctee{side} port{side} pad{side} {TEE_CAPACITANCE:g}",
            f"ltee{side} pad{side} line{side} {TEE_INDUCTANCE:g}",
        ]
    return lines


def sweep_start():
    return BAND_TO / 10 ** (SWEEP_STEPS / PER_DECADE)


def static_clock():
    return {"p": model_params.cml(0), "n": model_params.cml(1)}


def bench_devices(env, circuit):
    texts = [netlist_text(env["netlist"]), OUTPUT_STAGE.read_text(),
             (ROOT / "channel" / "channel.spice").read_text()]
    devices = []
    try:
        subcircuits = read_subcircuits(texts)
        for line in logical_lines("\n".join(circuit)):
            tokens = line.lower().split()
            if not tokens[0].startswith("x"):
                continue
            positional = [token for token in tokens[1:] if "=" not in token]
            cell, nodes = positional[-1], positional[:-1]
            if cell not in subcircuits:
                raise BenchError(f"{tokens[0]}: {cell} is not defined")
            ports = subcircuits[cell][0]
            if len(ports) != len(nodes):
                raise BenchError(f"{tokens[0]}: {len(nodes)} nodes for the {len(ports)} ports of {cell}")
            flatten(subcircuits, cell, tokens[0], dict(zip(ports, nodes)), devices)
    except NetlistError as error:
        raise BenchError(str(error))
    return devices


# At 105 C each operating point starts with every HBT off from nodesets near
# its solution (see hot_start). reset drops the alters, so they are written
# again after each one.
def off_lines(env, circuit, every_corner=False):
    if not (every_corner or hot_start.hot(env["temp"])):
        return []
    lines = hot_start.hbt_off_lines(bench_devices(env, circuit))
    if not lines:
        raise BenchError("the bench circuit holds no npn13g2 to start off")
    return lines


# ------------------------------------------------------------------------------
# Seeds
# ------------------------------------------------------------------------------

def seed_session(env, directory, tap):
    expressions = {}
    for enable in sorted({enable for _, _, enable in STATES}, reverse=True):
        path = enable_seed(env, directory, enable, tap)
        for line in path.read_text().splitlines():
            match = re.match(r"^\.nodeset (v\(\S+\))=\{(.*)\}$", line)
            if match:
                expressions.setdefault(match.group(1), {})[enable] = match.group(2)

    enables = sorted({enable for _, _, enable in STATES}, reverse=True)
    lines = ["* each comparator enable's own seed"]
    holds = ["", "* latch nodes held for the transient's own operating point"]
    for node, by_enable in sorted(expressions.items()):
        if len(by_enable) < len(enables):
            continue
        expression = f"({by_enable[enables[-1]]})"
        for enable in enables[:-1]:
            expression = f"en=={enable} ? ({by_enable[enable]}) : {expression}"
        lines.append(f".nodeset {node}={{{expression}}}")
        if LATCH_NODE.match(node[2:-1]):
            holds.append(f".ic {node}={{{expression}}}")
    if len(holds) < 3:
        raise BenchError("the seed holds no slice latch node")
    path = directory / "seed.inc"
    path.write_text("\n".join(lines) + "\n")
    held = directory / "held.inc"
    held.write_text("\n".join(lines + holds) + "\n")

    expected = {}
    for name, level, enable in STATES:
        pads = [expressions.get(f"v({pad})", {}).get(enable) for pad in ("padp", "padn")]
        if None in pads:
            raise BenchError(f"the seed with enable {enable} holds no pad voltage")
        expected[name] = level_value(pads[0], level) - level_value(pads[1], level)
    return held, expected


# At 105 C the copy without self-heating is woken at the corner and its
# operating point is solved from the woken state with every HBT off, in
# place of the model parameter runs' wake at 27 C and temperature sweep.
def copy_seed(env, directory, tap, extra=()):
    if not hot_start.hot(env["temp"]):
        return model_params.seed(env, directory, extra=extra, tap=tap)
    copy = directory / "cells_selft0.spice"
    copy.write_text(model_params.without_self_heating(netlist_text(env["netlist"])))
    data = {cell: model_params.data_dc(cell) for cell in (1, 2, 3)}

    model_params.run_ngspice(directory, "seed_wake", model_params.deck(
        "output stage at level 0, no self-heating, clocked through two periods", env, copy,
        model_params.bench_circuit(data, env["vdd"], clock=model_params.wake_clock(), extra=extra),
        ["set filetype=binary", f"tran 1p {model_params.WAKE_STOP:.6g} 0 {model_params.STEP_TIME_MAX:.6g}",
         "write seed_wake.raw"], tap=tap))
    woken = model_params.point_state(directory / "seed_wake.raw", -1)
    model_params.check_slices(woken, 0, "seed_wake")
    wake_file = directory / "seed_wake.inc"
    model_params.write_plain_nodeset(wake_file, woken, "copy after two clock periods, a guess only")
    return off_seed(env, directory, copy, wake_file, extra, tap)


def off_seed(env, directory, copy, wake_file, extra, tap):
    data = {cell: model_params.data_dc(cell) for cell in (1, 2, 3)}
    circuit = model_params.bench_circuit(data, env["vdd"], extra=extra)
    model_params.run_ngspice(directory, "seed", model_params.deck(
        "output stage at level 0, no self-heating, clock held low", env, copy, circuit,
        ["set filetype=binary"] + off_lines(env, circuit, every_corner=True) + ["op", "write seed.raw"],
        wake_file, tap=tap))
    state = model_params.point_state(directory / "seed.raw", -1)
    model_params.check_slices(state, 0, "seed")

    nodeset = directory / "seed.inc"
    model_params.write_nodeset(nodeset, state, "copy at level 0, latches swapped per level, a guess only")
    model_params.write_hold(model_params.hold_path(nodeset), state, "copy at level 0, latch nodes held per level")
    return nodeset


def enable_seed(env, directory, enable, tap):
    lines = comparator_lines(env["vdd"], enable)
    folder = directory / f"seed_enable{enable}"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        path = copy_seed(env, folder, tap, extra=lines)
        suffix = ""
    except ModelParamsError as error:
        copy, wake_file = folder / "cells_selft0.spice", folder / "seed_wake.inc"
        if not wake_file.exists():
            raise BenchError(f"seed with enable {enable}: {error}")
        print(f"return_loss: tap code {tap}, seed with enable {enable}: {error}; "
              "it is solved again with every HBT off",
              flush=True)
        for name in ("seed_wake", "seed"):
            if name in model_params.RUN_SECONDS:
                model_params.RUN_SECONDS[f"{name}_enable{enable}"] = model_params.RUN_SECONDS.pop(name)
        folder = directory / f"seed_enable{enable}_again"
        folder.mkdir(parents=True, exist_ok=True)
        path = off_seed(env, folder, copy, wake_file, lines, tap)
        suffix = "_again"
    for name in ("seed_wake", "seed"):
        if name in model_params.RUN_SECONDS:
            model_params.RUN_SECONDS[f"{name}_enable{enable}{suffix}"] = model_params.RUN_SECONDS.pop(name)
    return path


def level_value(expression, level):
    # the seed's form: lvl==0 ? a : lvl==1 ? b : lvl==2 ? c : d
    for condition, value in re.findall(r"lvl==(\d+) \? (\S+) :", expression):
        if int(condition) == level:
            return float(value)
    return float(expression.rpartition(":")[2])


# ------------------------------------------------------------------------------
# Held points
# ------------------------------------------------------------------------------
# Each state is run for HELD_TIME with the clock stopped, from an operating
# point with the latch nodes held, and its end state is the state measured.

def select(states, values):
    expression = f"{values[-1]:.9g}"
    for (_, level, enable), value in zip(reversed(states[:-1]), reversed(values[:-1])):
        expression = f"lvl=={level} && en=={enable} ? {value:.9g} : {expression}"
    return expression


def state_commands(level, enable):
    return [f"alterparam lvl = {level}", f"alterparam en = {enable}", "reset"]


def point_figures(name):
    return model_params.print_lines([
        (f"{name}_near", "v(padp) - v(padn)"),
        (f"{name}_padp", "v(padp)"),
        (f"{name}_padn", "v(padn)"),
        (f"{name}_cmp_bias", "v(xcmp.vbne)"),
        (f"{name}_vcc_current", "-i(vvcc)"),
    ])


FIGURE_ITEMS = ("near", "padp", "padn", "cmp_bias", "vcc_current")


def held_schedule(states, vdd):
    # (state, end time) and the enable's waveform through the run
    ends, points = [], [(0.0, states[0][2])]
    end = HELD_TIME
    ends.append((states[0], end))
    for before, after in zip(states, states[1:]):
        change = end + ENABLE_DELAY
        points += [(end, before[2]), (change, before[2]), (change + ENABLE_EDGE, after[2])]
        end = change + (SETTLE_TIME if after[2] != before[2] else HELD_TIME)
        ends.append((after, end))
    wave = "pwl(" + " ".join(f"{time:.6g} {model_params.number(vdd * enable)}" for time, enable in points) + ")"
    return ends, wave


def point_session(env, directory, held, expected, tap):
    vdd = env["vdd"]
    data = {cell: model_params.data_dc(cell) for cell in (1, 2, 3)}
    found, states = {}, {}
    for level in sorted({level for _, level, _ in STATES}):
        at_level = [state for state in STATES if state[1] == level]
        ends, wave = held_schedule(at_level, vdd)
        stop = ends[-1][1]
        step = SETTLE_TIME_STEP if len(ends) > 1 else HELD_TIME_STEP
        run = f"held_level{level}"
        circuit = model_params.bench_circuit(
            data, vdd, clock=static_clock(), extra=comparator_lines(vdd, at_level[0][2], wave))
        control = ["set filetype=binary"] + off_lines(env, circuit) + [
            f"tran {HELD_TIME_STEP:.6g} {stop:.6g} 0 {step:.6g}", f"write {run}.raw"]
        model_params.run_ngspice(directory, run, model_params.deck(
            f"output stage, comparator and pads, level {level} held with the clock stopped", env,
            env["netlist"], circuit, control, held, level=level, tap=tap))
        path = directory / f"{run}.raw"
        if not path.exists():
            raise BenchError(f"the {run} run wrote no {path.name}; see {run}.log")
        raw = model_params.read_raw(path)
        path.unlink()
        time = raw["time"]
        if time[-1] < stop * 0.999:
            raise BenchError(f"the {run} run stopped at {time[-1]:.4g} s; see {run}.log")
        for (name, level, enable), end in ends:
            index = int(np.argmin(np.abs(time - end)))
            if abs(time[index] - end) > 1e-15:
                raise BenchError(f"the {run} run has no time point at {end:.4g} s")
            figures = {
                f"{name}_near": raw["v(padp)"][index] - raw["v(padn)"][index],
                f"{name}_padp": raw["v(padp)"][index],
                f"{name}_padn": raw["v(padn)"][index],
                f"{name}_cmp_bias": raw["v(xcmp.vbne)"][index],
                f"{name}_vcc_current": -raw["i(vvcc)"][index],
            }
            # largest move of any node over the last DRIFT_WINDOW before the state is read
            earlier = int(np.argmin(np.abs(time - (end - DRIFT_WINDOW)))) if end > DRIFT_WINDOW else 0
            figures[f"{name}_drift"] = max(abs(values[index] - values[earlier]) for key, values in raw.items()
                                           if key.startswith("v(") and "#" not in key)
            if not all(np.isfinite(value) for value in figures.values()):
                raise BenchError(f"the {run} run gave a value that is not a number at {end:.4g} s")
            check_state(name, level, enable, figures, expected, run)
            found.update(figures)
            states[name] = {key[2:-1]: float(values[index]) for key, values in raw.items()
                            if key.startswith("v(") and "#" not in key}

    # Every node of the end state seeds the AC analysis's operating point,
    # the channel's near end (linep, linen there) included.
    nodes = sorted(set.intersection(*(set(state) for state in states.values())) - {"0"})
    lines = ["* each state's end of its held run"]
    for node in nodes:
        values = [states[name][node] for name, _, _ in STATES]
        lines.append(f".nodeset v({node})={{{select(STATES, values)}}}")
        if node in ("padp", "padn"):
            lines.append(f".nodeset v(line{node[3:]})={{{select(STATES, values)}}}")
    path = directory / "points.inc"
    path.write_text("\n".join(lines) + "\n")
    return path, found


# ------------------------------------------------------------------------------
# Port session
# ------------------------------------------------------------------------------

# At DC the chokes short and the blocking capacitors open, so the AC run
# solves the circuit of the points run from that run's end state. The AC
# analysis keeps its own operating point (keepopinfo) as the plot ahead of
# its own, where the pads are checked again.
# With the scale code fingers of design note 9.15 the disabled state's AC
# operating point at tt came out balanced under KLU and held level 0 under
# Sparse, so a state that loses its level is solved again under Sparse.
def ports(env, directory, nodeset, expected, tap):
    try:
        return port_session(env, directory, nodeset, expected, STATES, "ports", PORT_SOLVER, tap)
    except PortLevelLost as lost:
        print(f"return_loss: tap code {tap}, {lost.message}; the lost states are solved again under Sparse",
              flush=True)
        found = lost.found
        again = [state for state in STATES if state[0] in lost.names]
        for name, _, _ in again:
            (directory / f"{name}.raw").unlink(missing_ok=True)
        try:
            found.update(port_session(env, directory, nodeset, expected, again, "ports_sparse", (), tap))
        except PortLevelLost as still:
            raise BenchError(still.message)
        return found


class PortLevelLost(Exception):
    def __init__(self, message, names, found):
        super().__init__(message)
        self.message, self.names, self.found = message, names, found


def port_session(env, directory, nodeset, expected, states, run, solver, tap):
    vdd = env["vdd"]
    data = {cell: model_params.data_dc(cell) for cell in (1, 2, 3)}
    circuit = model_params.bench_circuit(
        data, vdd, clock=static_clock(), extra=comparator_lines(vdd, SEED_ENABLE) + port_lines(),
        line=("linep", "linen"))
    circuit += ["", ".option keepopinfo"] + list(solver)
    off = off_lines(env, circuit)
    control = ["set filetype=binary"]
    for name, level, enable in states:
        control += state_commands(level, enable) + off + [
            f"ac dec {PER_DECADE} {sweep_start():.13g} {BAND_TO:.13g}",
            "let ipadp = -i(vportp)",
            "let ipadn = -i(vportn)",
            f"write {name}.raw v(padp) v(padn) ipadp ipadn",
            "setplot previous",
            "echo ac_operating_point $curplot",
        ] + point_figures(f"ac_{name}")
    log, _ = model_params.run_ngspice(directory, run, model_params.deck(
        "output stage, comparator and pads against a differential port", env, env["netlist"],
        circuit, control, nodeset, tap=tap))
    for name, _, _ in states:
        if not (directory / f"{name}.raw").exists():
            raise BenchError(f"the {run} run wrote no {name}.raw; see {run}.log")

    # each figure must come from an AC analysis's own operating point
    plots = re.findall(r"^ac_operating_point (\S+)", log, re.MULTILINE)
    if len(plots) != len(states) or not all(plot.startswith("op") for plot in plots):
        raise BenchError(f"the {run} run read its pads from {', '.join(plots) or 'no plot'}, "
                         f"not from each AC operating point; see {run}.log")
    found = model_params.figures(log, run)
    model_params.require(found, [f"ac_{name}_{item}" for name, _, _ in states for item in FIGURE_ITEMS], run)
    errors = {name: state_error(name, level, enable, {key[3:]: value for key, value in found.items()}, expected,
                                run) for name, level, enable in states}
    lost = {name: error for name, error in errors.items() if error}
    if lost:
        dropped = {f"ac_{name}_{item}" for name in lost for item in FIGURE_ITEMS}
        kept = {key: value for key, value in found.items() if key not in dropped}
        raise PortLevelLost("; ".join(lost.values()), set(lost), kept)
    return found


def state_error(name, level, enable, found, expected, run):
    near = found[f"{name}_near"]
    if abs(near - expected[name]) > HELD_TOLERANCE:
        return (f"{name} holds {1e3 * near:+.1f} mV at the pads in the {run} run, "
                f"where the seed holds level {level} at {1e3 * expected[name]:+.1f} mV; see {run}.log")
    bias = found[f"{name}_cmp_bias"]
    if (bias > CMP_BIAS_ON) != bool(enable):
        return f"{name} has the comparator's gated bias at {bias:.3f} V in the {run} run; see {run}.log"
    return None


def check_state(name, level, enable, found, expected, run):
    error = state_error(name, level, enable, found, expected, run)
    if error:
        raise BenchError(error)


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def measure(directory, name):
    command = [str(TOOL), "--raw", str(directory / f"{name}.raw"), "--pos", "v(padp)",
               "--neg", "v(padn)", "--ipos", "i(ipadp)", "--ineg", "i(ipadn)",
               "--from", f"{BAND_FROM:g}", "--to", f"{BAND_TO:g}", "--per-decade", str(PER_DECADE)]
    run = subprocess.run(command, capture_output=True, text=True)
    if run.returncode != 0:
        raise BenchError(f"return_loss on {name}.raw: {run.stderr.strip() or run.returncode}")
    values = {}
    for line in run.stdout.splitlines():
        match = re.match(r"^(\w+)\s*=\s*(\S+)$", line.strip())
        if not match:
            raise BenchError(f"return_loss on {name}.raw printed {line.strip()!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"return_loss on {name}.raw printed {line.strip()!r}")
        if not math.isfinite(value):
            raise BenchError(f"return_loss on {name}.raw gave {line.strip()!r}")
        values[match.group(1)] = value
    for wanted in ("rl_min_db", "rl_min_freq_hz", "pad_capacitance_ff", "zd_real_ohm", "zd_imag_ohm"):
        if wanted not in values:
            raise BenchError(f"return_loss on {name}.raw gave no {wanted}")
    return values


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run(env):
    directory = env["dir"]
    directory.mkdir(parents=True, exist_ok=True)
    if not TOOL.exists():
        raise BenchError(f"{TOOL} is missing; build measure/ first (make measure)")
    folders = {code: directory / f"tap{code}" for code in TAP_CODES}
    for folder in folders.values():
        folder.mkdir(parents=True, exist_ok=True)
        for name, _, _ in STATES:
            (folder / f"{name}.raw").unlink(missing_ok=True)

    model_params.core_form(env)
    started = time.time()
    seconds, results, found, ac_found, expected = {}, {}, {}, {}, {}
    for code, folder in folders.items():
        model_params.RUN_SECONDS.clear()
        held, seeded = seed_session(env, folder, code)
        points, held_found = point_session(env, folder, held, seeded, code)
        port_found = ports(env, folder, points, seeded, code)
        for name, _, _ in STATES:
            key = (code, name)
            results[key] = measure(folder, name)
            found[key] = {item: held_found[f"{name}_{item}"] for item in ("near", "drift")}
            ac_found[key] = port_found[f"ac_{name}_near"]
            expected[key] = seeded[name]
        seconds.update({f"tap{code}_{name}": value for name, value in model_params.RUN_SECONDS.items()})

    worst = min(results, key=lambda key: results[key]["rl_min_db"])
    figures = {
        "rl_min_db": results[worst]["rl_min_db"],
        "rl_min_freq_hz": results[worst]["rl_min_freq_hz"],
        "rl_min_tap_code": worst[0],
    }
    for code in TAP_CODES:
        figures[f"rl_tap{code}_db"] = min(results[(code, name)]["rl_min_db"] for name, _, _ in STATES)
    for (code, name), values in results.items():
        state = f"tap{code}_{name}"
        figures[f"rl_{state}_db"] = values["rl_min_db"]
        figures[f"rl_{state}_freq_hz"] = values["rl_min_freq_hz"]
        figures[f"pad_capacitance_{state}_ff"] = values["pad_capacitance_ff"]
        figures[f"zd_real_{state}_ohm"] = values["zd_real_ohm"]
        figures[f"zd_imag_{state}_ohm"] = values["zd_imag_ohm"]
        figures[f"near_{state}_mv"] = 1e3 * found[(code, name)]["near"]
        figures[f"near_ac_{state}_mv"] = 1e3 * ac_found[(code, name)]
        figures[f"near_seed_{state}_mv"] = 1e3 * expected[(code, name)]
        figures[f"held_drift_{state}_mv"] = 1e3 * found[(code, name)]["drift"]
    figures["pad_capacitance_max_ff"] = max(values["pad_capacitance_ff"] for values in results.values())
    for name, value in seconds.items():
        figures[f"rl_cpu_s_{name}"] = value
    figures["rl_cpu_s_total"] = sum(seconds.values())
    stepped = stepped_runs(directory, started)
    figures["stepped_points"] = sum(stepped.values())

    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    print(f"rl_worst_state: tap{worst[0]}_{worst[1]}")
    for name, count in stepped.items():
        print(f"rl_stepped: {name} {count}")


# operating points of this run's ngspice runs that fell to gmin or source stepping
def stepped_runs(directory, since):
    stepped = {}
    for path in sorted(directory.rglob("*.log")):
        if path.stat().st_mtime >= since:
            count = hot_start.stepped_points(path.read_text(errors="replace"))
            if count:
                stepped[str(path.relative_to(directory).with_suffix(""))] = count
    return stepped


def main():
    sys.stdout.reconfigure(line_buffering=True)
    env = bench_environment("return_loss")
    report_cpu()
    try:
        run(env)
    except (ModelParamsError, BenchError) as error:
        print(f"return_loss: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
