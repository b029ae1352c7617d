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

The table holds every figure measured so far. Each names the run that made it, and every circuit figure comes from the schematic netlists in circuits/, with no extracted layout. The lane bench does not yet finish inside its 40 minute limit, so no figure of the whole lane on transistors stands yet, and signoff/pending lists every row that is not met.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Channel differential loss at 5 GHz | 7.097 dB | 7.0 to 7.2 dB | `signoff sim signoff/lane.toml channel --corner tt` |
| Channel pulse against FFT of S21 | 0.025 % | at most 5 % | same run |
| Channel first post-cursor, pads and receiver | 20.2 % of the main cursor | | same run |
| Cells switched per level step, most and least | 1 and 1 | 1 | `decoder` bench at tt (and at slow, slow_cold, fast in its block runs) |
| Gray to level map errors | 0 | | same runs |
| PRBS7 symbol errors, lane at tt | not measured | 0 | `lane` bench at tt: its power-up, operating point and transient did not finish inside 40 minutes |
| Tap code for the lane | 4 | | `lane` bench at tt, chosen from the channel's pulse response until the model exists |
| Die-side clock duty, c5, c2g5, c1g25 | 49.66 to 49.93 % | 50 +/- 2 % | `blk_clock_rx_cml` at tt, slow, slow_cold, fast |
| Die-side clock duty, c625, c312 | 49.06 to 50.47 % | 50 +/- 2 % | `blk_clock_rx_cmos` at tt, slow, slow_cold, fast |
| CMOS path from CK625M pin to CML crossing | 0.43 to 0.79 ns | spread at most 0.4 ns | `blk_serialiser_cmos` and `blk_level_shifter` at the four corners |
| Serialiser order errors, 32:8 and 8:2 | 0 of 128 and 0 of 40 | 0 | `blk_serialiser_cmos` and `blk_serialiser_cml` at the four corners |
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

`make test` is the test command, and `.ci/run` calls it. `make` alone builds the measurement code, and `make channel-plot` redraws doc/plots/channel_loss.png.

The project needs the `signoff` command, which judges every bench against the locked limits in signoff/lane.limits.toml. Only SIGNOFF PASS on its last line is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason. Besides signoff it uses ngspice with the IHP SG13G2 kit under $PDK_ROOT, CMake and a C++17 compiler, and python3 with numpy and matplotlib. `make deps` installs what the registries serve. No package named in the specification had to be replaced.

## 4. Layout of the repository

The folders follow the plan.

| Folder | Contents |
|---|---|
| circuits/ | one hand-written subcircuit per block, and lane.spice, which wires them |
| channel/ | the channel subcircuit and its generator |
| benches/ | ngspice decks, the lane bench and block benches |
| measure/ | C++ waveform reader, PAM4 slicer and eye, clock and timing measurements, with tests |
| signoff/ | the sign-off configuration, the locked limits copy and the pending list |
| doc/ | design review, design notes and plots |
