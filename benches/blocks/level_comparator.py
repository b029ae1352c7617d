#!/usr/bin/env python3
# ==============================================================================
# level_comparator.py - level comparator block testbench
# ==============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import hot_start  # noqa: E402
import model_params  # noqa: E402
from netlist import NetlistError, flatten, read_subcircuits  # noqa: E402
from parallel import side_by_side  # noqa: E402
import rawfile  # noqa: E402
from rawfile import RawFileError  # noqa: E402
from signoff_env import bench_environment  # noqa: E402

STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

PAD_RESISTANCE = 25.7                  # 50 ohm on die parallel with the line
RAIL_OFFSET = 0.0116                   # pads' zero-current level above the die rail at tt
CONTROL_RESISTANCE = 200               # logic cell output
CONTROL_EDGE = 100e-12
RESET_SCALE = 18
SCALES = range(32)
LADDER_CHUNK = 8                       # scale codes per ladder session
SELECTIONS = {-3: (0, 0), -1: (0, 1), 1: (1, 0), 3: (1, 1)}
SWEEP_HALF_WIDTH = 0.015
SWEEP_STEP = 100e-6                    # under a tenth of a trim code at the pad, interpolated
TRIM_CODE_AT_PAD = 1.29e-3             # one trim code of one cell at the pad
CHOP_TIMES = (60e-9, 160e-9)
STOP_TIME = 260e-9
TIME_STEP_MAX = 0.1e-9

DUT_PORTS = ("padp_dut padn_dut ref_sel0 ref_sel1 chop scale0 scale1 scale2 scale3 scale4 "
             "enable decision vbn vcmp vdd 0").split()
TAPS = {3: ("vcmp", "xdut.a6"), 1: ("xdut.a2", "xdut.a4"),
        -1: ("xdut.a4", "xdut.a2"), -3: ("xdut.a6", "vcmp")}


class BenchError(Exception):
    pass


def tag(j):
    return f"m{-j}" if j < 0 else f"p{j}"


# ------------------------------------------------------------------------------
# Raw files and device voltages
# ------------------------------------------------------------------------------

def read_raw(path):
    try:
        vectors = rawfile.read_raw(path)
    except RawFileError as error:
        raise BenchError(str(error))
    return {(name[2:-1] if name.startswith("v(") else name).lower(): column
            for name, column in vectors.items()}


class Extremes:
    def __init__(self, devices):
        self.devices = devices
        self.worst = {}

    def note(self, name, value, device, where):
        if name not in self.worst or value > self.worst[name][0]:
            self.worst[name] = (value, device, where)

    def scan(self, columns, where):
        def node(name):
            if name == "0":
                return None
            if name not in columns:
                raise BenchError(f"node {name} missing from the {where} raw file")
            return columns[name]

        def difference(a, b):
            first, second = node(a), node(b)
            if first is None:
                return [-x for x in second]
            if second is None:
                return list(first)
            return [x - y for x, y in zip(first, second)]

        for name, model, terminals in self.devices:
            if model == "npn13g2":
                c, b, e = terminals["c"], terminals["b"], terminals["e"]
                self.note("hbt_vce", max(difference(c, e)), name, where)
                self.note("hbt_vbc_forward", max(difference(b, c)), name, where)
                self.note("hbt_vbe_reverse", max(difference(e, b)), name, where)
            else:
                pins = [terminals[t] for t in ("d", "g", "s", "b")]
                for first in range(4):
                    for second in range(first + 1, 4):
                        if pins[first] != pins[second]:
                            spread = max(abs(x) for x in difference(pins[first], pins[second]))
                            self.note("thin_oxide", spread, name, where)


# ------------------------------------------------------------------------------
# Bench circuit
# ------------------------------------------------------------------------------

def control_source(name, value, waveform=None):
    lines = [f"v{name} {name}_src 0 {waveform if waveform else f'dc {value}'}",
             f"r{name} {name}_src {name} {CONTROL_RESISTANCE}"]
    return lines


