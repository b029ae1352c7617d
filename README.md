# Biotex

Biotex is a 10 GBd PAM4 transmitter slice (20 Gb/s) in IHP SG13G2. It takes a 128-bit word of 64 Gray-coded symbols at 156.25 MHz and drives a differential current-mode signal into a coupled stripline and package with 7 dB of loss at 5 GHz. The data path is built like a current-steering data converter: the last retiming sits directly at the switches of cascoded current sources, and each of the three main and three post-cursor tap cells makes the full-rate edge itself in a CML 2:1 mux-switch clocked at 5 GHz. The serialiser is sg13_lv CMOS at 1.2 V down to 1.25 Gb/s and npn13G2 CML at 2.5 V above it.

## 1. Block diagram

The drawing shows one bit stream of the data path (MSB and LSB each have their own) and the shared output stage.

```
 WORD[127:0] -> logic 64:32 --32--> serialiser_cmos 32:8 --8--> level_shifter --8--> serialiser_cml 8:2
 (156.25 MHz)   (312.5 MHz)         (312.5 / 625 MHz)                               (1.25 / 2.5 GHz)
                                                                                         | even, odd
                                                                                         v
                      MSB and LSB, even and odd --> 2 x gray_decoder --> output_stage
                                                                          | output_core (drawn): half-rate latches,
                                                                          |   1 UI delay, clock followers, 3 main cells
                                                                          |   5 mA, 3 tap cells, mux-switches at 5 GHz,
                                                                          |   sources, termination
                                                                          | output_support: 5 GHz chain, trim and tap
                                                                          |   segments, dummy load, cascode bias
                                                                          v
                           pad_esd (200 fF) -- PADP/PADN -- package + coupled stripline -- 200 fF, 2 x 50 ohm
```

A set thermometer bit steers its cell's current into PADN, so PADP minus PADN rises with the level, and Gray 10 is the highest level. Every 2:1 serialising rank with N inputs pairs input k with input k + N/2 and sends input k first, so line k of the 32 between logic and serialiser carries symbol k of each 32-symbol group.

### 1.1 Clock and reference inputs

The slice works only with its clocks and reference current driven as the lane bench drives them, and the table below gives those settings.

| Pin | Drive |
|---|---|
| CK5G_P/N, CK2G5_P/N, CK1G25_P/N | 500 mVppd at the pins, DC-coupled from 50 ohm per side centred on VCC minus 0.25 V (terminated to VCC on die), 25 ps edges |
| CK625M, CK312M | 0 to VDD from 50 ohm, 60 ps edges |
| IREF | 100 uA into the pin, from a source of 1 Mohm and 1 pF |
| Clock phases | mid-swing crossing of each clock's first rising edge at its source: CK312M 400 ps, CK625M 980 ps, CK1G25 380 ps, CK2G5 110 ps, CK5G 102 ps (P side), one set at every corner |

The CML clock receivers terminate each pin to VCC on die, so a source that is not centred near VCC leaves them without headroom. IREF sets every tail current, so the swing and the trim range follow its value.

Every lane figure of section 2.1 was simulated with this one set of phases, and no window around it has been measured. The phases place the hand-offs between the CMOS ranks, the CML ranks and the output stage. CK625M rises 580 ps after CK312M, so that rank 1 of the CMOS serialiser has settled when rank 2 selects it. CK1G25 captures the level shifters' data in the middle of its 800 ps bit, and CK2G5 rises 130 ps after each CK1G25 edge. CK5G places the output stage's capture in the middle of the decoders' bit. Clocks lined up on a common edge, as a shared synthesiser gives them by default, move these hand-offs to the edges of their windows.

## 2. Results

The drawn output core (output_core, section 2.6) is simulated from its extracted layout in every bench that holds it, and every other block from its schematic netlist in circuits/, with estimated wire loads. The figures of section 2.2 come from the link model. signoff/pending lists every row and part that is not met. The table below opens the results with every binding row of the specification and every locked row that gates, at its worst corner and sample, with its margin to the limit. Unless a row says otherwise, every figure of sections 2.1, 2.2, 2.4, 2.5 and 2.6 comes from the `.ci/run` on commit 6facc93 in a fresh clone (its spec check, every corner and mismatch sample).

| Row | Limit | Worst figure | Corner | Margin | Run |
|---|---|---|---|---|---|
| PRBS7 symbol errors, transistors | 0 | 0 of 128 | every corner | met, output core extracted | lane bench |
| Symbols checked | at least 127 | 128 | every corner | 1 | lane bench |
| Eye height, lower | at least 50 mV | 93.0 mV | slow | 43.0 mV | lane bench |
| Eye height, middle | at least 50 mV | 93.7 mV | slow | 43.7 mV | lane bench |
| Eye height, upper | at least 50 mV | 99.8 mV | slow | 49.8 mV | lane bench |
| Model against transistor eyes | at most 20 % | 14.70 % | slow | 5.30 % | lane bench |
| VCC bounce on die | at most 30 mVpp | 9.67 mVpp | tt | 20.33 mVpp | lane bench |
| Energy per bit | at most 20 pJ/bit at tt | 15.23 pJ/bit | tt | 4.77 pJ/bit | lane bench |
| Outer swing, tap off, levels held | at least 0.65 Vppd at slow and slow_cold | 0.6807 Vppd | slow, sample 3 (0.6879 without mismatch) | 0.0307 Vppd | driver bench |
| Level ratio after trim | at least 0.95 | 0.98799 | fast, sample 5 | 0.03799 | driver bench, every sample trims |
| Level pairs out of order | 0 | 0 | every corner | met | driver bench |
| De-emphasis at tap code 7 | at least 6 dB | 6.321 dB | fast | 0.321 dB | driver bench |
| De-emphasis at tap code 0 | at most 0.1 dB | 0.0000 dB | every corner | 0.1 dB | driver bench |
| De-emphasis reversals | 0 | 0 | every corner | met | driver bench |
| VCC current spread over held levels | at most 1 % | 0.0014 % | slow | 0.9986 % | driver bench |
| VCC current spread over codes | at most 1 % | 0.588 % | fast | 0.412 % | driver bench |
| Differential return loss to 5 GHz | at least 10 dB | 10.356 dB at tap code 7 | slow | 0.356 dB | return_loss bench at tap codes 0 and 7, output core extracted |
| Trim calibrated on the model (cal_fail) | 0 | 0 at every corner | every corner | met | model stage of the lane bench |
| Zero-order-hold roll-off at Nyquist | 3.87 to 3.97 dB | 3.922 dB | every corner | 0.048 dB | model stage of the lane bench |
| 5 GHz clock skew between the six cells (block row) | at most 2 ps | 1.217 ps | slow_cold | 0.783 ps | skew bench of signoff/output_stage.toml, extracted |

