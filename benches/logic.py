#!/usr/bin/env python3
# ==============================================================================
# logic.py - logic bench: lint, Yosys read, Verilator bench, Icarus reset test
# ==============================================================================

import re
import shutil
import subprocess
import sys
from pathlib import Path

from signoff_env import report_cpu

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "logic"
RTL = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
RESET_TB = ROOT / "rtl" / "tests" / "reset_tb.sv"
CASES = ROOT / "tests" / "cases" / "logic"
FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)\s*$")


def fail(message):
    print(f"logic: {message}", file=sys.stderr)
    sys.exit(1)


def run(step, command, log_name):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (BUILD / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        fail(f"{step} exited with status {result.returncode}")
    return result.stdout + result.stderr


def figures(text, names, step):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2)
    missing = [name for name in names if name not in found]
    if missing:
        fail(f"{step} printed no {', '.join(missing)}")
    return found


def main():
    report_cpu()
    if not RTL:
        fail("no SystemVerilog in rtl/")
    shutil.rmtree(BUILD, ignore_errors=True)
    BUILD.mkdir(parents=True)

    # --------------------------------------------------------------------------
    # Lint and synthesis read
    # --------------------------------------------------------------------------

    lint = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "biotex_logic", *RTL],
                          cwd=ROOT, capture_output=True, text=True)
    (BUILD / "lint.log").write_text(lint.stdout + lint.stderr)
    warnings = sum(1 for line in lint.stderr.splitlines() if line.startswith("%Warning"))
    errors = sum(1 for line in lint.stderr.splitlines() if line.startswith("%Error"))
    if errors and not warnings:
        sys.stderr.write(lint.stderr)
        fail("verilator lint reported errors")

    run("yosys", ["yosys", "-q", "-l", str(BUILD / "yosys_full.log"), "-p",
                  f"read_slang {' '.join(RTL)}; hierarchy -top biotex_logic; synth"], "yosys.log")

    # --------------------------------------------------------------------------
    # Verilator bench
    # --------------------------------------------------------------------------

    run("cmake configure", ["cmake", "-S", "model/logic", "-B", str(BUILD), "-DCMAKE_BUILD_TYPE=Release"],
        "cmake.log")
    run("cmake build", ["cmake", "--build", str(BUILD), "-j", "2"], "build.log")
    bench = run("logic bench", [str(BUILD / "biotex_logic_bench"), str(CASES)], "bench.log")
    bench_figures = figures(bench, ["failures", "checks", "cal_fail_flagged"], "logic bench")
    for line in bench.splitlines():
        if line.startswith("miss:"):
            print(line)

    # --------------------------------------------------------------------------
    # Icarus reset test
    # --------------------------------------------------------------------------

    run("iverilog", ["iverilog", "-g2012", "-o", str(BUILD / "reset_tb"), *RTL, str(RESET_TB)],
        "iverilog.log")
    reset = run("vvp", ["vvp", "-n", str(BUILD / "reset_tb")], "reset.log")
    reset_figures = figures(reset, ["reset_unknown_outputs"], "reset test")

    for name in ["failures", "checks", "cal_fail_flagged"]:
        print(f"{name} = {bench_figures[name]}")
    print(f"reset_unknown_outputs = {reset_figures['reset_unknown_outputs']}")
    print(f"lint_warnings = {warnings}")

    if warnings or lint.returncode != 0:
        sys.stderr.write(lint.stderr)
        fail(f"verilator lint gave {warnings} warnings")


if __name__ == "__main__":
    main()