def bench_circuit(env, pads, ref=3, chop=0, chop_waveform=None):
    vdd = env["vdd"]
    low, high = pads
    sel1, sel0 = SELECTIONS[ref]
    lines = [
        "* supplies, the comparator on its own",
        "vcmp   vcmp  0  {vcc}",
        "vrest  vcc   0  {vcc}",
        "vvdd   vdd   0  {vdd}",
        "",
        "* bias",
        "ibench 0 iref dc 100u",
        "rbench iref 0 1meg",
        "cbench iref 0 1p",
        "xbias  iref vbn vbcml vcc vdd 0 bias",
        "",
        "* pads, held like the output stage's near end",
        f"vpadp  srcp  0  dc {high:.6f} ac 1",
        f"vpadn  srcn  0  dc {low:.6f}",
        f"rsrcp  srcp  padp {PAD_RESISTANCE}",
        f"rsrcn  srcn  padn {PAD_RESISTANCE}",
        "xpadp  padp  vcc 0 pad_esd",
        "xpadn  padn  vcc 0 pad_esd",
        "vsensp padp  padp_dut 0",
        "vsensn padn  padn_dut 0",
        "",
        "* controls from the logic",
    ]
    lines += control_source("ref_sel0", sel0 * vdd)
    lines += control_source("ref_sel1", sel1 * vdd)
    lines += control_source("chop", chop * vdd, chop_waveform)
    lines += control_source("enable", vdd)
    for bit in range(5):
        lines += control_source(f"scale{bit}", vdd * ((RESET_SCALE >> bit) & 1))
    lines += [
        "",
        "* block and the synchroniser's first flip-flop",
        "xdut " + " ".join(DUT_PORTS) + " level_comparator",
        "xsync sync sync_n 0 decision vdd vdd 0 sg13g2_dfrbp_1",
    ]
    return lines


# At -40 C a sweep point that Newton does not solve within itl2's default
# of 50 iterations falls to gmin and source stepping from scratch, which the
# thermal limiter's NaN defeats. itl2 is therefore raised to 500. In a hot
# corner every session starts each HBT off from the seed's nodesets.
def deck(title, env, body, control, netlist=None, seed=None):
    netlist = netlist or env["netlist"]
    lines = [
        title,
        f".include {env['header']}",
        f".include {netlist}",
        f".include {os.environ['PDK_ROOT']}/{STDCELL}",
        ".option warn=1 maxwarns=20 rshunt=1e12 itl2=500",
        "",
    ] + body
    if seed:
        lines += ["", f".include {seed}"]
    try:
        control = model_params.started(control, model_params.hbt_off(env, netlist, body))
    except model_params.ModelParamsError as error:
        raise BenchError(str(error))
    lines += ["", ".control", "set noaskquit", "set filetype=binary"] + control + [
        "echo session_complete", ".endc", ".end", ""]
    return "\n".join(lines)


RUN_SECONDS = {}
STEPPED = {}


