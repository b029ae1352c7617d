#!/usr/bin/env python3
# ==============================================================================
# model_params.py - link model parameters from output stage runs
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import hot_start  # noqa: E402
from netlist import (OUTPUT_STAGE, NetlistError, core_extracted, core_name, flatten,  # noqa: E402
                     logical_lines, netlist_text, read_subcircuits, report_core)
from parallel import side_by_side  # noqa: E402
import rawfile  # noqa: E402
from signoff_env import bench_environment, report_cpu  # noqa: E402
from rawfile import RawFileError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

UI = 100e-12
PAIR = 2 * UI
CML_SWING = 0.25                       # on-die CML swing of the gates that drive the stage
CML_EDGE = 25e-12
CLOCK_DELAY = 187.5e-12                # first rising crossing of the 5 GHz source at 200 ps
STEP_TIME_MAX = 4e-12
SUPPLY_TIME_MAX = 2e-12
ROW_STEP = 1e-12

TRIM_RESET = 8
TRIM_CODES = range(17)
TAP_CODES = range(8)
TAP_STEP_CODE = 7
LEVELS = range(4)
SUPPLY_DELTA = 0.025

# Step runs. The data crossing sits 120 ps ahead of the capturing latch
# clock edge, and the far-end baseline is read over two clock periods that
# start after the 5 GHz clock's own start-up has crossed the channel and end
# before the step arrives there. The records start with that window.
STEP_DATA_AT = 1050e-12
RECORD = 3.2e-9
BASELINE_FROM = 0.6e-9                 # after the clock edge
BASELINE_TO = 1.0e-9
ARRIVAL_LIMIT = 0.02                   # of the final value, over the window's last period

SUPPLY_STOP = 0.66e-9
SUPPLY_FROM = 0.28e-9

TEMP_START = 27.0                      # the driver bench's retakes at 27 C

# Held state. Every held point's PADP - PADN must lie within PAD_TOLERANCE of
# one pad unit (the near-end level step at trim code 8) of its level's value.
# A balanced main-cell latch moves the pads by half a unit, a wrong one by a
# whole unit.
PAD_TOLERANCE = 0.1
HOLD_STOP = 200e-12                    # short transient that reads a held point

DUT_PORTS = ("t1e_p t1e_n t2e_p t2e_n t3e_p t3e_n t1o_p t1o_n t2o_p t2o_n t3o_p t3o_n "
             "c5_p c5_n tap0 tap1 tap2 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 "
             "trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim3_0 trim3_1 trim3_2 trim3_3 "
             "trim3_4 vbn vbcml padp padn vcc_die vdd 0").split()


class ModelParamsError(Exception):
    pass


def number(value):
    return f"{value:.6g}"


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

FAILURE_MARKERS = ("simulation(s) aborted", "timestep too small", "no convergence",
                   "doanalyses:", "iteration limit reached", "error:")


RUN_SECONDS = {}
STEPPED = {}


