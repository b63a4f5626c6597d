# Corner crossings

The specification's three corners pair slow transistors with high temperature and low supply, and fast transistors with low temperature and high supply, with the passives following the transistors. Its ranges (1.14 to 1.26 V, -40 to 125 C, every process) also allow the other ends. Four of them are run here, outside CI:

| Case | MOS | Resistors, capacitors, HBTs | vdd | Temp | How it is run |
|---|---|---|---|---|---|
| ss_wcs_1p14V_m40C (slow and cold) | ss | wcs | 1.14 V | -40 C | `--corner slow_1p14V_125C --at temp=-40` |
| ff_bcs_1p14V_125C (fast and hot, low supply) | ff | bcs | 1.14 V | 125 C | `--corner fast_1p26V_m40C --at vdd=1.14 --at temp=125` |
| ss_bcs_1p14V_125C (slow devices, fast passives) | ss | bcs | 1.14 V | 125 C | corner slow_fast_rc_1p14V_125C |
| ff_wcs_1p26V_m40C (fast devices, slow passives) | ff | wcs | 1.26 V | -40 C | corner fast_slow_rc_1p26V_m40C |

The passives against the transistors need corners that the locked limits do not hold. `sweeps/crossings.toml` includes `signoff/bendiv.toml` and adds the two corners and a bias bench, and `sweeps/prescaler_crossings.toml` does the same for `signoff/prescaler.toml`. Both pass `signoff validate`, and CI runs neither. The case with slow transistors and fast passives is held in CI by a configuration of its own, `signoff/fast_passives.toml` (kind models, the one corner slow_fast_rc_1p14V_125C, the divider bench on the extracted prescaler and the quad bench, with the rows divider_slow_fast_passives and quad_start_slow_fast_passives), which `make check` runs beside the prescaler's. The fast corner's case at 1.14 V and 125 C is the row divider_fast_hot_low_supply in `signoff/bendiv.toml`, at the fast corner with `at`.

`make crossings` runs `python3 -m bendiv.crossings`, which calls `signoff sim` once for every bench and case, each into its own folder `build/crossings/BENCH_CASE` with the command's output beside it in `BENCH_CASE.log`, and writes `build/crossings/summary.md`. The benches run in the order bias, refwindow, vcmon, tracking, quad, osc, count, pump, divider, loop. `--bench` and `--case` choose a subset, `--locked` adds the three locked corners for comparison, and `-j N` is passed to `signoff sim` and also bounds the loop, pump and model benches' own ngspice runs (`BENDIV_SPICE_RUNS`, three when unset). The quad bench runs nominal, with `--samples 0`, because its rows are mismatch rows. A run that ends without figures counts as an error, and a run whose rows were judged but missed is listed as such.

## Results

Every figure is from the schematic except the prescaler, which signoff takes from its extracted layout (capacitance only) wherever it is in a bench. The runs were made on this branch, one at a time, on a machine shared with other jobs. The tables from bias to the oscillator were run with the vcobuf's 10-unit tail. The divider and the whole loop were run at dc10229, after the tail went to 14 units (divider notes, Clock swing), on up to three cores with `-j 1` each.

### Bias

benches/bias.sp ramps the supply from 0 to vdd in 2 us with `en` following it, drops `en` at 6 us and raises it again at 8 us. One unit device on each line, with its drain held at vdd/2, reads the current that a block copies. start_ramp_us is the time at which the nb_cml unit reaches 90 % of its final current, and start_en_us the same time after `en` rises.

| Case | nb_cml, nb_vco (uA) | nb_cp unit (uA) | pb_cp unit (uA) | Beta-multiplier source (mV) | Off (uA) | start_ramp_us | start_en_us |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 52.44 | 5.58 | 5.47 | 126.7 | 0.038 | 1.83 | 0.051 |
| slow_1p14V_125C | 43.09 | 4.60 | 4.47 | 158.2 | 0.060 | 1.84 | 0.070 |
| fast_1p26V_m40C | 64.11 | 6.84 | 6.84 | 108.1 | 0.028 | 1.82 | 0.037 |
| ss_wcs_1p14V_m40C | 43.31 | 4.59 | 4.34 | 88.3 | 0.027 | 1.84 | 0.073 |
| ff_bcs_1p14V_125C | 55.51 | 5.93 | 5.91 | 178.2 | 0.165 | 1.82 | 0.046 |
| ss_bcs_1p14V_125C | 51.42 | 5.48 | 5.28 | 151.1 | 0.052 | 1.84 | 0.063 |
| ff_wcs_1p26V_m40C | 53.60 | 5.73 | 5.78 | 99.3 | 0.033 | 1.82 | 0.042 |

