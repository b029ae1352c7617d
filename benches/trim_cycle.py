#!/usr/bin/env python3
# ==============================================================================
# trim_cycle.py - the logic's trim rule worked on driver plants
# ==============================================================================
"""Trim passes and the last pass's judgement, worked on driver plant files.

usage: trim_cycle.py [--passes N] [--summary FILE] [--rtl BIOTEX_TRIM] RUN_DIR...

Each RUN_DIR holds cells.txt and comparator.txt of one driver run. Every
item walks its code comparison by comparison as biotex_trim_loop does, and
the last pass is judged as there: settled, dithering (ended at the middle
of the last two passes' codes) or unsettled, unless an item fails on its
range first. The script prints the passes, the judgement, the final codes
and the plant's level ratio before and after trim. With --passes N it also
prints N further passes from the reset codes and every set of codes that a
pass leaves unchanged. With --rtl it also runs biotex_trim on each plant
and counts the plants whose codes or flags differ from the script's.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

TRIM_TOP = 16
SCALE_TOP = 31
SCALE_RESET = 18
TRIM_RESET = 8
PASSES = 4
DITHER_SCALE = 2
BINDING_RATIO = 0.95
STRETCH_RATIO = 0.98


# ------------------------------------------------------------------------------
# Plant
# ------------------------------------------------------------------------------

def read_plant(directory):
    cells, ladder, offsets, load = {}, {}, {}, None
    for line in (directory / "cells.txt").read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == "main":
            cells[int(fields[1]), int(fields[2])] = float(fields[3])
        elif fields and fields[0] == "load_ohm":
            load = float(fields[1])
    for line in (directory / "comparator.txt").read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == "ladder":
            ladder[int(fields[1]), int(fields[2])] = float(fields[3])
        elif fields and fields[0] in ("offset_normal_v", "offset_chopped_v"):
            offsets[fields[0]] = float(fields[1])
    if load is None or len(offsets) != 2 or len(cells) != 3 * (TRIM_TOP + 1) \
            or len(ladder) != 4 * (SCALE_TOP + 1):
        raise ValueError(f"{directory} holds no whole plant")
    return cells, ladder, offsets, load


class Plant:
    def __init__(self, directory):
        self.cells, self.ladder, self.offsets, self.load = read_plant(directory)

    def level(self, level, codes):
        signs = [1 if level > cell else -1 for cell in range(3)]
        return self.load / 2 * sum(sign * self.cells[cell + 1, code]
                                   for cell, (sign, code) in enumerate(zip(signs, codes)))

    def reading(self, difference):
        normal = difference > self.offsets["offset_normal_v"]
        chopped = difference > self.offsets["offset_chopped_v"]
        return normal == chopped, normal

    def ratio(self, codes):
        levels = [self.level(level, codes) for level in range(4)]
        step = min(high - low for low, high in zip(levels, levels[1:]))
        return 3 * step / (levels[3] - levels[0])


# ------------------------------------------------------------------------------
# Items, walked as the RTL walks them
# ------------------------------------------------------------------------------

class RangeFailure(Exception):
    pass


def middle(low, high):
    return (low + high) // 2


def walk(readings, code, top):
    """readings(code) gives (agree, want_up); returns the item's final code."""
    phase, last_step, band_low, band_high = "seek", None, code, code
    while True:
        agree, want_up = readings(code)
        if phase == "seek":
            if not agree:
                band_low = band_high = code
                if code < top:
                    code, phase = code + 1, "up"
                else:
                    code, phase = code - 1, "down"
            elif want_up:
                if last_step == "down":
                    return code
                if code == top:
                    raise RangeFailure
                code, last_step = code + 1, "up"
            else:
                if last_step == "up":
                    return code - 1
                if code == 0:
                    raise RangeFailure
                code, last_step = code - 1, "down"
        elif phase == "up":
            if not agree and code < top:
                band_high, code = code, code + 1
            elif not agree and band_low == 0:
                return middle(band_low, code)
            elif not agree:
                band_high, code, phase = code, band_low - 1, "down"
            elif band_low == 0:
                return middle(band_low, band_high)
            else:
                code, phase = band_low - 1, "down"
        else:
            if not agree and code > 0:
                band_low, code = code, code - 1
            elif not agree:
                return middle(code, band_high)
            else:
                return middle(band_low, band_high)


def one_pass(plant, scale, trim1, trim3):
    trim2 = TRIM_RESET
    scale = walk(lambda code: plant.reading(plant.level(3, (trim1, trim2, trim3)) - plant.ladder[code, 3]),
                 scale, SCALE_TOP)

    # cell 1 sits below its reference when its current is too high
    def cell1_readings(code):
        agree, above = plant.reading(plant.level(1, (code, trim2, trim3)) - plant.ladder[scale, -1])
        return agree, not above

    trim1 = walk(cell1_readings, trim1, TRIM_TOP)
    trim3 = walk(lambda code: plant.reading(plant.level(2, (trim1, trim2, code)) - plant.ladder[scale, 1]),
                 trim3, TRIM_TOP)
    return scale, trim1, trim3


# ------------------------------------------------------------------------------
# Judgement of the last pass and the mid-scale shift
# ------------------------------------------------------------------------------

def judge(before, after):
    moves = [abs(now - then) for now, then in zip(after, before)]
    scale_move, trim1_move, trim3_move = moves
    if not any(moves):
        return "settled", after
    reach = max(scale_move, 1)
    if scale_move <= DITHER_SCALE and max(trim1_move, trim3_move) <= 2 * reach + 1:
        return "dithering", tuple(middle(now, then) for now, then in zip(after, before))
    return "unsettled", after