def run_ngspice(directory, name, text):
    (directory / f"{name}.sp").write_text(text)

    # Runs go side by side, so each run's CPU time is its own child's.
    process = subprocess.Popen(["ngspice", "-b", "-o", f"{name}.log", f"{name}.sp"], cwd=directory,
                               stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    RUN_SECONDS[name] = seconds
    log_path = directory / f"{name}.log"
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    STEPPED[name] = hot_start.stepped_points(log)
    if process.returncode != 0:
        raise ModelParamsError(f"the {name} run failed (ngspice {process.returncode}); see {name}.log")
    for line in log.splitlines():
        lowered = line.lower()
        if "temperature limiting function" in lowered:
            continue
        if any(marker in lowered for marker in FAILURE_MARKERS) or re.search(r"(^|[\s=])-?nan\b", lowered):
            raise ModelParamsError(f"the {name} run printed '{line.strip()}'; see {name}.log")
    if "run_complete" not in log:
        raise ModelParamsError(f"the {name} run stopped early; see {name}.log")
    return log, seconds


def read_raw(path):
    try:
        return rawfile.read_raw(path)
    except RawFileError as error:
        raise ModelParamsError(str(error))


def figures(log, name):
    found = {}
    for line in log.splitlines():
        match = re.match(r"^(fig_\w+) = (\S+)$", line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise ModelParamsError(f"the {name} run printed {line.strip()!r}; see {name}.log")
            if not np.isfinite(value):
                raise ModelParamsError(f"the {name} run printed {line.strip()!r}; see {name}.log")
            found[match.group(1)[4:]] = value
    return found


def require(found, names, run):
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelParamsError(f"the {run} run gave no {', '.join(missing[:4])}"
                               + (" and more" if len(missing) > 4 else "") + f"; see {run}.log")


def print_lines(pairs):
    lines = []
    for name, expression in pairs:
        lines += [f"let fig_{name} = {expression}", f"print fig_{name}"]
    return lines


# ------------------------------------------------------------------------------
# Hot start
# ------------------------------------------------------------------------------
# ngspice starts an HBT that is not marked off at VBE = Vcrit, which at 105 C
# with self-heating meets a NaN in the temperature limiter, and every such
# operating point then falls to gmin stepping. In a hot corner each analysis
# therefore starts with every HBT marked off, from nodesets near the point.

def temperature_sweep(env):
    """Whether the driver bench carries its held points up from TEMP_START."""
    return env["temp"] > TEMP_START + 1


def hbt_off(env, netlist, circuit):
    """The off lines for every HBT of the bench circuit, none below the hot limit."""
    if not hot_start.hot(env["temp"]):
        return []
    try:
        subcircuits = read_subcircuits([netlist_text(netlist), OUTPUT_STAGE.read_text()])
        devices = []
        for line in logical_lines("\n".join(circuit)):
            tokens = line.lower().split()
            positional = [token for token in tokens[1:] if "=" not in token]
            if tokens[0].startswith("x") and positional and positional[-1] in subcircuits:
                ports = subcircuits[positional[-1]][0]
                flatten(subcircuits, positional[-1], tokens[0], dict(zip(ports, positional[:-1])), devices)
    except NetlistError as error:
        raise ModelParamsError(str(error))
    lines = hot_start.hbt_off_lines(devices)
    if not lines:
        raise ModelParamsError("the bench circuit holds no HBT to start off")
    return lines


def started(control, off):
    """control with the off lines ahead of it and after every reset, which drops alters."""
    lines = list(off)
    for line in control:
        lines.append(line)
        if line.strip() == "reset":
            lines += off
    return lines


# ------------------------------------------------------------------------------
# Bench circuit
# ------------------------------------------------------------------------------
# The clock and data sources hang from the die rail, as the on-die CML gates
# that drive the stage do, so their levels follow VCC in the supply runs.
# The channel's near end hangs from line, which is the pads unless a bench
# puts a bias tee between them.

def cml(high):
    return "0" if high else f"-{CML_SWING}"


def data_dc(cell):
    return {"p": f"{{lvl>={cell} ? 0 : -{CML_SWING}}}", "n": f"{{lvl>={cell} ? -{CML_SWING} : 0}}"}


def data_step(at):
    def waveform(polarity):
        low, high = (cml(0), cml(1)) if polarity == "p" else (cml(1), cml(0))
        return (f"pwl(0 {low} {number(at - CML_EDGE / 2)} {low} "
                f"{number(at + CML_EDGE / 2)} {high})")
    return {"p": waveform("p"), "n": waveform("n")}


def bench_circuit(data, vdd, trim=TRIM_RESET, clock=None, extra=(), line=("padp", "padn")):
    lines = [
        "* supplies, die rail behind the package feed",
        "vvcc   vcc_pkg 0       {vcc}",
        "lpkg   vcc_pkg vcc_l   1n",
        "rpkg   vcc_l   vcc_die 0.2",
        "xdecap vcc_die 0       decap",
        "vvdd   vdd     0       {vdd}",
        "vboard board   0       {vcc}",
        "",
        "* reference current",
        "ibench 0 iref 100u",
        "rbench iref 0 1meg",
        "cbench iref 0 1p",
        "xbias  iref vbn vbcml vcc_die vdd 0 bias",
        "",
        "* codes",
    ]
    for bit in range(3):
        lines.append(f"vtap{bit} tap{bit} 0 {{vdd*(floor(tapc/{2 ** bit})%2)}}")
    for cell in (1, 2, 3):
        for bit in range(5):
            lines.append(f"vtrim{cell}_{bit} trim{cell}_{bit} 0 {number(vdd * ((trim >> bit) & 1))}")
    width = PAIR / 2 - CML_EDGE
    timing = f"{number(CLOCK_DELAY)} {number(CML_EDGE)} {number(CML_EDGE)} {number(width)} {number(PAIR)}"
    if clock is None:
        clock = {"p": f"pulse({cml(0)} {cml(1)} {timing})", "n": f"pulse({cml(1)} {cml(0)} {timing})"}
    lines += [
        "",
        "* 5 GHz clock, 50 ohm CML source",
        f"vc5p c5_src_p vcc_die {clock['p']}",
        f"vc5n c5_src_n vcc_die {clock['n']}",
        "rc5p c5_src_p c5_p 50",
        "rc5n c5_src_n c5_n 50",
        "",
        "* thermometer data, 50 ohm CML sources",
    ]
    for cell in (1, 2, 3):
        for side in ("e", "o"):
            for polarity in ("p", "n"):
                node = f"t{cell}{side}_{polarity}"
                lines.append(f"v{node} {node}_src vcc_die {data[cell][polarity]}")
                lines.append(f"r{node} {node}_src {node} 50")
    lines += [
        "",
        "* block",
        "xdut " + " ".join(DUT_PORTS) + " output_stage",
        "",
        "* pads, channel and receiver",
        "xpadp padp vcc_die 0 pad_esd",
        "xpadn padn vcc_die 0 pad_esd",
        f"xch   {line[0]} {line[1]} rxp rxn channel",
        "crxp  rxp 0 200f",
        "crxn  rxn 0 200f",
        "rrxp  rxp board 50",
        "rrxn  rxn board 50",
    ]
    if extra:
        lines += [""] + list(extra)
    return lines


def deck(title, env, netlist, circuit, control, nodeset=None, level=0, tap=0, hold=None, off=False):
    lines = [
        title,
        f".include {env['header']}",
        f".include {netlist}",
        f".include {OUTPUT_STAGE}",
        f".include {ROOT / 'channel' / 'channel.spice'}",
        ".option warn=1 maxwarns=20 rshunt=1e10",
        f".param lvl={level}",
        f".param tapc={tap}",
        "",
    ]
    lines += circuit
    if nodeset:
        lines += ["", f".include {nodeset}"]
    if hold:
        lines += [f".include {hold}"]
    if off:
        control = started(control, hbt_off(env, netlist, circuit))
    lines += ["", ".control"] + control + ["echo run_complete", ".endc", ".end", ""]
    return "\n".join(lines)


def alter_codes(vdd, trim=None, tap=None):
    lines = []
    if trim is not None:
        for cell in (1, 2, 3):
            for bit in range(5):
                lines.append(f"alter vtrim{cell}_{bit} dc = {number(vdd * ((trim >> bit) & 1))}")
    if tap is not None:
        for bit in range(3):
            lines.append(f"alter vtap{bit} dc = {number(vdd * ((tap >> bit) & 1))}")
    return lines


def hv_current(device):
    return f"@n.{device}.nsg13_hv_nmos[ids]"


# ------------------------------------------------------------------------------
# Seed without self-heating
# ------------------------------------------------------------------------------
# The copy's operating point from scratch leaves the holding latches of the
# retiming slices at their balanced middle (every one of them at slow_cold),
# so the copy is clocked through two periods from there, which takes every
# latch to its data, and is then solved again with the clock held low. That
# point seeds every run with self-heating. The seed carries no value on the
# code switches, because a stale gate value there after an alter sends the
# first Newton steps into the thermal limiter's NaN and gmin stepping.

UNSEEDED = re.compile(r"^(xdut\.xsup\.(on|off)\d_\d|xdut\.xsup\.t(on|off)\d|xdut\.xsup\.xct?\d(_\d)?\.inv|"
                      r"tap\d|trim\d_\d)$")
SLICE_NODE = re.compile(r"^(xdut\.xcore\.(?:[ms]_[eo]|e|o|ep|op)(\d)|t(\d)[eo])_p(_src)?$")
OUTER_PAIR = re.compile(r"^(padp|rxp|xch\..*_p)$")
WAKE_EDGES = [100e-12, 200e-12, 300e-12, 400e-12]     # rise, fall, rise, fall
WAKE_STOP = 550e-12
TAP_SWEEP_POINTS = 24


def core_form(env):
    """Whether the netlist's output_core is its extraction, kept in env and printed."""
    try:
        env["extracted"] = core_extracted(read_subcircuits([netlist_text(env["netlist"])]))
    except NetlistError as error:
        raise ModelParamsError(str(error))
    report_core(env["extracted"])


def tap_nodes(env):
    """Every node in the tap cells and their sources, and the dummy load's."""
    cells = "|".join(re.escape(core_name(f"xt{cell}.", env["extracted"])) for cell in (1, 2, 3))
    return re.compile(rf"^(xdut\.xcore\.(tt\d|(?:{cells}).+)|xdut\.mt\d|xdut\.xsup\.(dt|md|dx|dl))$")


def without_self_heating(text):
    lines = []
    for line in logical_lines(text):
        tokens = line.split()
        positional = [t for t in tokens[1:] if "=" not in t]
        if tokens[0].lower().startswith("x") and positional and positional[-1].lower() == "npn13g2":
            line += " selft=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def point_state(path, index):
    return point_states(path, (index,))[0]


def point_states(path, indices):
    raw = read_raw(path)
    path.unlink()
    return [{name[2:-1]: float(values[index]) for name, values in raw.items()
             if name.startswith("v(") and "#" not in name and "sweep" not in name} for index in indices]


def wake_clock():
    def waveform(start_high):
        level = start_high
        points = [f"0 {cml(level)}"]
        for edge in WAKE_EDGES:
            points.append(f"{number(edge - CML_EDGE / 2)} {cml(level)}")
            level = 1 - level
            points.append(f"{number(edge + CML_EDGE / 2)} {cml(level)}")
        return "pwl(" + " ".join(points) + ")"
    return {"p": waveform(0), "n": waveform(1)}


def check_slices(state, level, run):
    for positive, negative, cell in slice_pairs(state):
        difference = state[positive] - state[negative]
        if (difference if level >= cell else -difference) < 0.05:
            raise ModelParamsError(f"the {run} run leaves {positive} at {difference:+.3f} V "
                                   f"against level {level}; see {run}.log")


def slice_pairs(state):
    pairs = []
    for node in state:
        match = SLICE_NODE.match(node)
        partner = node[:-6] + "_n_src" if node.endswith("_p_src") else node[:-2] + "_n"
        if match and partner in state:
            pairs.append((node, partner, int(match.group(2) or match.group(3))))
    return pairs


def outer_pairs(state):
    pairs = []
    for node in state:
        if OUTER_PAIR.match(node):
            partner = node[:-1] + "n"
            if partner in state:
                pairs.append((node, partner))
    return pairs


def write_nodeset(path, state, title):
    # Each slice pair swaps once its bit is set, and the pads and the channel
    # move along the line from level 0 to its mirror, level 3.
    by_level = {}
    for positive, negative, cell in slice_pairs(state):
        by_level[positive] = [state[negative] if level >= cell else state[positive] for level in LEVELS]
        by_level[negative] = [state[positive] if level >= cell else state[negative] for level in LEVELS]
    for positive, negative in outer_pairs(state):
        for node, other in ((positive, negative), (negative, positive)):
            low, high = state[node], state[other]
            by_level[node] = [low + (high - low) * level / LEVELS[-1] for level in LEVELS]

    lines = [f"* {title}"]
    for node in sorted(state):
        if node == "0" or UNSEEDED.match(node):
            continue
        expression = level_expression(by_level[node]) if node in by_level else f"{state[node]:.7g}"
        lines.append(f".nodeset v({node})={{{expression}}}")
    path.write_text("\n".join(lines) + "\n")


def level_expression(values):
    expression = f"{values[-1]:.7g}"
    for level in reversed(LEVELS[:-1]):
        expression = f"lvl=={level} ? {values[level]:.7g} : {expression}"
    return expression


def latch_pairs(state):
    return [pair for pair in slice_pairs(state) if pair[0].startswith("xdut.")]


def write_hold(path, state, title):
    # .ic acts only in a transient's own operating point, and there it pins
    # the slice and post-cursor latch nodes of a level-0 state, each pair
    # swapped for the levels that set its bit.
    lines = [f"* {title}"]
    for positive, negative, cell in latch_pairs(state):
        for node, other in ((positive, negative), (negative, positive)):
            values = [state[other] if level >= cell else state[node] for level in LEVELS]
            lines.append(f".ic v({node})={{{level_expression(values)}}}")
    if len(lines) == 1:
        raise ModelParamsError(f"{path.name} would hold no latch node")
    path.write_text("\n".join(lines) + "\n")
    return path


def hold_path(nodeset):
    return Path(nodeset).parent / "seed_hold.inc"


def shifted_hold(hold, shift, path):
    lines = [re.sub(r"=\{(.*)\}$", lambda match: f"={{({match.group(1)}) + {number(shift)}}}", line)
             for line in Path(hold).read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    return path


def seed(env, directory, extra=(), tap=0):
    copy = directory / "cells_selft0.spice"
    copy.write_text(without_self_heating(netlist_text(env["netlist"])))
    data = {cell: data_dc(cell) for cell in (1, 2, 3)}

    # The wake's own operating point has nothing to start from and is the
    # one point of the stage left to stepping.
    run_ngspice(directory, "seed_wake", deck(
        "output stage at level 0, no self-heating, clocked through two periods", env, copy,
        bench_circuit(data, env["vdd"], clock=wake_clock(), extra=extra),
        ["set filetype=binary", f"tran 1p {number(WAKE_STOP)} 0 {number(STEP_TIME_MAX)}",
         "write seed_wake.raw"], tap=tap, off=True))
    woken = point_state(directory / "seed_wake.raw", -1)
    check_slices(woken, 0, "seed_wake")
    wake_file = directory / "seed_wake.inc"
    write_plain_nodeset(wake_file, woken, "copy after two clock periods, a guess only")

    run_ngspice(directory, "seed", deck(
        "output stage at level 0, no self-heating, clock held low", env, copy,
        bench_circuit(data, env["vdd"], extra=extra), ["set filetype=binary", "op", "write seed.raw"],
        wake_file, tap=tap, off=True))
    state = point_state(directory / "seed.raw", -1)
    check_slices(state, 0, "seed")

    nodeset = directory / "seed.inc"
    write_nodeset(nodeset, state, "copy at level 0, latches swapped per level, a guess only")
    write_hold(hold_path(nodeset), state, "copy at level 0, latch nodes held per level")
    return nodeset


def start_seed(env, nodeset):
    """The driver bench's start file, now the corner's own seed at every corner."""
    return nodeset


def write_plain_nodeset(path, state, title):
    lines = [f"* {title}"]
    lines += [f".nodeset v({node})={value:.7g}" for node, value in sorted(state.items()) if node != "0"]
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Held points and their pads
# ------------------------------------------------------------------------------
# A plain operating point holds no latch, and one that falls to gmin stepping
# can leave a latch at its balanced middle. Such a point is taken again as
# the end of a short transient with the clocks static, whose own operating
# point holds the latch nodes with .ic at the seed's values for the level.

def static_clock():
    return {"p": f"dc {cml(0)}", "n": f"dc {cml(1)}"}


def check_pads(value, expected, unit, run, when="at t=0"):
    tolerance = PAD_TOLERANCE * abs(unit)
    if np.isfinite(value) and abs(value - expected) <= tolerance:
        return
    state = "balanced" if np.isfinite(value) and abs(value) <= tolerance else "off its level"
    raise ModelParamsError(f"the {run} run holds PADP - PADN at {1e3 * value:+.2f} mV {when}, "
                           f"{state}, against {1e3 * expected:+.2f} mV for its level "
                           f"(tolerance {1e3 * tolerance:.2f} mV); see {run}.log")


def pad_unit(points):
    return (points["level3_near"] - points["level0_near"]) / LEVELS[-1]


def steered(level, currents):
    # A set bit steers a main cell into padn, and a tap cell into padp.
    return sum(current if level >= cell else -current for cell, current in zip((1, 2, 3), currents))


def expected_pads(points, level=0, trim=TRIM_RESET, tap=0):
    """PADP - PADN for a held level, from the held levels and the steered cell currents."""
    load, offset = near_end_line(points)
    if trim == TRIM_RESET:
        value = points[f"level{level}_near"]
    else:
        value = offset + load * steered(level, [points[f"main{cell}_code{trim}"] for cell in (1, 2, 3)]) / 2
    if tap:
        value -= load * steered(level, [points[f"tap{cell}_code{tap}"] for cell in (1, 2, 3)]) / 2
    return value


def line_errors(points):
    load, offset = near_end_line(points)
    return {level: points[f"level{level}_near"]
            - (offset + load * steered(level, [points[f"level{level}_main{cell}"] for cell in (1, 2, 3)]) / 2)
            for level in LEVELS}


def held_point(env, directory, name, pairs, nodeset, level=0, tap=0, trim=TRIM_RESET, hold=None,
               circuit=None, netlist=None, title=None, expected=None, unit=None, write=False):
    """Figures at the end of a short transient that starts from held latches.

    pairs are (figure, expression) as for print_lines; the figure pads
    (PADP - PADN) is always added. With expected and unit the pads are
    checked against PAD_TOLERANCE. With write the run also writes NAME.raw.
    """
    if circuit is None:
        data = {cell: data_dc(cell) for cell in (1, 2, 3)}
        circuit = bench_circuit(data, env["vdd"], trim=trim, clock=static_clock())
    pairs = list(pairs) + [("pads", "v(padp) - v(padn)")]
    saved = sorted({device for _, expression in pairs for device in re.findall(r"@[\w.]+\[\w+\]", expression)})
    control = ["set filetype=binary"] if write else []
    control += ["save all " + " ".join(saved)] if saved else []
    control.append(f"tran 1p {number(HOLD_STOP)} 0 {number(STEP_TIME_MAX)}")
    if write:
        control.append(f"write {name}.raw")
    for figure, expression in pairs:
        control += [f"let fig_{figure} = {expression}",
                    f"let fig_{figure} = fig_{figure}[length(fig_{figure}) - 1]",
                    f"print fig_{figure}"]
    log, _ = run_ngspice(directory, name, deck(
        title or f"output stage held at level {level}, tap code {tap}, trim code {trim}, self-heating on",
        env, netlist or env["netlist"], circuit, control, nodeset, level=level, tap=tap,
        hold=hold or hold_path(nodeset), off=True))
    found = figures(log, name)
    require(found, [figure for figure, _ in pairs], name)
    if expected is not None:
        check_pads(found["pads"], expected, unit, name, f"{1e12 * HOLD_STOP:.0f} ps after the hold")
    return found


def retake_nodeset(directory, code, nodeset):
    # At slow the held transient at tap code 5 failed every stepping from the
    # tap-0 seed, and converged from its own plain point with the latch nodes
    # left to the hold.
    plain = directory / f"tap_code{code}.raw"
    if not plain.exists():
        return nodeset
    raw = read_raw(plain)
    state = {name[2:-1]: float(values[-1]) for name, values in raw.items()
             if name.startswith("v(") and "#" not in name and "sweep" not in name}
    held = {node for positive, negative, _ in latch_pairs(state) for node in (positive, negative)}
    path = directory / f"held_tap{code}_seed.inc"
    write_plain_nodeset(path, {node: value for node, value in state.items() if node not in held},
                        f"plain point at tap code {code}, latch nodes left to the hold")
    return path


def check_points(env, directory, nodeset, found):
    """Checks every plain point's pads against its level and retakes those that are off."""
    retaken = []

    # held levels against the line through them
    for _ in LEVELS:
        unit = pad_unit(found)
        errors = line_errors(found)
        worst = max(LEVELS, key=lambda level: abs(errors[level]))
        ordered = unit > 0 and all(found[f"level{level + 1}_near"] > found[f"level{level}_near"]
                                   for level in LEVELS[:-1])
        if ordered and abs(errors[worst]) <= PAD_TOLERANCE * unit:
            break
        name = f"held_level{worst}"
        if name in retaken:
            raise ModelParamsError("the held levels are off their line after a held retake ("
                                   + ", ".join(f"{1e3 * found[f'level{level}_near']:+.2f}" for level in LEVELS)
                                   + f" mV at the near end, level {worst} off by {1e3 * errors[worst]:+.2f} mV, "
                                   f"tolerance {1e3 * PAD_TOLERANCE * abs(unit):.2f} mV)")
        point = held_point(env, directory, name, held_pairs(worst), nodeset, level=worst)
        found.update({key: value for key, value in point.items() if key != "pads"})
        retaken.append(name)
    unit = pad_unit(found)

    # trim codes and tap codes at level 0; the retakes run side by side
    def trim_retake(code):
        pairs = [(f"main{cell}_code{code}", hv_current(f"xdut.xcore.xmc{cell}")) for cell in (1, 2, 3)]
        return held_point(env, directory, f"held_trim{code}", pairs, nodeset, trim=code)

    def tap_retake(code):
        pairs = [(f"tap{cell}_code{code}", hv_current(f"xdut.xcore.xmt{cell}")) for cell in (1, 2, 3)]
        return held_point(env, directory, f"held_tap{code}", pairs, retake_nodeset(directory, code, nodeset),
                          tap=code, hold=hold_path(nodeset))

    retakes = []
    for kind, codes, retake in (("trim", TRIM_CODES, trim_retake), ("tap", TAP_CODES, tap_retake)):
        for code in codes:
            settings = {kind: code}
            try:
                check_pads(found[f"pads_{kind}{code}"], expected_pads(found, 0, **settings), unit,
                           "operating_points", f"at {kind} code {code}")
            except ModelParamsError:
                retakes.append((kind, code, settings, retake))
    points = side_by_side(*[lambda code=code, retake=retake: retake(code) for _, code, _, retake in retakes]) \
        if retakes else []
    for (kind, code, settings, _), point in zip(retakes, points):
        name = f"held_{kind}{code}"
        found.update({key: value for key, value in point.items() if key != "pads"})
        found[f"pads_{kind}{code}"] = point["pads"]
        check_pads(point["pads"], expected_pads(found, 0, **settings), unit, name, "at its end")
        retaken.append(name)
    return retaken


# ------------------------------------------------------------------------------
# Operating points: cell currents and held levels
# ------------------------------------------------------------------------------

def held_pairs(level):
    return [
        (f"level{level}_near", "v(padp) - v(padn)"),
        (f"level{level}_far", "v(rxp) - v(rxn)"),
        (f"level{level}_vcc_current", "-i(vvcc)"),
        (f"level{level}_vcc_die", "v(vcc_die)"),
    ] + [(f"level{level}_main{cell}", hv_current(f"xdut.xcore.xmc{cell}")) for cell in (1, 2, 3)]


def held_figures(level):
    return print_lines(held_pairs(level))


def pad_figure(name):
    return print_lines([(name, "v(padp) - v(padn)")])


def tap_figures(code):
    return print_lines([(f"tap{cell}_code{code}", hv_current(f"xdut.xcore.xmt{cell}")) for cell in (1, 2, 3)])


def tap_sweep(env, directory, nodeset, code):
    """Tap currents and pads at code, the set tap gates swept together from tap code 0.

    An operating point at a nonzero tap code from the tap-0 seed fell to gmin
    stepping at 105 C even from the HBT-off start, and left the latches
    balanced. Each point of a sweep starts from the last, so only its first
    point, at tap code 0, starts from the seed.
    """
    vdd = env["vdd"]
    data = {cell: data_dc(cell) for cell in (1, 2, 3)}
    name = f"tap_code{code}"
    circuit = [line for line in bench_circuit(data, vdd) if not line.startswith("vtap")]
    circuit.append("vtapsweep tapsweep 0 0")
    circuit += [f"vtap{bit} tap{bit} {'tapsweep' if (code >> bit) & 1 else '0'} 0" for bit in range(3)]
    control = ["set filetype=binary", f"dc vtapsweep 0 {number(vdd)} {number(vdd / TAP_SWEEP_POINTS)}"]
    pairs = [(f"tap{cell}_code{code}", hv_current(f"xdut.xcore.xmt{cell}")) for cell in (1, 2, 3)]
    pairs.append((f"pads_tap{code}", "v(padp) - v(padn)"))
    for figure, expression in pairs:
        control.append(f"let fig_{figure} = {expression}")
        if "@" not in expression:
            control.append(f"let fig_{figure} = fig_{figure}[length(fig_{figure}) - 1]")
        control.append(f"print fig_{figure}")
    control.append(f"write {name}.raw")
    log, seconds = run_ngspice(directory, name, deck(
        f"output stage, tap gates of code {code} swept from 0 at level 0, self-heating on", env, env["netlist"],
        circuit, control, nodeset, off=True))
    return figures(log, name), seconds


def operating_points(env, directory, nodeset):
    vdd = env["vdd"]
    data = {cell: data_dc(cell) for cell in (1, 2, 3)}
    control = ["set filetype=binary", "op"] + held_figures(0)

    # trim codes, all three cells at once
    for code in TRIM_CODES:
        control += alter_codes(vdd, trim=code) + ["op"]
        control += print_lines([(f"main{cell}_code{code}", hv_current(f"xdut.xcore.xmc{cell}"))
                                for cell in (1, 2, 3)]) + pad_figure(f"pads_trim{code}")
    control += alter_codes(vdd, trim=TRIM_RESET)

    # tap codes; in a hot corner the nonzero ones are swept in sessions of
    # their own
    swept = TAP_CODES[1:] if hot_start.hot(env["temp"]) else ()
    for code in TAP_CODES:
        if code not in swept:
            control += alter_codes(vdd, tap=code) + ["op"] + tap_figures(code) + pad_figure(f"pads_tap{code}")

    # held levels; reset drops the alters and loads the nodeset of the level
    for level in LEVELS[1:]:
        control += [f"alterparam lvl = {level}", "reset", "op"] + held_figures(level)

    def main_session():
        return run_ngspice(directory, "operating_points", deck(
            "output stage operating points, self-heating on", env, env["netlist"],
            bench_circuit(data, vdd), control, nodeset, off=True))

    (log, cpu), *taps = side_by_side(main_session, *[lambda code=code: tap_sweep(env, directory, nodeset, code)
                                                     for code in swept])
    found = figures(log, "operating_points")
    for tap_found, tap_cpu in taps:
        found.update(tap_found)
        cpu += tap_cpu
    names = [f"main{cell}_code{code}" for cell in (1, 2, 3) for code in TRIM_CODES]
    names += [f"tap{cell}_code{code}" for cell in (1, 2, 3) for code in TAP_CODES]
    names += [f"level{level}_{item}" for level in LEVELS
              for item in ("near", "far", "vcc_current", "vcc_die", "main1", "main2", "main3")]
    names += [f"pads_trim{code}" for code in TRIM_CODES] + [f"pads_tap{code}" for code in TAP_CODES]
    require(found, names, "operating_points")

    before = set(RUN_SECONDS)
    found["held_retakes"] = len(check_points(env, directory, nodeset, found))
    cpu += sum(seconds for name, seconds in RUN_SECONDS.items() if name not in before)
    for code in swept:
        if code != TAP_STEP_CODE:
            (directory / f"tap_code{code}.raw").unlink(missing_ok=True)
    return found, cpu


# ------------------------------------------------------------------------------
# Step responses
# ------------------------------------------------------------------------------
# A run at tap code 0 gives the main cell's step alone. One at tap code 7
# adds tap cell 1, which takes the same bit one symbol later, so the tap
# step is the difference of the two runs.

STEP_VECTORS = ["v(rxp)", "v(rxn)", "v(padp)", "v(padn)", "v(c5_p)", "v(c5_n)",
                "v(xdut.xcore.e1_p)", "v(xdut.xcore.e1_n)",
                "v(xdut.xcore.mc1_p)", "v(xdut.xcore.mc1_n)", "v(xdut.xcore.ep1_p)", "v(xdut.xcore.ep1_n)",
                "v(xdut.xcore.tc1_p)", "v(xdut.xcore.tc1_n)"]


def switching_edge(time_axis, clock, data, cell_clock, after, rising):
    """Bench clock crossing at the 5 GHz input whose edge moves the new data through the cell."""
    data_edges = crossings(time_axis, data, rising=True)
    data_edges = data_edges[data_edges > after]
    if not len(data_edges):
        raise ModelParamsError("the step run shows no data edge at the cell")
    switch = crossings(time_axis, cell_clock, rising=rising)
    switch = switch[switch > data_edges[0]]
    if not len(switch):
        raise ModelParamsError("the step run shows no cell clock edge after the data")
    edges = crossings(time_axis, clock, rising=rising)
    edges = edges[edges < switch[0]]
    if not len(edges) or switch[0] - edges[-1] > PAIR:
        raise ModelParamsError("the step run shows no 5 GHz input edge ahead of the cell's switching")
    return edges[-1], switch[0] - edges[-1]


def crossings(time_axis, signal, rising):
    if rising:
        index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    else:
        index = np.nonzero((signal[:-1] > 0) & (signal[1:] <= 0))[0]
    t0, t1 = time_axis[index], time_axis[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (t1 - t0) * (-v0) / (v1 - v0)


def differential(raw, node):
    return raw[f"v({node}_p)"] - raw[f"v({node}_n)"]


def clock_profile(time_axis, values, start):
    """Mean of a signal over one clock period, folded from the two periods from start."""
    grid = start + np.arange(0, 2 * PAIR - ROW_STEP / 2, ROW_STEP)
    if len(time_axis) < 2 or grid[0] < time_axis[0] or grid[-1] > time_axis[-1]:
        raise ModelParamsError(f"the record does not cover two clock periods from {1e9 * start:.4f} ns")
    samples = np.interp(grid, time_axis, values)
    if not np.all(np.isfinite(samples)):
        raise ModelParamsError("the record holds a value that is not a number")
    return samples.reshape(2, -1).mean(axis=0)


def at_phase(profile, start, times):
    phase = np.rint((np.asarray(times) - start) / ROW_STEP).astype(int) % len(profile)
    return profile[phase]


def far_response(raw, edge):
    # The baseline is the far end's settled waveform over one clock period,
    # taken at every row by clock phase, so that the clock's ripple ahead of
    # the step is not superposed as if the data had caused it.
    time_axis = raw["time"]
    far = raw["v(rxp)"] - raw["v(rxn)"]
    window = (time_axis >= edge + BASELINE_FROM) & (time_axis <= edge + BASELINE_TO)
    if window.sum() < 20:
        raise ModelParamsError("the step run holds too few points in the baseline window")
    start = edge + BASELINE_FROM
    return time_axis, far - at_phase(clock_profile(time_axis, far, start), start, time_axis)


def without_alternating_ripple(grid, rows):
    """Rows with the settled ripple that alternates from one UI to the next removed after the step."""
    # One step serves the even and the odd symbols in the link model, which
    # places it at either clock phase. The part of the settled ripple that
    # changes sign from one UI to the next is fixed to the 5 GHz clock, not
    # to the edge, so it is taken out from the 50 % crossing on. The last two
    # clock periods give it, less the channel's slow tail as a line through
    # their means.
    span = int(round(2 * PAIR / ROW_STEP))
    if len(grid) != len(rows) or len(grid) < 2 * span or not np.all(np.isfinite(rows)):
        raise ModelParamsError("the step record is shorter than two clock periods or holds a value "
                               "that is not a number")
    tail_time, tail = grid[-span:], rows[-span:].reshape(2, -1)
    slope = (tail[1].mean() - tail[0].mean()) / PAIR
    profile = (tail - slope * (tail_time.reshape(2, -1) - tail_time[0])).mean(axis=0)
    alternating = (profile - np.roll(profile, -len(profile) // 2)) / 2

    final = float(np.mean(rows[-span // 2:]))
    crossed = np.nonzero(np.abs(rows) >= 0.5 * abs(final))[0]
    if final == 0.0 or not len(crossed):
        raise ModelParamsError("the step record never reaches half its final value")
    after = np.arange(len(rows)) >= crossed[0]
    return rows - np.where(after, at_phase(alternating, tail_time[0], grid), 0.0)


def tap_seed(env, directory, nodeset):
    # An operating point at tap code 7 from the tap-0 seed can leave the
    # latches balanced. It is tried first with the tap cells and the dummy
    # load left out of the seed, which serves at tt. Where it fails or
    # balances a latch (slow_cold, fast), the same point is taken as the end
    # of a short transient with the clock static, whose own operating point
    # holds the latch nodes at the seed's level-0 values. The tap gates swept
    # together from 0 to VDD, each point starting from the last, are the
    # last choice, because that sweep stops at its second point at tt and
    # flipped a latch at slow_cold.
    vdd = env["vdd"]
    data = {cell: data_dc(cell) for cell in (1, 2, 3)}
    path = directory / f"seed_tap{TAP_STEP_CODE}.inc"

    swept = directory / f"tap_code{TAP_STEP_CODE}.raw"
    if swept.exists():
        state = point_state(swept, -1)
        try:
            check_slices(state, 0, f"tap_code{TAP_STEP_CODE}")
            write_plain_nodeset(path, state, f"tap code {TAP_STEP_CODE} at level 0, self-heating on")
            return path, state
        except ModelParamsError:
            pass

    partial = directory / "seed_without_taps.inc"
    taps = tap_nodes(env)
    partial.write_text("\n".join(line for line in nodeset.read_text().splitlines()
                                 if not taps.match(line.partition("v(")[2].partition(")")[0])) + "\n")

    def plain():
        run_ngspice(directory, "tap_point", deck(
            f"output stage at tap code {TAP_STEP_CODE}, level 0, self-heating on", env, env["netlist"],
            bench_circuit(data, vdd), ["set filetype=binary", "op", "write tap_point.raw"], partial,
            tap=TAP_STEP_CODE, off=True))
        return "tap_point"

    def held():
        held_point(env, directory, "tap_held", [], partial, tap=TAP_STEP_CODE, hold=hold_path(nodeset),
                   title=f"output stage at tap code {TAP_STEP_CODE}, level 0, latches held, self-heating on",
                   write=True)
        return "tap_held"

    def sweep():
        circuit = [line for line in bench_circuit(data, vdd) if not line.startswith("vtap")]
        circuit += ["vtap0 tap0 0 0", "vtap1 tap1 tap0 0", "vtap2 tap2 tap0 0"]
        run_ngspice(directory, "tap_sweep", deck(
            "output stage, tap gates swept together at level 0, self-heating on", env, env["netlist"],
            circuit, ["set filetype=binary", f"dc vtap0 0 {number(vdd)} {number(vdd / TAP_SWEEP_POINTS)}",
                      "write tap_sweep.raw"], nodeset, off=True))
        return "tap_sweep"

    errors = []
    for route in (plain, held, sweep):
        try:
            run = route()
            state = point_state(directory / f"{run}.raw", -1)
            check_slices(state, 0, run)
            break
        except ModelParamsError as error:
            errors.append(str(error))
    else:
        raise ModelParamsError(f"no seed at tap code {TAP_STEP_CODE}: " + "; ".join(errors))
    write_plain_nodeset(path, state, f"tap code {TAP_STEP_CODE} at level 0, self-heating on")
    return path, state


def held_seed(env, directory, path, state):
    # A step run's own operating point came out with every latch balanced at
    # slow, at either tap code, and the latches then resolved on the first
    # clock edges inside the baseline window. The latch nodes are therefore
    # held at the seed, here a heated point at the corner, at every corner.
    hold = write_hold(directory / f"{path.stem}_hold.inc", state, f"{path.stem}, latch nodes held per level")
    held = directory / f"{path.stem}_held.inc"
    held.write_text(path.read_text() + hold.read_text())
    return held


def start_pads(raw, run):
    if "v(padp)" not in raw or "v(padn)" not in raw:
        raise ModelParamsError(f"the {run} run wrote no pad voltages; see {run}.log")
    return float(raw["v(padp)"][0] - raw["v(padn)"][0])


def step_runs(env, directory, nodeset, points=None):
    if points is None:
        raise ModelParamsError("the step runs need the held levels to check their pads")
    vdd = env["vdd"]
    data = {1: data_step(STEP_DATA_AT), 2: data_dc(2), 3: data_dc(3)}
    stop = STEP_DATA_AT + PAIR + UI + RECORD + 50e-12
    unit = pad_unit(points)

    # Each tap code gets its own run, because a second transient after the
    # tap sources are altered starts from a state whose far end drifts
    # through the baseline window.
    def step_run(code):
        if code == 0:
            seed_file, hold = nodeset, hold_path(nodeset)
        else:
            seed_file, hold = held_seed(env, directory, *tap_seed(env, directory, nodeset)), None
        name = f"step_tap{code}"
        control = ["set filetype=binary",
                   f"tran 1p {number(stop)} 0 {number(STEP_TIME_MAX)}",
                   f"write {name}.raw " + " ".join(STEP_VECTORS)]
        _, seconds = run_ngspice(directory, name, deck(
            f"output stage, main cell 1 data step at tap code {code}, self-heating on", env,
            env["netlist"], bench_circuit(data, vdd), control, seed_file, tap=code, hold=hold, off=True))
        path = directory / f"{name}.raw"
        if not path.exists():
            raise ModelParamsError(f"the {name} run wrote no {path.name}; see {name}.log")
        raw = read_raw(path)
        if raw["time"][-1] < stop * 0.999:
            raise ModelParamsError(f"the {name} run stopped at {raw['time'][-1]:.4g} s; see {name}.log")
        pads = start_pads(raw, name)
        check_pads(pads, expected_pads(points, 0, tap=code), unit, name)
        return raw, pads, seconds

    codes = (0, TAP_STEP_CODE)
    results = dict(zip(codes, side_by_side(*[lambda code=code: step_run(code) for code in codes])))
    runs = {code: result[0] for code, result in results.items()}
    pads = {code: result[1] for code, result in results.items()}
    cpu = sum(result[2] for result in results.values())

    # main step from tap code 0
    plain = runs[0]
    clock = differential(plain, "c5")
    edge, main_delay = switching_edge(plain["time"], clock, differential(plain, "xdut.xcore.e1"),
                                      differential(plain, "xdut.xcore.mc1"), STEP_DATA_AT, rising=True)
    time_plain, main = far_response(plain, edge)

    # tap step from the difference
    tapped = runs[TAP_STEP_CODE]
    clock_tapped = differential(tapped, "c5")
    edge_tapped, _ = switching_edge(tapped["time"], clock_tapped, differential(tapped, "xdut.xcore.e1"),
                                    differential(tapped, "xdut.xcore.mc1"), STEP_DATA_AT, rising=True)
    if abs(edge_tapped - edge) > 0.5e-12:
        raise ModelParamsError("the two step runs switch main cell 1 at different clock edges")
    tap_edge, tap_delay = switching_edge(tapped["time"], clock_tapped, differential(tapped, "xdut.xcore.ep1"),
                                         differential(tapped, "xdut.xcore.tc1"), STEP_DATA_AT, rising=False)
    time_tapped, both = far_response(tapped, edge)

    # Rows before the baseline window would hold the far end from before the
    # clock's start-up crossed the channel.
    grid_main = edge + np.arange(BASELINE_FROM, RECORD + ROW_STEP / 2, ROW_STEP)
    grid_tap = tap_edge + np.arange(round((edge + BASELINE_FROM - tap_edge) / ROW_STEP) * ROW_STEP,
                                    RECORD + ROW_STEP / 2, ROW_STEP)
    if grid_tap[-1] > min(time_plain[-1], time_tapped[-1]):
        raise ModelParamsError("the step runs end before the tap step's record does")
    main_rows = without_alternating_ripple(grid_main, np.interp(grid_main, time_plain, main))
    tap_rows = without_alternating_ripple(
        grid_tap, np.interp(grid_tap, time_tapped, both) - np.interp(grid_tap, time_plain, main))

    # The window's last clock period holds half the change from its first
    # one, which must still be near zero.
    last_period = edge + BASELINE_TO - PAIR + np.arange(0, PAIR, ROW_STEP)
    drifts = {}
    for name, rows, grid in (("main", main_rows, grid_main), ("tap", tap_rows, grid_tap)):
        final = np.mean(rows[-int(PAIR / ROW_STEP):])
        drift = np.mean(np.interp(last_period, grid, rows, left=0.0))
        drifts[name] = float(drift)
        if abs(drift) > ARRIVAL_LIMIT * abs(final):
            raise ModelParamsError(f"the {name} step is not flat at the end of its baseline window "
                                   f"({1e3 * drift:.2f} of {1e3 * final:.2f} mV over the period ending "
                                   f"{1e9 * BASELINE_TO:.2f} ns after the edge at {1e9 * edge:.4f} ns)")
    for code in runs:
        (directory / f"step_tap{code}.raw").unlink()
    return {"edge": edge, "tap_edge": tap_edge, "main_delay": main_delay, "tap_delay": tap_delay,
            "main": (grid_main, main_rows), "tap": (grid_tap, tap_rows),
            "main_drift": drifts["main"], "tap_drift": drifts["tap"],
            "pads_tap0": pads[0], "pads_tap7": pads[TAP_STEP_CODE]}, cpu


# ------------------------------------------------------------------------------
# 5 GHz path delay against VCC
# ------------------------------------------------------------------------------

def supply_runs(env, directory, nodeset, points=None):
    if points is None:
        raise ModelParamsError("the supply run needs the held levels to check its pads")
    vdd, vcc = env["vdd"], env["vcc"]
    data = {cell: data_dc(cell) for cell in (1, 2, 3)}
    settings = {"high": SUPPLY_DELTA, "low": -SUPPLY_DELTA}

    # One session per supply, because the second transient of a session
    # failed every stepping of its operating point at tt with the latches
    # held. The held latch nodes move with the die rail.
    def supply_run(name, delta):
        run = f"supply_{name}"
        hold = shifted_hold(hold_path(nodeset), delta, directory / f"{run}_hold.inc")
        control = ["set filetype=binary", f"alter vvcc dc = {number(vcc + delta)}",
                   f"tran 1p {number(SUPPLY_STOP)} 0 {number(SUPPLY_TIME_MAX)}",
                   f"write {run}.raw v(c5_p) v(c5_n) v(xdut.xcore.mc1_p) v(xdut.xcore.mc1_n) v(vcc_die) "
                   "v(padp) v(padn)"]
        _, seconds = run_ngspice(directory, run, deck(
            f"output stage 5 GHz path at VCC {delta * 1e3:+.0f} mV, self-heating on", env, env["netlist"],
            bench_circuit(data, vdd), control, nodeset, hold=hold, off=True))

        path = directory / f"{run}.raw"
        if not path.exists():
            raise ModelParamsError(f"the {run} run wrote no {path.name}; see {run}.log")
        raw = read_raw(path)
        path.unlink()
        time_axis = raw["time"]
        if time_axis[-1] < SUPPLY_STOP * 0.999:
            raise ModelParamsError(f"the {run} run stopped early; see {run}.log")
        pads = start_pads(raw, run)
        check_pads(pads, points["level0_near"], pad_unit(points), run)
        clock, cell = differential(raw, "c5"), differential(raw, "xdut.xcore.mc1")
        measured = []
        for rising in (True, False):
            inputs = crossings(time_axis, clock, rising)
            outputs = crossings(time_axis, cell, rising)
            for edge in inputs[inputs > SUPPLY_FROM]:
                later = outputs[(outputs > edge) & (outputs < edge + UI)]
                if len(later):
                    measured.append(later[0] - edge)
        if len(measured) < 4:
            raise ModelParamsError(f"the {run} run shows {len(measured)} clock edges at the cells")
        window = time_axis > SUPPLY_FROM
        return float(np.mean(measured)), float(np.mean(raw["v(vcc_die)"][window])), pads, seconds

    results = dict(zip(settings, side_by_side(*[lambda name=name, delta=delta: supply_run(name, delta)
                                                for name, delta in settings.items()])))
    delays = {name: result[0] for name, result in results.items()}
    rails = {name: result[1] for name, result in results.items()}
    pads = {name: result[2] for name, result in results.items()}
    cpu = sum(result[3] for result in results.values())
    per_mv = (delays["high"] - delays["low"]) / (1e3 * (rails["high"] - rails["low"]))
    return {"delay_per_mv": per_mv, "delay_high": delays["high"], "delay_low": delays["low"],
            "rail_high": rails["high"], "rail_low": rails["low"],
            "pads_high": pads["high"], "pads_low": pads["low"]}, cpu


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------
# Each file is written whole or not at all, so a reader never meets a part.

def write_file(directory, name, lines):
    for line in lines:
        if line.startswith("#"):
            continue
        for field in line.split():
            try:
                value = float(field)
            except ValueError:
                continue
            if not np.isfinite(value):
                raise ModelParamsError(f"{name} would hold a value that is not a number: {line!r}")
    partial = directory / f".{name}.partial"
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(directory / name)


def step_lines(title, current, edge, grid, rows):
    if len(grid) < 2 or grid[-1] - edge < 3e-9 - ROW_STEP / 2 or np.max(np.diff(grid)) > 1.0001e-12:
        raise ModelParamsError(f"the {title} record is shorter than 3 ns or sparser than 1 ps")
    lines = [f"# {title}, far end RXP - RXN less its baseline over one clock period",
             f"# current_a {current:.6e}",
             f"# edge_s {edge:.6e}"]
    lines += [f"{t:.6e} {v:.6e}" for t, v in zip(grid, rows)]
    return lines


def check_held(points):
    # A latch left at its balanced middle shows as a missing or short step.
    near = [points[f"level{level}_near"] for level in LEVELS]
    steps = np.diff(near)
    if min(steps) <= 0 or max(steps) > 1.2 * min(steps):
        raise ModelParamsError("the held levels are not evenly ordered ("
                               + ", ".join(f"{1e3 * value:+.1f}" for value in near)
                               + " mV at the near end); see operating_points.log")


def near_end_line(points):
    # The operating point with the bias off ends in the thermal limiter's NaN
    # from any seed, so the level with every cell off is taken where the
    # held levels' line crosses zero steered current.
    steered, near = [], []
    for level in LEVELS:
        currents = [points[f"level{level}_main{cell}"] for cell in (1, 2, 3)]
        steered.append(sum(currents[:level]) - sum(currents[level:]))
        near.append(points[f"level{level}_near"])
    slope, offset = np.polyfit(np.array(steered) / 2, np.array(near), 1)
    return float(slope), float(offset)


def write_held(directory, points):
    check_held(points)
    load, offset = near_end_line(points)
    lines = ["# cell currents, load and rail offset at the near end"]
    lines += [f"main {cell} {code} {points[f'main{cell}_code{code}']:.6e}"
              for cell in (1, 2, 3) for code in TRIM_CODES]
    lines += [f"tap {code} {points[f'tap1_code{code}']:.6e}" for code in TAP_CODES]
    lines += [f"load_ohm {load:.6f}", f"rail_offset_v {offset:.6e}"]
    write_file(directory, "cells.txt", lines)

    lines = ["# held levels at trim code 8, tap code 0: near-end and far-end differential, die VCC current"]
    lines += [f"level {level} {points[f'level{level}_near']:.6e} {points[f'level{level}_far']:.6e} "
              f"{points[f'level{level}_vcc_current']:.6e}" for level in LEVELS]
    write_file(directory, "held.txt", lines)
    return load, offset


def write_dynamic(directory, points, steps, supply):
    edge, tap_edge = steps["edge"], steps["tap_edge"]
    write_file(directory, "step_main.txt", step_lines(
        "main cell 1 data 0 to 1 at trim code 8, tap code 0",
        points[f"main1_code{TRIM_RESET}"], edge, *steps["main"]))
    write_file(directory, "step_tap.txt", step_lines(
        f"tap cell 1 data 0 to 1 at tap code {TAP_STEP_CODE}",
        points[f"tap1_code{TAP_STEP_CODE}"], tap_edge, *steps["tap"]))

    vcc_die = float(np.mean([points[f"level{level}_vcc_die"] for level in LEVELS]))
    write_file(directory, "supply.txt", [
        "# 5 GHz path, clock input to cell switching, against die VCC",
        f"delay_s_per_mv {supply['delay_per_mv']:.6e}",
        f"vcc_v {vcc_die:.6f}",
    ])
    return vcc_die


# ------------------------------------------------------------------------------
# Block runs at one corner
# ------------------------------------------------------------------------------
# The held stage writes cells.txt and held.txt, all that the trim reads
# besides the comparator's file, and the step and supply stage the rest.

PARAMETER_FILES = ("step_main.txt", "step_tap.txt", "cells.txt", "held.txt", "supply.txt")


def print_figures(summary):
    for name, value in summary.items():
        print(f"{name} = {value:.6g}", flush=True)


def print_runs(names):
    for name in names:
        print(f"model_cpu_s_{name} = {RUN_SECONDS[name]:.6g}", flush=True)
        print(f"model_stepped_points_{name} = {STEPPED[name]}", flush=True)


def extract_held(env, directory):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    for name in PARAMETER_FILES:
        (directory / name).unlink(missing_ok=True)

    RUN_SECONDS.clear()
    STEPPED.clear()
    nodeset = seed(env, directory)
    points, _ = operating_points(env, directory, nodeset)
    load, offset = write_held(directory, points)
    print_figures({
        "model_held_far_step_mv": 1e3 * (points["level1_far"] - points["level0_far"]),
        "model_load_ohm": load,
        "model_rail_offset_mv": 1e3 * offset,
        "model_cell1_code8_ma": 1e3 * points[f"main1_code{TRIM_RESET}"],
        "model_tap_code7_ma": 1e3 * points[f"tap1_code{TAP_STEP_CODE}"],
        "model_held_far_swing_mv": 1e3 * (points["level3_far"] - points["level0_far"]),
        "model_vcc_current_ma": 1e3 * points["level0_vcc_current"],
        "model_pads_level0_mv": 1e3 * points["level0_near"],
        "model_pads_level3_mv": 1e3 * points["level3_near"],
        "model_pads_tolerance_mv": 1e3 * PAD_TOLERANCE * pad_unit(points),
        "model_points_held_again": points["held_retakes"],
    })
    print_runs(list(RUN_SECONDS))
    return {"nodeset": nodeset, "points": points}


def extract_dynamic(env, directory, held):
    directory = Path(directory)
    nodeset, points = held["nodeset"], held["points"]
    before = set(RUN_SECONDS)
    (steps, _), (supply, _) = side_by_side(lambda: step_runs(env, directory, nodeset, points),
                                           lambda: supply_runs(env, directory, nodeset, points))
    vcc_die = write_dynamic(directory, points, steps, supply)

    main_rows, tap_rows = steps["main"][1], steps["tap"][1]
    tail = 2 * int(PAIR / ROW_STEP)
    print_figures({
        "model_main_step_final_mv": 1e3 * float(np.mean(main_rows[-tail:])),
        "model_tap_step_final_mv": 1e3 * float(np.mean(tap_rows[-tail:])),
        "model_vcc_die_v": vcc_die,
        "model_edge_to_cell_ps": 1e12 * steps["main_delay"],
        "model_delay_ps_per_mv": 1e12 * supply["delay_per_mv"],
        "model_main_drift_mv": 1e3 * steps["main_drift"],
        "model_tap_drift_mv": 1e3 * steps["tap_drift"],
        "model_pads_step_tap0_mv": 1e3 * steps["pads_tap0"],
        "model_pads_step_tap7_mv": 1e3 * steps["pads_tap7"],
        "model_pads_step_tap7_expected_mv": 1e3 * expected_pads(points, 0, tap=TAP_STEP_CODE),
        "model_pads_supply_high_mv": 1e3 * supply["pads_high"],
        "model_pads_supply_low_mv": 1e3 * supply["pads_low"],
    })
    print_runs([name for name in RUN_SECONDS if name not in before])


def totals():
    return sum(RUN_SECONDS.values()), sum(STEPPED.values())


def extract(env, directory):
    extract_dynamic(env, directory, extract_held(env, directory))
    seconds, stepped = totals()
    print(f"model_cpu_s_total = {seconds:.6g}")
    print(f"model_stepped_points = {stepped}")


def main():
    sys.stdout.reconfigure(line_buffering=True)
    env = bench_environment("model_params")
    report_cpu()
    try:
        extract(env, env["dir"])
    except ModelParamsError as error:
        print(f"model_params: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
