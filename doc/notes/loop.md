# Loop and model benches

One script serves two command benches. As the loop bench (`python3 -m bendiv.loop loop`) it fits the behavioural loop to the corner's block simulations, settles the model from the fitted lock voltage, and then runs ten reference cycles on the corner's whole transistor deck (`top/bendiv.spice` as it stands) and ten on the model. Both start in lock from the model's settled state, and both see the same reference step. As the model bench (`python3 -m bendiv.loop model`) it makes the same fits and computes bandwidth and phase margin from the fitted transfer function. Every figure below comes from runs at the bench's own corner.

| Module | Contents |
|---|---|
| `bendiv/decks.py` | corner from the environment, deck writing and runs, the top's ports and wire estimates, the modulator's clock |
| `bendiv/tuning.py` | band table: 1/f^2 = p0 + p1 b + p2 b^2 + q(v), fitted from rail to rail after the varactor's gate bias has settled |
| `bendiv/blockfit.py` | the fit record, the oscillator deck, trim, pump and detector, the oscillator's load on vctrl, the divider's and modulator's delays, loop filter |
| `bendiv/loopmodel.py` | behavioural loop decks, settling run, open-loop transfer function |
| `bendiv/comparison.py` | transistor run, the ten cycles, per-cycle phase, comparison and lock criteria |
| `bendiv/targets.py` | bandwidth and phase margin across 3.20 to 3.36 GHz |
| `bendiv/loop.py` | the two benches as sequences of steps |

## Fits

Every fit runs on the corner's transistors through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, at most two runs at a time.

| Step | Circuit | Result |
|---|---|---|
| Band table | bias, vco, coil, both vcobuf, prescaler in divide-by-4, cml2cmos, quadgen into 250 fF spines, the top's wire estimates; 36 ns runs read from 28 ns | band chosen by the logic's search at vref, then on that band its own curve (fitted to its rail-to-rail runs alone), the lock voltage and Kvco at the lock voltage |
| Trim | none | icp_trim from the table's frequencies at the two hold taps, through `bendiv/calibration.py` (the logic's gain measurement) |
| Pump and detector | bias, pfd, chargepump, kit drivers, vctrl held at the lock voltage, seven phases from -1 to 2.5 ns | charge per cycle against t(div) - t(ref) fitted by a line (Icp and the offset charge), the dn pulse width where fdiv lags by 0.5 ns or more (reset pulse), the width of the offset gate |
| Load and delays | the band-table deck at the lock voltage with the counters closing the divider at M = 26, vctrl stepped by +10 and -10 mV at 34 ns | varactor load, divider delay, kit buffer delay |
| Loop filter (model bench) | loopfilter alone, AC from 10 kHz to 1 GHz | R, C1 and C2 within 2 % |

The varactor load is the charge that vctrl draws between the two steps, averaged over 2 to 8 ns after them, over 20 mV. The load is not a pure capacitance over that span. In a trial run on band 10 at 0.442 V (typ, before the wire estimates were added) the charge read 0.82 pF 1 ns after the step and 0.90 pF 8 ns after it. The band table's own load run, a 0.1 V ramp at 0.45 V, reads 0.745 pF at typ against 0.818 pF here. The divider delay runs from the last tank zero crossing before the prescaler edge that clocked the counters to fdiv. The modulator delay is 200 ps for the logic's own flops, until the flow reports them, plus the measured delay of the `sg13g2_buf_1` that carries each bit of n and a into the counters.

These fits set every parameter of the behavioural loop.

| Model parameter | Source |
|---|---|
| oscillator curve (p0, q1 to q5, vc, vw of `model/vco.va`) | the chosen band's own curve, or the band table where that band was not run from rail to rail |
| cload on vtune | varactor load |
| tdiv | divider delay |
| tco of the modulator | modulator delay |
| icp, ioff of `pump_model` | pump fit at the chosen trim |
| toff, treset of `pump_model` | offset gate and reset pulse |
| filter | the kit's `loopfilter` from the netlist |

`bendiv.blockfit.Fit` holds the fitted values. Its method `point()` gives the values that the noise budget and the lock time from reset take (band, v_lock, kvco, icp, icp_code, ioff, offset_gate, resistance, c1, c2 with the varactor load, division, f_out).

## Settling and start in lock

The settling run starts the model at the fitted lock voltage with the reference 0.5 ns behind its expected lock phase and runs 4 us. It must end settled: no cycle without exactly one fdiv edge in the last microsecond, vctrl drifting less than 2 mV between its first and last quarter, and the mean phase moving less than 50 ps between its halves.

