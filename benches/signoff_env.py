# ==============================================================================
# signoff_env.py - the inputs that signoff hands a command bench
# ==============================================================================
# signoff starts a command bench with the corner's header, the netlist, the
# run folder, the corner's name, its supplies and its temperature in the
# environment. Every command bench of the lane reads them here, and a bench
# started with one of them missing or unreadable stops with a message naming
# it and exits non-zero.

import atexit
import math
import os
import resource
import sys
from pathlib import Path

NAMES = {
    "header": "SIGNOFF_HEADER",
    "netlist": "SIGNOFF_NETLIST",
    "dir": "SIGNOFF_DIR",
    "corner": "SIGNOFF_CORNER",
    "vdd": "SIGNOFF_VDD",
    "vcc": "SIGNOFF_VCC",
    "temp": "SIGNOFF_TEMP",
}

NUMBERS = ("vdd", "vcc", "temp")


def bench_environment(bench):
    """The bench's inputs as a dict, or exit 1 with a message under bench's name."""
    env = {}
    for key, name in NAMES.items():
        text = os.environ.get(name)
        if text is None or not text.strip():
            print(f"{bench}: {name} is not set; the bench runs under signoff", file=sys.stderr)
            sys.exit(1)
        if key in NUMBERS:
            try:
                env[key] = float(text)
            except ValueError:
                env[key] = math.nan
            if not math.isfinite(env[key]):
                print(f"{bench}: {name} is {text!r}, not a finite number", file=sys.stderr)
                sys.exit(1)
        elif key == "dir":
            env[key] = Path(text)
        else:
            env[key] = text
    return env


# ngspice's own timer follows the wall clock under load, so a bench's CPU is
# the operating system's account of every child it has waited for.
def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def report_cpu(prefix=""):
    def report():
        print(f"{prefix}cpu_children_s = {children_cpu_s():.1f}", flush=True)
    atexit.register(report)