### 2.1 Lane

The lane bench runs the whole slice on transistors, from the logic's last stage to the far-end receiver, and sends 128 PRBS7 symbols after one word of preamble. It first makes the block runs and the trim and model runs of section 2.2 at its corner, and then runs the lane with the model's tap code and the logic's trim codes. Its 64 line buffers are driven with the line values recorded from the Verilated logic in run with PRBS7 selected (biotex_lines), and the far end is compared with the bench's own PRBS7 stream. The level comparator sits on the pads, enabled at the operating points and disabled 200 ps into the transient as the sequencer leaves it in run (design note 6.11). At slow every operating point starts with every HBT marked off from nodesets of the copy without self-heating at the corner, and the transient's own operating point converges by plain Newton (design note 6.13). The power-up holds the clocks still, and where it ends with a latch of the output stage balanced, as at slow and slow_cold, the copy's operating point starts that latch from nodesets on the level-0 side of the model stage's seed (design note 6.14). Where the copy's operating point still leaves a latch balanced, the transient's operating point holds it at the level-0 side by .ic. The bench checks its start at t=0: every latch pair of the output stage must hold a side by 50 mV, and the far end must lie within 20 % of a level step of the link model's DC level for the symbols that its main and post-cursor latches hold. The bench fails otherwise.

The table below gives the lane at each corner from the `.ci/run` on commit 6facc93, on the extracted output core. The simulated figures repeat between runs of the same tree. The CPU times are the operating system's account of each ngspice run.

| Figure | tt | slow | slow_cold | fast | Limit |
|---|---|---|---|---|---|
| Netlist of output_core | extracted | extracted | extracted | extracted |  |
| Symbol errors | 0 | 0 | 0 | 0 | 0 |
| Symbols checked | 128 | 128 | 128 | 128 | at least 127 |
| Eye height, lower, middle, upper (mV) | 114.9, 118.8, 117.7 | 93.0, 93.7, 99.8 | 109.5, 116.1, 116.2 | 131.2, 132.4, 133.0 | at least 50 |
| Model eye error, largest of the three (%) | 9.61 | 14.70 | 4.59 | 1.80 | at most 20 |
| VCC bounce on die (mVpp) | 9.67 | 7.98 | 9.32 | 8.70 | at most 30 |
| VCC and VDD current (mA) | 121.10, 1.50 | 116.62, 1.45 | 112.38, 1.44 | 127.09, 1.57 |  |
| Energy per bit (pJ/bit) | 15.23 | 13.93 | 13.43 | 16.78 | at most 20 at tt |
| Tap code, trim codes and ladder scale from the model | 7; 8, 8, 8, 20 | 7; 8, 8, 8, 14 | 7; 8, 8, 8, 14 | 6; 8, 8, 8, 19 |  |
| Latency, line launch to far end (UI) | 49 | 49 | 49 | 49 |  |
| Start: far end, error against the model's DC level (mV) | -231.6, 3.3 | -222.4, 2.3 | -227.4, 2.9 | -253.1, 3.2 | within 20 % of a level step |
| Start: latch pairs held by .ic, weakest pair (mV) | 0, 157.9 | 0, 164.3 | 3, 154.3 | 0, 150.7 | at least 50 |
| Operating points that stepped, lane steps and model stage | 0, 58 | 1, 23 | 1, 81 | 0, 80 |  |
| Worst HBT VCE (V) | 1.179 | 1.145 | 1.260 | 1.219 | 1.6, or 1.4 with a high-impedance base |
| Worst forward base-collector voltage (V) | 0.353 | 0.362 | 0.370 | 0.345 | 0.3 (open, design note 5.5) |
| Worst reverse VBE (V) | -0.210 | -0.096 | -0.340 | -0.313 | 1.0 |
| Worst thin-oxide voltage (V) | 1.260 | 1.198 | 1.221 | 1.319 | 1.32 |
| CPU time: power-up, operating point of the copy, lane step (s) | 48, 37, 956 | 44, 80, 933 | 47, 82, 1244 | 46, 40, 1219 |  |
| CPU time of the whole bench, model stage included (s) | 1638 | 1853 | 2154 | 1913 |  |

With the tap cells' data pairs at one unit (design note 12.13) the model chooses tap code 7 at tt, where it chose 6 before, and the eyes at tt read 114.9, 118.8 and 117.7 mV against 119.6, 123.2 and 121.3 mV at tap code 6 on the core before that change. Both were run side by side on the same machine (`signoff sim signoff/lane.toml lane --corner tt -j 1`, on this tree and on commit 1102b2d), where the lane bench took 1397.5 and 1432.0 CPU s, so the change does not raise the bench's cost. The CPU times in the table above are 31 to 43 % above those of the `.ci/run` on commit 32424dc (1197, 1410, 1614 and 1338 s for the whole bench), because this machine runs the same ngspice iterations more slowly (28,549 iterations at 7,294 time points in the lane step at tt, as before). The model stage's step records take their baseline over one clock period, so that the 5 GHz ripple that changes sign every UI is not superposed as a pre-cursor (design note 10.17).

The worst forward base-collector voltage is set by a clock transistor of a main cell on switching edges (design note 5.5), and the worst thin-oxide voltage by the drain to source of xlane.xclk_cmos.xm6t1_n in clock_rx_cmos. Both stand in signoff/pending as budgets of the plan. The far-end eye at tt is drawn in doc/plots/eye_tt.png (benches/plot_eye.py) from an earlier run at tt without the comparator on the pads.

### 2.2 Link model and trim

The model stage runs the held-level runs of the output stage (benches/model_params.py) beside the level comparator's block run, then the trim loop of the Verilated logic on that plant (biotex_trim). Only a trim that ends in CAL_DONE goes on to the step and supply runs and the link model (biotex_model). On CAL_FAIL the stage prints cal_fail = 1 and exits 0, so that the lane's rows fail for want of a figure while trim_calibrated reads the failure (design note 10.15). The model rows of the specification read this stage of the lane bench, and the model bench, the same stage alone, serves design runs and no row reads it. Every transient of the block runs that starts from a held level holds the slice and post-cursor latch nodes with .ic and checks the pads at t=0 (design note 10.11), and at slow every operating point starts with every HBT marked off (design note 10.14). The table below comes from the lane bench of the `.ci/run` on commit 6facc93. The error-rate estimate assumes 3 mV rms of Gaussian noise at the receiver and 1 ps rms of Gaussian jitter over 1024 simulated symbols. It is an estimate, not a measured rate.