The transistor oscillator needs about 10 ns to reach its amplitude, and the counters start from whatever state the operating point leaves, so the first fdiv edges on transistors are not known before the run. The transistor cycles are therefore one transient that ngspice pauses while the bench places each reference edge (next section). The behavioural loop is run twice instead: once with the reference following fdiv, so that the detector sees almost no error, to record where the fdiv edges fall, and once more from the same start with the reference at the settled phase on each of those edges. In both loops the reference runs on its own 8 ns grid from the third fdiv edge after the modulator's pre-roll.

The modulator holds M = 26 for several cycles after reset. Its clock therefore gets 48 pulses before the loop runs, and fdiv is let through only from its first falling edge after that pre-roll, so that no clock is cut short. Both loops enter the ten cycles after the same number of modulator clocks, and the bench checks that the modulus sequence is the same in both.

## Transistor run

The start and the ten cycles on transistors are one transient, driven through ngspice's pipe mode (`Session` in `bendiv/comparison.py`). fdiv is low for the program counter's last three counts at divide-by-4, so it rises 12 tank periods after it falls. ngspice stops at every fall of fdiv up to the alignment edge. The bench predicts the coming rise from the tank's period over the last 2 ns and the previous low time, alters the reference source so that its next edge reaches ref_b at the settled phase before that rise, and resumes. A second stop 0.3 ns after each rise records the edge, the driver's delay from the source to ref_b and whether the modulator has left its pre-roll. At the fall before the alignment edge the whole grid, step included, is placed, and the run ends with a stop 4.5 ns after the last grid edge, where its record is read.

| Check | Limit |
|---|---|
| every stop | ngspice's pause line in the log, and a record that reaches the stop time |
| fdiv low time | 12 tank periods within 0.25 |
| fdiv edges | exactly one new fall or rise at each stop |
| alignment edge against its prediction | within 30 ps |

After an alter, ngspice takes the corners of a PWL table as breakpoints only from the corner that it was already waiting for. The reference table therefore keeps its text up to the first corner after every stop, and flat corners every nanosecond fill the gaps between pulses. Up to 9.7 ns these fall on breakpoints of the modulator's pre-roll. `spice.run(stops=True)` and the session let ngspice's line "doAnalyses: pause requested" through, and a doAnalyses line right after "condition met: stop", which is how ngspice reports a pause once an earlier message (a failed gmin stepping at the operating point) is stored. Any other doAnalyses line is an error.

The first stop comes 20 ps into the run, where fdiv's level is read. If the operating point left fdiv low, as at ss and -40 C, the run first waits for its rise, which is then passed over in every count of edges, and the stops on the falls follow.

### One run against the probe and the ten cycles

The bench of commit 325eef7 ran the transistor probe (38 ns, reference following fdiv) and the ten cycles as two runs of the same deck. Its run at typ (`signoff sim signoff/bendiv.toml loop --corner typ_1p20V_25C -j 1`, BENDIV_SPICE_RUNS=1, schematic) is compared here with the same command on commit 66a0e36, whose code is that of 20bf206. The one run was first made outside signoff on a copy of the older run's folder, with every other run taken from the folder after a check that its deck was unchanged line for line, and gave the same figures to the last digit.

| Figure | two runs (325eef7) | one run (66a0e36) |
|---|---|---|
| transistor vctrl at cycle 0 and 10 (mV) | 497.05, 545.70 | 497.12, 545.67 |
| ref_b against the alignment edge (ps), settled phase -1074.2 | -1074.7 | -1074.2 |
| up pulses after the step (ns) | 2.241 to 2.742 | 2.240 to 2.742 |
| lock_cycles | 10 | 10 |
| power_mw | 20.233 | 20.233 |
| vctrl_mismatch_pct | 9.44 | 9.60 |
| phase_mismatch_pct | 7.31 | 7.38 |
| step_mismatch_pct | 9.44 | 9.60 |
| wall time of the transistor runs (min) | 4.2 and 14.4 | 11.7 |
| wall time and CPU time of the whole bench (min) | 37.5, 37.4 | 30.1, 30.1 |

