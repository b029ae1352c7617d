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
                                                                          | half-rate latches, 1 UI delay
                                                                          | 3 main cells 5 mA, 3 tap cells
                                                                          | mux-switches at 5 GHz
                                                                          v
                           pad_esd (200 fF) -- PADP/PADN -- package + coupled stripline -- 200 fF, 2 x 50 ohm
```

A set thermometer bit steers its cell's current into PADN, so PADP minus PADN rises with the level, and Gray 10 is the highest level. Every 2:1 serialising rank with N inputs pairs input k with input k + N/2 and sends input k first, so line k of the 32 between logic and serialiser carries symbol k of each 32-symbol group.

## 2. Results

The tables hold every figure measured so far, and each names the run that made it. Every circuit figure comes from the schematic netlists in circuits/, with no extracted layout. None comes from the link model, which has no parameters from the block runs yet. signoff/pending lists every row and part that is not met.

### 2.1 Lane

The lane bench runs the whole slice on transistors, from the logic's last stage to the far-end receiver, and sends 128 PRBS7 symbols after one word of preamble. Each column below comes from one run of `signoff sim signoff/lane.toml lane --corner CORNER` on the schematic netlists of the committed circuits. At slow the lane's operating point needs long gmin stepping and the run does not finish inside the bench's 40 minute limit (design note 6.7), so that column is empty. The tap code is chosen from the channel's pulse response until the link model exists. CPU times were taken with six to eight simulations sharing the machine's 8 cores.

| Figure | tt | slow | slow_cold | fast | Limit |
|---|---|---|---|---|---|
| Symbol errors | 0 | not run | 0 | 0 | 0 |
| Symbols checked | 128 | not run | 128 | 128 | at least 127 |
| Eye height, lower (mV) | 114.0 | not run | 113.6 | 130.0 | at least 50 |
| Eye height, middle (mV) | 105.4 | not run | 106.2 | 120.6 | at least 50 |
| Eye height, upper (mV) | 105.8 | not run | 110.9 | 121.6 | at least 50 |
| Far-end levels 0 to 3 (mV) | -223, -74, +76, +222 | not run | -222, -73, +76, +222 | -236, -78, +81, +235 |  |
| VCC bounce on die (mVpp) | 11.2 | not run | 10.6 | 10.2 | at most 30 |
| VCC current (mA) | 121.2 | not run | 112.9 | 127.2 |  |
| VDD current (mA) | 1.48 | not run | 1.41 | 1.54 |  |
| Energy per bit (pJ/bit) | 15.24 | not run | 13.49 | 16.79 | at most 20 at tt |
| Latency, CK312M source edge to far end (UI) | 49 | not run | 49 | 49 |  |
| Tap code | 4 | 4 | 4 | 4 |  |
| Die-side clock duty, five clocks (%) | 49.78 to 50.29 | not run | 49.77 to 50.46 | 49.75 to 50.07 | 50 +/- 2 |
| First CMOS rank, margin inside the deselected half (ps) | 253.1 | not run | 376.6 | 174.3 | above 0 |
| Second CMOS rank, margin to c625 edges (ps) | 377.2 | not run | 304.6 | 333.9 |  |
| CML input latches, margin to c1g25 rising edges (ps) | 357.7 | not run | 209.8 | 212.0 |  |
| Output stage capture, margin to its latch clock (ps) | 92.8 | not run | 93.9 | 93.0 |  |
| Worst HBT VCE (V) | 1.209 | not run | 1.275 | 1.235 | 1.6, or 1.4 with a high-impedance base |
| Worst forward base-collector voltage (V) | 0.425 | not run | 0.446 | 0.416 | 0.3 |
| Worst reverse VBE (V) | -0.342 | not run | -0.430 | -0.424 | 1.0 |
| Worst thin-oxide voltage (V) | 1.267 | not run | 1.238 | 1.326 | 1.32 |
| Logic clock, pin to die (ps) | 283.0 | 403.0 | 383.2 | 205.8 |  |
| Flip-flop clock-to-Q, rise and fall (ps) | 254.5, 228.4 | 367.5, 333.3 | 372.1, 333.1 | 175.8, 161.5 |  |
| Line buffer delay, rise and fall (ps) | 83.8, 82.9 | 117.2, 116.1 | 112.5, 112.2 | 61.1, 60.8 |  |
| CPU time: power-up, operating point of the copy, lane (s) | 41, 25, 817 | 41, 399, not run | 46, 70, 962 | 46, 26, 984 |  |
| Lane transient: time points, iterations | 7452, 29068 | not run, not run | 7457, 35717 | 7476, 36331 |  |

The worst forward base-collector voltage is set at every corner by a clock transistor of a main cell (design note 5.5), and the worst thin-oxide voltage by a rank 2 latch of the CMOS serialiser (design note 4.5). Both stand in signoff/pending. The far-end eye at tt is drawn in doc/plots/eye_tt.png.

### 2.2 Blocks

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
| CMOS path from CK625M pin to CML crossing | 0.43 to 0.79 ns | spread at most 0.4 ns | `blk_serialiser_cmos` and `blk_level_shifter` at the four corners, before the input wire estimates of design note 4.5 |
| Serialiser order errors, 32:8 and 8:2 | 0 of 128 and 0 of 40 | 0 | `blk_serialiser_cmos` and `blk_serialiser_cml` at the four corners |
| Worst thin-oxide voltage, CMOS serialiser | 1.265, 1.204, 1.235 and 1.318 V at tt, slow, slow_cold and fast | 1.32 V | `blk_serialiser_cmos` at the four corners, lines driven through kit buffers |
| Bias unit currents, npn and hv NMOS | 96.6 to 99.3 and 92.9 to 104.3 uA | 100 uA | `blk_bias` at the four corners |
| Pad capacitance with ESD at 2.5 V | 201 fF | 200 fF | `blk_pad_esd` at tt |
| Rail resonance and Q with the decap | 292 MHz, 0.99 | Q near 1 | `blk_decap` at tt |
| Output stage main cell current, trim code 8 | 5.00, 4.77, 4.68 and 5.26 mA at tt, slow, slow_cold and fast | 5.0 mA at tt | `blk_output_stage` at the four corners, with the bias block, pads, decap and channel |
| Output stage far-end held levels, tap off, trim 8 | -0.348, -0.119, +0.115, +0.350 V | | `blk_output_stage` at tt |
| Output stage outer swing, tap off | 0.698, 0.662, 0.696 and 0.716 Vppd at tt, slow, slow_cold and fast | at least 0.65 Vppd at slow and slow_cold (driver bench, not built) | `blk_output_stage` at the four corners |
| De-emphasis at tap code 7, from the cell currents | 6.32 to 6.36 dB | at least 6 dB (driver bench, not built) | same runs |
| Die VCC current spread over held levels and over tap codes | at most 0.042 % and 0.47 % | at most 1 % (driver bench, not built) | same runs |
| Output stage symbol errors at the pads, tap off | 0 of 113 | | same runs |

## 3. Getting started

On a fresh machine of this kind, two commands do everything, set-up included:

| Command | What it does |
|---|---|
| `make lane` | installs the packages, builds the measurement code, runs the lane bench at tt and writes doc/plots/eye_tt.png |
| `make test` | installs the packages, builds, runs the unit tests, then `signoff run signoff/lane.toml` whole, then prints signoff/pending |

`make test` is the test command, and `.ci/run` calls it. `make` alone builds the measurement code and the link model, and `make channel-plot` redraws doc/plots/channel_loss.png.

The project needs the `signoff` command, which judges every bench against the locked limits in signoff/lane.limits.toml. Only SIGNOFF PASS on its last line is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason. Besides signoff it uses ngspice with the IHP SG13G2 kit under $PDK_ROOT, CMake and a C++17 compiler, and python3 with numpy and matplotlib. `make deps` installs what the registries serve. No package named in the specification had to be replaced.

## 4. Layout of the repository

The folders follow the plan.

| Folder | Contents |
|---|---|
| circuits/ | one hand-written subcircuit per block, and lane.spice, which wires them |
| channel/ | the channel subcircuit and its generator |
| benches/ | ngspice decks, the lane bench and block benches |
| measure/ | C++ waveform reader, PAM4 slicer and eye, clock and timing measurements, with tests |
| model/ | C++ link model: step superposition, tap sweep and error-rate estimate, with tests |
| signoff/ | the sign-off configuration, the locked limits copy and the pending list |
| doc/ | design review, design notes and plots |
