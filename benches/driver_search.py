#!/usr/bin/env python3
# ==============================================================================
# driver_search.py - trim codes searched on transistors against the logic's
# ==============================================================================

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "blocks"))
import model_params as mp  # noqa: E402
from model_params import ModelParamsError  # noqa: E402
from signoff_env import bench_environment  # noqa: E402
from driver import (BenchError, HOLD_STEP, HOLD_TIME, HeldPoints, LEVELS, PARAMETERS,  # noqa: E402
                    SCALE_CODES, SELECTIONS, TRIM_CODES, TRIM_RESET, driver_circuit, end_of, guess_states,
                    hold_file, level_ratio, setting, transient_session)

ROOT = Path(__file__).resolve().parent.parent
DRIVER_RUN = ROOT / "build" / "signoff" / "driver_codes"

PASSES = 4                             # as the logic's trim loop
WIDEN = 2                              # codes added where an edge lies outside

# Items of a pass: code parameter, held level, reference in units and the
# highest code. Every item asks for a higher code below its flip and a
# lower one from it on.
ITEMS = {
    "scale": ("cs", 3, 3, SCALE_CODES[-1]),
    "trim1": ("c1", 1, -1, TRIM_CODES[-1]),
    "trim3": ("c3", 2, 1, TRIM_CODES[-1]),
}
CODE_NAMES = ("trim1", "trim2", "trim3", "scale")
PARAMETER_OF = {"trim1": "c1", "trim2": "c2", "trim3": "c3", "scale": "cs"}

COMPARATOR_NODE = re.compile(r"^(ref_sel\d|chop|scale\d|enable|decision)(_src)?$|^xcmp\.")


# ------------------------------------------------------------------------------
# Driver bench codes for the same sample
# ------------------------------------------------------------------------------
# The driver bench's folder for this sample is the one whose header and
# netlist match this run's line for line, comments aside, so that both hold
# the same mismatch draws.

def deck_lines(path):
    return [line for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("*")]


def driver_codes(env, run):
    header, netlist = deck_lines(env["header"]), deck_lines(env["netlist"])
    checked = []
    for log in sorted(Path(run).glob(f"spec/driver/{env['corner']}*/**/command.log")):
        folder = log.parent
        if not (folder / "header.spice").exists() or not (folder / "cells.spice").exists():
            continue
        checked.append(folder)
        if deck_lines(folder / "header.spice") != header or deck_lines(folder / "cells.spice") != netlist:
            continue
        text = log.read_text()
        codes = {}
        for name in CODE_NAMES + ("cal_fail", "level_ratio_trimmed"):
            match = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
            if not match:
                raise BenchError(f"the driver run in {folder} printed no {name}")
            codes[name] = float(match.group(1))
        if codes["cal_fail"] != 0:
            raise BenchError(f"the driver run in {folder} ended in CAL_FAIL")
        return folder, codes
    raise BenchError(f"no driver run under {run} holds this run's header and netlist "
                     f"({len(checked)} folders checked at {env['corner']})")


# ------------------------------------------------------------------------------
# Bench circuit
# ------------------------------------------------------------------------------
# The driver bench's circuit, with the comparator's reference selection taken
# from the parameters rs1 and rs0 in place of its fixed +3 units. Sources
# draw no mismatch, so every device draws as in the driver bench.

def search_circuit(vdd, klu=True):
    lines = []
    for line in driver_circuit(vdd, comparator=True, klu=klu):
        name = line.split()[0] if line.strip() else ""
        if name in ("vref_sel0", "vref_sel1"):
            line = f"{name} {name[1:]}_src 0 dc {{rs{name[-1]} * vdd}}"
        lines.append(line)
    index = next(k for k, line in enumerate(lines) if line.startswith(".param c1="))
    lines.insert(index + 1, ".param rs1=1 rs0=1")
    return lines


def keyed(parameter, values):
    """A nodeset expression that picks a value by a parameter's value."""
    keys = sorted(values)
    expression = f"{values[keys[-1]]:.7g}"
    for key in reversed(keys[:-1]):
        expression = f"{parameter}=={key} ? {values[key]:.7g} : ({expression})"
    return expression


# ------------------------------------------------------------------------------
# Comparator guesses
# ------------------------------------------------------------------------------
# A small deck of the comparator and the bias block on the pads of a plant
# point gives the comparator's nodes for each code and polarity, a guess
# only (driver bench, comparator's first operating point).

