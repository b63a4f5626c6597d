# Noise budget

The noise budget estimates the oscillator's output phase noise and its rms jitter from 10 kHz to
62.5 MHz at fraction 0.6, source by source, at one corner. The oscillator,
pump, bias and edge sources are simulated on the corner's schematic netlist, the resistor and the
modulator follow from the loop values, and each passes through the fitted closed loop. Every
figure is an estimate from simulated sensitivities and device noise, because ngspice has no
periodic noise analysis and its devices are silent in transient. The cyclostationary parts are
assembled from .noise runs at fixed bias points and from transient sensitivities. The reference
source itself is taken as noiseless.

| Module | Contains |
|---|---|
| `bendiv/noise_runs.py` | the decks, their runs and the reading of their output, which end in one `Measured` record of sensitivities and source spectra |
| `bendiv/noise_equations.py` | the loop's transfer functions, the source densities, the oscillator's cyclostationary form, the edge jitter and the integral, in SI units; it imports no deck or run code |
| `bendiv/noise.py` | `budget`, `print_figures`, `write_csv`, `run_label` and the command line |

The specification's limit is 2.0 ps rms, held by the worst corner.

## Loop

The open loop is G = Icp Kvco Z(s) / (N s), with Icp the fitted pump current, Kvco the slope at
the lock voltage, N = 26.6 and Z the second-order filter (R in series with C1, shunted by C2).
C2 must include the varactor's load on vctrl. Each source reaches the output through its own
transfer function.

| Source | Enters as | Transfer to the output phase | Function |
|---|---|---|---|
| oscillator | open-loop phase noise | 1 / (1 + G) | `error_transfer` |
| pump, bias | current noise into vctrl | Z 2 pi Kvco / (s (1 + G)) | `pump_rad_per_a` |
| resistor | 4kTR in series with R | (1 / s C2) / (R + 1 / s C1 + 1 / s C2) x 2 pi Kvco / (s (1 + G)) | `resistor_rad_per_v` |
| modulator | divider phase in oscillator radians | G / (1 + G) | `closed_loop` |
| edges | time jitter at the detector, once a reference cycle | 2 pi f_ref N G / (1 + G) | `edge_rad_per_s` |
| tracking | voltage noise on vtrk | 2 pi Ktrk / (s (1 + G)) | `tracking_rad_per_v` |

Each transfer and each source density has a known-answer test in `tests/test_noise.py`, against
the loop's polynomials at frequencies from 10 kHz to 62.5 MHz, to 0.01 dB and 0.01 deg. The pump's
transfer, for example, is checked as 2 pi N / Icp times the closed loop.

Densities are one-sided, S_phi(f) in rad^2/Hz, and the plots show L(f) = S_phi / 2. The jitter of
a source is the square root of its S_phi integrated from 10 kHz to 62.5 MHz, divided by
2 pi f_out. The sources are uncorrelated, so the total is their sum.

## Oscillator

The impulse sensitivity comes from two transients of the light oscillator deck (tank, bias and
both vcobuf, each buffer loaded by the input stage of the block it drives, as `oscdeck.light_body`
builds it) at the lock band and voltage, with trap and a 3 ps maximum step. The second run
carries 20 charge kicks of 10 fC each, a current into tp and out of tn lasting 5 ps. The first
kick comes at 30 ns, after the varactor's gate bias has settled, and the kicks are spaced six
cycles and 1/20 of a cycle apart, so their phases step through one cycle. Phase 0 is the rising
zero crossing of v(tp) - v(tn). A kick's phase shift is the change in the kicked run's crossing
times against the run without kicks, read over the last two crossings before the next kick. By
then the tank's amplitude transient (about two cycles) has died and its conversion to phase is
included. The shifts per coulomb, h = Gamma / q_max, are fitted by a Fourier series up to the
fourth harmonic.

