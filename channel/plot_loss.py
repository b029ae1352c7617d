#!/usr/bin/env python3
# ==============================================================================
# plot_loss.py - channel insertion loss plot
# ==============================================================================

import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "doc" / "plots" / "channel_loss.png"

DECK = f"""channel insertion loss for the plot
.include {ROOT / 'channel' / 'channel.spice'}
vsp       sp     0       dc 0 ac  0.5
vsn       sn     0       dc 0 ac -0.5
rsp       sp     in_p    50
rsn       sn     in_n    50
xch       in_p   in_n    out_p   out_n   channel
rlp       out_p  0       50
rln       out_n  0       50
.control
set num_threads=1
set wr_singlescale
ac lin 800 25e6 20e9
let loss = -db(2 * (v(out_p) - v(out_n)) / (v(sp) - v(sn)))
wrdata loss.txt loss
.endc
.end
"""

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

with tempfile.TemporaryDirectory() as folder:
    Path(folder, "loss.sp").write_text(DECK)
    run = subprocess.run(["ngspice", "-b", "-o", "loss.log", "loss.sp"], cwd=folder,
                         stdout=subprocess.DEVNULL)
    result = Path(folder, "loss.txt")
    if run.returncode != 0 or not result.is_file():
        sys.exit("plot_loss.py: the ac run failed")
    data = np.loadtxt(result, ndmin=2)

if data.shape[1] != 2 or len(data) < 800:
    sys.exit("plot_loss.py: the ac run wrote an unexpected table")
frequency, loss = data[:, 0] / 1e9, data[:, 1]
loss_5ghz = float(np.interp(5.0, frequency, loss))

# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
axes.plot(frequency, -loss, color="tab:blue")
axes.plot([5.0], [-loss_5ghz], "o", color="tab:red")
axes.annotate(f"{loss_5ghz:.2f} dB at 5 GHz", (5.0, -loss_5ghz), xytext=(7.0, -loss_5ghz + 3),
              arrowprops={"arrowstyle": "->"})
axes.set_xlim(0, 20)
axes.set_xlabel("frequency (GHz)")
axes.set_ylabel("SDD21 (dB)")
axes.set_title("Channel differential insertion loss, 100 ohm reference")
axes.grid(True, alpha=0.4)
figure.tight_layout()
OUTPUT.parent.mkdir(parents=True, exist_ok=True)
figure.savefig(OUTPUT)
print(f"wrote {OUTPUT.relative_to(ROOT)}, loss at 5 GHz {loss_5ghz:.3f} dB")