def comparator_guesses(env, directory, name, cases, reference):
    sel1, sel0 = SELECTIONS[reference]
    circuit = [
        "* die rail and pads from plant points, for a guess only",
        "vvcc  vcc_die 0 {rail}",
        "vvdd  vdd     0 {vdd}",
        "vpadp padp    0 {pp}",
        "vpadn padn    0 {pn}",
        "ibench 0 iref 100u",
        "rbench iref 0 1meg",
        "xbias  iref vbn vbcml vcc_die vdd 0 bias",
        ".param " + " ".join(f"{key}={value}" for key, value in PARAMETERS.items()),
        ".param rail=0 pp=0 pn=0",
    ]
    full = search_circuit(env["vdd"], klu=False)
    circuit += [line for line in full[full.index("* level comparator controls"):]]
    circuit.insert(circuit.index(".param rail=0 pp=0 pn=0") + 1, f".param rs1={sel1} rs0={sel0}")
    control = ["set filetype=binary"]
    for case, (parameters, state) in cases.items():
        values = {**parameters, "rail": state["vcc_die"], "pp": state["padp"], "pn": state["padn"]}
        control += [f"alterparam {key} = {value:.9g}" for key, value in values.items()]
        control += ["reset", "op", f"write guess_{case}.raw"]
    text = "\n".join([f"comparator guesses against {reference:+d} units", f".include {env['header']}",
                      f".include {env['netlist']}", ".option warn=1 maxwarns=20 rshunt=1e10"] + circuit
                     + [".control"] + control + ["echo run_complete", ".endc", ".end", ""])
    return guess_states(directory, name, text, cases, COMPARATOR_NODE.match)


# ------------------------------------------------------------------------------
# One batch of comparisons
# ------------------------------------------------------------------------------
# For one item, each code of the batch is read in both polarities at the
# item's held level. Plant points without the comparator give the output
# stage's nodes at each code, and the comparator's nodes come from the small
# deck on those points' pads. All of it is keyed on the code and chop in one
# nodeset, so that one session holds every point of the batch.

