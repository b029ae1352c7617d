#!/usr/bin/env python3
# ==============================================================================
# step_record_test.py - step record baseline and clock ripple
# ==============================================================================

import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model_params import (BASELINE_FROM, PAIR, RECORD, ROW_STEP, UI, ModelParamsError,  # noqa: E402
                          clock_profile, far_response, without_alternating_ripple)

EDGE = 1.2e-9
ARRIVAL = 1.25e-9                      # after the edge
STEP = 0.2                             # settled far-end step (V)
RIPPLE_UI = 3e-3                       # repeats every UI
RIPPLE_CLOCK = 2e-3                    # repeats every clock period


def ripple(time_axis, scale=1.0):
    return scale * (RIPPLE_UI * np.sin(2 * np.pi * time_axis / UI + 0.4) +
                    RIPPLE_CLOCK * np.sin(2 * np.pi * time_axis / PAIR + 1.1))


def settling(time_axis):
    since = np.clip(time_axis - EDGE - ARRIVAL, 0.0, None)
    return STEP * (1.0 - np.exp(-since / 60e-12)) * (time_axis > EDGE + ARRIVAL)


def step_run(offset=-0.23, swap=False):
    """Far end of a step run with a clock ripple that shrinks once the step has arrived."""
    time_axis = np.arange(0.0, EDGE + RECORD + 50e-12, 0.5e-12)
    arrived = time_axis > EDGE + ARRIVAL
    far = offset + settling(time_axis) + ripple(time_axis, np.where(arrived, 0.4, 1.0))
    plus, minus = 0.5 * far, -0.5 * far
    if swap:
        plus, minus = minus, plus
    return {"time": time_axis, "v(rxp)": plus, "v(rxn)": minus}


class ClockProfile(unittest.TestCase):
    def test_known_period(self):
        time_axis = np.arange(0.0, 2e-9, 0.5e-12)
        values = 0.005 + ripple(time_axis)
        start = 0.6e-9
        profile = clock_profile(time_axis, values, start)
        expected = 0.005 + ripple(start + np.arange(len(profile)) * ROW_STEP)
        self.assertEqual(len(profile), round(PAIR / ROW_STEP))
        self.assertLess(np.max(np.abs(profile - expected)), 1e-6)

    def test_short_record(self):
        time_axis = np.arange(0.0, 0.9e-9, 1e-12)
        with self.assertRaises(ModelParamsError):
            clock_profile(time_axis, np.zeros_like(time_axis), 0.6e-9)

    def test_not_a_number(self):
        time_axis = np.arange(0.0, 2e-9, 1e-12)
        values = np.zeros_like(time_axis)
        values[700] = np.nan
        with self.assertRaises(ModelParamsError):
            clock_profile(time_axis, values, 0.6e-9)


class FarResponse(unittest.TestCase):
    def rows(self, raw):
        time_axis, response = far_response(raw, EDGE)
        grid = EDGE + np.arange(BASELINE_FROM, RECORD + ROW_STEP / 2, ROW_STEP)
        return grid, np.interp(grid, time_axis, response)

    def test_flat_ahead_of_the_step(self):
        grid, rows = self.rows(step_run())
        ahead = grid < EDGE + ARRIVAL
        self.assertLess(np.max(np.abs(rows[ahead])), 1e-5)
        self.assertAlmostEqual(float(np.mean(rows[-400:])), STEP, delta=0.005 * STEP)

    def test_sign(self):
        _, rows = self.rows(step_run(swap=True))
        self.assertAlmostEqual(float(np.mean(rows[-400:])), -STEP, delta=0.005 * STEP)

    def test_missing_far_end(self):
        raw = step_run()
        del raw["v(rxn)"]
        with self.assertRaises(KeyError):
            far_response(raw, EDGE)


class AlternatingRipple(unittest.TestCase):
    def test_removed_after_the_step(self):
        grid = EDGE + np.arange(BASELINE_FROM, RECORD + ROW_STEP / 2, ROW_STEP)
        ramp = 2.5e-3 * (grid - grid[0]) / 1e-9
        rows = settling(grid) + ramp + np.where(grid > EDGE + ARRIVAL, ripple(grid) - ripple(grid, 2.5), 0.0)
        cleaned = without_alternating_ripple(grid, rows)

        # ahead of the crossing nothing moves
        crossing = np.nonzero(np.abs(rows) >= 0.5 * STEP)[0][0]
        self.assertTrue(np.array_equal(cleaned[:crossing], rows[:crossing]))

        # after it the clock-period part goes, the UI part and the tail stay
        settled = slice(len(grid) - 800, len(grid))
        expected = settling(grid) + ramp - 1.5 * RIPPLE_UI * np.sin(2 * np.pi * grid / UI + 0.4)
        self.assertLess(np.max(np.abs(cleaned[settled] - expected[settled])), 0.02 * RIPPLE_CLOCK)
        clock_part = np.abs(np.mean((cleaned[settled] - expected[settled]) *
                                    np.exp(-2j * np.pi * grid[settled] / PAIR)))
        self.assertLess(clock_part, 0.01 * RIPPLE_CLOCK)

    def test_negative_step(self):
        grid = EDGE + np.arange(BASELINE_FROM, RECORD + ROW_STEP / 2, ROW_STEP)
        rows = -settling(grid) + np.where(grid > EDGE + ARRIVAL, ripple(grid), 0.0)
        cleaned = without_alternating_ripple(grid, rows)
        expected = -settling(grid) + RIPPLE_UI * np.sin(2 * np.pi * grid / UI + 0.4)
        self.assertLess(np.max(np.abs(cleaned[-800:] - expected[-800:])), 0.02 * RIPPLE_CLOCK)

    def test_garbled_rows(self):
        grid = EDGE + np.arange(BASELINE_FROM, RECORD + ROW_STEP / 2, ROW_STEP)
        rows = settling(grid)
        rows[-5] = np.nan
        with self.assertRaises(ModelParamsError):
            without_alternating_ripple(grid, rows)
        with self.assertRaises(ModelParamsError):
            without_alternating_ripple(grid[:300], settling(grid[:300]))
        with self.assertRaises(ModelParamsError):
            without_alternating_ripple(grid, np.zeros_like(grid))


if __name__ == "__main__":
    unittest.main()