| Figure | tt | slow | slow_cold | fast | Limit |
|---|---|---|---|---|---|
| Zero-order-hold roll-off at Nyquist (dB) | 3.922 | 3.922 | 3.922 | 3.922 | 3.87 to 3.97 |
| cal_fail | 0 | 0 | 0 | 0 | 0 |
| Tap code chosen | 7 | 7 | 7 | 6 | |
| Model eyes, lower, middle, upper (mV) | 125.9, 125.1, 126.2 | 106.7, 102.4, 101.8 | 114.5, 115.4, 114.7 | 133.6, 133.1, 133.9 | |
| Estimated symbol error rate, log10 | -53.20 | -38.77 | -39.92 | -63.56 | |
| Trim codes, cells 1 to 3, and ladder scale | 8, 8, 8, 20 | 8, 8, 8, 14 | 8, 8, 8, 14 | 8, 8, 8, 19 | scale 0 and 31 raise CAL_FAIL |
| Trim settled after reset release (us) | 8.28 | 8.46 | 8.46 | 8.10 | at most 20 (stretch) |
| Main and tap step, final value (mV) | 233.4, -80.8 | 225.1, -78.2 | 227.4, -77.8 | 237.3, -82.0 | |
| 5 GHz path delay against die VCC (ps/mV) | -0.00120 | -0.00135 | -0.00153 | -0.00108 | |
| CPU time, output stage runs (s) | 162 | 295 | 430 | 395 | |

The schematic has no mismatch in these runs, so the three cells trim to the same code and the scale code alone follows the ladder's corner. Each scale code adds a copy of the cell's trim finger, so one scale step moves the ladder by fewer than three trim codes at every corner (design note 9.15). The trim loop's codes against time at tt are drawn in doc/plots/trim_tt.png (benches/plot_trim.py on the biotex_trim trace of the model parameters that the lane bench at tt wrote on commit a0df9a7, before the scale code fingers): the scale starts at 18 and settles at 17 there, where the `.ci/run` on commit 6facc93 settles at 20.

### 2.3 Blocks

Each block bench takes its tail bias from the bias block and loads the block with its next stage. The figures below come from `signoff sim signoff/lane.toml BENCH --corner CORNER` at the corners named.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Channel differential loss at 5 GHz | 7.097 dB | 7.0 to 7.2 dB | `signoff sim signoff/lane.toml channel --corner tt` |
| Channel pulse against FFT of S21 | 0.025 % | at most 5 % | same run |
| Channel first post-cursor, pads and receiver | 20.2 % of the main cursor | | same run |
| Cells switched per level step, most and least | 1 and 1 | 1 | `decoder` bench at tt (and at slow, slow_cold, fast in its block runs) |
| Gray to level map errors | 0 | | same runs |
| Die-side clock duty, c5, c2g5, c1g25 | 49.71 to 49.94 % | 50 +/- 2 % | `blk_clock_rx_cml` at tt, slow, slow_cold, fast |
| Die-side clock duty, c625, c312 | 49.06 to 50.47 % | 50 +/- 2 % | `blk_clock_rx_cmos` at tt, slow, slow_cold, fast |
| CMOS path from CK625M pin to CML crossing | 0.430 to 0.788 ns | spread at most 0.4 ns | `blk_serialiser_cmos` and `blk_level_shifter` at the four locked and five crossed corners (design note 13) |
| Serialiser order errors, 32:8 and 8:2 | 0 of 128 and 0 of 40 | 0 | `blk_serialiser_cmos` and `blk_serialiser_cml` at the four corners |
| Worst thin-oxide voltage, CMOS serialiser | 1.252, 1.186, 1.202 and 1.315 V at tt, slow, slow_cold and fast | 1.32 V | `blk_serialiser_cmos` at the four corners, lines driven through kit buffers, after the wire of design note 4.6 |
| Worst forward base-collector voltage, CML serialiser | 0.266, 0.267, 0.262 and 0.276 V at tt, slow, slow_cold and fast | 0.3 V | `blk_serialiser_cml` at the four corners, after the loads of design note 3.8 |
| Bias unit currents, npn and hv NMOS | 96.6 to 99.3 and 92.9 to 104.3 uA | 100 uA | `blk_bias` at the four corners |
| Pad capacitance with ESD at 2.5 V | 201 fF | 200 fF | `blk_pad_esd` at tt |
| Rail resonance and Q with the decap | 292 MHz, 0.99 | Q near 1 | `blk_decap` at tt |
| Output stage main cell current, trim code 8 | 5.00, 4.77, 4.68 and 5.26 mA at tt, slow, slow_cold and fast | 5.0 mA at tt | `blk_output_stage` at the four corners on commit 6facc93 (`--out build/signoff/blk_os_fix`), with the bias block, pads, decap and channel |
| Output stage main and tap sources, VDS against VDSAT, least margin | 0.046 V (tap sources, slow) | above 0 at slow and slow_cold | same runs |
| Output stage cascodes, VDS against VDSAT at slow_cold | main 0.166 against 0.238 V, tap 0.186 against 0.237 V, dummy 0.185 against 0.230 V | above VDSAT (open, design notes 5.12 and 5.15) | same run at slow_cold |
| Output stage far-end held levels, tap off, trim 8 | -0.357, -0.122, +0.119, +0.360 V | | same run at tt |
| Output stage outer swing, tap off | 0.717, 0.689, 0.706 and 0.729 Vppd at tt, slow, slow_cold and fast | at least 0.65 Vppd at slow and slow_cold (driver bench) | same runs |
| De-emphasis at tap code 7, from the cell currents | 6.321 to 6.358 dB | at least 6 dB (driver bench) | same runs |
| Die VCC current spread over held levels and over tap codes | at most 0.108 % and 0.49 % | at most 1 % (driver bench) | same runs |
| Output stage symbol errors at the pads, tap off | 0 of 113 | | same runs |
| Differential return loss at the pads, 10 MHz to 5 GHz, against 100 ohm, tap code 7 | 11.56, 10.36, 10.80, 12.59 dB at tt, slow, slow_cold and fast from held points, smallest at 5 GHz | at least 10 dB | return_loss bench at tap codes 0 and 7 in the `.ci/run` on commit 6facc93, output core extracted, 376.5, 166.8, 276.2, 272.0 CPU s |
| The same at tap code 0 | 11.59, 10.42, 10.82, 12.59 dB | | same runs |
| Capacitance per pad at 5 GHz, output stage, pad_esd and comparator, tap codes 0 and 7 | 349.7 and 351.3, 391.3 and 395.2, 365.6 and 366.7, 315.9 and 316.2 fF at tt, slow, slow_cold and fast | | same runs |

### 2.4 Driver bench