def centre(trim1, trim2, trim3):
    codes = (trim1, trim2, trim3)
    shift = (49 - sum(codes)) // 3
    shift = min(shift, 24 - max(codes))
    shift = max(shift, 8 - min(codes) if min(codes) <= 8 else 0)
    return tuple(code + shift - 8 for code in codes)


def trim(plant):
    """The logic's whole trim: passes, codes after each, outcome and final codes."""
    scale, trim1, trim3 = SCALE_RESET, TRIM_RESET, TRIM_RESET
    history = []
    for _ in range(PASSES):
        try:
            scale, trim1, trim3 = one_pass(plant, scale, trim1, trim3)
        except RangeFailure:
            return history, "range", None
        history.append((scale, trim1, trim3))
    before = history[-2] if len(history) > 1 else (SCALE_RESET, TRIM_RESET, TRIM_RESET)
    outcome, (scale, trim1, trim3) = judge(before, history[-1])
    if outcome == "unsettled":
        return history, outcome, None
    trim1, trim2, trim3 = centre(trim1, TRIM_RESET, trim3)
    return history, outcome, (trim1, trim2, trim3, scale)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(directory, passes):
    plant = Plant(directory)
    before = plant.ratio((TRIM_RESET, TRIM_RESET, TRIM_RESET))
    history, outcome, final = trim(plant)
    print(f"== {directory}")
    print("pass  scale  trim1  trim3  ratio")
    for number, (scale, trim1, trim3) in enumerate(history, 1):
        print(f"{number:4d}  {scale:5d}  {trim1:5d}  {trim3:5d}  {plant.ratio((trim1, TRIM_RESET, trim3)):.5f}")
    after = plant.ratio(final[:3]) if final else None
    codes = "" if final is None else " codes {} {} {} scale {}".format(*final)
    shown = "none" if after is None else f"{after:.5f}"
    print(f"outcome {outcome}{codes}, ratio before {before:.5f}, after {shown}")

    if passes:
        scale, trim1, trim3 = SCALE_RESET, TRIM_RESET, TRIM_RESET
        further = []
        try:
            for _ in range(passes):
                scale, trim1, trim3 = one_pass(plant, scale, trim1, trim3)
                further.append(f"{scale}/{trim1}/{trim3}")
        except RangeFailure:
            further.append("range")
        print(f"{passes} passes (scale/trim1/trim3):", " ".join(further))
        fixed = []
        for scale in range(SCALE_TOP + 1):
            for trim1 in range(TRIM_TOP + 1):
                for trim3 in range(TRIM_TOP + 1):
                    try:
                        if one_pass(plant, scale, trim1, trim3) == (scale, trim1, trim3):
                            fixed.append(f"{scale}/{trim1}/{trim3}")
                    except RangeFailure:
                        pass
        print("fixed points (scale/trim1/trim3):", " ".join(fixed) or "none")
    return outcome, before, after, final


def rtl_agrees(program, directory, outcome, final):
    run = subprocess.run([str(program), "--params", str(directory)], capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.MULTILINE))
    if run.returncode != 0 or "cal_done" not in figures:
        return False
    if final is None:
        return figures["cal_fail"] == "1" and figures["cal_done"] == "0"
    codes = tuple(int(figures[name]) for name in ("trim1", "trim2", "trim3", "scale"))
    return figures["cal_done"] == "1" and figures["cal_fail"] == "0" and codes == final


def main():
    parser = argparse.ArgumentParser(description=__doc__.strip().splitlines()[0])
    parser.add_argument("runs", nargs="+", type=Path)
    parser.add_argument("--passes", type=int, default=0)
    parser.add_argument("--summary", type=Path)
    parser.add_argument("--rtl", type=Path)
    args = parser.parse_args()

    rows, broken, differing = [], [], []
    for directory in args.runs:
        try:
            outcome, before, after, final = report(directory, args.passes)
        except (OSError, ValueError) as error:
            broken.append(f"{directory}: {error}")
            continue
        rows.append((directory, outcome, before, after))
        if args.rtl and not rtl_agrees(args.rtl, directory, outcome, final):
            differing.append(str(directory))

    lines = [f"{'run':<56} {'outcome':<10} {'before':>8} {'after':>8}"]
    for directory, outcome, before, after in rows:
        shown = "none" if after is None else f"{after:.5f}"
        lines.append(f"{str(directory):<56} {outcome:<10} {before:8.5f} {shown:>8}")
    trimmed = [after for _, _, _, after in rows if after is not None]
    failed = [str(directory) for directory, _, _, after in rows if after is None]
    lines.append(f"plants = {len(rows)}")
    lines.append(f"unreadable_plants = {len(broken)}")
    lines.append(f"cal_fail = {len(failed)}")
    if trimmed:
        lines.append(f"lowest_ratio_after_trim = {min(trimmed):.5f}")
    lines.append(f"at_or_above_{BINDING_RATIO} = {sum(ratio >= BINDING_RATIO for ratio in trimmed)}")
    lines.append(f"at_or_above_{STRETCH_RATIO} = {sum(ratio >= STRETCH_RATIO for ratio in trimmed)}")
    if args.rtl:
        lines.append(f"rtl_differs = {len(differing)}")
    lines += [f"cal_fail: {name}" for name in failed] + [f"unreadable: {line}" for line in broken]
    lines += [f"rtl_differs: {name}" for name in differing]
    print("\n".join(lines))
    if args.summary:
        args.summary.write_text("\n".join(lines) + "\n")
    if broken or failed or differing or not rows or min(trimmed, default=0.0) < BINDING_RATIO:
        sys.exit(1)


if __name__ == "__main__":
    main()