The bias block starts from the supply ramp and from `en` at every corner and crossing, and its lines stay within 1 % of the slow corner's at ss and -40 C. Its operating point alone converges there too (a plain `.op` of the block, 0.3 s). With the start-up device `xms3` deleted from a copy of the block, the same bench at ss and -40 C read 2.65 uA on nb_cml 4 us after `en` rose, against 43.3 uA, and at typ 45.4 uA with start_en_us 3.28. The bench therefore catches a missing start-up path at the cold crossing. The block was not changed.

### Reference window

| Case | refwin_rise_ns | refwin_fall_ns | refwin_early (at least 2.4 ns) | refwin_late (at most 4.0 ns) |
|---|---|---|---|---|
| typ_1p20V_25C | 3.121 | 2.903 | met | met |
| slow_1p14V_125C | 3.925 | 3.596 | met | met |
| fast_1p26V_m40C | 2.436 | 2.288 | met | met |
| ss_wcs_1p14V_m40C | 4.274 | 3.950 | met | missed |
| ff_bcs_1p14V_125C | 2.575 | 2.398 | met | met |
| ss_bcs_1p14V_125C | 3.052 | 2.826 | met | met |
| ff_wcs_1p26V_m40C | 3.239 | 3.018 | met | met |

refwin_early and refwin_late are the project's own rows in `signoff/bendiv.toml`. signoff judges them at the three locked corners, where they hold. At ss and -40 C the delay is 4.27 ns, 0.27 ns over the late row. The delay spreads from 2.44 ns (fast) to 4.27 ns (slow and cold), a ratio of 1.75, wider than the 1.67 that the window 2.4 to 4.0 ns allows, so scaling the sections cannot hold both ends, and the spread itself has to shrink. The lock detector needs fdiv still high at the refwin edge. The margin at the crossing is given under the loop below.

### Quadrature generator

The quad bench (the quadgen on its own oscillator in band 12, from the operating point with no initial state) was run on the tail-less latch at every crossing of supply and temperature with tt, ss and ff transistors and their own passives, and with the passives against the transistors, by `signoff sim sweeps/crossings.toml quad --corner C --at vdd=1.14,1.26 --at temp=-40,125 --samples 0` for each of the three locked corners and the two crossed ones (schematic). Every case divides.

| Transistors, passives | vdd | Temp | divided_cycles | start_ns | phase_error_deg | duty_pct | f_out_ghz | p_quad_mw |
|---|---|---|---|---|---|---|---|---|
| tt, typ | 1.14 V | -40 C | 24 | 3.03 | 0.25 | 50.43 | 1.722 | 12.5 |
| tt, typ | 1.14 V | 125 C | 23 | 3.53 | 0.15 | 50.33 | 1.733 | 12.9 |
| tt, typ | 1.26 V | -40 C | 25 | 2.07 | 0.19 | 50.31 | 1.730 | 16.1 |
| tt, typ | 1.26 V | 125 C | 24 | 2.91 | 0.12 | 50.16 | 1.734 | 16.6 |
| ss, wcs | 1.14 V | -40 C | 21 | 4.10 | 0.21 | 51.00 | 1.663 | 11.1 |
| ss, wcs | 1.14 V | 125 C | 18 | 5.78 | 0.21 | 50.55 | 1.688 | 11.3 |
| ss, wcs | 1.26 V | -40 C | 24 | 2.47 | 0.29 | 50.15 | 1.683 | 14.5 |
| ss, wcs | 1.26 V | 125 C | 22 | 3.63 | 0.22 | 50.23 | 1.695 | 14.7 |
| ff, bcs | 1.14 V | -40 C | 26 | 2.03 | 0.17 | 50.45 | 1.766 | 13.9 |
| ff, bcs | 1.14 V | 125 C | 25 | 2.84 | 0.11 | 50.22 | 1.769 | 14.8 |
| ff, bcs | 1.26 V | -40 C | 26 | 1.99 | 0.11 | 50.14 | 1.765 | 18.0 |
| ff, bcs | 1.26 V | 125 C | 25 | 2.54 | 0.08 | 50.05 | 1.765 | 19.1 |
| ss, bcs | 1.14 V | -40 C | 23 | 3.89 | 0.25 | 51.01 | 1.768 | 12.3 |
| ss, bcs | 1.14 V | 125 C | 21 | 4.92 | 0.20 | 50.57 | 1.786 | 12.5 |
| ss, bcs | 1.26 V | -40 C | 26 | 2.35 | 0.25 | 50.27 | 1.784 | 16.2 |
| ss, bcs | 1.26 V | 125 C | 24 | 3.44 | 0.17 | 50.30 | 1.790 | 16.2 |
| ff, wcs | 1.14 V | -40 C | 24 | 2.12 | 0.15 | 50.41 | 1.675 | 12.6 |
| ff, wcs | 1.14 V | 125 C | 23 | 3.00 | 0.10 | 50.24 | 1.682 | 13.5 |
| ff, wcs | 1.26 V | -40 C | 24 | 2.10 | 0.10 | 50.27 | 1.679 | 16.3 |
| ff, wcs | 1.26 V | 125 C | 24 | 2.68 | 0.10 | 50.17 | 1.681 | 17.4 |

