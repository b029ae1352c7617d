#!/usr/bin/env python3
# ==============================================================================
# channel_post.py - channel pulse response against FFT of S21
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

BIN = 25e6                  # ac sweep step and FFT bin spacing (Hz)
STEP = 1e-12                # transient grid after linearize (s)
SYMBOL = 100e-12
PULSE_CENTRE = 155e-12      # middle of the 100 ps source pulse


def fail(message):
    sys.exit(f"channel_post.py: {message}")


def table(path, columns, rows):
    if not path.is_file():
        fail(f"{path} is missing; the deck did not write it")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        fail(f"{path} is garbled: {error}")
    if data.shape[1] != columns or data.shape[0] < rows:
        fail(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, expected "
             f"at least {rows} rows of {columns}")
    if not np.all(np.isfinite(data)):
        fail(f"{path} holds values that are not numbers")
    return data


# ------------------------------------------------------------------------------
# Read the run
# ------------------------------------------------------------------------------

if "SIGNOFF_DIR" not in os.environ:
    fail("SIGNOFF_DIR is not set")
folder = Path(os.environ["SIGNOFF_DIR"])

ac = table(folder / "channel_ac.txt", 3, 4000)
dc = table(folder / "channel_dc.txt", 3, 1)
pulse = table(folder / "channel_pulse.txt", 4, 2000)

bins = np.rint(ac[:, 0] / BIN)
if np.any(np.abs(ac[:, 0] - bins * BIN) > 1.0) or np.any(np.diff(bins) != 1) or bins[0] != 1:
    fail("channel_ac.txt is not on the 25 MHz grid from 25 MHz up")
time = pulse[:, 0]
if np.any(np.abs(np.diff(time) - STEP) > 1e-15) or abs(time[0]) > 1e-15:
    fail("channel_pulse.txt is not on a uniform 1 ps grid from 0")

# ------------------------------------------------------------------------------
# Pulse from the FFT of S21
# ------------------------------------------------------------------------------
# The source voltage is the open-circuit differential one, so the far-end
# voltage is S21/2 times it with matched terminations.
source, far, lane = pulse[:, 1], pulse[:, 2], pulse[:, 3]
sdd21 = np.concatenate([[dc[0, 1] + 1j * dc[0, 2]], ac[:, 1] + 1j * ac[:, 2]])

points = int(round(1 / (BIN * STEP)))
if len(time) > points // 2:
    fail("the transient is longer than half the FFT window")
spectrum = np.fft.rfft(source, points)
response = np.zeros_like(spectrum)
response[:len(sdd21)] = spectrum[:len(sdd21)] * sdd21 / 2
expected = np.fft.irfft(response, points)[:len(time)]

peak = np.max(np.abs(far))
if peak <= 0:
    fail("the transient far-end pulse is flat")
error_pct = 100 * np.max(np.abs(far - expected)) / peak

# ------------------------------------------------------------------------------
# Cursors
# ------------------------------------------------------------------------------

def cursors(wave):
    main_index = int(np.argmax(wave))
    main_time = time[main_index]
    values = [np.interp(main_time + k * SYMBOL, time, wave) for k in (-1, 1, 2, 3)]
    return main_time, wave[main_index], [100 * v / wave[main_index] for v in values]


far_time, far_main, far_cursors = cursors(far)
lane_time, lane_main, lane_cursors = cursors(lane)
loss_5ghz = -20 * np.log10(np.abs(sdd21[int(round(5e9 / BIN))]))

print(f"fft_loss_5ghz_db = {loss_5ghz:.3f}")
print(f"pulse_fft_error_pct = {error_pct:.3f}")
print(f"pulse_delay_ps = {(far_time - PULSE_CENTRE) * 1e12:.1f}")
print(f"pulse_peak_mv = {far_main * 1e3:.2f}")
print(f"pulse_pre1_pct = {far_cursors[0]:.2f}")
print(f"pulse_post1_pct = {far_cursors[1]:.2f}")
print(f"pulse_post2_pct = {far_cursors[2]:.2f}")
print(f"pulse_post3_pct = {far_cursors[3]:.2f}")
print(f"lane_pulse_peak_mv = {lane_main * 1e3:.2f}")
print(f"lane_pulse_pre1_pct = {lane_cursors[0]:.2f}")
print(f"lane_pulse_post1_pct = {lane_cursors[1]:.2f}")
print(f"lane_pulse_post2_pct = {lane_cursors[2]:.2f}")
print(f"lane_pulse_post3_pct = {lane_cursors[3]:.2f}")