Both benches ran with one ngspice run at a time on a machine shared with other jobs, so the times are rough. The one run saves about 7 CPU minutes a corner at typ. The fdiv edges came within 38 ps of their predictions (the first, during the oscillator's start-up) and the alignment edge within 1 ps. The first reference edge reached ref_b 69 ps early, because the driver's delay (109 ps from the source to ref_b) is measured only from that edge on. The two-run bench took the driver's delay from the probe, where fdiv drives it (137 ps), so its grid reached ref_b 28 ps early, which nearly cancelled the 27 ps by which the alignment edge came earlier than in the probe.

## Step and comparison

From cycle 2 on the reference is 1 ns early. In lock fdiv lags the reference by about one offset gate, so the up pulses then last about 2 ns, move with the modulator by about 0.7 ns either way and stay well clear of the detector's reset region (about 0.5 ns). The bench prints the shortest and longest up pulse on transistors after the step.

Two quantities are compared cycle by cycle.

| Quantity | Definition | Carries |
|---|---|---|
| vctrl | mean over three oscillator periods, 1 ns before each reference edge | Icp over the filter and the varactor load |
| phase correction | c[k] = (t_fdiv[k] - t_ref[k]) - (t_fdiv[0] - t_ref[0]) - sum over j < k of (M[j] / f_out - (t_ref[j+1] - t_ref[j])), less the line through its values before the step | Kvco times the vctrl change |

The phase correction is the part of fdiv's lag that the loop itself made, with the modulus sequence and the reference step taken out. A small frequency offset left from the start adds a ramp to it, so the line through cycles 0 to 2 is removed from each loop's own correction before the comparison. step_mismatch_pct is the larger of the two mismatches, each the largest difference between model and transistors as a share of the model's largest change.

## Lock criteria

lock_cycles counts the transistor cycles in which exactly one fdiv edge lies within half a period of the reference edge and the divider period holds exactly the modulus that the counters loaded. It reads 0 unless every one of these holds:

| Criterion | Limit |
|---|---|
| settling run | settled |
| vctrl rise after the step, last sample against the sample before the step | at least half the model's |
| the same rise against the drift before the step (the transistors' change over cycles 0 to 2 less the model's), extrapolated over the eight cycles after it | at least 4 times |
| phase correction in every cycle | within half the step, and one fdiv edge in every cycle |

A refused criterion is printed as a comment line beginning with `# lock refused`.

## Figures

| Figure | Bench | Meaning |
|---|---|---|
| lock_cycles | loop | as above |
| power_mw | loop | mean supply power of the whole loop on transistors over the ten cycles, the bench's reference driver excluded |
| step_mismatch_pct | loop | as above, with vctrl_mismatch_pct and phase_mismatch_pct printed beside it |
| bandwidth_mhz, phase_margin_deg | model | from G = Icp Kvco Z / (N s) at fraction 0.6, then once per target across the range |

Both benches also print the band table's report, band_curve_error_ppm (the chosen band's own curve against its runs), band, v_lock_v, kvco_mhz_per_v, icp_code, icp_ua, ioff_ua, pump_misfit_fc, offset_gate_ns, reset_pulse_ps, varactor_load_pf, divider_delay_ps and modulator_delay_ps.

## Results

Bench loop, `signoff sim` at typ_1p20V_25C, schematic. Model means the behavioural loop fitted at the corner, transistors means the whole loop's schematic.

These figures are from commit 66cd4af.

| Figure | typ_1p20V_25C |
|---|---|
| band (table search) | 10 |
| band table misfit, fitted points / band 9 left out (ppm) | 202 / 17 |
| lock voltage (V) | 0.4582 |
| Kvco at lock (MHz/V) | 211.7 |
| icp_trim code (logic), from the local slope | 1, 2 |
| fitted Icp (uA) | 29.45 |
| fitted offset current over its gate (uA) | 26.28 |
| pump fit misfit (fC) | 0.35 |
| offset gate (ns) | 1.128 |
| reset pulse (ps) | 492 |
| varactor load on vctrl (pF) | 0.818 |
| divider delay (ps) | 526 |
| modulator delay (ps) | 286 |
| settled vctrl (V) | 0.4552 |
| settled phase t(ref) - t(fdiv) (ns) | -1.009 |
| vctrl drift in the last microsecond (mV) | -0.22 |
| up pulses on transistors after the step (ns) | 2.20 to 2.69 |
| lock_cycles | 10 |
| power_mw | 16.60 |
| vctrl_mismatch_pct | 6.16 |
| phase_mismatch_pct | 3.51 |
| step_mismatch_pct | 6.16 |
| wall time of the bench, two runs at a time (min) | 22.0 |
| CPU time of the bench (min) | 27.1 |

The band table's 17 oscillator runs take about 9.5 of the 27 CPU minutes and the ten transistor cycles about 9. The bench is over its 15-minute aim for that reason, on a machine shared with other jobs.

The step response is plotted in `doc/plots/step_response_typ_1p20V_25C.png` (generator `python3 -m bendiv.plots`). The transistors' vctrl starts about 5 mV above its preset, the residue of the varactors' channel charge when the oscillator starts, and relaxes through the filter during the ten cycles.

Every divider period in the ten cycles held the modulus that was loaded (26, 27, 26, 28, 26, 26, 27, 26, 28, 26 on both loops).

The logic's gain measurement picks icp_trim 1 on band 10 at typ, where the local slope at the lock voltage would give 2. The benches use the logic's choice, since it is what the chip will set. Icp x Kvco is then 0.83 of its nominal value at typ.

