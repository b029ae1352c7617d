#!/usr/bin/env python3
# ==============================================================================
# trim_cycle.py - trim passes and fixed points on a driver plant
# ==============================================================================
"""Trim passes of the logic's rule, worked on a driver bench's plant files.

usage: trim_cycle.py RUN_DIR [PASSES]

RUN_DIR holds cells.txt and comparator.txt of one driver run. Each item
takes the code that the loop ends on when its comparator readings do not
change during the item: the middle of the band where the two polarities
disagree, or else the highest code that asks for a step up. The script
prints the codes after each pass from the reset codes, the level ratio of
the plant there, and every set of codes that no pass would change.
"""

import sys
from pathlib import Path

TRIM_TOP = 16
SCALE_TOP = 31
SCALE_RESET = 18
TRIM_RESET = 8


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
        sys.exit(f"trim_cycle: {directory} holds no whole plant")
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
# Items
# ------------------------------------------------------------------------------

def settle(readings, top):
    band = [code for code in range(top + 1) if not readings(code)[0]]
    if band:
        return (min(band) + max(band)) // 2
    up = [code for code in range(top + 1) if readings(code)[1]]
    return max(up) if up else 0


def scale_item(plant, scale, trim1, trim2, trim3):
    return settle(lambda code: plant.reading(plant.level(3, (trim1, trim2, trim3)) - plant.ladder[code, 3]),
                  SCALE_TOP)


def cell1_item(plant, scale, trim1, trim2, trim3):
    def readings(code):
        agree, above = plant.reading(plant.level(1, (code, trim2, trim3)) - plant.ladder[scale, -1])
        return agree, not above
    return settle(readings, TRIM_TOP)


def cell3_item(plant, scale, trim1, trim2, trim3):
    return settle(lambda code: plant.reading(plant.level(2, (trim1, trim2, code)) - plant.ladder[scale, 1]),
                  TRIM_TOP)


def one_pass(plant, scale, trim1, trim2, trim3):
    scale = scale_item(plant, scale, trim1, trim2, trim3)
    trim1 = cell1_item(plant, scale, trim1, trim2, trim3)
    trim3 = cell3_item(plant, scale, trim1, trim2, trim3)
    return scale, trim1, trim3


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def main():
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__.strip().splitlines()[2])
    plant = Plant(Path(sys.argv[1]))
    passes = int(sys.argv[2]) if len(sys.argv) == 3 else 8

    print("pass  scale  trim1  trim3  ratio")
    scale, trim1, trim3 = SCALE_RESET, TRIM_RESET, TRIM_RESET
    for number in range(passes):
        scale, trim1, trim3 = one_pass(plant, scale, trim1, TRIM_RESET, trim3)
        print(f"{number:4d}  {scale:5d}  {trim1:5d}  {trim3:5d}  "
              f"{plant.ratio((trim1, TRIM_RESET, trim3)):.5f}")

    fixed = [(scale, trim1, trim3)
             for scale in range(SCALE_TOP + 1)
             for trim1 in range(TRIM_TOP + 1)
             for trim3 in range(TRIM_TOP + 1)
             if one_pass(plant, scale, trim1, TRIM_RESET, trim3) == (scale, trim1, trim3)]
    print("fixed points:", ", ".join(f"scale {s}, trim1 {a}, trim3 {b}" for s, a, b in fixed) or "none")


if __name__ == "__main__":
    main()