The device noise is taken at 16 instants of one cycle. The tank nodes are held by sources at the
voltages of the run without kicks, averaged over the four cycles before the first kick, and a
.noise run gives the differential current (i_p - i_n) / 2 into the holding sources, with the
bias block, the vco and both vcobuf in place. The coil is held in its own pair of sources,
because its series resistor, shorted at low frequency, would read as a large low-frequency
current. Its density is taken at the carrier.

With S_j(f) the density at instant j (coil included) and S_j(f0) the same near the carrier, the
open-loop phase noise is

S_phi(f) = [ mean(h_j^2 S_j(f0)) - mean(h_j sqrt(S_j(f0)))^2 + mean(h_j sqrt(S_j(f)))^2 ] / (2 pi f)^2

This is the cyclostationary form of A. Hajimiri and T. H. Lee, "A General Theory of Phase Noise
in Electrical Oscillators", IEEE Journal of Solid-State Circuits, vol. 33, no. 2, 1998. Noise
near the carrier and its harmonics adds instant by instant. Slow noise is treated as one source whose size follows the cycle, so it enters through
the mean of h sqrt(S), in place of the same term of the white part. Common-mode kicks and noise
are left out, and the held operating point is quasi-static. The bias block's noise on the
oscillator's tail line is part of this share.

## Pump and bias

The pump's noise is taken with the up switch and the down switch both on and vctrl held at the
lock voltage. The down sinks are copies of the offset sinks on the same reference, so this is the
state of the offset gate's time in lock, in which the offset current cancels the up pulse's charge
and the bias noise common to both partly cancels. ngspice's noise contributions of each device
are summed into the bias block (xbias) and the pump (xcp), and the sum must match ngspice's total.

In lock the sources conduct for about the offset gate's time t_on in each reference period, so
a duty d = t_on / T_ref is applied to each density:

S_mean(f) = d^2 S(f) + (d - d^2) S_fold

