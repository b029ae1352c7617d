# Measurement Programs

## 1. Design

The measure/ folder builds a static library and five command-line programs that measure ngspice results for the benches. The library reads binary and ASCII raw files with real or complex data, forms single-ended or differential waveforms, searches the PAM4 eye, and measures threshold crossings, clock duty and retiming margin. It also computes the differential return loss of an AC port sweep for the return_loss bench. It uses the C++17 standard library only.

Every program prints its results as `name = number` lines on stdout. On any error it prints one line on stderr, which names the file and the fault, and exits with status 1. A missing file, a truncated or garbled raw file, an unknown vector, a sampling time outside the waveform or an unknown option never gives a result.

Vector names are matched without regard to case (`v(padp)` and `V(PADP)` are the same vector). A differential signal is given as a pair `VEC,VEC` (positive first), or as `--pos` and `--neg`.

## 2. Programs

The programs and their options are listed below. Times are in seconds. Every option takes one value, and options in brackets are optional.

| Program       | Options                                                                                              |
|---------------|------------------------------------------------------------------------------------------------------|
| pam4_eye      | `--raw FILE --pos VEC [--neg VEC] --symbols FILE --ui T --start T --window N [--dump FILE]`          |
| clock_check   | `--raw FILE --pos VEC [--neg VEC] --from T --to T`                                                   |
| timing_margin | `--raw FILE --data VEC[,VEC] --clock VEC[,VEC] (--edge rise\|fall\|both \| --within high\|low) --from T --to T` |
| raw_stats     | `--raw FILE --vec VEC[,VEC] --from T --to T`                                                         |
| return_loss   | `--raw FILE --pos VEC --neg VEC --ipos VEC --ineg VEC --from F --to F --per-decade N [--reference R]` |

The symbols file holds one sent level (0 to 3) per line. Text after `#` is ignored.

## 3. Results

The results of each program are given in the following table.

| Program       | Name                                          | Unit | Meaning                                         |
|---------------|-----------------------------------------------|------|-------------------------------------------------|
| pam4_eye      | symbol_errors                                 |      | sliced level differs from the sent level        |
| pam4_eye      | symbols_checked                               |      | lines of the symbols file                       |
| pam4_eye      | eye_lower_mv, eye_middle_mv, eye_upper_mv     | mV   | eye height between levels 0-1, 1-2 and 2-3      |
| pam4_eye      | eye_worst_mv                                  | mV   | smallest of the three eyes                      |
| pam4_eye      | eye_phase_ps                                  | ps   | sampling phase within the UI                    |
| pam4_eye      | latency_ui                                    | UI   | delay from the start time to the first symbol   |
| pam4_eye      | level0_mv to level3_mv                        | mV   | mean sample of each sent level                  |
| clock_check   | duty_pct                                      | %    | high time over whole periods                    |
| clock_check   | period_ps                                     | ps   | mean period over whole periods                  |
| timing_margin | margin_ps                                     | ps   | closest data crossing to a chosen clock edge, or signed margin inside a clock level |
| timing_margin | crossings                                     |      | data crossings in the window                    |
| raw_stats     | min, max                                      | V, A | extremes in the window                          |
| raw_stats     | mean                                          | V, A | time-weighted mean in the window                |
| return_loss   | rl_min_db                                     | dB   | smallest differential return loss in the band   |
| return_loss   | rl_min_freq_hz                                | Hz   | frequency of that point                         |
| return_loss   | pad_capacitance_ff                            | fF   | capacitance per pad at the top of the band      |
| return_loss   | zd_real_ohm, zd_imag_ohm                      | ohm  | differential impedance at the top of the band   |
| return_loss   | band_points                                   |      | sweep points judged                             |

## 4. Eye Search

Symbol k of the N sent symbols is sampled at start + (k + L) UI + p, with linear interpolation between simulator points. The latency L runs from 0 to W - 1 and the phase p runs from 0 to UI in 1 ps steps. At each (L, p) the samples are grouped by sent level, and the eye above level i is the smallest sample of level i + 1 less the largest sample of level i. A closed eye is negative.

The point with the largest worst eye is chosen. Of equal points the smaller latency is taken, and then the phase in the middle of the widest run of equal values. At that point the slicing thresholds lie midway between the means of adjacent levels, and every sample is sliced and compared with its sent level.

Note that the raw file must cover start + (N + W) UI, because every latency of the window is sampled. The eye dump (`--dump`) holds the waveform points of the checked symbols as time and value (s, V), folded into two UI with the sampling instants at UI/2 and 3 UI/2.

## 5. Timing

Crossings are found by linear interpolation at a threshold, which is the middle of the signal's minimum and maximum in the window. The duty cycle and period are taken from the first to the last rising crossing in the window, so only whole periods count.

The retiming margin is the smallest distance from any data crossing in the window to the nearest clock edge of the chosen kind. Clock edges are searched over the whole record, so a data crossing near a window end still meets its nearest edge.

With `--within`, every data crossing must fall while the clock is at the given level, as at a pass-gate mux whose input may change only while deselected. The margin of a crossing is its distance to the nearer of the two clock edges around it, positive inside the level and negative outside it, and the smallest is printed. A crossing with no clock edge on one side is an error.

## 6. Return Loss

The return-loss program reads an AC sweep (complex raw file) of the pad voltages and of the port currents flowing into the pads. The differential impedance at each point is Zd = (Vp - Vn) / Id with Id = (Ip - In) / 2, and the return loss is -20 log10 |(Zd - R) / (Zd + R)| against the reference R (100 ohm unless given). Exchanging the pads exchanges voltages and currents together and leaves every figure unchanged. A point whose Zd has a negative real part would deliver power, which only a port wired with voltages and currents of opposite sense can show, so it is an error.

The minimum is taken over the points from --from to --to. The sweep must start at or below --from, hold a point at --to (within a relative 1e-6), rise at every point and have no step wider than 1/N decade inside the band, or the program fails. The pad capacitance is 2 Im(1/Zd) / (2 pi f) at --to, the capacitance from each pad to ground that gives the same differential susceptance.

## 7. Build and Tests

The library, programs and tests are built and run as follows.

```
cmake -S measure -B build/measure
cmake --build build/measure
ctest --test-dir build/measure
```

The tests are listed in the following table. They write their inputs into the build folder, and the ngspice test runs ngspice from PATH, so it fails where ngspice is missing.

| Test                      | Checks                                                                                  |
|---------------------------|-----------------------------------------------------------------------------------------|
| raw                       | binary and ASCII round trips, real and complex, each fault of a bad file               |
| eye                       | known eyes, latency and phase, inverted signal, unequal eyes in each order, tie rules  |
| timing                    | crossings, 40% duty clock, margin to rising against falling edges, signed margin inside a clock level, window statistics |
| tools                     | each program on its own raw file, and bad command lines                                |
| ngspice                   | raw files written by ngspice against the known sine and RC response                   |
| return_loss               | 100 ohm with 350 fF per pad worked by hand, from memory, a raw file, the program and an ngspice port; exchanged pads, voltages exchanged alone, unequal points in each order, a missing top point, a gap, a late start, empty, garbled and transient input |
| *_no_options              | each program run without options must fail                                             |