## Wrong models and a dead pump

These runs were made once outside CI on the typ deck, from the bench run of commit a43b2be (step_mismatch_pct 14.24, vctrl 14.24 % and phase 2.93 %). The band table was fitted again from that run's own oscillator waveforms, the fitted values were taken from its log, and only the part that each change reaches was run again.

| Change | Settled vctrl, phase (bench: 0.4552 V, -1008.9 ps) | Runs repeated | vctrl_mismatch_pct | phase_mismatch_pct | step_mismatch_pct | lock_cycles |
|---|---|---|---|---|---|---|
| model Kvco x2 about the lock voltage | 0.4566 V, -1010.1 ps | model | 9.87 | 46.81 | 46.81 | 10 |
| model Kvco x0.5 about the lock voltage | 0.4502 V, -970.7 ps | model | 14.61 | 115.33 | 115.33 | 10 |
| model Icp x0.8 | 0.4552 V, -1259.0 ps | model and transistors | 22.15 | 47.46 | 47.46 | 10 |
| pump output cut from vctrl in a copy of the top | 0.4551 V, -1009.2 ps | transistors | 104.77 | 93.36 | 104.77 | 0 |

Kvco was scaled about the lock voltage (q scaled and p0 moved so that the frequency at the lock voltage stays), so the wrong model settles where the right one does. For the two Kvco cases the bench's own transistor run was reused, because that run depends on the model only through the settled state. For Kvco x0.5 the settled state lies 5 mV and 38 ps from the bench's, which adds a frequency offset that the phase comparison removes with its ramp. With the pump cut, vctrl fell 1.45 mV after the step against a rise of 52.6 mV on the model, and lock_cycles read 0 on both correction criteria while every cycle still held its modulus. Under the present drift rule (see Crossed corners) the same samples are still refused on both criteria, with a drift of -11.6 mV extrapolated against a change of -1.45 mV.

The one transistor run was tried once with the pump's output cut from vctrl in a copy of the top, on the same copy of the typ folder of commit 325eef7 as above (every other run taken from that folder). The reference was placed as in the working loop (fdiv edges within 38 ps of their predictions). vctrl fell 3.61 mV after the step against a rise of 57.04 mV on the model, both correction criteria refused lock, and lock_cycles read 0 with step_mismatch_pct at 110.97 (vctrl 110.97 %, phase 102.99 %), while every cycle still held its modulus.

Before the oscillator deck carried the top's wire estimates (commit 69b55b8), the same typ run read step_mismatch_pct 31.29 with the phase at 31.29 % and vctrl at 7.50 %. The table then lay 0.1 % above the loop's oscillator, the transistors ran about 3 MHz slow at the model's settled vctrl, and the ramp that this leaves was not yet removed.

## Crossed corners

The loop bench was run once at two corners that cross the specification's, through `signoff sim` with `--at` on a signoff corner (so the passives are those of that corner).

| Figure | ss, res and cap wcs, 1.14 V, -40 C (`--corner slow_1p14V_125C --at temp=-40`) | ff, res and cap bcs, 1.14 V, 125 C (`--corner fast_1p26V_m40C --at vdd=1.14 --at temp=125`) |
|---|---|---|
| band (table search) | 13 | 9 |
| icp_trim code (logic), from the local slope | 2, 0 | 5, 5 |
| lock voltage (V) | 0.3397 | 0.5463 |
| Kvco at lock (MHz/V) | 313.0 | 150.0 |
| fitted Icp (uA) | not reached | 53.01 |
| fitted offset current (uA) | not reached | 55.33 |
| offset gate (ns) | not reached | 1.252 |
| reset pulse (ps) | not reached | 454 |
| varactor load (pF) | not reached | 0.786 |
| divider delay (ps) | not reached | 471 |
| modulator delay (ps) | not reached | 275 |
| settled vctrl (V) | not reached | 0.5419 |
| settled phase (ns) | not reached | -1.309 |
| shortest up pulse after the step (ns) | not reached | 2.439 |
| lock_cycles, as run with the earlier drift rule | not reached | 0 |
| power_mw | not reached | 19.09 |
| vctrl_mismatch_pct | not reached | 12.05 |
| phase_mismatch_pct | not reached | 17.96 |
| step_mismatch_pct | not reached | 17.96 |
| wall time, CPU time (min) | stopped after about 9 | 21.5, 27.1 |

The slow and cold run used the code of commit 147464e and the fast and hot run that of c2a79b8. Both judged lock with an earlier drift rule, which took the transistors' whole vctrl change before the step. At fast and hot that change was -5.2 mV, of which the model made -4.7 mV in answer to the same modulus sequence, so the rule refused lock on a loop whose ten cycles all held their modulus. The rule now counts only the transistors' change less the model's. Applied to the printed samples of this run it refuses nothing and lock_cycles would read 10, but the bench was not run again.