Five mismatch samples each at tt and at ss with bcs passives, both at 1.14 V and 125 C (`--samples 5`), divided in every sample, 22 to 24 and 21 to 22 cycles from at most 4.14 and 4.93 ns. The latch with a tail did not divide on the quad bench at slow_1p14V_125C and at ss with bcs passives, 1.14 V, 125 C, and, clocked by a 3.36 GHz sine at the tank's slow swing (0.19 V a side, plain ngspice decks), also at 1.14 V and 125 C with tt and with ff and bcs passives, and at ss with bcs passives at 1.26 V and 125 C. The runs before it, made on the attempt 3 design with a square drive and an initial state on the I latch, are replaced by these.

### Window monitor

| Case | vc_low_error_mv | vc_high_error_mv | output_extra_edges | vcmon_current_ua |
|---|---|---|---|---|
| ss_wcs_1p14V_m40C | 28.64 | 26.85 | 0 | 11.46 |
| ff_bcs_1p14V_125C | 27.19 | 21.04 | 0 | 26.71 |
| ss_bcs_1p14V_125C | 28.32 | 22.41 | 0 | 22.41 |
| ff_wcs_1p26V_m40C | 26.65 | 28.02 | 0 | 16.34 |

The three rows (40 mV, 40 mV, no extra edge) hold at every crossing. The worst edge, 28.6 mV at slow and cold, lies 0.3 mV beyond the worst of the locked corners in the clean-clone CI run (28.3 mV).

### Tracking block

`make crossings CROSSINGS_FLAGS="--bench tracking"` at 6bba057. Each case also ran the hot rows' `at` values, listed where they add a supply:

| Case | gm_na_per_v | i_raise_na | i_lower_na | hold_settle_us | trip_low_v, trip_high_v | reach_low_mhz, reach_high_mhz |
|---|---|---|---|---|---|---|
| ss_wcs_1p14V_m40C | 6.18 | 0.326 | 0.320 | 1.15 | 0.231, 0.909 | 46.0, 63.1 |
| ss_wcs_1p26V_m40C | 7.13 | 0.375 | 0.369 | 1.12 | 0.255, 1.005 | 54.7, 46.6 |
| ff_bcs_1p14V_125C | 15.7 | 1.45 | 1.26 | 0.79 | 0.241, 0.907 | 47.6, 29.9 |
| ss_bcs_1p14V_125C | 12.9 | 1.21 | 1.04 | 0.85 | 0.233, 0.901 | 47.4, 47.0 |
| ss_bcs_1p26V_125C | 14.6 | 1.36 | 1.19 | 0.83 | 0.257, 0.999 | 48.1, 38.7 |
| ff_wcs_1p26V_m40C | 8.91 | 0.465 | 0.463 | 1.07 | 0.253, 1.005 | 57.6, 26.9 |
| ff_wcs_1p26V_125C | 11.2 | 1.06 | 0.862 | 1.15 | 0.267, 1.007 | 56.0, 19.1 |
| ff_wcs_1p14V_125C | 10.0 | 0.952 | 0.768 | 1.16 | 0.245, 0.909 | 57.0, 23.5 |

Every block row holds at every case, and both tracking currents stay positive. The reach row (at least 30 MHz each way, held at the three corners) is missed upward with fast transistors: 29.9 MHz at ff_bcs_1p14V_125C and 19.1 to 26.9 MHz with slow passives. That figure belongs to the tracking varactor's curve against vdd/2 (design review T3), not to the block.

### Oscillator

| Case | f_low_ghz | f_high_ghz | overlap_min_pct | Kvco (MHz/V) | swing_min_v | i_vco_ma | settle_ppm_max | supply_pushing_mhz_per_v |
|---|---|---|---|---|---|---|---|---|
| ss_wcs_1p14V_m40C | 2.905 | 3.534 | 66.7 | 169 to 234 | 0.30 | 2.06 | 126 | -43 |
| ss_bcs_1p14V_125C | 3.155 | 3.720 | 52.0 | 134 to 154 | 0.50 | 2.60 | 37 | -116 |

