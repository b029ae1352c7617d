#!/usr/bin/env python3
# ==============================================================================
# plot_levels.py - level ratio before and after trim, per corner and seed
# ==============================================================================
"""Level ratio before and after trim over corners and mismatch samples.

usage: plot_levels.py [--label TEXT] RUN [RUN ...] OUTPUT.png

Reads the driver bench's printed figures (command.log of every corner and
sample folder under RUN/spec/driver/). A sample that printed its ratio
before trim but none after it (CAL_FAIL, or a run that stopped later) is
marked on the limit line, and a sample that printed neither is named under
the plot. The label, or else the run folders, is printed on the figure to
name the run it was drawn from. `make level-plot` runs all four corners.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "slow", "slow_cold", "fast")
FOLDER = re.compile(r"^(?P<corner>[a-z_]+?)(?:_sample_(?P<seed>\d+))?$")
FIGURE = re.compile(r"^(level_ratio_(?:un)?trimmed) = (\S+)$", re.MULTILINE)
LIMIT = 0.95
STRETCH = 0.98


def collect(runs):
    found = {}
    for run in runs:
        for log in sorted(Path(run).glob("spec/driver/*/command.log")):
            match = FOLDER.match(log.parent.name)
            if not match or match["corner"] not in CORNERS:
                continue
            figures = dict((name, float(value)) for name, value in FIGURE.findall(log.read_text()))
            seed = int(match["seed"]) if match["seed"] else 0
            found[(match["corner"], seed)] = figures
    return found


def main():
    arguments = sys.argv[1:]
    label = None
    if arguments[:1] == ["--label"] and len(arguments) > 1:
        label, arguments = arguments[1], arguments[2:]
    if len(arguments) < 2:
        sys.exit("usage: plot_levels.py [--label TEXT] RUN [RUN ...] OUTPUT.png")
    runs, output = arguments[:-1], Path(arguments[-1])
    found = collect(runs)
    if not found:
        sys.exit("plot_levels: no driver figures under " + ", ".join(runs))

    corners = [corner for corner in CORNERS if any(key[0] == corner for key in found)]
    figure, axes = plt.subplots(figsize=(7.5, 4.2))
    missing = []
    shown = {"before": False, "after": False, "none": False}
    for position, corner in enumerate(corners):
        seeds = sorted(seed for (name, seed) in found if name == corner)
        for offset, seed in enumerate(seeds):
            x = position + 0.12 * (offset - (len(seeds) - 1) / 2)
            values = found[(corner, seed)]
            if "level_ratio_untrimmed" not in values:
                missing.append(f"{corner} seed {seed}")
                continue
            axes.plot(x, values["level_ratio_untrimmed"], "o", color="tab:gray", mfc="none",
                      label=None if shown["before"] else "before trim (reset codes)")
            shown["before"] = True
            if "level_ratio_trimmed" in values:
                axes.plot(x, values["level_ratio_trimmed"], "o", color="tab:blue",
                          label=None if shown["after"] else "after trim")
                shown["after"] = True
            else:
                axes.plot(x, LIMIT, "x", color="tab:red", markersize=8,
                          label=None if shown["none"] else "no figure after trim")
                shown["none"] = True
    axes.axhline(LIMIT, color="tab:red", linestyle="--", linewidth=1, label=f"limit {LIMIT}")
    axes.axhline(STRETCH, color="tab:orange", linestyle=":", linewidth=1, label=f"stretch {STRETCH}")
    axes.set_xticks(range(len(corners)))
    axes.set_xticklabels(corners)
    axes.set_ylabel("3 x smallest step / (V3 - V0)")
    seeds = sorted({seed for _, seed in found})
    axes.set_title("Driver bench level ratio, seeds " + ", ".join(str(seed) for seed in seeds)
                   + " (0 is the nominal run)", fontsize=10)
    axes.grid(axis="y", alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    footer = "run: " + (label or ", ".join(str(Path(run)) for run in runs))
    if missing:
        footer += "; no figure printed: " + ", ".join(missing)
    figure.text(0.01, 0.01, footer, fontsize=6, color="gray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=120)


if __name__ == "__main__":
    main()