The fast and hot step response is plotted in `doc/plots/step_response_ff_1p14V_125C.png`.

At slow and cold the bench stopped at the transistor probe. The whole top's operating point did not converge (gmin stepping ended on a NaN at the bias block's beta-multiplier source node), while the band table's oscillator runs and the pump fit, each with the bias block, ran at that corner. Neither a larger gmin with more iterations nor dropping the divider's initial state let the operating point converge (two trial runs of the probe deck). The cause lay in the counters, and the decks that hold them now carry a node shunt. The bench's run at that crossing after the change is in the crossings notes. The lock voltage there sits 40 mV above the pump's window edge, and the logic's trim (2) lies two codes above the local slope's (0), so Icp x Kvco would be well above nominal.

## Model bench

The model bench makes the band table, the trim, the pump fit, the load and delay runs and the filter fit, then prints bandwidth and phase margin from G = Icp Kvco Z / (N s). Icp is the fitted charge slope at the chosen trim, Kvco the table's slope at the lock voltage, N = f_target / f_ref, and Z the filter with the varactor load added to C2. At each target across the range it then takes the band that the search picks, the lock voltage and Kvco from the table, the trim that the logic's gain measurement picks there (`bendiv/calibration.py`), and Icp scaled as (5 + code) units of the fitted unit current. The varactor load stays the one measured at the fraction-0.6 lock voltage.

Bench model, `signoff sim` at typ_1p20V_25C, schematic, commit 66cd4af.

| Figure | typ_1p20V_25C |
|---|---|
| R (kOhm) | 21.85 |
| C1 (pF) | 28.29 |
| C2 of the filter (pF) | 2.534 |
| varactor load added to C2 (pF) | 0.818 |
| Icp at icp_trim 1 (uA) | 29.45 |
| Kvco at lock (MHz/V) | 211.7 |
| crossover (MHz) | 0.738 |
| bandwidth_mhz at fraction 0.6 | 1.202 |
| phase_margin_deg at fraction 0.6 | 53.88 |
| wall time, two runs at a time (min) | 7.7 |
| CPU time (min) | 12.6 |

The varactor load takes about 4 deg of phase margin, as the design review found. The band table makes up about 9.5 of the 12.6 CPU minutes, so the bench is over its 8-minute aim.

Across the range (same run):

| Target (GHz) | Band | v_lock (V) | Kvco (MHz/V) | icp_trim | Icp (uA) | bandwidth_mhz | phase_margin_deg |
|---|---|---|---|---|---|---|---|
| 3.2000 | 6 | 0.484 | 202.6 | 2 | 34.4 | 1.374 | 53.90 |
| 3.2160 | 7 | 0.398 | 138.4 | 5 | 49.1 | 1.340 | 53.93 |
| 3.2320 | 7 | 0.487 | 210.2 | 1 | 29.5 | 1.227 | 53.91 |
| 3.2480 | 8 | 0.400 | 144.7 | 5 | 49.1 | 1.380 | 53.89 |
| 3.2640 | 8 | 0.486 | 216.2 | 1 | 29.5 | 1.247 | 53.92 |
| 3.2800 | 9 | 0.395 | 144.7 | 5 | 49.1 | 1.368 | 53.91 |
| 3.2960 | 9 | 0.481 | 220.4 | 1 | 29.5 | 1.256 | 53.93 |
| 3.3120 | 10 | 0.384 | 137.5 | 5 | 49.1 | 1.297 | 53.94 |
| 3.3280 | 10 | 0.472 | 221.8 | 1 | 29.5 | 1.253 | 53.93 |
| 3.3440 | 11 | 0.365 | 121.5 | 5 | 49.1 | 1.151 | 53.77 |
| 3.3600 | 11 | 0.458 | 218.5 | 1 | 29.5 | 1.225 | 53.90 |

Every value lies inside the rows (1.0 to 2.5 MHz, at least 50 deg). Only band 10's curve was measured from rail to rail, and the other bands take its shape through the table's 1/f^2 form, so the lock voltages and slopes on bands 6 to 9 and 11 come from the table, not from runs on those bands. The trim follows Kvco in two steps (codes 5 and 1 to 2) because the lock voltage sits either low in the window, where the varactor is flat, or near 0.48 V, where it is steep. The lowest bandwidth, 1.151 MHz at 3.344 GHz, comes where Kvco is 122 MHz/V at code 5.

