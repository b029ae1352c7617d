#!/usr/bin/env python3
# ==============================================================================
# plot_eye.py - far-end eye plot from a lane run
# ==============================================================================

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_eye.py RUN_FOLDER OUTPUT.png")
    run = Path(sys.argv[1])
    dump = run / "eye.txt"
    if not dump.exists():
        sys.exit(f"plot_eye: {dump} is missing; run the lane bench first")

    times, values = [], []
    for line in dump.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) < 2:
            sys.exit(f"plot_eye: unreadable line in {dump}: {line!r}")
        times.append(float(fields[0]) * 1e12)
        values.append(float(fields[1]) * 1e3)
    if not times:
        sys.exit(f"plot_eye: {dump} holds no samples")

    figures = {}
    log = run / "command.log"
    if log.exists():
        for line in log.read_text().splitlines():
            if " = " in line:
                key, _, value = line.partition(" = ")
                figures[key.strip()] = value.strip()

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(times, values, ",", color="tab:blue", alpha=0.5)
    axes.set_xlabel("time within two UI (ps)")
    axes.set_ylabel("RXP - RXN (mV)")
    title = "Far-end eye, lane bench at tt, schematic netlists"
    if "tap_code" in figures:
        title += f", tap {figures['tap_code']}"
    axes.set_title(title, fontsize=9)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