class Search:
    def __init__(self, env, directory, include, held):
        self.env = env
        self.directory = directory
        self.include = include
        self.held = held
        self.batches = 0
        self.points = 0
        self.unclear = 0
        self.log = []

    def plant_states(self, name, codes, item, batch):
        parameter, level, _, _ = ITEMS[item]
        varied = [code for code in batch] if parameter != "cs" else [codes["scale"]]
        points = []
        for code in varied:
            trims = {**codes, item: code} if parameter != "cs" else codes
            points.append((f"p{code}", setting(level=level, codes=[trims[f"trim{cell}"] for cell in (1, 2, 3)])))
        results = transient_session(self.env, self.directory, name, "driver plant for the search, self-heating on",
                                    points, self.include, level=level)
        states = {}
        for code, (tag, _) in zip(varied, points):
            values, state = results[tag]
            self.held.check(values, state, tag, level, name)
            states[code] = state
        return states

    def nodeset(self, name, item, states, guesses):
        parameter, level, _, _ = ITEMS[item]
        key = parameter if parameter != "cs" else None
        lines = []
        nodes = sorted(set.intersection(*(set(state) for state in states.values())))
        for node in nodes:
            if node == "0" or COMPARATOR_NODE.match(node):
                continue
            values = {code: state[node] for code, state in states.items()}
            expression = keyed(key, values) if key and len(values) > 1 else f"{next(iter(values.values())):.7g}"
            lines.append(f".nodeset v({node})={{{expression}}}")
        comparator_nodes = sorted(set.intersection(*(set(guess) for guess in guesses.values())))
        for node in comparator_nodes:
            by_chop = {}
            for chop in (0, 1):
                values = {code: guess[node] for (code, polarity), guess in guesses.items() if polarity == chop}
                if values:
                    by_chop[chop] = keyed(parameter, values)
            if len(by_chop) == 1:
                lines.append(f".nodeset v({node})={{{next(iter(by_chop.values()))}}}")
            else:
                lines.append(f".nodeset v({node})={{chp==0 ? ({by_chop[0]}) : ({by_chop[1]})}}")

        # latch holds from the seed, per level
        holds = [line for line in self.include.read_text().splitlines() if line.startswith(".ic ")]
        path = self.directory / f"{name}.inc"
        path.write_text("\n".join(lines + holds) + "\n")
        return path

    def compare(self, item, codes, points, tag):
        """Decisions at each code and polarity of the batch."""
        parameter, level, reference, _ = ITEMS[item]
        sel1, sel0 = SELECTIONS[reference]
        name = f"{tag}_{item}_b{self.batches}"
        self.batches += 1
        batch = sorted({code for code, _ in points})
        states = self.plant_states(f"{name}_plant", codes, item, batch)

        cases = {}
        for code, chop in points:
            state = states[code] if parameter != "cs" else states[codes["scale"]]
            parameters = {PARAMETER_OF[n]: codes[n] for n in CODE_NAMES}
            parameters.update({parameter: code, "chp": chop})
            cases[(code, chop)] = (parameters, state)
        guesses = comparator_guesses(self.env, self.directory, f"{name}_guess",
                                     {f"{code}_{chop}": case for (code, chop), case in cases.items()}, reference)
        guesses = {(int(case.split("_")[0]), int(case.split("_")[1])): value for case, value in guesses.items()}
        if parameter == "cs":
            states = {code: states[codes["scale"]] for code in batch}
        nodeset = self.nodeset(name, item, states, guesses)

        control = ["set filetype=binary"]
        for (code, chop), (parameters, _) in cases.items():
            control += [f"alterparam lvl = {level}", f"alterparam rs1 = {sel1}", f"alterparam rs0 = {sel0}"]
            control += [f"alterparam {key} = {value}" for key, value in parameters.items()]
            control += ["reset", f"tran 1p {mp.number(HOLD_TIME)} 0 {mp.number(HOLD_STEP)}", f"write x{code}_{chop}.raw"]
        try:
            mp.run_ngspice(self.directory, name, mp.deck(
                f"driver bench, {item} at level {level} against {reference:+d} units, self-heating on", self.env,
                self.env["netlist"], search_circuit(self.env["vdd"]), control, nodeset, level=level))
        except ModelParamsError as error:
            raise BenchError(str(error))

        vdd = self.env["vdd"]
        answers = {}
        for code, chop in cases:
            values, state = end_of(self.directory / f"x{code}_{chop}.raw", name, {})
            self.held.check(values, state, f"x{code}_{chop}", level, name)
            decision = state["decision"]
            if abs(decision - vdd / 2) < 0.1 * vdd:
                self.unclear += 1
            above = (decision > vdd / 2) != bool(chop)
            # cell 1 sits below its reference when its current is too high
            up = above != (item == "trim1")
            answers[(code, chop)] = up
            second = 1e3 * (state["xcmp.o2p"] - state["xcmp.o2n"])
            self.log.append(f"search {tag} {item} code {code} chop {chop} decision {decision:.3f} "
                            f"second_stage_mv {second:+.2f} asks {'up' if up else 'down'}")
            self.points += 1
        return answers

    def item(self, item, codes, tag, previous=None):
        """The item's code by the logic's rule, from both polarities' flips."""
        # Each polarity is read at the two codes about its flip of the last
        # pass, or in the first pass at the driver bench's code and the next,
        # and widened by two codes on the side where its flip lies outside.
        _, _, _, top = ITEMS[item]
        start = codes[item]
        answers = {}
        probes = {chop: [previous[chop] - 1, previous[chop]] if previous else [start, start + 1] for chop in (0, 1)}
        while True:
            points = sorted({(code, chop) for chop, wanted in probes.items() for code in wanted
                             if 0 <= code <= top and (code, chop) not in answers})
            if not points:
                break
            answers.update(self.compare(item, codes, points, tag))
            probes = {}
            for chop in (0, 1):
                read = sorted(code for code, polarity in answers if polarity == chop)
                ups = [code for code in read if answers[(code, chop)]]
                downs = [code for code in read if not answers[(code, chop)]]
                if not downs:
                    probes[chop] = [read[-1] + 1, read[-1] + WIDEN]
                elif not ups:
                    probes[chop] = [read[0] - 1, read[0] - WIDEN]
                else:
                    probes[chop] = list(range(max(ups) + 1, min(downs)))

        flips = []
        for chop in (0, 1):
            read = sorted(code for code, polarity in answers if polarity == chop)
            downs = [code for code in read if not answers[(code, chop)]]
            flip = downs[0] if downs else top + 1
            if any(answers[(code, chop)] for code in read if code > flip):
                raise BenchError(f"{tag}: {item} with chop {chop} asks for a higher code above code {flip}")
            flips.append(flip)
        if flips[0] == flips[1]:
            code = min(max(flips[0] - 1, 0), top)
            range_fail = flips[0] == 0 or flips[0] > top
        else:
            code = (min(flips) + max(flips) - 1) // 2
            range_fail = False
        window = sorted({code for code, _ in answers})
        self.log.append(f"item {tag} {item} from {start} flips {flips[0]} {flips[1]} code {code} "
                        f"window {window[0]} to {window[-1]}")
        return code, flips, range_fail, window