After the sweep the model bench runs the noise budget (bendiv/noise.py) on `fit.point()` and the lock time from reset (bendiv/logic_loop.py) on its own band table.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| Settling run on transistor pump and detector took 10 minutes for 1.2 us and had not settled | about 150 PSP devices evaluated at every step of a 3.3 GHz oscillator, and the filter zero's 0.6 us time constant | the settling run uses the model's detector and pump, fitted to the transistors at the corner, and the oscillator runs at a quarter of its rate |
| No fdiv edge in the whole-loop deck | the netlist used was older than the counters' fix for mc = mcb = 0 | rerun from the current netlist |
| Prescaler and quadrature divider stuck at their balanced DC solution | symmetric rings | the decks set an initial state on one latch of each |
| ngspice crashed with two Verilator libraries in one run | both libraries loaded into one process | the model's divider and modulator share one library |
| Model against transistors at 28 % and 42 % at slow and fast | vctrl was read at one instant, on a ripple of about 15 mV peak to peak at the oscillator frequency | vctrl is read as its mean over three oscillator periods |
| vctrl fell 0.35 V before the ten cycles | the first fdiv edge had no reference edge before it, so the detector held dn for 7 ns | such an edge gets a reference edge 50 ps behind it |
| The ten cycles started with a modulus step | the modulator holds M = 26 for several cycles after reset | pre-roll of the modulator's clock |
| A model with Kvco x0.5 or x2, or Icp x0.8, read under 20 % | the reference was delayed by 1 ns against a settled lag of 1.05 ns, so the detector worked in its reset region, and only vctrl was compared | the reference is advanced by 1 ns instead, and the per-cycle phase correction is compared as well |
| lock_cycles read 10 with the pump disconnected | the counts and the sign of the vctrl drift were all that was judged | the correction must be large against the model's and against the drift, and the phase bounded |
| The varactor load read 0 pF | both load runs wrote the same file, because the run's name was bound late in a lambda | name and step bound as default arguments |
| Phase comparison at 31 % on a loop that agreed in vctrl | the oscillator deck lacked the top's 10 fF wire estimates on the tank, so the table lay 0.1 % above the loop's oscillator | the deck takes the top's wire estimates, and each loop's start-up ramp is removed from its phase correction |
| The model's vctrl fell 7 mV before the ten cycles | the behavioural divider's first fdiv edge came 0.65 ns after reset, too early for a reference edge at the settled phase, and the offset gate behind its stand-in edge drew about 29 fC | the ten-cycle runs release reset at 1.2 ns |
| lock_cycles read 0 at ff, 1.14 V, 125 C on a loop that held every modulus | the drift rule took the whole vctrl change before the step, most of which is the loop's answer to the modulator | the model's change before the step is taken off first |
| Loop bench at ss, 1.14 V, -40 C stopped at the transistor probe | the whole top's operating point did not converge. The NaN that ngspice printed at the bias block's beta-multiplier source was where every node ended, not the cause. The probe deck converged with the counters stubbed out and failed with the bias block replaced by ideal sources, so the counters' TSPC nodes, which only leakage holds while the clock stands still, are the suspects | a 1 Tohm shunt on every node (`.option rshunt`, `NODE_SHUNT` in bendiv/decks.py), now in every loop-bench deck (crossings notes) |
| Model against transistors at 28.7 % at fast, on the phase part | band 8 sits 623 ppm off the band table's quadratic, and the table's q(v) bent near vref to share the error, so the model's Kvco at the lock voltage was 211.5 MHz/V against about 165 on transistors | the loop's oscillator takes the chosen band's own curve, fitted to that band's runs alone |
| A resumed transient stopped again at once | the stop condition stays set after it is met | `delete all` before every `resume` |
| The corners of an altered reference table were not breakpoints | ngspice sets a PWL source's next breakpoint only when the time equals one of its corners | the table keeps its text up to the first corner after each stop, with flat corners every nanosecond between pulses |
| The first fdiv edge on transistors (8.8 ns at typ) needs its reference edge 1 ns before it, with no earlier fdiv edge to count from | the counters start from the operating point's state | the run stops at each fall of fdiv, 12 tank periods before the rise |
| The transistor run's first stop was reported as "doAnalyses: Too many iterations without convergence" | ngspice prints its last stored message when it pauses, here one left by the failed gmin stepping before the operating point converged | a doAnalyses line right after "condition met: stop" counts as the pause, and every stop must show one |
| At ss, 1.14 V, -40 C the pump's fit stopped at its operating point (timestep too small at nb_vco), and the transistor run stopped at its first point with 1 data row | the fit's deck with the bias block alone on nb_vco needed the node shunt too; the operating point left fdiv low, so the first stop on a fall of fdiv came at the initial point | the shunt in every deck; a first stop at 20 ps that reads fdiv's level and waits for its rise when it starts low |