Slow noise passes with the gate's mean squared, and the rest of the white level d S is folded
down from the harmonics of f_ref. S_fold is the mean density from f_ref to f_ref / d. A white
source then gives d S exactly. The up pulse lasts a little longer than the gate (by the
detector's reset delay), and the short down pulse in the reset is left out.

## Filter resistor

The resistor's noise is 4kTR at the corner's temperature with the fitted R, passed through the
filter's own divider with the pump as an open circuit.

## Modulator

The MASH 1-1-1 quantisation error is white with variance 1/12 of an oscillator cycle and is
shaped by (1 - z^-1)^3, so the divider's phase, counted in oscillator radians, has the two-sided
density

S_phi(f) = (2 pi)^2 / (12 f_ref) x (2 sin(pi f / f_ref))^4

and the one-sided density is twice that. Counted in oscillator radians this already carries the
loop's factor N (in reference radians at the detector it is N^2 smaller), so only the closed
loop's low-pass G / (1 + G) is applied.

## Tracking path

The tracking path enters as the voltage noise on vtrk, which the tracking varactor turns into
frequency at Ktrk. It holds the transconductor's output current noise integrated on the tracking
capacitor, i^2 / (2 pi f C)^2 (`tracking_v2_per_a2`), and the thermal noise of every resistor on
vtrk. The path's own feedback ends at its bandwidth of tens of Hz, so above the budget's 10 kHz
only the main loop acts on it, and its transfer is that of a voltage on vctrl with Ktrk in place
of Kvco. Ktrk is the slope the model bench measures from a vtrk stair at the lock band.

One .noise run of the tracking block alone gives the density (`noise_runs.tracking_noise`). Its
vtrk is held at vdd/2 in the operating point by a loop that moves vctrl from the mid-window
reference by 10 times vtrk's distance from vdd/2 through a 1 Mohm and 1 uF low-pass, as the
main loop does in lock. At 10 kHz that loop's gain is about 2e-6, so the block runs open over
the whole sweep. The run fails when the netlist holds no tracking block or vtrk sits more than
20 mV from vdd/2.

A current density of 1e-26 A^2/Hz into 20 pF is 39.79 pV/rtHz on vtrk at 20 MHz and, at
50 MHz/V, -203.06 dBc/Hz at the output (`tests/test_noise.py`). The test fails with Ktrk doubled
or the capacitor halved.

## Edges

The reference buffer (sg13g2_buf_4, loaded by the detector and the pump as in the top level) and
cml2cmos (with 10 fF for the counters' clock input, the same estimate as the loop bench) are each
held at their switching point, and a .noise run gives their output noise. A feedback loop closed
below 1 Hz holds the output within 20 mV of half supply in the operating point (the run checks
this) and leaves the stage open at every frequency of the sweep. The output spends about
t = vdd / slope in its transition, so its noise is read at 1 / (2 pi t) and integrated over a
bandwidth of 1 / (2 t):

sigma_t = sqrt(S_v(1 / (2 pi t)) / (2 t)) / slope

The reference buffer's slope comes from a short transient driven by the bench's reference driver.
The converter's slope and the prescaler's output common mode, at which cml2cmos is held, come from
one 16 ns run of the whole oscillator deck (`oscdeck.whole_body`), read over whole converter cycles
after 8 ns. The two edges add as uncorrelated
jitter at the detector, once a reference cycle.

The detector's flops, the counters' TSPC output and the prescaler have no DC switching point, so
they are not in the budget, and neither are the offset gate's delay chain and the quadrature
divider's additive jitter.

## Running it

`budget(corner, point)` takes the model bench's fitted LoopPoint, and `print_figures` prints the
figures. The command line runs the same budget alone (Ktrk in Hz/V, the tracking capacitor in F):

```
SIGNOFF_CORNER=typ_1p20V_25C SIGNOFF_VDD=1.2 SIGNOFF_HEADER=.../header.spice \
SIGNOFF_NETLIST=.../cells.spice SIGNOFF_DIR=run_folder \
python3 -m bendiv.noise --band 10 --v-lock 0.4424 --kvco 198.3e6 --icp 39.04e-6 --icp-code 3 \
    --ioff 40.5e-6 --offset-gate 1.13e-9 --resistance 21.85e3 --c1 28.29e-12 --c2 3.184e-12 \
    --ktrk 50e6 --track-c 20e-12
```

It prints `jitter_ps` and one `jitter_<source>_ps` line for each of oscillator, pump, bias,
resistor, modulator, edges and tracking, then diagnostic lines that start with `#`, and exits 1 when a
simulation fails, a .noise output is missing or a line cannot be read. It writes
`phase_noise.csv` into the run folder, and `python3 -m bendiv.plot_noise RUN_FOLDER...` turns
that into `doc/plots/phase_noise_<corner>.png`, titled with the run.

A corner takes the two light transients, the whole deck's short run, the pump's .noise run and
the reference edge's transient, then the tank's and the switching points' .noise runs, with at
most two ngspice processes at a time and about 2 CPU minutes in all.

## Results

The figures below come from this branch at commit 61d0d6a. `python3 -m bendiv.noise` ran on the
schematic netlists that `signoff sim signoff/bendiv.toml model` wrote at each corner, with the
loop values that the model bench printed there. C2 is the fitted filter's C2 plus 0.65 pF for the varactor's load (the middle
of the 0.48 to 0.82 pF seen on vtune while oscillating). The offset gate is the pump bench's
1.13 ns at typ and 1.62 ns at slow, and at fast the 0.826 ns that the budget's own edge run
measured (it reads 1.124 ns at typ and 1.618 ns at slow). The offset current given on the command
line (40.5, 46.2 and 30.8 uA, the loop bench's fits) does not enter the figures, because the
pump's noise is simulated at its trim code.

| Loop value | typ_1p20V_25C | slow_1p14V_125C | fast_1p26V_m40C |
|---|---|---|---|
| band | 10 | 12 | 7 |
| lock voltage (V) | 0.4424 | 0.5369 | 0.4906 |
| Kvco (MHz/V) | 198.3 | 204.3 | 203.9 |
| icp_trim code, fitted Icp (uA) | 3, 39.04 | 2, 28.39 | 2, 42.42 |
| R (kOhm), C1 (pF), C2 with the varactor (pF) | 21.85, 28.29, 3.184 | 24.52, 31.12, 3.437 | 19.49, 25.46, 2.931 |
| offset gate (ns) | 1.13 | 1.62 | 0.826 |

| Jitter, 10 kHz to 62.5 MHz (ps rms) | typ_1p20V_25C | slow_1p14V_125C | fast_1p26V_m40C |
|---|---|---|---|
| oscillator | 0.117 | 0.137 | 0.109 |
| pump | 0.629 | 0.899 | 0.462 |
| bias | 0.073 | 0.117 | 0.049 |
| resistor | 0.224 | 0.309 | 0.193 |
| modulator | 0.392 | 0.274 | 0.471 |
| edges | 0.050 | 0.079 | 0.036 |
| total (jitter_ps) | 0.788 | 1.009 | 0.699 |

| Diagnostic | typ_1p20V_25C | slow_1p14V_125C | fast_1p26V_m40C |
|---|---|---|---|
| open-loop L(1 MHz) of the oscillator (dBc/Hz) | -119.4 | -118.8 | -119.8 |
| rms of h (rad/fC) | 5.43e-4 | 5.20e-4 | 5.51e-4 |
| mean of h (rad/fC) | -1.7e-6 | -1.0e-6 | -2.9e-6 |
| coil's share of the tank's white noise (%) | 25.4 | 26.6 | 22.9 |
| pump duty (%) | 14.1 | 20.3 | 10.3 |
| pump and bias output noise with both switches on, 10 MHz (pA/sqrt(Hz)) | 7.66 | 6.03 | 7.44 |
| reference buffer edge (fs rms) | 54 | 90 | 37 |
| cml2cmos edge (fs rms) | 271 | 472 | 193 |
| CPU time of the budget (s) | 224 | 236 | 238 |

Plots of each source and the total are in `doc/plots/phase_noise_<corner>.png`.

The slow corner is the worst at 1.01 ps against the specification's 2.0 ps. The pump is the
largest share at every corner, which puts pump, bias and resistor together at 0.67 ps at typ,
above the 0.35 ps that the Budgets section of the architecture gives them. The gated offset
current doubles the pump's noise in lock, since the up source and the offset sink both conduct
for the gate's time, and the slow corner's longer gate and lower Icp make it 0.90 ps there. The modulator's share moves the other
way, because the loop is narrowest at slow. The edge runs read each stage at its switching point,
and the cml2cmos figure (a pair with a mirror load and two inverters, all three held in their
high-gain region) is probably pessimistic, but its share at the output is below 0.1 ps.

## Broken loops

These were run once at typ, outside CI, at commit 61d0d6a, with the same simulated sources and a
changed loop point. The pump's current noise is kept at its simulated value, so the half-current
case is slightly pessimistic.

| Change | jitter_ps | Shares that moved (ps) |
|---|---|---|
| none | 0.788 | |
| Icp at half | 1.094 | modulator 0.392 to 0.194, oscillator 0.117 to 0.154, pump 0.629 to 1.012 |
| R at a tenth | 1.063 | oscillator 0.117 to 0.318, pump 0.629 to 0.949 |

Neither reaches the limit, so the jitter row alone does not catch a filter resistor at a tenth.
The phase margin row does.

## Time step

One run at typ with a 2 ps step in the two oscillator transients (24 kicks, outside CI, after
commit fcc6433) read an rms of h of 5.423e-4 rad/fC against 5.420e-4 at 3 ps, L(1 MHz) of
-119.0 dBc/Hz against -119.3, and an oscillator share of 0.124 ps against 0.118 ps, in about
twice the time.

## Light deck

The kicks run on the light deck since commit 12ee13b. Both decks were run once at typ, with
`python3 -m bendiv.noise` at commit 325eef7 (kicks on the whole deck) and at 12ee13b (kicks on
the light deck), one ngspice process at a time, on the schematic netlist that `signoff sim
signoff/bendiv.toml model --corner typ_1p20V_25C -j 1` wrote at 325eef7 and with the loop values
it printed (band 9, 0.4898 V, 200.23 MHz/V, code 3, 39.18 uA, 1.127 ns, 21.85 kOhm, 28.29 pF and
3.131 pF with the varactor). The jitter figures are model estimates from simulated sensitivities
and device noise.

| Figure | Whole deck (325eef7) | Light deck (12ee13b) |
|---|---|---|
| rms of h (rad/fC) | 5.3729e-4 | 5.3750e-4 (+0.039 %) |
| residual of the Fourier fit (rad/fC) | 3.0e-6 | 8.5e-6 |
| converter's common mode (V) | 1.0117 | 1.0115 |
| converter's slope (V/ns) | 20.80 | 20.78 |
| oscillator share (ps) | 0.1147 | 0.1147 |
| jitter_ps | 0.7958 | 0.7959 |
| CPU time of the budget (s) | 316 | 118 |

The whole deck's common mode is the mean over its run without kicks, and the light deck's column
takes it from the 16 ns run of the whole deck. The same budget with the kick's charge doubled in
the deck but not in the reading gave an rms of h of 1.075e-3 rad/fC, an oscillator share of
0.250 ps and jitter_ps 0.826.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| The kicked transients on the loop bench's oscillator deck took 90 s each for 42 ns at a 2 ps step | the prescaler and quadgen take three quarters of the time, and every kick needs six cycles | 3 ps step, 20 kicks six cycles apart, 67 ns in all |
| Finding the switching point by a DC sweep took five minutes and stopped at cml2cmos's trip point ("Timestep too small", trouble with node xbias.vfrac) | the chain's gain of several hundred against a 0.1 mV sweep step | a feedback loop closed below 1 Hz holds the stage at its switching point |
| With a loop factor of 1 the held outputs sat 25 mV and 13 mV below half supply | the loop carried the stage's trip offset to its output | a loop factor of 100, and the run fails when an output lies more than 20 mV from half supply |
| At fast the held cml2cmos settled with its output at 0 V, and the run stopped on the 20 mV check | the unclamped loop found an operating point with the stage's input far outside the rails | the loop's drive is clamped to the rails |
| The edge run took 50 to 76 CPU seconds | its transient also carried the held copies of the detector and pump | the transient and the held stages are separate decks |
| Twenty of 32 x2 and x0.5 copies of the transfer and source functions passed the tests | tolerances relative only on values in s and V^2/Hz, and no closed form for most transfers | known-answer tests in dB, ps and fs for each transfer and source |
| The two kicked transients took most of the budget's 316 CPU seconds | the whole deck carries the prescaler, cml2cmos and quadgen, which the kicks do not need | kicks on the light deck, and one 16 ns run of the whole deck for the converter |
| With the tracking block's stacked outputs (9c0d08f) the tracking run's operating point at fast failed every gmin and source step, and vtrk read 0.249 V | the block alone now has a gain of about 1e4 from vctrl to vtrk, and a loop factor of 100 on top of it left Newton's steps swinging between the clamps | a loop factor of 10 for the tracking run, vtrk within 1.2 mV of vdd/2 at the three corners |

## Clean-clone CI run

The model bench of `.ci/run` on a clean clone of commit 1ddb548 printed jitter_ps 0.778 at typ,
1.204 at slow and 0.711 at fast (model estimate from simulated sensitivities and device noise, at
the fits of that run). At slow the pump gives 1.05 ps, the filter resistor 0.45 ps, the modulator
0.30 ps, the oscillator 0.15 ps, the bias 0.13 ps and the edges 0.12 ps.