The driver bench (benches/driver.py) measures the trim plant on transistors, runs the logic's trim on it and measures the pads at the logic's codes, for each corner and mismatch sample (design note 11). The plant (cell currents at their codes, held levels) is measured with the level comparator left out, and the comparator's ladder and trip points on the same netlist with the comparator's instance last, so a sample's mismatch is the same in every session. The trip points are operating points of a deck whose pads and die rail are held by ideal sources at the ladder point's values, so no latch of the output stage can move the comparator's inputs (design note 11.25). Every held point is the end of a 200 ps transient whose operating point holds the slice and post-cursor latches, checked against its level. At slow (105 C) every operating point starts with each HBT marked off, from nodesets near its solution, because ngspice's default start of an HBT there meets a NaN in the temperature limiter and falls to gmin stepping. The plant's levels start from the seed, and its code points, the trimmed levels and the level order settings from the plant's held point at their level with the code switches set by their own codes. A tap point starts from the held point at tap code 0 with the tap cells' nodes taken from a held point at a tap code. Each held point at 105 C is then read as an operating point from its exact end state, because at the end of the hold the far end and the die rail still show the transient's own operating point (design note 11.34). Below 27 C a tap point that has to be taken again at 27 C is brought to the corner by an operating point from its exact 27 C state (design note 11.32). No session saves an HBT vector, so the de-emphasis takes the cells' currents from their cascodes' drain currents (design note 11.33). The bench prints stepped_points, the number of its operating points that fell to gmin or source stepping, and cpu_children_s, the CPU time of all its ngspice runs. The bench is the `driver` bench of signoff/lane.toml.

The table below gives the run without mismatch at each corner, from the driver bench of the `.ci/run` on commit 6facc93. The driver works at held points, so its DC figures equal those of the schematic core to the printed digit. At fast the bias-off point is solved under Sparse after KLU loses it on the extracted core (design note 11.35).

| Figure | tt | slow | slow_cold | fast | Limit |
|---|---|---|---|---|---|
| Outer swing, far end, levels held (Vppd) | 0.7152 | 0.6879 | 0.7013 | 0.7247 | at least 0.65 at slow and slow_cold |
| Level ratio before trim | 0.99997 | 0.99996 | 0.99998 | 0.99999 | reported |
| Level ratio after trim | 0.99997 | 0.99490 | 0.99998 | 0.99999 | at least 0.95 |
| Trim codes, cells 1 to 3, and scale | 8, 8, 8, 20 | 8, 8, 7, 14 | 8, 8, 8, 14 | 8, 8, 8, 19 |  |
| Comparator offset, normal and chopped (mV) | +0.158, +0.158 | +0.598, +0.598 | +0.125, +0.125 | +0.023, +0.023 |  |
| Level pairs out of order, 20 settings | 0 | 0 | 0 | 0 | 0 |
| De-emphasis at tap code 0 (dB) | 0.0000 | 0.0000 | 0.0000 | 0.0000 | at most 0.1 |
| De-emphasis at tap code 7 (dB) | 6.358 | 6.367 | 6.328 | 6.321 | at least 6 |
| De-emphasis reversals | 0 | 0 | 0 | 0 | 0 |
| VCC current spread over held levels (%) | 0.0002 | 0.0014 | 0.0002 | 0.0000 | at most 1 |
| VCC current spread over codes (%) | 0.295 | 0.217 | 0.178 | 0.588 | at most 1 |
| VCC current at level 0, trimmed (mA) | 53.05 | 50.58 | 49.67 | 56.66 |  |
| Worst VCE (V) | 1.127 | 1.114 | 1.187 | 1.226 |  |
| Worst forward base-collector voltage (V) | 0.271 | 0.280 | 0.280 | 0.264 |  |
| Worst reverse VBE (V) | -0.243 | -0.084 | -0.384 | -0.386 |  |
| Worst thin-oxide voltage (V) | 1.200 | 1.140 | 1.140 | 1.260 |  |
| Worst thin-oxide voltage, IREF 0, bias off (V) | - | - | - | 1.260 | at fast |
| Operating points that stepped | 4 | 5 | 15 | 17 |  |
| CPU time, cpu_children_s (s) | 277 | 424 | 413 | 663 |  |

Over all 24 runs of that CI (the run without mismatch and samples 1 to 5 at each corner) every sample trims, the lowest level ratio after trim is 0.98799 (fast, sample 5), and all 24 reach the stretch row's 0.98. 12 runs end with a ratio no better than before trim, 9 of them lower (fast, sample 5, slow, slow_cold, sample 3, slow_cold, sample 5, slow, sample 2, slow, sample 3, slow, sample 5, tt, sample 3, tt, sample 5). The split of the output stage changed the instances' order, and with it every sample's mismatch draws, so the samples are not those of earlier runs. At slow without mismatch the trim leaves cell 3 one code below the others, because the bench applies the offset of its +3-unit trip to every reference (design note 9.15).