def mid_scale(codes):
    # as the logic after its last pass
    trims = [codes[f"trim{cell}"] for cell in (1, 2, 3)]
    shift = (49 - sum(trims)) // 3
    shift = min(shift, 24 - max(trims))
    shift = max(shift, 8 - min(trims) if min(trims) <= 8 else 0)
    return {**codes, **{f"trim{cell}": trims[cell - 1] + shift - 8 for cell in (1, 2, 3)}}


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def held_levels(env, directory, name, codes, include, held):
    trims = [codes[f"trim{cell}"] for cell in (1, 2, 3)]
    points = [(f"{name}{level}", setting(level=level, codes=trims)) for level in LEVELS]
    results = transient_session(env, directory, name, "driver held levels, self-heating on", points, include)
    levels = []
    for level in LEVELS:
        values, state = results[f"{name}{level}"]
        held.check(values, state, f"{name}{level}", level, name)
        levels.append(values["far"])
    return levels


def run(env, driver_run, report, log):
    directory = env["dir"]
    directory.mkdir(parents=True, exist_ok=True)
    if mp.temperature_sweep(env):
        raise BenchError(f"held points at {env['temp']:g} C need the driver bench's temperature sweeps, "
                         "which this search does not take")
    folder, driver = driver_codes(env, driver_run)
    log(f"driver run: {folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder}")
    mp.RUN_SECONDS.clear()
    mp.core_form(env)

    seed_file = mp.seed(env, directory)
    include = hold_file(directory, seed_file, "hold")
    held = HeldPoints(seed_file)
    search = Search(env, directory, include, held)

    # The logic leaves cell 2 at its reset code until the mid-scale shift, so
    # the driver's codes less that shift are where its passes ended.
    final = {name: int(driver[name]) for name in CODE_NAMES}
    shift = final["trim2"] - TRIM_RESET
    codes = {**final, **{f"trim{cell}": final[f"trim{cell}"] - shift for cell in (1, 2, 3)}}
    for name in CODE_NAMES:
        report(f"driver_{name}", final[name])
    report("driver_level_ratio_trimmed", driver["level_ratio_trimmed"])

    range_fail, passes, windows, last_flips = False, 0, {}, {}
    for number in range(PASSES):
        passes += 1
        moved = False
        for item in ITEMS:
            code, flips, failed, window = search.item(item, codes, f"pass{number}", last_flips.get(item))
            last_flips[item] = flips
            range_fail |= failed
            windows.setdefault(item, []).append(window)
            moved |= code != codes[item]
            codes[item] = code
            report(f"pass{number}_{item}_flip_normal", flips[0])
            report(f"pass{number}_{item}_flip_chopped", flips[1])
        if not moved:
            break
    searched = mid_scale(codes)
    for name in CODE_NAMES:
        report(f"search_{name}", searched[name])
        report(f"difference_{name}", searched[name] - final[name])
    report("search_passes", passes)
    report("search_converged", int(not moved))
    report("search_range_fail", int(range_fail))
    report("search_points", search.points)
    report("search_points_near_threshold", search.unclear)
    for item, spans in windows.items():
        report(f"window_{item}_low", min(span[0] for span in spans))
        report(f"window_{item}_high", max(span[-1] for span in spans))

    # far-end levels at both sets of codes, on the same seed
    at_driver = held_levels(env, directory, "driver_codes", final, include, held)
    if searched == final:
        at_search = at_driver
    else:
        at_search = held_levels(env, directory, "search_codes", searched, include, held)
    ratios = [level_ratio(directory, f"levels_{name}_codes", levels)
              for name, levels in (("driver", at_driver), ("search", at_search))]
    report("level_ratio_driver_codes", ratios[0])
    report("level_ratio_search_codes", ratios[1])
    report("level_ratio_difference", ratios[1] - ratios[0])

    for line in search.log:
        log(line)
    for name, seconds in mp.RUN_SECONDS.items():
        report(f"cpu_s_{name}", seconds)
    report("cpu_s_total", sum(mp.RUN_SECONDS.values()))


def main():
    sys.stdout.reconfigure(line_buffering=True)
    env = bench_environment("driver_search")
    driver_run = Path(sys.argv[1]) if len(sys.argv) > 1 else DRIVER_RUN
    if not driver_run.is_absolute():
        driver_run = ROOT / driver_run
    printed = set()

    def report(name, value):
        if name in printed:
            raise BenchError(f"{name} would be printed twice")
        if not math.isfinite(value):
            raise BenchError(f"{name} is not a number")
        printed.add(name)
        print(f"{name} = {value:.6g}")

    try:
        run(env, driver_run, report, print)
    except (BenchError, ModelParamsError) as error:
        print(f"driver_search: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"mismatch seed: {os.environ.get('SIGNOFF_SEED', 'none')}")


if __name__ == "__main__":
    main()
