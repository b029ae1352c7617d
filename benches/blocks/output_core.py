#!/usr/bin/env python3
# ==============================================================================
# output_core.py - 5 GHz clock skew between the drawn core's cells
# ==============================================================================

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import hot_start  # noqa: E402
from netlist import NetlistError, flatten, logical_lines, read_subcircuits  # noqa: E402
from rawfile import RawFileError, read_raw  # noqa: E402
from signoff_env import bench_environment, report_cpu  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
INCLUDES = [ROOT / "circuits" / name for name in
            ("output_stage.spice", "output_support.spice", "bias.spice", "pad_esd.spice")]

PERIOD = 200e-12
EDGE = 25e-12
CLOCK_DELAY = 187.5e-12
CML_SWING = 0.25
STOP_TIME = 1.5e-9
TIME_STEP_MAX = 1e-12
PERIODS_MEASURED = 4                   # the last ones before STOP_TIME
TAP_CODE = 3
TRIM_CODE = 8

CELLS = ["mc1", "mc2", "mc3", "tc1", "tc2", "tc3"]
CLOCK = ("c5_src_p", "c5_src_n")

DUT_PORTS = ("t1e_p t1e_n t2e_p t2e_n t3e_p t3e_n t1o_p t1o_n t2o_p t2o_n t3o_p t3o_n "
             "c5_p c5_n tap0 tap1 tap2 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 "
             "trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim3_0 trim3_1 trim3_2 trim3_3 "
             "trim3_4 vbn vbcml padp padn vcc vdd 0").split()

FAILURE_MARKERS = ("simulation(s) aborted", "timestep too small", "no convergence",
                   "doanalyses:", "iteration limit reached", "error:")


STEPPED = {}


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Bench circuit
# ------------------------------------------------------------------------------

def bench_circuit():
    low, high = f"{{vcc-{CML_SWING}}}", "{vcc}"
    width = PERIOD / 2 - EDGE
    timing = f"{CLOCK_DELAY * 1e12:.1f}p 25p 25p {width * 1e12:.1f}p {PERIOD * 1e12:.1f}p"
    lines = [
        "* supplies",
        "vvcc   vcc    0 {vcc}",
        "vvdd   vdd    0 {vdd}",
        "vboard vboard 0 {vcc}",
        "",
        "* bias",
        "ibench 0 iref 100u",
        "rbench iref 0 1meg",
        "cbench iref 0 1p",
        "xbias  iref vbn vbcml vcc vdd 0 bias",
        "",
        "* codes",
    ]
    for bit in range(3):
        lines.append(f"vtap{bit} tap{bit} 0 {{vdd*{(TAP_CODE >> bit) & 1}}}")
    for cell in (1, 2, 3):
        for bit in range(5):
            lines.append(f"vtrim{cell}_{bit} trim{cell}_{bit} 0 {{vdd*{(TRIM_CODE >> bit) & 1}}}")
    lines += [
        "",
        "* 5 GHz clock, 50 ohm CML source",
        f"vc5p {CLOCK[0]} 0 pulse({low} {high} {timing})",
        f"vc5n {CLOCK[1]} 0 pulse({high} {low} {timing})",
        f"rc5p {CLOCK[0]} c5_p 50",
        f"rc5n {CLOCK[1]} c5_n 50",
        "",
        "* static data, even high and odd low, 50 ohm CML sources",
    ]
    for cell in (1, 2, 3):
        for side, bit in (("e", 1), ("o", 0)):
            for polarity in ("p", "n"):
                node = f"t{cell}{side}_{polarity}"
                on = bit if polarity == "p" else 1 - bit
                lines.append(f"v{node} {node}_src 0 {high if on else low}")
                lines.append(f"r{node} {node}_src {node} 50")
    lines += [
        "",
        "* block",
        "xdut " + " ".join(DUT_PORTS) + " output_stage",
        "",
        "* pads and board",
        "xpadp padp vcc 0 pad_esd",
        "xpadn padn vcc 0 pad_esd",
        "rbrdp padp vboard 50",
        "rbrdn padn vboard 50",
    ]
    return lines


