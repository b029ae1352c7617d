# Link Model

## 1. Design

The model/ folder builds a bit-by-bit link simulator for one corner of the slice. It reads the parameter files that the block runs write, builds the far-end differential waveform (RXP - RXN) of a PAM4 symbol sequence by superposing the measured cell step responses symbol by symbol, and measures its three eyes with the lane bench's own eye search from measure/. It sweeps the tap code, estimates the symbol error rate from a stated noise and jitter, and reports the zero-order-hold roll-off of its own waveform. It uses the C++17 standard library and the measure library only.

The symbol levels follow the slice's sign convention. Gray 00, 01, 11 and 10 are levels 0 to 3, and the thermometer bits are t1 = MSB or LSB, t2 = MSB and t3 = MSB and not LSB. A set main bit steers its cell's current into PADN, so PADP - PADN rises with the level. Tap cell c takes bit c of the previous symbol and steers into PADP when set. Every bit is 0 before the first symbol.

### 1.1 Superposition

Symbol n is launched by the clock edge at t_n = n UI + d_n, where d_n is the supply delay of section 1.2. With b_c[n] the thermometer bit of cell c, the far-end waveform is

```
v(t) = v_zero + sum_n sum_c ( (b_c[n]   - b_c[n-1]) a_c   g_main(t - t_n)
                            + (b_c[n-1] - b_c[n-2]) a_tap g_tap(t - t_n) )

a_c   = I_main(c, trim_c) / I_step_main
a_tap = I_tap(tap)        / I_step_tap
```

Here g_main and g_tap are the step files with time taken from their own edge (`edge_s`), zero before their first row and held at their last value after their last row. I_main and I_tap come from cells.txt, and I_step from each step file's `current_a`. The three tap cells run at the same code. One main step serves all three main cells and both edges of the 5 GHz clock, so the model carries no skew between cells and no difference between even and odd symbols.

The level with every main and tap bit at 0 is

```
v_zero = r_far offset - sum_c a_c g_main(inf) / 2 - 3 a_tap g_tap(inf) / 2
r_far  = g_main(inf) / (I_step_main load_ohm)
```

where offset is `rail_offset_v`. The pads share their zero-current level (die rail, board rail and the 0.2 ohm feed), so only this residual reaches PADP - PADN, and it is taken through the same divider as the cell currents. Eye heights and slicer thresholds do not depend on v_zero.

The step files are resampled on the model's grid of 1 ps (100 points per UI), and each symbol's step is placed by linear interpolation between grid points, so a fractional supply delay moves it smoothly.

### 1.2 Supply delay

The rail model is a static IR drop in the VCC feed. With the die sitting at level L, its VCC pin draws I_vcc(L) from held.txt, and the die VCC deviates from its mean over the four levels by

```
dV(L) = -0.2 ohm (I_vcc(L) - mean over L of I_vcc(L))
d_n   = delay_s_per_mv dV(level[n-1]) / 1 mV
```

The edge that launches symbol n sees the rail of the level held before it. The model assumes that the tap and trim codes do not change the die's VCC current (the companions hold it), that the currents of held.txt at trim 8 and tap 0 hold at every code, and that the bond wire and the decoupling capacitor can be left out. A constant VCC offset moves every edge alike and does not change an eye. Note that the output stage bench found the VCC current spread over held levels to be at most 0.042 % (about 50 uA, or 10 uV on the die), so the delay it adds is far below 1 ps.

### 1.3 Eyes and tap sweep