## Not run

The loop and model benches were run on this branch at typ_1p20V_25C only, and the loop bench at the two crossed corners above. The signoff slow and fast corners were not run on this branch, so the results of earlier commits there no longer apply (they used the late reference step and no varactor load). The pump bench was not run in full since it took over the band table.

## Clean-clone CI run

`.ci/run` on a clean clone of commit 1ddb548 (schematic, model fitted at each corner):

| Figure | typ_1p20V_25C | slow_1p14V_125C | fast_1p26V_m40C |
|---|---|---|---|
| band | 9 | 12 | 7 |
| lock voltage (V) | 0.490 | 0.393 | 0.439 |
| Kvco at lock (MHz/V) | 200 | 312 | 211 |
| icp_trim | 2 | 0 | 2 |
| up pulses after the step (ns) | 2.24 to 2.73 | 2.91 to 3.42 | 1.70 to 2.21 |
| lock_cycles | 10 | 10 | 10 |
| power_mw | 16.52 | 13.43 | 20.68 |
| vctrl_mismatch_pct | 11.66 | 5.42 | 14.71 |
| phase_mismatch_pct | 9.10 | 7.71 | 28.90 |
| step_mismatch_pct | 11.66 | 7.71 | 28.90 |

The fast corner missed the 20 % row on the per-cycle phase. The cause and the fix are in the next section.

## Model against transistors at the fast corner

The CI run of f896c85 read step_mismatch_pct 28.73 at fast_1p26V_m40C (phase part 28.73 %, vctrl part 14.59 %), against 11.62 at typ and 16.38 at slow. The model side of that run was repeated outside CI from the run's own folder. The band table was fitted again from its saved oscillator waveforms, the pump, load and delay fits were read from its saved waveforms, and its transistor cycles were reused, so that only the model's settling, probe and ten-cycle runs were made again (about 20 s a case). The repeat gave 28.73 % and 14.59 % to the last digit. Each change below was made alone on that repeat.

| Change to the model at fast | vctrl_mismatch_pct | phase_mismatch_pct | step_mismatch_pct |
|---|---|---|---|
| none | 14.59 | 28.73 | 28.73 |
| reset pulse 372 ps, as the transistors' up pulses show it in the ten cycles (fit 357 ps) | 14.59 | 29.01 | 29.01 |
| reset pulse halved | 14.65 | 29.40 | 29.40 |
| offset gate x1.1 | 14.22 | 28.85 | 28.85 |
| offset gate x0.9 | 15.09 | 29.02 | 29.02 |
| divider delay +100 ps | 14.56 | 28.71 | 28.71 |
| varactor load 0.542 pF, the band table's ramp run, for the step run's 0.702 pF | 16.94 | 31.04 | 31.04 |
| Icp x0.9 | 5.76 | 21.56 | 21.56 |
| Icp x1.1 | 22.01 | 34.59 | 34.59 |
| Kvco x0.9 about the lock voltage | 15.40 | 21.64 | 21.64 |
| Kvco 170.5 MHz/V about the lock voltage, the chord of band 7's runs across it | 16.28 | 12.79 | 16.28 |
| the lock band's own curve (the fix below) | 16.57 | 13.64 | 16.57 |
| the fix, with the model's vctrl started 14 mV above the filter's middle node | 6.76 | 5.21 | 6.76 |

A change that moves the settled phase (the offset gate, Icp) also moves the reference grid of the model's run, while the transistor cycles stay those of the CI run, so those rows are approximate. Only the loop gain, Icp x Kvco, moves the phase part. The detector's reset, the offset gate and the divider delay move it by less than 1 point, and the varactor load by 2.3 points. Icp was not the cause: the pump fit's charge per cycle lies within 0.17 fC of its line over every lag of the fit, the 1.46 and 1.96 ns lags around those of the ten cycles after the step (1.3 to 1.8 ns, up pulses of 1.7 to 2.2 ns) included. The transistors' own slope was read from the saved ten cycles: the tank's frequency over 1 ns windows from 47 to 115 ns, regressed on the mean vctrl of each window with a drift term, gives 162.7 MHz/V over 445 to 506 mV. The band table's runs on band 7 give 170.0 MHz/V from 0.315 to 0.368 V and 170.5 MHz/V from 0.368 to 0.473 V, and two runs made here at 0.389 and 0.489 V give 167.9 MHz/V. The model had 211.5 MHz/V.