def deck(title, env, netlists, circuit, control, nodeset=None):
    lines = [title, f".include {env['header']}"] + [f".include {path}" for path in netlists]
    lines += [".option warn=1 maxwarns=20 rshunt=1e10", ""] + circuit
    if nodeset:
        lines += ["", f".include {nodeset}"]
    lines += ["", ".control"] + control + ["echo run_complete", ".endc", ".end", ""]
    return "\n".join(lines)


def bench_devices(texts, circuit):
    try:
        subcircuits = read_subcircuits(texts)
        devices = []
        for line in logical_lines("\n".join(circuit)):
            tokens = line.lower().split()
            positional = [token for token in tokens[1:] if "=" not in token]
            if tokens[0].startswith("x") and positional[-1] in subcircuits:
                ports = subcircuits[positional[-1]][0]
                if len(ports) != len(positional) - 1:
                    raise BenchError(f"{tokens[0]}: {len(positional) - 1} nodes for the "
                                     f"{len(ports)} ports of {positional[-1]}")
                flatten(subcircuits, positional[-1], tokens[0], dict(zip(ports, positional[:-1])), devices)
    except NetlistError as error:
        raise BenchError(str(error))
    return devices


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

def run_ngspice(directory, name, text):
    (directory / f"{name}.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "-o", f"{name}.log", f"{name}.sp"], cwd=directory,
                         stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    log_path = directory / f"{name}.log"
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    if run.returncode != 0:
        raise BenchError(f"the {name} run failed (ngspice {run.returncode}); see {name}.log")
    for line in log.splitlines():
        lowered = line.lower()
        if "temperature limiting function" in lowered:
            continue
        if any(marker in lowered for marker in FAILURE_MARKERS):
            raise BenchError(f"the {name} run printed '{line.strip()}'; see {name}.log")
    if "run_complete" not in log:
        raise BenchError(f"the {name} run stopped early; see {name}.log")
    STEPPED[name] = hot_start.stepped_points(log)
    return log


# The operating point with self-heating starts from a copy's point without
# it, because the first Newton steps at -40 C meet the thermal limiter's NaN.
def without_self_heating(text):
    lines = []
    for line in text.splitlines():
        body, mark, comment = line.partition("$")
        tokens = body.split()
        if tokens and tokens[0].lower().startswith("x") and "npn13g2" in (t.lower() for t in tokens):
            line = body.rstrip() + " selft=0" + (f" {mark}{comment}" if mark else "")
        lines.append(line)
    return "\n".join(lines) + "\n"


def guess(env, directory, circuit):
    copies = []
    for path in [Path(env["netlist"])] + INCLUDES:
        copy = directory / f"selft0_{path.name}"
        copy.write_text(without_self_heating(path.read_text()))
        copies.append(copy)
    run_ngspice(directory, "guess", deck("output core, operating point without self-heating", env, copies,
                                         circuit, ["set filetype=binary", "op", "write guess.raw"]))
    try:
        state = read_raw(directory / "guess.raw")
    except RawFileError as error:
        raise BenchError(str(error))
    lines = ["* operating point without self-heating, a guess only"]
    for name, values in sorted(state.items()):
        match = re.fullmatch(r"v\((.+)\)", name) or re.fullmatch(r"([^()#]+)", name)
        if not match or "#" in name or name.startswith("i(") or match.group(1) == "0":
            continue
        lines.append(f".nodeset v({match.group(1)})={values[-1]:.6g}")
    nodeset = directory / "guess.inc"
    nodeset.write_text("\n".join(lines) + "\n")
    return nodeset


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def crossings(time, signal, rising):
    above = signal > 0
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    fraction = -signal[index] / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def vector(table, node):
    for name in (f"v({node})", node, f"i({node})"):
        if name in table:
            return table[name]
    raise BenchError(f"the transient wrote no {node}")


def delays(table, cell, start, signal):
    time = table["time"]
    reference = vector(table, CLOCK[0]) - vector(table, CLOCK[1])
    found = {}
    for edge, rising in (("rise", True), ("fall", False)):
        clock_edges = crossings(time, reference, rising)
        cell_edges = crossings(time, signal, rising)
        values = []
        for moment in cell_edges[cell_edges > start]:
            earlier = clock_edges[clock_edges < moment]
            if earlier.size:
                values.append(moment - earlier[-1])
        if len(values) < PERIODS_MEASURED - 1:
            raise BenchError(f"{cell} crosses {len(values)} times on the {edge} after "
                             f"{start * 1e9:.2f} ns, fewer than {PERIODS_MEASURED - 1}")
        found[edge] = float(np.mean(values))
    return found


# A cell switches when its clock pair's two collector currents cross. The
# pair is found by its bases on the follower's outputs, so the same search
# serves the schematic and the extracted core.
def clock_pairs(devices):
    pairs = {}
    for cell in CELLS:
        sides = {}
        for side in ("p", "n"):
            base = f"xdut.xcore.{cell}_{side}"
            sides[side] = [name for name, model, nodes in devices
                           if model == "npn13g2" and nodes["b"] == base]
            if not sides[side]:
                raise BenchError(f"no clock-pair transistor has its base on {base}")
        pairs[cell] = sides
    return pairs


def collector_current(table, names):
    total = 0
    for name in names:
        total = total + vector(table, f"@q.{name}.qnpn13g2[ic]")
    return total


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def main():
    report_cpu()
    env = bench_environment("output_core")
    directory = env["dir"]
    directory.mkdir(parents=True, exist_ok=True)
    circuit = bench_circuit()

    try:
        nodeset = guess(env, directory, circuit)

        texts = [Path(env["netlist"]).read_text()] + [path.read_text() for path in INCLUDES]
        devices = bench_devices(texts, circuit)
        pairs = clock_pairs(devices)

        # HBT-off start at 105 C
        off = []
        if hot_start.hot(env["temp"]):
            off = hot_start.hbt_off_lines(devices)
            if not off:
                raise BenchError("the bench circuit holds no npn13g2 to start off")

        saved = [f"v({node})" for node in CLOCK]
        saved += [f"v(xdut.xcore.{cell}_{side})" for cell in CELLS for side in ("p", "n")]
        saved += [f"@q.{name}.qnpn13g2[ic]" for cell in CELLS for side in ("p", "n") for name in pairs[cell][side]]
        control = ["set filetype=binary", "save " + " ".join(saved)] + off + [
            f"tran 0.5p {STOP_TIME * 1e12:.0f}p 0 {TIME_STEP_MAX * 1e12:.0f}p",
            "write skew.raw",
        ]
        run_ngspice(directory, "skew", deck("output core, 5 GHz clock at the cells' clock pairs", env,
                                            [env["netlist"]] + INCLUDES, circuit, control, nodeset))
        try:
            table = read_raw(directory / "skew.raw")
        except RawFileError as error:
            raise BenchError(str(error))

        start = STOP_TIME - PERIODS_MEASURED * PERIOD
        measured, arrival = {}, {}
        for cell in CELLS:
            base = f"xdut.xcore.{cell}"
            arrival[cell] = delays(table, cell, start, vector(table, f"{base}_p") - vector(table, f"{base}_n"))
            measured[cell] = delays(table, cell, start, collector_current(table, pairs[cell]["p"])
                                    - collector_current(table, pairs[cell]["n"]))
    except BenchError as error:
        print(f"output_core: {error}", file=sys.stderr)
        sys.exit(1)

    # Each edge of the clock makes a full-rate edge in every cell, so the
    # skew is the wider spread of the two.
    for cell in CELLS:
        for edge in ("rise", "fall"):
            print(f"{cell}_base_{edge}_ps = {arrival[cell][edge] * 1e12:.4f}")
            print(f"{cell}_delay_{edge}_ps = {measured[cell][edge] * 1e12:.4f}")
        print(f"{cell}_delay_ps = {np.mean(list(measured[cell].values())) * 1e12:.4f}")
    spreads = {}
    for edge in ("rise", "fall"):
        values = [measured[cell][edge] for cell in CELLS]
        spreads[edge] = (max(values) - min(values)) * 1e12
        print(f"skew_{edge}_ps = {spreads[edge]:.4f}")
    print(f"skew_ps = {max(spreads.values()):.4f}")
    print(f"hbt_off_start = {1 if off else 0}")
    for name, count in STEPPED.items():
        print(f"{name}_stepped_points = {count}")


if __name__ == "__main__":
    main()