def run_ngspice(directory, name, text):
    (directory / f"{name}.sp").write_text(text)

    # Sessions go side by side, so each one's CPU time is its own child's.
    process = subprocess.Popen(["ngspice", "-b", "-o", f"{name}.log", f"{name}.sp"], cwd=directory,
                               stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    _, status, usage = os.wait4(process.pid, 0)
    RUN_SECONDS[name] = usage.ru_utime + usage.ru_stime
    log_path = directory / f"{name}.log"
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    STEPPED[name] = hot_start.stepped_points(log)
    returncode = os.waitstatus_to_exitcode(status)
    if returncode != 0:
        raise BenchError(f"{name} run failed (ngspice {returncode}); see {name}.log")
    for marker in ("simulation(s) aborted", "Timestep too small", "no convergence",
                   "doAnalyses:", "iteration limit reached", "measure failed"):
        if marker.lower() in log.lower():
            raise BenchError(f"{name} run: '{marker}'; see {name}.log")
    if re.search(r"Error: measure|out of interval", log):
        raise BenchError(f"{name} run: a measurement found no crossing; see {name}.log")
    if "session_complete" not in log:
        raise BenchError(f"the {name} run stopped early; see {name}.log")
    figures = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{name}: {match.group(1)} is not a number ({match.group(2)})")
    return figures


# Each analysis makes a new plot and hides the vectors of the last, so a
# figure that a later analysis needs is kept as a shell variable.
def echo(name, expression):
    return [f"let {name} = {expression}", f"echo {name} = $&{name}", f'set k_{name} = "$&{name}"']


def alter_controls(env, ref=None, chop=None, scale=None, enable=None):
    vdd = env["vdd"]
    lines = []
    if ref is not None:
        sel1, sel0 = SELECTIONS[ref]
        lines += [f"alter vref_sel0 dc = {sel0 * vdd}", f"alter vref_sel1 dc = {sel1 * vdd}"]
    if chop is not None:
        lines.append(f"alter vchop dc = {chop * vdd}")
    if scale is not None:
        lines += [f"alter vscale{bit} dc = {vdd * ((scale >> bit) & 1)}" for bit in range(5)]
    if enable is not None:
        lines.append(f"alter venable dc = {enable * vdd}")
    return lines


def tap_expression(j):
    high, low = TAPS[j]
    return f"v({high}) - v({low})"


# ------------------------------------------------------------------------------
# Static sessions: ladder, trip points, pad load, bias off
# ------------------------------------------------------------------------------
# The pads sit where the output stage holds them for each comparison: the
# cell-free level is the die rail plus the rail offset, and each pad lies
# below it by the ladder's own drop to the matching tap. padn is held and
# padp swept, so the comparison is made at the level the trim uses.

def static_pads(env):
    rail = env["vcc"] + RAIL_OFFSET
    return rail - 0.385, rail


# A seed value left on a node that a control sets sends the first Newton
# steps after an alter into the thermal limiter's NaN, so the seed leaves
# those nodes out.
CONTROL_NODE = re.compile(r"^((ref_sel\d|chop|enable|scale\d)(_src)?|"
                          r"xdut\.(vs\d|vtc|vtn|chop_n|en_n|r[01]_n|[sm][13]a|s[pm]\d|g[pm]\d|x\w+\.inv))$")


def seed_session(env, directory):
    """Nodesets for a hot corner, from an operating point of a copy without self-heating."""
    copy = directory / "comparator_selft0.spice"
    copy.write_text(model_params.without_self_heating(Path(env["netlist"]).read_text()))
    run_ngspice(directory, "comparator_seed",
                deck("level comparator at the reset scale, no self-heating", env,
                     bench_circuit(env, static_pads(env)), ["op", "write comparator_seed.raw"], netlist=copy))
    try:
        state = model_params.point_state(directory / "comparator_seed.raw", -1)
    except model_params.ModelParamsError as error:
        raise BenchError(str(error))
    seed = directory / "comparator_seed.inc"
    state = {node: value for node, value in state.items() if not CONTROL_NODE.match(node)}
    model_params.write_plain_nodeset(seed, state, "comparator copy at the reset scale, a guess only")
    return seed


def ladder_session(env, directory, scales, name, seed=None):
    control = alter_controls(env, ref=3, chop=0)
    for scale in scales:
        control += alter_controls(env, scale=scale)
        control += ["op"]
        for j in TAPS:
            control += echo(f"ladder_{tag(j)}_s{scale}", tap_expression(j))
        control += echo(f"current_s{scale}", "-i(vcmp)")
        control += [f"write ladder_s{scale}.raw all"]
    return run_ngspice(directory, name,
                       deck(f"level comparator, ladder at scale codes {scales[0]} to {scales[-1]}", env,
                            bench_circuit(env, static_pads(env)), control, seed=seed))


def static_session(env, directory, taps, loads, seed=None):
    vdd = env["vdd"]
    rail = env["vcc"] + RAIL_OFFSET

    # ladder at the reset scale, the sweeps' centre
    control = alter_controls(env, ref=3, chop=0, scale=RESET_SCALE)
    control += ["op"]
    for j in TAPS:
        control += echo(f"drop_{tag(j)}", f"v(vcmp) - v({TAPS[j][1]})")
        control += echo(f"centre_{tag(j)}", tap_expression(j))

    # trip points, padn held, padp swept
    for j in taps:
        for chop in (0, 1):
            name = f"{tag(j)}_c{chop}"
            control += alter_controls(env, ref=j, chop=chop)
            control += [
                f"let low = {rail} - $k_drop_{tag(j)}",
                f"let centre = low + $k_centre_{tag(j)}",
                f"let start = centre - {SWEEP_HALF_WIDTH}",
                f"let stop = centre + {SWEEP_HALF_WIDTH}",
                'set low_v = "$&low"',
                'set start_v = "$&start"',
                'set stop_v = "$&stop"',
                "alter vpadn dc = $low_v",
                f"dc vpadp $start_v $stop_v {SWEEP_STEP}",
                "let diff = v(padp) - v(padn)",
                f"let ref = {tap_expression(j)}",
                f"meas dc trip_{name} find diff when v(decision)={vdd / 2:.4f} cross=1",
                f"meas dc ref_{name} find ref when v(decision)={vdd / 2:.4f} cross=1",
                f"echo trip_{name} = $&trip_{name}",
                f"echo ref_{name} = $&ref_{name}",
                f"write sweep_{name}.raw all",
            ]

    if not loads:
        return run_ngspice(directory, f"trips_{tag(taps[0])}",
                           deck(f"level comparator, trip points at tap {tag(taps[0])}", env,
                                bench_circuit(env, static_pads(env)), control, seed=seed))

    # pad load with the comparator on, held at level 3 against +3 units
    control += alter_controls(env, ref=3, chop=0)
    control += [
        f"let low = {rail} - $k_drop_p3",
        'set low_v = "$&low"',
        "alter vpadn dc = $low_v",
        f"alter vpadp dc = {rail}",
        "ac lin 1 5g 5g",
        "let cp5 = imag(i(vsensp)/v(padp_dut))/(2*pi*frequency)",
        "echo pad_load_p_5g = $&cp5",
        "ac dec 20 1g 5g",
        "let cp = imag(i(vsensp)/v(padp_dut))/(2*pi*frequency)",
        "let cpmax = vecmax(cp)",
        "echo pad_load_p_max = $&cpmax",
        "let cp1 = cp[0]",
        "echo pad_load_p_1g = $&cp1",
        "alter vpadp ac = 0",
        "alter vpadn ac = 1",
        "ac dec 20 1g 5g",
        "let cn = imag(i(vsensn)/v(padn_dut))/(2*pi*frequency)",
        "let cnmax = vecmax(cn)",
        "echo pad_load_n_max = $&cnmax",
        "let cn1 = cn[0]",
        "echo pad_load_n_1g = $&cn1",
    ]

    # enable clear, then IREF absent with enable set
    control += alter_controls(env, enable=0)
    control += ["op"] + echo("current_disabled", "-i(vcmp)") + ["write off_enable.raw all"]
    control += alter_controls(env, enable=1)
    control += ["alter ibench dc = 0", "op"]
    control += echo("current_no_iref", "-i(vcmp)") + ["write off_iref.raw all"]

    return run_ngspice(directory, "static",
                       deck("level comparator, trip points and pad load", env,
                            bench_circuit(env, static_pads(env)), control, seed=seed))


# ------------------------------------------------------------------------------
# Transient session: decision time
# ------------------------------------------------------------------------------
# padp sits one trim code beyond the later of the two trip points at +1
# unit, so chop flips the decision with the least input the trim relies on.

def transient_session(env, directory, static, seed=None):
    vdd = env["vdd"]
    rail = env["vcc"] + RAIL_OFFSET
    low = rail - static["drop_p1"]
    beyond = max(static["trip_p1_c0"], static["trip_p1_c1"]) + TRIM_CODE_AT_PAD
    first, second = CHOP_TIMES
    waveform = (f"pwl(0 0 {first:.4g} 0 {first + CONTROL_EDGE:.4g} {vdd} "
                f"{second:.4g} {vdd} {second + CONTROL_EDGE:.4g} 0)")
    control = [
        f"tran 10p {STOP_TIME:.4g} 0 {TIME_STEP_MAX:.4g}",
        f"meas tran chop_rise when v(chop)={vdd / 2:.4f} rise=1",
        f"meas tran chop_fall when v(chop)={vdd / 2:.4f} fall=1",
        f"meas tran decision_fall when v(decision)={vdd / 2:.4f} fall=1 from={first:.4g}",
        f"meas tran decision_rise when v(decision)={vdd / 2:.4f} rise=1 from={second:.4g}",
        f"meas tran decision_start find v(decision) at={first - 1e-9:.4g}",
    ]
    control += echo("delay_chop_set", "decision_fall - chop_rise")
    control += echo("delay_chop_clear", "decision_rise - chop_fall")
    control += ["echo decision_start = $&decision_start", "write transient.raw all"]
    return run_ngspice(directory, "transient",
                       deck("level comparator, decision time after chop", env,
                            bench_circuit(env, (low, low + beyond), ref=1,
                                          chop_waveform=waveform), control, seed=seed))


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def write_parameters(directory, results):
    lines = ["# level comparator model parameters, SI units",
             f"offset_normal_v {results['offset_normal_v']:.6e}",
             f"offset_chopped_v {results['offset_chopped_v']:.6e}"]
    for scale in SCALES:
        for j in (-3, -1, 1, 3):
            lines.append(f"ladder {scale} {j} {results['ladder'][scale][j]:.6e}")
    lines += [f"decision_time_s {results['decision_time_s']:.6e}",
              f"pad_load_f {results['pad_load_f']:.6e}"]
    (directory / "comparator.txt").write_text("\n".join(lines) + "\n")


def run(env, directory):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    try:
        subcircuits = read_subcircuits([Path(env["netlist"]).read_text()])
    except NetlistError as error:
        raise BenchError(str(error))
    if "level_comparator" not in subcircuits:
        raise BenchError("level_comparator is not defined")
    devices = []
    ports = subcircuits["level_comparator"][0]
    if len(ports) != len(DUT_PORTS):
        raise BenchError(f"level_comparator has {len(ports)} ports, the bench drives {len(DUT_PORTS)}")
    mapping = {port: ("0" if node == "0" else node) for port, node in zip(ports, DUT_PORTS)}
    flatten(subcircuits, "level_comparator", "xdut", mapping, devices)

    # The ladder's operating points and the trip sweeps are most of the
    # block's time, so they run in sessions side by side.
    RUN_SECONDS.clear()
    STEPPED.clear()
    seed = seed_session(env, directory) if hot_start.hot(env["temp"]) else None
    chunks = [SCALES[start:start + LADDER_CHUNK] for start in range(0, len(SCALES), LADDER_CHUNK)]
    runs = side_by_side(*[lambda j=j: static_session(env, directory, (j,), loads=j == 3, seed=seed)
                          for j in (3, 1, -1, -3)],
                        *[lambda chunk=chunk, index=index: ladder_session(env, directory, chunk, f"ladder{index}",
                                                                          seed)
                          for index, chunk in enumerate(chunks)])
    static = {}
    for figures in runs:
        static.update(figures)
    transient = transient_session(env, directory, static, seed)

    extremes = Extremes(devices)
    raws = [f"ladder_s{scale}.raw" for scale in SCALES]
    raws += [f"sweep_{tag(j)}_c{chop}.raw" for j in (3, 1, -1, -3) for chop in (0, 1)]
    raws += ["transient.raw"]
    for raw in raws:
        extremes.scan(read_raw(directory / raw), raw.removesuffix(".raw"))
    bias_off = Extremes(devices)
    for raw in ("off_enable.raw", "off_iref.raw"):
        bias_off.scan(read_raw(directory / raw), raw.removesuffix(".raw"))

    results = {"ladder": {scale: {j: static[f"ladder_{tag(j)}_s{scale}"] for j in TAPS}
                          for scale in SCALES}}
    figures = {}
    offsets = {0: [], 1: []}
    for j in (3, 1, -1, -3):
        for chop in (0, 1):
            name = f"{tag(j)}_c{chop}"
            offset = static[f"trip_{name}"] - static[f"ref_{name}"]
            offsets[chop].append(offset)
            figures[f"offset_{'chopped' if chop else 'normal'}_{tag(j)}_mv"] = 1e3 * offset
    results["offset_normal_v"] = sum(offsets[0]) / len(offsets[0])
    results["offset_chopped_v"] = sum(offsets[1]) / len(offsets[1])
    figures["offset_normal_mv"] = 1e3 * results["offset_normal_v"]
    figures["offset_chopped_mv"] = 1e3 * results["offset_chopped_v"]
    figures["offset_midpoint_mv"] = 0.5 * (figures["offset_normal_mv"] + figures["offset_chopped_mv"])

    for scale in (SCALES[0], RESET_SCALE, SCALES[-1]):
        suffix = "" if scale == RESET_SCALE else f"_scale{scale}"
        for j in (-3, -1, 1, 3):
            figures[f"ladder_{tag(j)}_mv{suffix}"] = 1e3 * results["ladder"][scale][j]
    unit = results["ladder"][RESET_SCALE][3] / 3
    steps = [100 * (results["ladder"][scale + 1][3] - results["ladder"][scale][3]) / 3 / unit
             for scale in SCALES[:-1]]
    figures["ladder_step_pct"] = sum(steps) / len(steps)
    figures["ladder_step_min_pct"] = min(steps)
    figures["ladder_step_max_pct"] = max(steps)
    figures["ladder_unit_mv"] = 1e3 * unit

    if transient["decision_start"] < env["vdd"] / 2:
        raise BenchError("decision was low before chop was set, so the input did not exceed the trip point")
    results["decision_time_s"] = max(transient["delay_chop_set"], transient["delay_chop_clear"])
    figures["decision_time_ns"] = 1e9 * results["decision_time_s"]
    figures["decision_time_chop_set_ns"] = 1e9 * transient["delay_chop_set"]
    figures["decision_time_chop_clear_ns"] = 1e9 * transient["delay_chop_clear"]

    results["pad_load_f"] = max(static["pad_load_p_max"], static["pad_load_n_max"])
    figures["pad_load_ff"] = 1e15 * results["pad_load_f"]
    figures["pad_load_1ghz_ff"] = 1e15 * max(static["pad_load_p_1g"], static["pad_load_n_1g"])
    figures["pad_load_5ghz_ff"] = 1e15 * static["pad_load_p_5g"]

    figures["supply_current_ma"] = 1e3 * static[f"current_s{RESET_SCALE}"]
    figures["supply_current_max_ma"] = 1e3 * max(static[f"current_s{scale}"] for scale in SCALES)
    figures["supply_current_disabled_ma"] = 1e3 * static["current_disabled"]
    figures["supply_current_no_iref_ma"] = 1e3 * static["current_no_iref"]

    labels = {"hbt_vce": "worst_hbt_vce", "hbt_vbc_forward": "worst_hbt_vbc_forward",
              "hbt_vbe_reverse": "worst_hbt_vbe_reverse", "thin_oxide": "worst_thin_oxide"}
    devices_named = {}
    for prefix, source in (("", extremes), ("bias_off_", bias_off)):
        for key, label in labels.items():
            value, device, where = source.worst[key]
            figures[f"{prefix}{label}_v"] = value
            devices_named[f"{prefix}{label}_device"] = f"{device} ({where})"

    write_parameters(directory, results)
    results["figures"] = figures
    results["runs"] = {name: (RUN_SECONDS[name], STEPPED[name]) for name in RUN_SECONDS}
    results["devices"] = devices_named
    return results


def main():
    env = bench_environment("level_comparator")
    try:
        results = run(env, env["dir"])
    except BenchError as error:
        print(f"level_comparator: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in results["figures"].items():
        if math.isnan(value) or math.isinf(value):
            print(f"level_comparator: {name} is not a number", file=sys.stderr)
            sys.exit(1)
        print(f"{name} = {value:.6g}")
    for name, device in results["devices"].items():
        print(f"{name}: {device}")
    for name, (seconds, stepped) in results["runs"].items():
        print(f"cpu_s_{name} = {seconds:.6g}")
        print(f"stepped_points_{name} = {stepped}")
    print(f"stepped_points = {sum(stepped for _, stepped in results['runs'].values())}")
    print(f"seed = {os.environ.get('SIGNOFF_SEED', 'none')}")


if __name__ == "__main__":
    main()