The table's curve was too steep at the lock voltage because of the band terms. At fast, band 8 sits 623 ppm off the table's quadratic in the band code at vref, where the bank's most significant bit switches. The lock band's point at vref enters both the band terms and q(v), and the table's shape is chosen for the least worst error over every point, so q(v) bends near vref to share that error. The table read 622 ppm low at 0.368 V and 520 ppm high at 0.473 V, on either side of the lock voltage (0.439 V). The two runs near the lock voltage, added to the table, moved its Kvco only to 207.8 MHz/V, so more runs on the band do not mend it. A table of degree 4 or 5 is not monotonic on band 0 at fast and slow.

The loop's oscillator therefore takes the chosen band's own curve, 1/f^2 = c + q(v) in the same tanh form, fitted to that band's rail-to-rail runs alone. It sets the model's curve, the lock voltage, Kvco at the lock voltage and the logic's trim, while the band search, the held-out band and the sweep across the range keep the whole table. At fast it fits band 7's ten runs within 155 ppm, and the two runs made here, which it did not see, within 52 and 124 ppm. The lock voltage moves to 0.4432 V, Kvco to 164.5 MHz/V, and the logic's trim from 2 to 3. At typ and slow the table's Kvco was within 2 % of the band's own (200.7 and 311.7 against 201.1 and 307.9 MHz/V), and the same repeat gives 11.55 % at typ (phase 8.91 %) and 16.43 % at slow (phase 2.84 %), against 11.62 and 16.38 in the CI run. At slow the trim stays 0 and at typ 2.

band_curve_error_ppm does not guard the slope. Moving the 0.473 V run on band 7 by 500 ppm moves that figure only from 155.0 to 156.5, while Kvco at the lock voltage goes to 178.3 MHz/V. The two runs near the lock voltage, which the fit did not see, are what checked the slope here. They are not part of the bench.

The vctrl part that remains comes from the transistors' start. At the first of the ten cycles the transistors' vctrl reads 14.2 mV above the model's. The step is put down to the varactors' channel charge as the oscillator starts, as at typ, but no run here separated it. It relaxes through the filter's resistor, so the transistors' vctrl loses 8.4 mV against the model's over the ten cycles (14.6 % of the model's 57.3 mV). The last row of the table shows it: a model started with the same step between vctrl and the filter's middle node agrees within 7 % on both parts. The bench still starts both loops from the model's settled state. At slow the same start step (7.2 mV) is most of the 16.4 % vctrl part.

### Loop bench at fast with the band's own curve

The loop bench's own code (`loop_bench` in `bendiv/loop.py`, commit d8446ad) was run at fast_1p26V_m40C outside signoff, schematic with the extracted prescaler, one ngspice run at a time. The band table's 17 oscillator runs were read from the CI run of f896c85, after a check that each deck written here matched that run's deck line for line. Every other run (transistor probe, pump fit at the new trim, load and delay runs, settling, model probe and both ten-cycle runs) was made again. `signoff sim` of the loop bench was not run, because the bench takes about 100 CPU minutes at fast and one core could not finish it within the bench's 60-minute limit.

| Figure | CI run of f896c85 | band's own curve |
|---|---|---|
| band | 7 | 7 |
| band table misfit (ppm) | 624.6 | 624.6 |
| band_curve_error_ppm | not printed | 155.0 |
| lock voltage (V) | 0.4386 | 0.4432 |
| Kvco at lock (MHz/V) | 211.52 | 164.55 |
| icp_trim code (logic), from the local slope | 2, 2 | 3, 4 |
| fitted Icp (uA) | 42.30 | 48.23 |
| fitted offset current (uA) | 35.18 | 41.28 |
| pump fit misfit (fC) | 0.47 | 0.63 |
| varactor load (pF) | 0.702 | 0.698 |
| settled vctrl (V), phase (ps) | 0.4353, -691.5 | 0.4390, -711.6 |
| up pulses after the step (ns) | 1.701 to 2.206 | 1.698 to 2.216 |
| lock_cycles | 10 | 10 |
| power_mw | 21.114 | 21.132 |
| vctrl_mismatch_pct | 14.59 | 16.32 |
| phase_mismatch_pct | 28.73 | 15.52 |
| step_mismatch_pct | 28.73 | 16.32 |

The same regression on this run's transistor cycles gives 160.2 MHz/V over 448 to 517 mV, where the band's own curve falls from 164.5 MHz/V at the lock voltage towards the 148 MHz/V of its runs above 0.473 V. The vctrl part now bounds the figure. The transistors' vctrl again starts 14.8 mV above the model's, which accounts for most of it. With the model's loop gain (Icp x Kvco) now 11 % lower than before, its bandwidth at fraction 0.6 would fall from 1.535 to about 1.38 MHz and its phase margin from 54.1 to about 53.8 deg (from the CI run's filter fit, not a run of the model bench). The model bench, the noise budget and the lock time were not run with this change. The sweep across the range still takes the whole table, whose q(v) at fast is too steep near vref on every band.