The sequence is the lane bench's PRBS7. The state starts at 0x7F, each step gives the bit state[6] xor state[5] and shifts it in, and symbol n is (bit 2n, bit 2n + 1) as (MSB, LSB). The eyes are measured over symbols 32 to 159, the 128 symbols that the lane checks after its 32-symbol preamble, with measure's eye search (section 4 of the measurement programs' README) from the edge of symbol 32 over a latency window of 30 UI and 1 ps phase steps. The waveform is built for 190 symbols, so it covers every latency of the window.

The tap code is swept from 0 to 7 at the given trim codes, and the code with the largest worst eye is chosen. Of equal worst eyes the lower code is taken.

### 1.4 Error rate

The error rate is estimated at the chosen codes over a second run of 1086 symbols, whose symbols 32 to 1055 (1024 symbols) are searched and sampled. The receiver adds Gaussian noise of 3 mV rms and the sampling instant has Gaussian jitter of 1 ps rms, unless the options set other values. Both figures are assumptions, not measurements. At the eye search's latency and phase, with thresholds midway between adjacent level means as in the slicer, the error probability of symbol k is

```
P_k = E_tau[ Q((v_k(tau) - th_low) / sigma_n) + Q((th_high - v_k(tau)) / sigma_n) ]
```

where an outer level has one threshold only. The jitter expectation is a sum over +/- 6 sigma in quarter-sigma steps. The estimate is the mean of P_k, formed in logarithms so that rates below 1e-300 keep their value.

### 1.5 Zero-order hold

The roll-off is taken from the model's own waveform. One level-1 symbol between runs of level 0 is built on ideal steps (full value one grid point after the edge), and a direct DFT of that waveform at half the symbol rate is referred to its DC value. The result is 3.922 dB, the 20 log10 of sinc(1/2) within 0.001 dB of grid error.

## 2. Parameters

The model reads five files from one directory. In each, `#` starts a comment, each line holds one item, and values are in SI units. A missing file, a missing item, an item given twice, an unknown item or a line that does not parse is an error that names the file and the line. comparator.txt belongs to the same set but is read by the trim runner, not by this model.

| File | Items | Meaning |
|---|---|---|
| step_main.txt | `# current_a I`, `# edge_s T`, rows `time_s volts` | far-end change when one main cell's data goes from 0 to 1 at the clock edge T, less the far end's settled waveform over one clock period before the step |
| step_tap.txt | the same | the same for one tap cell at tap code 7, negative |
| cells.txt | `main CELL CODE CURRENT_A` (cells 1 to 3, codes 0 to 16), `tap CODE CURRENT_A` (codes 0 to 7, one tap cell), `load_ohm R`, `rail_offset_v V` | cell currents, near-end differential load, PADP - PADN with every cell off |
| held.txt | `level L NEAR_V FAR_V VCC_CURRENT_A` (L 0 to 3) | held levels at trim 8, tap 0, and the die's VCC pin current |
| supply.txt | `delay_s_per_mv D`, `vcc_v V` | 5 GHz path delay change per mV of VCC, die VCC at the corner |

Step rows must rise in time and reach at least 3 ns past the edge. The block runs start them 0.6 ns after the edge, where the clock's own start-up has crossed the channel, and take out of the settled part the clock ripple that changes sign from one UI to the next, because the model places one step at both clock phases (Biotex design notes, note 10.17). The block runs write them at most 1 ps apart, and the model interpolates linearly between rows of any spacing. A main step that settles at or below 0 V, or a tap step that settles at or above 0 V, is rejected because it breaks the sign convention.

## 3. Program

The program is `build/model/biotex_model`. Options in brackets are optional, and every option takes one value.

| Option | Default | Meaning |
|---|---|---|
| `--params DIR` | | folder of the parameter files |
| `--trim T1,T2,T3` | 8,8,8 | trim codes of main cells 1 to 3, 0 to 16 |
| `--tap N` | chosen by the sweep | tap code, 0 to 7 |
| `--noise-mv N` | 3 | receiver noise, mV rms |
| `--jitter-ps J` | 1 | sampling jitter, ps rms |

It prints `name = number` lines on stdout. On any error it prints one line on stderr and exits with status 1.

## 4. Results

The program prints the results in the following table.

| Name | Unit | Meaning |
|---|---|---|
| zoh_rolloff_db | dB | zero-order-hold roll-off at 5 GHz from the model's waveform on ideal steps |
| tap_code | | tap code chosen by the sweep, or the one given |
| model_eye_lower_mv, model_eye_middle_mv, model_eye_upper_mv | mV | eyes between levels 0-1, 1-2 and 2-3 over symbols 32 to 159 |
| model_eye_worst_mv | mV | smallest of the three |
| model_eye_phase_ps, model_latency_ui | ps, UI | chosen sampling point from the edge of symbol 32 |
| model_symbol_errors, model_symbols_checked | | slicer errors without noise, symbols checked (128) |
| model_level0_mv to model_level3_mv | mV | mean sample of each level |
| tap_N_eye_worst_mv | mV | worst eye at tap code N (0 to 7) and the given trim |
| log10_ser_estimate | | estimated symbol error rate, log10 |
| noise_mv_rms, jitter_ps_rms | mV, ps | noise and jitter that the estimate assumes |
| symbols_simulated | | symbols whose samples enter the estimate |
| held_far_error_mv | mV | largest difference between the model's settled levels at trim 8, tap 0 and FAR_V of held.txt |
| supply_delay_pp_ps | ps | spread of the supply delay over the checked sequence |

No parameter set from the block runs exists yet, so the model has given no figure at any corner and the lane does not use its tap code. The figures below come from the synthetic sets of the tests at the default noise and jitter.

| Run | ZOH roll-off | Tap code | Eyes (mV) | Tap 0 to 7 worst eye (mV) | log10 SER |
|---|---|---|---|---|---|
| `build/model/biotex_model --params tests/cases/model/ideal` | 3.9220 dB | 0 | 100.0, 100.0, 100.0 | 100, 85, 70, 55, 40, 25, 10, -5 | -61.76 |
| `build/model/biotex_model --params tests/cases/model/staircase` | 3.9220 dB | 5 | 65.0, 65.0, 65.0 | 20, 29, 38, 47, 56, 65, 50, 35 | -27.35 |

## 5. Build and Tests

The model builds the measure library into its own build folder, and the tests carry the label `model`.

```
cmake -S model -B build/model
cmake --build build/model
ctest --test-dir build/model -L model
```

The synthetic parameter sets are in tests/cases/model/. In `ideal` the main step reaches 0.1 V and the tap step -0.035 V one grid point after the edge (20 ohm at the far end), and in `staircase` the main step holds 0.08 V for one UI and 0.1 V after it, with the tap step 0.35 times it and negative. Both have 4.6 mA plus 50 uA per trim code and 0.25 mA per tap code. The other sets are `ideal` with one fault each. The tests are listed in the following table.

| Test | Checks |
|---|---|
| zoh_rolloff_at_nyquist | 3.9224 dB at 5 GHz and 0.912 dB at 2.5 GHz from the model's waveform |
| spectrum_null_of_two_ui_pulse | no content at 5 GHz for a two-UI pulse |
| gray_to_level_and_thermometer | Gray map, thermometer bits of every symbol |
| set_bit_raises_padp_minus_padn | held levels -150, -50, 50 and 150 mV in order, and Gray 10 at level 3 |
| prbs7_sequence_and_window | first symbols and symbols from 32 worked by hand, period 127, eye window at symbol 32 |
| superposed_staircase_levels | levels before, at and after single edges with trim 0, 8, 16 (cell 1 at 0.92 of the step) |
| tap_code_7_deemphasis | 6.348 dB at tap code 7 (20 log10 of 20.25/9.75), 3.522 dB at code 4, none at code 0, tap one UI late |
| tap_sweep_worked_channel | staircase eyes of 80 - 3 (\|20 - 4c\| + c) mV and code 5 chosen, also with the channel 650 ps later |
| tap_sweep_ideal_channel | eyes of 100 - 15c mV and code 0 chosen |
| unequal_eyes_both_orders | eyes 92, 100, 108 mV and 108, 100, 92 mV, worst 92 mV in each order |
| supply_delay_from_held_current | rail deviation, delay sign and the edge moved by -1.5 and +0.5 ps |
| error_rate_known_margin | 1.5 Q(5) at 10 mV, 1.5 Q(50) at 1 mV, zero noise refused |
| error_rate_jitter_on_slope | 1 ps on a 10 mV/ps slope with 10 mV of noise gives 1.5 Q(3.536) |
| missing_file_fails, missing_item_fails, garbled_line_fails | each faulty set fails, naming its file |
| bad_step_files_fail | short, headless, backward and three-field step files fail |
| step_sign_enforced | a falling main step and a rising tap step are refused |
| codes_and_levels_refused | trim code 17, tap code 8 and level 4 are refused |
| model_program | the program chooses tap code 5 on the staircase set |
| model_no_options, model_missing_file, model_missing_item, model_garbled, model_bad_trim | the program must fail |