The three rows hold in both cases. Slow devices with fast passives leave the least margin at the bottom band edge (45 MHz below 3.20 GHz). Both rows agree with the earlier plain-ngspice runs of the same deck (`python3 -m bendiv.drift --crossings`, oscillator notes) to the digits printed there.

### Divider

Bench divider, `make crossings CROSSINGS_FLAGS="--bench divider --case CASE"` (`signoff sim` with `-j 1`), extracted prescaler. The case with slow transistors and fast passives was run as `signoff sim` of the divider bench in the configuration now named `signoff/fast_passives.toml`, the same deck at the same corner.

| Figure | ss_wcs_1p14V_m40C | ff_bcs_1p14V_125C | ss_bcs_1p14V_125C | ff_wcs_1p26V_m40C |
|---|---|---|---|---|
| miscounts at 3.20, 3.36 and 4.0 GHz | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| periods checked | 7, 6, 10 | 7, 6, 10 | 7, 6, 10 | 7, 6, 10 |
| i_prescaler_div5_ma, i_prescaler_div4_ma | 1.265, 0.874 | 1.705, 1.172 | 1.491, 1.032 | 1.683, 1.149 |
| current_ratio_pct | 69.1 | 68.7 | 69.2 | 68.2 |
| t_clk_to_mc_ps, t_mc_to_ff3_ps | 166, 259 | 108, 260 | 168, 310 | 90, 221 |
| fdiv_high_ns | 3.92 | 3.46 | 3.42 | 3.47 |
| wall time | 1293 s | 498 s | 507 s | 694 s, with the 1.14 V and 125 C row beside it |

On main with the 10-unit tail the two cases with fast passives read every period wrong at 3.20 and 3.36 GHz (miscounts 7 and 7 at ff, 8 and 7 at ss) and t_mc_to_ff3_ps 537 at ss. The rows divider_fast_hot_low_supply and divider_slow_fast_passives hold them now. The case with fast transistors and slow passives was run at commit fa56dd0 and counts at all three frequencies.

### Whole loop

Bench loop, `make crossings CROSSINGS_FLAGS="--bench loop --case CASE -j 1"`, extracted prescaler. The table of the first column is the earlier run at ss_wcs_1p14V_m40C with the 10-unit tail (55 minutes of wall time), since the rerun at dc10229 failed (below).

| Figure | ss_wcs_1p14V_m40C, earlier | ff_bcs_1p14V_125C | ss_bcs_1p14V_125C | ff_wcs_1p26V_m40C |
|---|---|---|---|---|
| band (table search) | 12 | 7 | 5 | 13 |
| lock voltage (V) | 0.4427 | 0.3923 | 0.4572 | 0.4125 |
| Kvco at lock (MHz/V) | 415.3 | 193.3 | 239.6 | 220.1 |
| icp_trim code | 0 | 4 | 2 | 2 |
| fitted Icp, offset current (uA) | 19.12, 17.31 | 47.38, 45.27 | 33.56, 33.10 | 35.45, 26.45 |
| offset gate (ns), reset pulse (ps) | 1.267, 674 | 1.253, 455 | 1.623, 696 | 0.829, 358 |
| varactor load (pF) | 0.638 | 0.638 | 0.594 | 0.703 |
| divider delay, modulator delay (ps) | 691, 324 | 468, 275 | 695, 323 | 416, 260 |
| settled vctrl (V), settled phase (ns) | 0.4412, -1.151 | 0.3888, -1.199 | 0.4544, -1.606 | 0.4095, -0.623 |
| lock_cycles (row lock, at least 10) | 10, met | 10, met | 10, met | 10, met |
| step_mismatch_pct (row model_agreement, at most 20) | 17.98, met | 10.98, met | 13.02, met | 19.30, met |
| power_mw | 12.68 | 22.11 | 14.04 | 23.52 |
| wall time, ngspice CPU | 55 minutes | 1164 s, 1137 s | 1063 s, 1035 s | 1566 s, 1533 s |