doc/plots/level_ratio.png draws the level ratio before and after trim of the driver bench in the `.ci/run` on commit 2b1743d, before the split of the output stage, nominal and mismatch samples at the four corners (benches/plot_levels.py on that run's build/signoff/lane). It was not drawn again from the runs above.

### 2.5 Run time and CI

`signoff run signoff/lane.toml` runs every bench at every corner and sample side by side, one ngspice thread per run, as many runs at a time as the machine has cores, and then the planted faults. Inside the model stage and the driver bench, runs that do not depend on each other also go side by side, one ngspice thread each. Every command bench prints cpu_children_s, the CPU time of all the runs it waited for, from the operating system's account (getrusage of its children), because ngspice's own timer follows the wall clock under load.

The last `.ci/run`, on commit 624ee6b, in a fresh clone beside the shared folder with an empty HOME and CI=true on an otherwise idle 8-core machine, took 45.5 minutes of wall time and 248 CPU minutes under GNU time (14765 s user and 124 s system of it and its children), builds and the layout included. Its verdicts were SIGNOFF OPEN lane and SIGNOFF PASS output_stage. The spec check of signoff/lane.toml passed 28 of 34 items in 1579 s, the six others being the flow rows on the pending list, and its faults check caught 3 of 3 planted faults in 1062 s. signoff/output_stage.toml passed DRC, LVS, its extraction, its row and its fault. The table below gives each run's CPU time (cpu_children_s) in that `.ci/run` against its line in the cost table of the plan (Biotex architecture, section 7).

| Run | Measured (CPU minutes) | Line of the cost table |
|---|---|---|
| lane at tt, slow, slow_cold, fast | 22.3, 25.8, 30.5, 25.7 | 27, 36, 33, 34 |
| driver without mismatch at tt, slow, slow_cold, fast | 3.8, 7.4, 7.0, 9.2 | 6, 11, 11, 15 |
| driver mismatch samples, 5 at each corner | 1.4 to 1.5 at tt, 1.8 to 2.3 at slow, 1.8 to 2.2 at slow_cold, 1.9 to 2.1 at fast; 37.5 in all | 2.5 at tt, 3.5 elsewhere; 62 in all |
| return_loss at tt, slow, slow_cold, fast, tap codes 0 and 7 | 4.7, 2.0, 3.1, 3.2 | 10, 5, 3, 3, missed at slow_cold and fast |
| logic | 0.5 | 3, with the channel and decoder decks |
| spec check, command benches | 182.5 | |
| fault main_source_units_high, layout remade, lane bench to CAL_FAIL at four corners | 33.3 | 20, unmet (signoff/pending) |
| fault tap_companion_missing, driver without mismatch at four corners | 25.6 | 43 |
| fault logic_one_polarity | 0.5 | 1 |
| spec and fault checks of signoff/lane.toml | 241.9 | about 300 |
| signoff/output_stage.toml: DRC, LVS, extraction, the skew bench at four corners and the layout fault | skew bench 1.6; DRC, LVS, extraction and the fault 11, 7, 6 and 10 s of check time | 5 |

The channel and decoder benches are plain decks that print no CPU time, so they are counted only in the GNU time total. The same ngspice runs cost CPU that follows the machine's load, and more than in the `.ci/run` on commit 32424dc, which took 214 CPU minutes: run side by side here, the lane bench at tt took 1432.0 CPU s on commit 1102b2d against 1197 s in that run, with the same iterations. The return_loss bench runs a whole session at each of tap codes 0 and 7, so it costs about twice what it did at tap code 0 alone, and run two corners at a time beside two lane runs it took 3.6 CPU minutes at slow_cold and at fast (`signoff sim signoff/lane.toml return_loss --corner slow_cold,fast -j 2`), against its lines of 3. The return_loss lines that this run missed, by 0.14 and 0.16 CPU minutes at slow_cold and fast, were met in the `.ci/run` on commit 313c75b (2.7 and 2.7), and stay close to their limits. The fault main_source_units_high is over its line because the comparator's sessions run beside the held-level runs before the trim can fail (design note 10.15). The lane at slow_cold is the longest run, and the lane bench's four runs set the critical path. Each bench's `minutes` in signoff/lane.toml is at least twice its slowest run's CPU when run alone, the lane's 75 against 30.6 CPU minutes at slow_cold (1833.5 CPU s, design note 6.14), and `patience = 2` doubles every time-out. The lane's transient stays on Sparse, because KLU was not measured on it at every corner, and only the return-loss ports deck runs under KLU (design note 12.11). On 4 cores the 229 to 295 CPU minutes of the `.ci/runs` on commits 6facc93, 313c75b and 624ee6b take about 57 to 74 minutes at best. On 2 cores they take about 115 minutes or more, which leaves CI's 120 minutes no room.

### 2.6 Drawn output core

The output core (circuits/output_core.spice) holds what the specification names for the drawing: the half-rate retiming latches, the six mux-switch cells with their cascoded sources and the 50 ohm termination, with the clock followers and the wiring that feeds the cells, because their matching sets the skew between cells. The 5 GHz chain, the code switches and segments, the dummy load and the cascode bias stay schematic in circuits/output_support.spice with their estimated wire loads, and circuits/output_stage.spice joins the two with a 10 fF strap per pad from the core's edge to the pad.

layout/output_core.py draws the core with KLayout from the kit's SG13_dev PCells (npn13G2, nmosHV, rppd, cmim, ptap1) and straight metal runs that it states. The three retiming slices are one tile placed three times side by side, each slice's main and tap cell sit under it, every cell follower and its run to its clock pair are drawn alike, and the pad rails run on TopMetal2 along the south edge with one twist, so that padp and padn carry the same load. Each tap follower carries a 32 fF MIM load that brings the tap cells' switching onto the main cells' (design note 5.16). Each main cell's cascode and source have a substrate tie strip in the gap between them, across the width of both and joined to the source's vss strips, so that no part of their N+ Activ lies more than about 12 um from a tie, against the 20 um of the kit's latch-up rule LU.b. doc/plots/layout.png is drawn by the script's own run (`make layout-plot`).

`make layout` draws the cell, takes Magic's extraction with `signoff extract` and merges its parallel fingers with layout/merge_fingers.py (974 devices into 317, every one of the 2223 other elements kept). signoff/output_stage.toml (kind analog) names that netlist as the core's extraction, and signoff/lane.toml simulates it in every bench that holds the output stage, each of which prints output_core_extracted = 1. The table below gives the core's figures from the `.ci/run` on commit 5d55d84, and the pad nets summed from its merged extraction.

| Figure | Value | Limit |
|---|---|---|
| Cell size (CELL.area_um2) | 61731 um2, 300 um wide | |
| DRC, kit deck | no violation | 0 |
| LVS against circuits/output_core.spice | match | match |
| Wiring capacitance (CELL.wiring_fF) | 4380 fF | |
| Pad net capacitance, padp and padn, of which to vss | 55.7 and 54.9 fF, 36.1 and 38.7 fF | |
| Capacitance between padp and padn | 2.78 fF | |
| 5 GHz clock skew between the six cells, at their clock pairs' current crossing (cell_clock_skew) | 1.034, 1.154, 1.217, 0.852 ps at tt, slow, slow_cold and fast | at most 2 ps |
| Differential return loss at the pads, to 5 GHz, at tap code 7 | 11.56, 10.36, 10.80, 12.59 dB | at least 10 dB |
| Planted fault termination_short (padp's termination drawn 10 % short) | caught by LVS | caught |

The drawn pad nets first carried 75 fF each against the schematic's 40 fF estimate, and the return loss at slow fell to 9.59 dB. Rails on TopMetal2, narrower and farther apart, with one twist and shorter collector stacks brought them to 58 fF (design note 14.15). The tap cells' data transistors sit on the pads, and the load they add grows with the tap current, so the return loss is measured at tap codes 0 and 7. Each tap data transistor is one unit, as densely run as a main cell's, which leaves 10.36 dB at slow at tap code 7 (design notes 12.13 and 14.18).

## 3. Getting started

On a fresh machine of this kind, two commands do everything, set-up included:

| Command | What it does |
|---|---|
| `make lane` | installs the packages, builds the measurement code, runs the lane bench at tt and writes doc/plots/eye_tt.png |
| `make test` | installs the packages, builds, draws and extracts the output core, runs the unit tests, then `signoff run` on signoff/lane.toml and signoff/output_stage.toml whole, then prints signoff/pending |

`make test` is the test command, and `.ci/run` calls it. `make` alone builds the measurement code, the link model and the Verilated logic. `make channel-plot` redraws doc/plots/channel_loss.png, and `make trim-plot` runs the model bench at tt and draws the trim loop's codes against time in doc/plots/trim_tt.png. `make driver` runs the driver bench at tt without mismatch, and `make level-plot` runs it at the four corners with five mismatch samples each and draws doc/plots/level_ratio.png. `make trim-seeds` runs the driver bench at tt and slow_cold with ten further mismatch seeds and works the trim loop on every plant (section 5.4). Two targets run outside CI because they take an hour or more: `make driver-search` runs the earlier driver bench, which searches the trim on transistors in one ngspice session (design note 11), at tt and slow_cold with two samples, and `make crossed` runs every block bench at the crossed corners of design note 13 and prints one line per run.

`make layout` draws the output core with layout/output_core.py into build/layout/output_core.gds, extracts it with `signoff extract signoff/output_stage.toml output_core`, and merges the extraction's parallel fingers with layout/merge_fingers.py into build/layout/output_core.spice, the netlist that signoff/output_stage.toml names as the core's extraction. `make layout-plot` draws the layout into doc/plots/layout.png.

The project needs the `signoff` command, which judges every bench against the locked limits in signoff/lane.limits.toml. Only SIGNOFF PASS on its last line is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason. Besides signoff it uses ngspice with the IHP SG13G2 kit under $PDK_ROOT, KLayout, Magic and netgen, CMake and a C++17 compiler, Verilator, Icarus Verilog and Yosys, and python3 with numpy and matplotlib. `make deps` installs what the registries serve. No package named in the specification had to be replaced.

## 4. Layout of the repository

The folders follow the plan.

| Folder | Contents |
|---|---|
| circuits/ | one hand-written subcircuit per block, and the upper levels lane.spice and output_stage.spice, which wire them |
| layout/ | the KLayout script that draws the output core, and the merge of its extraction's parallel fingers |
| channel/ | the channel subcircuit and its generator |
| benches/ | ngspice decks, the lane bench and block benches |
| measure/ | C++ waveform reader, PAM4 slicer and eye, clock and timing measurements, with tests |
| model/ | C++ link model: step superposition, tap sweep and error-rate estimate, with tests |
| rtl/ | SystemVerilog logic, one module a file, and its Icarus reset test in rtl/tests/ |
| model/logic/ | held-level plant, trim runner around the Verilated logic, biotex_trim, biotex_lines and the logic bench |
| tests/ | logic bench cases in tests/cases/logic/ and the planted faults' patches in tests/faults/ |
| signoff/ | the sign-off configurations (lane.toml for the slice, output_stage.toml for the drawn core), the locked limits copy and the pending list |
| doc/ | design review, design notes and plots |

## 5. Logic

The logic (rtl/, top module biotex_logic) runs on WCLK, which it makes by dividing CK312M by 2, and its last serialiser stage runs on CK312M. It captures WORD on WCLK, sends it or its own PRBS7 sequence to the 64 lines, brings the slice up and trims the level ladder against the level comparator. RST_N asserts asynchronously, and its release is synchronised first to CK312M and then to WCLK. The TAP pins and the comparator's decision each pass through two flip-flops on WCLK. The RTL needs Verilator, Yosys with its built-in read_slang and Icarus Verilog besides the tools of section 3.

### 5.1 Ports

The logic has the following ports.

| Port | Dir | Width | Clock | Function |
|---|---|---|---|---|
| ck312m | in | 1 | | CK312M from the CMOS clock receiver |
| rst_n | in | 1 | async | reset, asserted low |
| word | in | 128 | WCLK | 64 Gray symbols, symbol 0 in bits 1:0 (MSB at bit 1), sent first |
| tap | in | 3 | async | post-cursor tap code from the TAP pins |
| reg_addr, reg_wdata, reg_write | in | 4, 16, 1 | WCLK | register write, taken on the WCLK rising edge |
| reg_rdata | out | 16 | | register read, combinational from reg_addr |
| cal_done, cal_fail | out | 1, 1 | WCLK | trim status, never high together |
| wclk | out | 1 | | CK312M divided by 2 |
| line_msb, line_lsb | out | 32, 32 | CK312M | line k carries symbol k of each 32-symbol group |
| tap_code | out | 3 | WCLK | tap DAC code, 0 until trim has ended |
| trim1, trim2, trim3 | out | 5 each | WCLK | main cell trim codes, 0 to 16, reset 8 |
| scale | out | 5 | WCLK | ladder scale DAC code, 0 to 31, reset 18 |
| ref_sel | out | 2 | WCLK | ladder reference: 00, 01, 10, 11 for -3, -1, +1, +3 units |
| chop | out | 1 | WCLK | comparator polarity, 1 for the cross-wired pairs |
| cmp_enable, bias_enable | out | 1, 1 | WCLK | comparator bias and slice bias |
| decision | in | 1 | async | comparator output |

The CK312M rising edge that raises WCLK launches symbols 0 to 31 of a word, and the next CK312M rising edge launches symbols 32 to 63 of the same word. A word taken on one WCLK rising edge reaches the lines on the next one.

### 5.2 Registers

The register map is given in the table below. Time-outs and the bias wait count in units of 16 WCLK cycles (102.4 ns), and a time-out of 0 is never reached. Each override field clamps the whole written word to its own range, so a trim code written above 16 is stored as 16 and a scale code written above 31 as 31. An overridden scale should be the code that the part's own trim gave (design note 8.6). Addresses 0xE and 0xF read 0. A write within two WCLK cycles of the release of RST_N is lost.

| Address | Field | Bits | Reset | Access |
|---|---|---|---|---|
| 0x0 CONTROL | start | 0 | 1 | RW |
| | trim_enable | 1 | 1 | RW |
| | prbs_select (run data from PRBS7, else WORD) | 2 | 0 | RW |
| | restart (back to the reset state, trim codes to 8, scale to 18) | 3 | 0 | W, reads 0 |
| 0x1 OVERRIDE | enables for trim1, trim2, trim3, scale | 3:0 | 0 | RW |
| 0x2 OVERRIDE_TRIM1 | trim1 code | 4:0 | 8 | RW |
| 0x3 OVERRIDE_TRIM2 | trim2 code | 4:0 | 8 | RW |
| 0x4 OVERRIDE_TRIM3 | trim3 code | 4:0 | 8 | RW |
| 0x5 OVERRIDE_SCALE | scale code | 4:0 | 18 | RW |
| 0x6 TIMEOUT_RESET | reset state time-out | 15:0 | 0x0010 (1.6 us) | RW |
| 0x7 TIMEOUT_BIAS | bias start time-out | 15:0 | 0x0080 (13.1 us) | RW |
| 0x8 TIMEOUT_TRIM | trim time-out | 15:0 | 0x0400 (105 us) | RW |
| 0x9 BIAS_WAIT | wait before the first comparison | 15:0 | 0x0020 (3.3 us) | RW |
| 0xA SETTLE | WCLK cycles from a change to a comparator reading | 7:0 | 8 | RW |
| 0xB STATUS | state (0 reset, 1 bias start, 2 trim, 3 run, 4 fail) | 2:0 | 0 | R |
| | cal_done, cal_fail | 3, 4 | 0 | R |
| | cause: reset, bias and trim time-out, code at the end of its range, trim did not settle (the fourth pass moved a code further than dithering allows) | 9:5 | 0 | R |
| 0xC CODES_TRIM | trim1, trim2, trim3 at the DACs | 4:0, 9:5, 14:10 | 8, 8, 8 | R |
| 0xD CODES_OTHER | scale, tap_code at the DACs | 4:0, 10:8 | 18, 0 | R |

An overridden code goes to its DAC directly, and the trim loop leaves that item out.

### 5.3 Bring-up

After reset the sequencer waits in the reset state, with bias, comparator and tap DAC off and level 0 on the lines, until start is set. It then enables the bias and the comparator, waits BIAS_WAIT and compares level 0 against +3 units until the comparator answers below in both polarities. Trim follows, and the sequencer then enters run, raises CAL_DONE, turns the comparator off and passes TAP to tap_code. A time-out in any of the first three states, or a failed trim, raises CAL_FAIL and stops in the fail state, with the tap DAC at 0. Run and fail last until a restart or a reset.

### 5.4 Trim loop

Trim runs exactly four passes. Each pass trims the ladder scale at held level 3 against +3 units, cell 1 at level 1 against -1 unit and cell 3 at level 2 against +1 unit, and cell 2 stays the reference. While trim runs, every symbol on the lines carries the held level. A comparison waits SETTLE plus 4 cycles after a change (the frame, line and synchroniser latency), reads the decision with chop at 0, sets chop, waits again and reads it with chop at 1. The sign is the decision XOR chop. When both readings agree, the code steps by one in the direction that the sign asks for. When they disagree, the loop finds both edges of the disagreement band and settles at its middle, rounded down. When the sign reverses between two codes with no band between them, the lower code is kept. A cell code at 0 or 16, or a scale code at 0 or 31, that still asks for more fails the trim in any pass.

One scale code moves the ladder unit by about one cell code, so it moves cell 1's target by about one code and cell 3's by about two. On most transistor plants the passes therefore circle among nearby codes and never reach a set that a further pass would leave alone (design note 8.7). Cell 1 also follows cell 3's move of the pass before, even while the scale holds. After the fourth pass each code is compared with its value after the third, and the trim ends as given in the table below, where R is the number of codes by which the scale moved in the fourth pass, or 1 when it held.

| Fourth pass | Moves | Codes kept | Result |
|---|---|---|---|
| settled | none | those of the fourth pass | CAL_DONE |
| dithering | scale at most 2, cells 1 and 3 at most 2R + 1 each | middle of the third and fourth passes' codes, rounded down, for each item | CAL_DONE |
| unsettled | any larger move | | CAL_FAIL, STATUS cause bit 9 |

After a settled or dithering end, the three cell codes move together by the rounded distance of their mean from 8, as far as the range allows, and trim ends. On the 46 driver plants of design note 8.8, at tt, slow, slow_cold and fast, every trim ended settled or dithering and met the stretch level ratio of 0.98, the lowest being 0.98329 (slow sample 1).

### 5.5 Results

The logic bench (`signoff sim signoff/lane.toml logic --out build/signoff/logic`, benches/logic.py) lints the RTL with `verilator --lint-only -Wall`, reads and synthesises it in Yosys, runs the Verilated logic around a held-level plant of the pads and comparator (model/logic/) and runs the Icarus reset test (rtl/tests/reset_tb.sv). Its figures from that command on commit 161d671 are listed below.

| Figure | Value | Limit |
|---|---|---|
| Logic bench failures | 0 | 0 |
| Logic bench checks | 390 | at least 100 |
| Cases that must raise CAL_FAIL and did | 10 | at least 1 |
| Outputs unknown after reset in Icarus | 0 | 0 |
| Verilator lint warnings | 0 | |

The trim cases of that run are given below. Each linear plant has a differential load of 51.4 ohm and 50 uA cell steps unless the case says otherwise, so one trim code moves a held level by 1.29 mV. Its ladder meets 5 mA cells at scale code 18 and moves 1 % of its unit per code. The case driver_tt_sample2 holds instead the cell currents at every code, the ladder at every scale code and the offsets of mismatch sample 2 at tt of the driver bench, typed from that run's cells.txt and comparator.txt. A comparator offset is given as the flip point minus the reference, for the normal and the chopped polarity. The level ratio is 3 times the smallest level step over V3 - V0, from the plant at the final codes. The time runs from the release of reset to CAL_DONE or CAL_FAIL. A failed case gives the codes at which the loop stopped.

| Case | Cells at code 8 (mA) | Offsets (mV) | Other | Result | trim1, trim2, trim3, scale | Level ratio | Time (us) |
|---|---|---|---|---|---|---|---|
| matched | 5.00, 5.00, 5.00 | 0, 0 | | done, dithering | 8, 8, 8, 17 | 1.0000 | 8.82 |
| mismatch_spread | 5.08, 4.93, 5.00 | -1.5, +1.5 | | done, dithering | 7, 10, 8, 16 | 0.9962 | 14.20 |
| mismatch_low_high | 4.86, 5.00, 5.12 | +1.2, -0.6 | | done, dithering | 10, 8, 5, 17 | 0.9965 | 13.48 |
| rail_offset_common_plus | 5.03, 4.97, 5.02 | 0, 0 | rail 11 mV, ladder +5.5 % | done, settled | 8, 8, 8, 12 | 0.9927 | 8.82 |
| rail_offset_common_minus | 4.96, 5.04, 4.99 | 0, 0 | rail 22 mV, ladder -5.5 % | done, dithering | 9, 7, 8, 24 | 0.9986 | 10.25 |
| cycling_mismatch | 5.00, 5.00, 5.05 | 0, 0 | | done, dithering | 8, 9, 8, 17 | 0.9934 | 8.82 |
| mismatch_rail_common | 5.05, 4.95, 5.00 | -1.2, +1.4 | rail 11 mV, ladder +5.5 %, decision 2 ns | done, dithering | 7, 10, 8, 11 | 0.9967 | 14.55 |
| comparator_offset_large | 5.06, 4.95, 5.01 | -3.7, +3.7 | | done, settled | 7, 8, 8, 17 | 0.9920 | 16.88 |
| comparator_offset_extreme | 4.94, 5.05, 5.00 | -6.0, +6.0 | | done, dithering | 9, 8, 8, 19 | 0.9953 | 22.98 |
| tap_strapped | 5.00, 5.00, 5.00 | 0, 0 | TAP at 7 | done, tap_code 7 | 8, 8, 8, 17 | 1.0000 | 8.82 |
| scale_high_fast | 5.03, 4.97, 5.02 | -1.2, +1.4 | ladder -5.8 % | done, settled | 7, 9, 7, 23 | 0.9960 | 12.94 |
| scale_override_high | 5.03, 4.97, 5.02 | 0, 0 | ladder -4.2 %, OVERRIDE_SCALE 21 | done | 8, 8, 8, 21 | 0.9927 | 6.49 |
| driver_tt_sample2 | 5.217, 5.303, 5.210 | +1.20, +0.68 | measured plant, load 51.5 ohm, decision 15.09 ns | done, dithering | 9, 6, 8, 20 | 0.9961 | 12.40 |
| untrimmable_cell | 5.60, 5.00, 5.00 | 0, 0 | | fail, code at 0 | 0, 8, 8, 21 | | 6.03 |
| cell1_past_range | 5.525, 5.00, 5.00 | 0, 0 | cell 1 1.5 codes past code 0 | fail, code at 0 | 0, 8, 8, 21 | | 6.03 |
| scale_below_range | 5.00, 5.00, 5.00 | 0, 0 | ladder +25 % | fail, scale at 0 | 8, 8, 8, 0 | | 6.92 |
| scale_above_range | 5.00, 5.00, 5.00 | 0, 0 | ladder -15 % | fail, scale at 31 | 8, 8, 8, 31 | | 6.02 |
| unsettled_coarse_scale | 5.05, 4.95, 5.00 | 0, 0 | ladder 3 % a code, cells 40 uA a code | fail, unsettled | 6, 8, 9, 17 | | 10.96 |
| unsettled_fine_cells | 5.03, 4.97, 5.02 | 0, 0 | ladder 2 % a code, cells 15 uA a code | fail, unsettled | 9, 8, 14, 17 | | 13.47 |
| unsettled_slow | 5.00, 5.00, 5.00 | 0, 0 | cells 15 uA a code | fail, unsettled | 9, 8, 12, 17 | | 13.47 |
| timeout_reset | 5.00, 5.00, 5.00 | 0, 0 | start cleared | fail, reset time-out | | | 1.68 |
| timeout_bias | 5.00, 5.00, 5.00 | | comparator output held low | fail, bias time-out | | | 13.13 |
| timeout_trim | 5.00, 5.00, 5.00 | 0, 0 | TIMEOUT_TRIM 2 | fail, trim time-out | | | 3.73 |

The three unsettled cases are plants on which one scale code moves cell 3 by 7 to 13 codes instead of about two, and unsettled_coarse_scale and unsettled_fine_cells never settle. They fail only on the judgement of the fourth pass, and with that judgement replaced by an accepting one (a copy of commit 36d414e with the dithering test set to 1) the bench gives 12 failures, four on each of them. Every trim case also checks that tap_code stays 0 until trim has ended, that the lines hold one level while the comparator is on, and that cells 1 and 3 end within 2.5 codes of cell 2 (design note 8.3). A case may give the range its scale must end in. The bench further compares 16 words of PRBS7 with a C++ copy of the lane bench's generator, the first 4 cycles recorded by biotex_lines' routine with the same copy in line order, and 20 random words with their line order, and it writes and reads every register. It also freezes the scale through OVERRIDE_SCALE at 21, the code of the part's own trim, through a restart and a whole trim, writes 0x3F5 there and reads 31, and checks that a restart puts the scale back at 18. tests/faults/logic_one_polarity.patch reads the comparator in one polarity only, and with it applied to a copy of commit 36d414e, whose RTL and bench are those of commit 161d671, the bench gives 3 failures (comparator_offset_large, comparator_offset_extreme and timeout_bias).

benches/trim_cycle.py works the same passes and judgement on a driver run's cells.txt and comparator.txt, comparison by comparison as the RTL walks them, and prints the codes of each pass, the outcome, the final codes and the plant's level ratio before and after trim. `make trim-seeds` runs the driver bench at tt and slow_cold with ten mismatch seeds of signoff's second draw (`--seed 1`) and the script on every plant, and writes build/trim_seeds.txt. Its run on commit cff67fb, about 42 CPU minutes, gave 22 plants with no CAL_FAIL, a lowest plant ratio after trim of 0.98773 and all 22 at 0.98 or more (design note 8.8).

biotex_trim --params DIR (build/logic/biotex_trim) runs the same bring-up on a plant made from the model's cells.txt and comparator.txt, and prints the codes, CAL_DONE, CAL_FAIL, trim_settle_us and level_ratio_model.

biotex_lines [--cycles N] (build/logic/biotex_lines) records the line values of the real logic for the lane bench's 64 line buffers. It brings the Verilated logic up on the matched plant with CONTROL at 0x7 (start, trim_enable and prbs_select), and from run on it samples line_msb and line_lsb after each CK312M rising edge. The generator restarts from 0x7F whenever it is deselected, and its first word reaches the lines on the second WCLK rising edge after CAL_DONE rises. Cycle 0 of the record is the cycle whose lines carry symbols 0 to 31 of the lane bench's PRBS7 stream, so line k of cycle c carries symbol 32c + k. The default of 6 cycles covers the lane bench's preamble, checked and tail words. The program prints the following lines.

| Output | Printed | Meaning |
|---|---|---|
| `cycle C MSB LSB` | N times | line_msb and line_lsb of cycle C as 32-bit hex words, bit k for line k |
| `prbs_start_state = 0x..` | only when not 0x7F | generator state behind the first symbol of the first word after run |
| `skipped_cycles = S` | with prbs_start_state | CK312M cycles from that word to cycle 0 |

It exits with status 1 and a message when neither CAL_DONE nor CAL_FAIL rises within 20000 WCLK cycles (128 us), when CAL_FAIL rises, when the first word after run is not a word of the lane bench's generator, or when a recorded cycle differs from the lane bench's stream. The output of `biotex_lines --cycles 6` is listed below.

| Cycle | line_msb | line_lsb |
|---|---|---|
| 0 | 0xC6F6B648 | 0x4F143040 |
| 1 | 0xFEA99DD2 | 0x70BE5734 |
| 2 | 0x4F143040 | 0x637B5B24 |
| 3 | 0x70BE5734 | 0x7F54CEE9 |
| 4 | 0x637B5B24 | 0x278A1820 |
| 5 | 0x7F54CEE9 | 0x385F2B9A |