The rerun at ss_wcs_1p14V_m40C at dc10229 stopped at the start of the transistors' ten cycles, and at fa56dd0 the pump's fit already stopped at its operating point (timestep too small at nb_vco). With the node shunt in every deck and a first stop that reads fdiv's level (loop notes), the run at commit 8a7b0c6 (944 s) went to its end: band 13 at 0.3506 V (Kvco 257 MHz/V), icp_trim 0 (18.8 uA, offset 15.5 uA), offset gate 1.268 ns, reset pulse 675 ps, varactor load 1.085 pF, settled at 0.3480 V and -1.044 ns, power 15.6 mW. Every count of the ten cycles is right on both loops, but lock_cycles reads 0 and model_agreement 148.5 %: the transistors' vctrl is 286.8 mV at the first reference edge against the model's 347.9 mV, just under the varactor's knee at vref (118 MHz/V below it against 360 above at this temperature), and it climbs 40.7 mV before the step, so the step's 51.5 mV move is refused as lock. The model stays within 21 mV of its start. Why the transistors' vctrl falls 61 mV in the first cycle is not found. At ff_wcs_1p26V_m40C the loop locks but model_agreement reads 19.30 % against 20 %, its vctrl part.

Every divider period of the ten cycles held its modulus on both loops. With the earlier decks the bench stopped at the transistor probe, because the whole top's operating point did not converge. A copy of that probe deck at ss and -40 C reproduced the failure in 48 s. It still failed with the bias block replaced by ideal sources at its output levels, and converged with the counters replaced by 1 Mohm stubs, while stubbing the prescaler, the quadrature generator or cml2cmos alone left it failing. The bias block was therefore not the cause, and the NaN at its beta-multiplier source was only where every node had ended. The decks of the loop bench that hold the counters (the transistor probe and cycles and the two load runs) now carry `.option rshunt=1e12`, a 1 Tohm shunt on every node. The first rerun with the shunt in the probe only got past the probe and stopped on the same failure in the load run, which is why the load decks have it too. The shunt is in the decks at every corner, and the locked corners have not been run again with it.

The lock detector samples fdiv at the refwin edge and needs it still high there. With the earlier settled phase of 1.15 ns and fdiv high for 3.92 ns (divider bench at this crossing, above), fdiv falls about 5.1 ns after the reference edge, about 0.8 ns after refwin's 4.27 ns. This is an estimate from two benches, not a run of the detector at the crossing.

## Not run

| Bench | Cases not run | Reason |
|---|---|---|
| osc, range with the 14-unit vcobuf | every crossing | not rerun after the vcobuf change |
| pump | all four | the bench fits the whole band table first, about 35 CPU minutes a case |
| count | all four | 10 to 17 CPU minutes a case on the extracted prescaler |
| osc | ff_bcs_1p14V_125C, ff_wcs_1p26V_m40C | time; the earlier plain-ngspice runs are in the oscillator notes |
| quad with mismatch | all but tt and ss with fast passives at 1.14 V and 125 C | 20 samples a case; five were run at those two |

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| The quadgen never divided from its operating point at 1.14 V and 125 C with ss and tt transistors, nor at ss with fast passives | its latches' clock pair sat in triode above the tail, so the balanced state of the loop was stable (quadgen notes) | tail-less latch; rows quad_start, quad_start_mismatch and quad_start_slow_fast_passives |
| Loop bench at ss, 1.14 V, -40 C stopped at the transistor probe | the whole top's operating point did not converge in the counters, whose TSPC nodes only leakage holds while the clock stands still | `.option rshunt=1e12` in each loop-bench deck with the counters (`COUNTERS_SHUNT` in bendiv/decks.py) |
| refwin 4.27 ns after the reference at ss, 1.14 V, -40 C, against the project's 4.0 ns | the delay spreads by 1.75 times from fast to slow and cold, more than the window's 1.67 | open. The row is judged at the locked corners only, where it holds |
| Every divider period wrong at 3.20 and 3.36 GHz with fast passives at 125 C and 1.14 V, ff and ss transistors, and the loop with lock_cycles 0 at ff | the prescaler's ring runs alone at about 1.2 GHz there and the 10-unit vcobuf's 0.55 to 0.60 V clock could not hold it at 3.2 GHz (divider notes) | vcobuf tail from 10 to 14 units; rows divider_fast_hot_low_supply and divider_slow_fast_passives |
| Loop bench at ss, 1.14 V, -40 C at dc10229: the ten-cycle transistor run stopped at its start without convergence | the operating point left fdiv low, and the first stop, on a fall of fdiv, came at the initial point | a first stop at 20 ps that reads fdiv's level and waits for its rise (loop notes) |
| Loop bench at ss, 1.14 V, -40 C at fa56dd0: the pump's fit stopped at its operating point | the bias block alone on nb_vco in that deck | the node shunt in every loop-bench deck |
| Loop bench at ss, 1.14 V, -40 C at 8a7b0c6: lock_cycles 0, model_agreement 148.5 % with every count right | the transistors' vctrl starts 61 mV below the model's, under the varactor's knee, and climbs 40.7 mV before the step | open |
