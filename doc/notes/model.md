# Modulator and behavioural divider model

## Modulator

`rtl/mash111.sv` is a 16-bit MASH 1-1-1 clocked by fdiv (`clk_div`). Its three first-order accumulators are 17 bits wide. The first takes the fraction shifted up one bit with the bottom bit tied high, which is the fixed LSB that breaks limit cycles. The mean division ratio is therefore nint + frac/65536 + 2^-17, and the 2^-17 offset moves the output by 954 Hz at a 125 MHz reference. Each accumulator adds the previous stage's registered sum, so only one 17-bit adder lies between flops. The cancellation network is matched to that pipeline:

y[k] = c1[k-2] + c2[k-1] - c2[k-2] + c3[k] - 2 c3[k-1] + c3[k-2]

where ci is the carry of stage i. y spans -3 to +4, and M = nint + y is split into n = M div 4 and a = M mod 4. The sum is formed in 6 bits, so M runs from 20 (nint 23) to 34 (nint 30) without wrapping, and n needs a fourth bit (n3) for N = 8.

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk_div | in | 1 | fdiv, 6.5 ns shortest cycle in operation, 5.0 ns after a word change |
| rst | in | 1 | asynchronous, active high |
| nint | in | 5 | integer part, 23 to 30 |
| frac | in | 16 | fraction |
| n | out | 4 | program count, M div 4 (5 to 8) |
| a | out | 2 | swallow count, M mod 4 |

Reset is asserted asynchronously and released through `rtl/synchroniser.sv` (two flops) in the fdiv domain. While reset is asserted n = 6 and a = 2 (M = 26). After release the output stays at 26 for at least six fdiv cycles (two in the synchroniser and four through the carry pipeline) before the sequence begins.

n and a are registered and change just after the fdiv rising edge that clocks the modulator. The counters load them at the next reload edge, a whole fdiv cycle later, and the behavioural divider keeps the same one-cycle latency.

The Verilator wrappers in `model/` carry the fourth bit last in their output vectors (for example n[2:0] a[1:0] n[3] for mash111_top), so that a deck written for the three-bit count still reads n and a in their old places and reads n3 only once it lists a sixth output. The behavioural counters hold the modulus in 6 bits and count M = 20 to 34 with the same one-cycle latency and the reset value M = 26.

The Icarus testbench `tests/rtl/tb_mash111.sv` is run by `tests/test_mash.py`. It compares every output with a small Python model of the same pipeline over 140000 cycles for nine settings (fractions 0 to 65535 with nint from 23 to 30), checks a start sequence worked by hand, the range 22 to 30 at nint 26, the ends of the range (20 to 27 at nint 23, 27 to 34 at nint 30), the full -3 to +4 swing at fraction 0.6, and the reset value with no unknown output.

Two further cases look at the output without the Python model. The quantisation error (M - nint - frac/65536 - 2^-17) is taken over 2^18 cycles of the RTL, its periodogram is averaged over 16 Hann-windowed segments, and the slope between fs/10000 and fs/100 must be at least 50 dB/decade. The running sum of the same error must stay above -2 - 4 (2 frac + 1)/2^17 and at most 2 after any number of cycles from the release. The bound is the first accumulator's residue (less the mean over the four empty pipeline cycles) plus the last carry of the second stage and the last second difference of the third. The slope routine is checked on white noise (0 dB/decade) and its third difference (60 dB/decade).

| Case (this branch, RTL in Icarus) | Modulator as built | With the carry-order fault |
|---|---|---|
| error slope at fraction 0.6 | 58 dB/decade | 0.3 dB/decade |
| error slope at frac 1000 | 57 dB/decade | 13 dB/decade |
| error slope at frac 21000 | 56 dB/decade | 17 dB/decade |
| lowest running sum at fraction 0.6 (bound -4.40) | -3.79 | -4.80 |
| lowest running sum at frac 1000 (bound -2.06) | -2.03 | -3.05 |

The fault (tests/faults/mash_carry_order.patch, applied to a copy) fails every comparison with the Python model and all seven of the new cases, while the range and reset cases still pass. All 27 cases pass on the modulator as built.

## Behavioural blocks

`model/behav.inc` holds five subcircuits. It includes `build/model/cosim.inc`, which `make model` writes with absolute library paths because d_cosim resolves a relative path against the ngspice library folder, not the deck.

| Subcircuit | Ports | Parameters (default) |
|---|---|---|
| mash111_cosim | vdd vss fdiv rst n3 n2 n1 n0 a1 a0 | integer_part (26), fraction (39322), tco (200p) |
| vco_model | vtune x y | f0 (3.3e9), v0 (0.6), k1 (150e6), k2 to k5 (0), gain (0.05), tmax (0), cload (0) |
| divider_model | vdd vss x y rst fdiv n3 n2 n1 n0 a1 a0 | integer_part (26), fraction (39322), fnom (3.3e9), tdiv (400p), tedge (50p) |
| vco_divider_model | vdd vss vtune rst fdiv n3 n2 n1 n0 a1 a0 x y | f0, v0, k1 to k5, tmax, integer_part, fraction, tdiv |
| vco_divider_quarter | vdd vss vtune rst fdiv n3 n2 n1 n0 a1 a0 x y | f0, v0, k1 to k5, tmax, cload, integer_part, fraction, tdiv |
| vco_divider_quarter_ext | vdd vss vtune rst clock_mod fdiv n3 n2 n1 n0 a1 a0 x y | as vco_divider_quarter, and tco (200p); the modulator runs on clock_mod |

Every subcircuit reads `.param vdd` for its logic thresholds (vdd/2) and output levels. The parameters are named integer_part and fraction because `nint` is a built-in function of the ngspice parameter parser.

mash111_cosim is the modulator alone for the transistor loop. fdiv and rst are sampled at vdd/2, and n and a leave through dac_bridge outputs with 50 ps edges, 227 ps after fdiv plus up to one time step of sampling when tco is 200 ps. rst may be high at time zero or tied low, since the Verilator wrapper holds M = 26 until the first fdiv edge or reset.

vco_model is `model/vco.va` (module bendiv_vco), an oscillator in two-state quadrature form:

dx/dt = -w y + g (1 - x^2 - y^2) x, dy/dt = w x + g (1 - x^2 - y^2) y

with w = 2 pi f(vtune), f = f0 + k1 dv + k2 dv^2 + k3 dv^3 + k4 dv^4 + k5 dv^5, dv = vtune - v0, and g = gain x 2 pi f0. The fifth degree lets one polynomial follow a band's curve from 0 V to vdd. cload puts the varactors' small-signal load on vtune as I = cload dV/dt, so a loop deck carries the same capacitance on vctrl as the transistor oscillator. The states are the voltages of the ports x and y, so `.ic v(x)=1 v(y)=0` starts it at full amplitude. Without an initial condition it rests at x = y = 0. Trapezoidal integration of a rotation runs slow by (w h)^2/12, which is 0.21 % at 40 steps a cycle, so tmax must be set to the maximum step of the run. w is then pre-warped to (2/tmax) tan(w tmax/2). The module's integer parameter division (default 1) runs it at f/division with the tuning curve unchanged. g is divided as well, and the pre-warp applies to the divided w.

divider_model counts rising zero crossings of the oscillator rotated back by tdiv (u = x cos θ + y sin θ, θ = 2 pi fnom tdiv). The delay from the counted oscillator crossing to fdiv at vdd/2 is therefore exactly tdiv at fnom and scales as fnom/f elsewhere. The counter loads M = 4n + a at the reload edge and raises fdiv there, and the modulator inside it updates after that edge. fdiv stays high for M - (M div 2) oscillator cycles. The rising edge of fdiv is formed in continuous time from u while the counter's arm output is high, and the counter's own output holds fdiv for the rest of the high time. The edge does not move with the adc_bridge sampling. tedge (50 ps) is meant to set the 10 to 90 % time, but the width enters the B-source without parentheses (see the design failures below), so the edge measures 188 ps from 10 to 90 % and passes 0.48 V about 100 ps before the crossing at vdd/2.

## Quarter-rate oscillator and divider

vco_divider_quarter gives the same fdiv as vco_divider_model with its oscillator running at f/4. Its transient needs about a fifth of the time points for a comparable edge accuracy, which matters in the loop deck, where every time point also evaluates the transistor phase detector, charge pump and bias. The ports and parameters are those of vco_divider_model, and f0, k1, k2, k3 and tdiv keep their meaning for the real oscillator. x and y are the quarter-rate states, and `.ic v(x)=1 v(y)=0` still starts it.

The oscillator is bendiv_vco with division = 4, pre-warped for tmax at the divided frequency. Its states cross zero four times a cycle (x rising, y rising, x falling, y falling), and each crossing is one period of the real oscillator. Both states are rotated back by θ = 2 pi (f0/4) tdiv, two adc_bridges pass the signs of the rotated pair to `model/divider_quarter_top.v`, and the counter (`model/quarter_counter.v`) steps on every sign change. Counting, reload, the high time of fdiv and the one-cycle modulator latency follow divider_top.v with crossings in place of cycles. After reset the first reload comes on the third crossing, so that the first edge is already formed in continuous time.

The rising edge of fdiv is taken from whichever of x, y, -x and -y (rotated) crosses zero rising at the reload, chosen by two select bits:

fdiv = max(arm · ½ (1 + tanh(s/w)), hold), with s = (1 - 2 select1)((1 - select0) x_r + select0 y_r)

where x_r and y_r are the rotated states and w = pi (f0/4) tedge / 1.1 gives a 50 ps edge (tedge = 50 ps, fixed).

| Counter output | Set on the crossing | Cleared on the crossing |
|---|---|---|
| hold | of the reload | M div 2 crossings before the next reload |
| arm | before the reload, where s is at its negative peak | with hold |
| select[1:0] | with the fall of hold, to the kind of the next reload crossing (0 x, 1 y, 2 -x, 3 -y) | |

hold is up about one time step plus 52 ps after the reload, well before s turns down two periods later. select changes only while arm falls with hold on the same ramp, so the analog term stays under hold and no step reaches fdiv. Grouping arm, hold and select on three crossings a cycle also limits the dac_bridge breakpoints, after each of which ngspice restarts at a tenth of the step.

A 200 fF capacitor on fdiv inside the subcircuit brings the truncation check to bear on the edge. Without it the step crossed the 50 ps edge in one or two points and the interpolated edge moved by up to 1 ps. The capacitor is driven by the B-source and draws nothing from the deck.

`tests/cases/demo_quarter.sp` is `tests/cases/demo_divider.sp` for this subcircuit, run at a 46 ps maximum step. It also gives the oscillator frequency error and the 10 to 90 % time of one fdiv edge.

| Maximum step (ps) | Oscillator frequency error after pre-warp |
|---|---|
| 42 | +1.12e-4 |
| 44 | +1.45e-4 |
| 46 | +1.76e-4 |
| 48 | +2.17e-4 |
| 50 | +2.47e-4 |

46 ps is therefore the largest step that keeps the error below 2e-4. The error is positive because steps cut short after breakpoints are warped less than the pre-warp assumes, and it depends on how often the deck breaks the step, so the tuning curve should be fitted at the loop's own step as before.

| Run (1.66 us, fraction 0.6, 3.325 GHz set) | vco_divider_model at 7.519 ps | vco_divider_quarter at 46 ps |
|---|---|---|
| oscillator frequency | 3.324625 GHz | 3.325586 GHz |
| mean fdiv over 200 cycles | 125.0093 MHz | 125.0455 MHz |
| f_vco over the mean M of the window | 125.0094 MHz | 125.0455 MHz |
| largest period error against M/f_vco | 0.0026 oscillator periods | 0.0029 oscillator periods |
| largest delay error against tdiv | below 0.001 ps | 0.10 ps |
| fdiv edge, 10 to 90 % | 188 ps | 50.5 ps |
| M sequence | equal to the Python model | equal to the Python model |
| accepted time points | 225451 | 45573 |
| Newton iterations | 534942 | 159103 |
| CPU time (median of three) | 6.2 s | 2.8 s |

The CPU times were taken in alternating runs on a machine shared with other jobs, which is why the old deck reads 6.2 s here against 5.2 s above. The quarter-rate deck takes 3.5 iterations a time point against 2.0 for its oscillator alone, because every crossing is a digital event. The delay error of the old model reads lower only because its edge is slow at vdd/2 (see the edge row). Copies of the deck with tdiv at 0, 150 ps and 1 ns gave the same period error and a delay error of 0.10 ps.

## Instantiation

A deck includes `model/behav.inc` (by path, or through the sourcepath that signoff sets to the project root) and loads the oscillator before the circuit is parsed, with `pre_osdi /path/to/build/model/vco.osdi` in `.control` or an `osdi` line in `.spiceinit`.

```
.include model/behav.inc
xmod vdd 0 fdiv rst n3 n2 n1 n0 a1 a0 mash111_cosim integer_part=26 fraction=39322
xpll vdd 0 vtune rst fdiv n3 n2 n1 n0 a1 a0 x y vco_divider_model f0=3.325e9 k1=150e6 tmax=7.519p tdiv=400p
.ic v(x)=1 v(y)=0
```

## Build

`model/model.mk` is included by the top Makefile. `make model` builds the following into `build/model/` from source in about 10 s, and `make clean-model` removes them.

| File | Source | Tool |
|---|---|---|
| mash111_top.so | model/mash111_top.v, rtl/mash111.sv, rtl/synchroniser.sv | Verilator through ngspice's vlnggen |
| divider_top.so | model/divider_top.v, rtl/mash111.sv, rtl/synchroniser.sv | Verilator through ngspice's vlnggen |
| divider_quarter_top.so | model/divider_quarter_top.v, model/quarter_counter.v, rtl/mash111.sv, rtl/synchroniser.sv | Verilator through ngspice's vlnggen |
| divider_quarter_ext_top.so | model/divider_quarter_ext_top.v, model/quarter_counter.v, rtl/mash111.sv, rtl/synchroniser.sv | Verilator through ngspice's vlnggen |
| vco.osdi | model/vco.va | OpenVAF |
| cosim.inc | model/model.mk | absolute paths of the three libraries |

Each wrapper has one input vector and one output vector, because vlnggen reorders ports. The input vector carries the fraction word, so a deck sets nint and frac without a rebuild. The subcircuits drive the word bits from constant sources.

| Library | Input vector (first listed bit is the MSB) | Output vector |
|---|---|---|
| mash111_top.so | rst fdiv nint[4:0] frac[15:0] | n[2:0] a[1:0] |
| divider_top.so | rst clk nint[4:0] frac[15:0] | fdiv arm n[2:0] a[1:0] |
| divider_quarter_top.so | rst x y nint[4:0] frac[15:0] | fdiv arm select[1:0] n[2:0] a[1:0] |
| divider_quarter_ext_top.so | rst x y clock_mod nint[4:0] frac[15:0] | fdiv arm select[1:0] n[2:0] a[1:0] |

## Measured accuracy and speed

`tests/test_model.py` compiles vco.va and runs the decks below, demo_quarter.sp included. All 12 cases pass. The figures are from the behavioural model, which has no process corner.

| Run | Figure | Value |
|---|---|---|
| vco deck, curve with k2 and k3, vtune 0.35 and 0.9 V, 40 steps a cycle | frequency error | within 0.1 % (the test's limit) |
| vco deck, 3.3 GHz, 40 steps a cycle, no pre-warp | frequency error | -0.22 % |
| vco deck, 3.3 GHz, 40 steps a cycle, pre-warped | frequency error | -0.019 % |
| demo_divider.sp, 3.325 GHz set | oscillator frequency | 3.324625 GHz |
| demo_divider.sp, 200 fdiv cycles | mean fdiv | 125.0093 MHz |
| demo_divider.sp, 200 fdiv cycles | f_vco over the mean M of the window (26.595) | 125.0094 MHz |
| demo_divider.sp | largest period error against M/f_vco | 0.0026 oscillator periods |
| demo_divider.sp | largest delay error against tdiv | below 0.001 ps |
| demo_divider.sp | M sequence | equal to the Python model |
| demo_divider.sp, 1.66 us, maximum step 7.519 ps | CPU time | 5.2 s |
| modulator deck, tco 200 ps, 20 ps step | fdiv to n0 | 232 ps |

The residual oscillator error after pre-warp (about -1.1e-4 at 40 steps) comes from steps that ngspice takes shorter or at first order, and it grows with the step (-2.4e-5 at 80 steps, -9.7e-4 at 20). The fitted tuning curve absorbs it only if the fit runs at the same step.

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| The word bits read 0 and M came out near 0.6 | `nint` is a built-in function of the ngspice parameter parser | parameters renamed integer_part and fraction |
| The oscillator ran 0.22 % slow at 40 steps a cycle | trapezoidal frequency warping of a rotation | tmax parameter pre-warps w |
| d_cosim failed to load the library from any folder but the project root | a relative path is resolved against the ngspice library folder | `make model` writes cosim.inc with absolute paths |
| A failed library load still gave figures of 0 | ngspice runs on after the load error | the demo quits with an error when an fdiv edge is missing, and a test checks it |
| fdiv sat at vdd/2 for a whole period before the quarter-rate edge | a brace expression in a B-source is pasted in as text, so x/{a*b} reads x/a*b | the edge width put in parentheses |
| Verilator stopped on a comment | a comment beginning with the tool's name is read as a pragma | comment rephrased |
| vlnggen ignored `--top-module` | ngspice takes options after the script name as its own | `ngspice -b -- vlnggen ...` |
| M = 0 until the first fdiv edge when rst was never asserted | Verilator starts every flop at zero | the wrappers force M = 26 until the first edge or reset |
| Period errors of up to 0.037 oscillator periods in the demo | `$&` substitution prints six digits, so edge times lost 10 ps | time arithmetic kept in vectors |
| fdiv period jitter of 3.6 ps rms (4.8 ps peak) at a 7.5 ps step | the adc_bridge fires at the first time point after the crossing | fdiv edge formed in continuous time from the rotated oscillator |
| The light table's Kvco at the lock voltage was 1.49 MHz/V above the whole deck's at typ and 1.01 at slow | the quadrature buffer was loaded by the clock buffer's first stage alone, whose gain without the second stage differs, so the light deck's error moved by 27 ppm over the tuning range | the generator's whole clock buffer as the load (12 ppm, 0.09 MHz/V at typ) |
| In a pytest case the light search stopped one band low for a target 100 ppm above that band's frequency at vref | the light deck's frequencies differ from the whole deck's by the scale, 72 to 92 ppm at the three corners | the search is decided again on the scaled frequencies, and a new lock band gets its own whole-deck run |
| The loop bench at fast stopped with "the fitted curve of band 4 is not monotonic" (signoff sim on the merged branch, table over the search path alone) | four bands at vref leave the bank's quadratic free to bend between them | the loop and pump benches keep bands 0 and 15, as the model and logic benches do |

The last figure was measured on the counter's own output (the hold node), which keeps the sampled timing. It is left in the model only to hold fdiv high.

## Not run

The behavioural blocks were run at 1.2 V only. They have no corner dependence beyond vdd, which sets their thresholds and levels. The modulator was not taken through synthesis here, since the flow belongs to the logic.

## Modulator on its own clock

`vco_divider_quarter_ext` is the quarter-rate model with the modulator clocked from its own input,
clock_mod, so that the loop bench can clock it exactly as it clocks the transistor loop's modulator
(a pre-roll of 48 pulses, then fdiv). Its counter is the same module as divider_quarter_top's, and
the modulator sits in the same Verilator library, because an ngspice run that loaded two Verilator
libraries crashed. Its tco sets the delay from the modulator's clock to n and a, which the loop
bench fits as the logic's 200 ps plus the kit buffer that carries each bit into the counters.

n3 is the program count's fourth bit. The Verilator wrappers put it last in their output vectors,
and the subcircuits list it first among n and a, as the analog top does.

Note that tdiv acts as a rotation of the oscillator's phase, so only its part below one
oscillator period reaches fdiv. The loop bench still passes the whole measured delay, from the
last tank crossing to fdiv, and the figure is printed as such.

## Run time

### Scheduling

signoff runs each bench at one corner, or each mismatch sample, as one job. `signoff run` keeps at
most one job a core (8 in CI) and starts the jobs in the order of the rows in the locked limits,
so the osc, divider, model and pump benches start first and the loop bench only after the quad
samples. The planted faults run after the last bench has ended, all three at once, each as its own
`signoff run --only =spec -j 2` on a patched copy. The filter fault therefore runs the model bench
at two corners together and then at the third.

Inside a command bench the ngspice runs are bounded by a count in `bendiv/spice.py`
(PARALLEL_RUNS, three runs a bench process, one thread each). A run that waits for a slot is
served by rank and then in the order it asked, and a thread that waits for another fit's result
holds no slot. Each fit can therefore start as soon as its inputs exist without the machine
running more than three simulations for the bench. The environment variable BENDIV_SPICE_RUNS
sets another count (one on a shared machine, for example), and the figures do not depend on it.
A model bench at typ with one run at a time took 58 minutes on a shared machine, longer than the
45 minutes in the configuration, so such a run gives the bench's figures but not a verdict.

| Bench | Runs that go first | What runs beside them |
|---|---|---|
| model | pump fit, then the logic model's pump fits and reference chain, then the lock-time run | varactor load and divider delay, then the noise budget's runs |
| loop | transistor probe | pump fit, varactor load and divider delay |
| model, loop, logic | band search at vref on the light deck, with both ends of the table | the lock band and the held-out band on the whole deck, then the load run and the lock band's nine rail points on the light deck |

The model bench's pump fit at its own trim code is the same deck as the logic model's fit at that
code (codes 2 and 9). The fit is passed on rather than simulated twice, which saves one run at typ
and fast, where the code is 2. The pump bench reads neither the varactor's load nor the held-out
band, so its band table runs 15 light decks and one whole deck. `make check` runs the pytest
suite beside `signoff run` and prints its log after the verdict.

### Where the time went

The CI run in a clean clone of 1ddb548 took 80 to 84 minutes. Of that, 44 minutes were benches and
31 the planted faults. The table gives each job's wall time and its three longest parts, read
from the file times in its run folder (minutes). Parts overlap, because two runs went at once.

| Bench | Corner | Wall | Longest parts |
|---|---|---|---|
| model | typ_1p20V_25C | 24.1 | band table 8.2, lock-time run 6.9, varactor load and divider delay 3.6 |
| model | slow_1p14V_125C | 23.4 | band table 8.0, lock-time run 7.0, impulse sensitivity runs 3.1 |
| model | fast_1p26V_m40C | 24.6 | band table 8.3, lock-time run 7.3, varactor load and divider delay 3.4 |
| loop | typ_1p20V_25C | 27.7 | ten cycles 10.8, band table 8.9, transistor probe 6.1 |
| loop | slow_1p14V_125C | 22.8 | band table 8.8, ten cycles 7.4, transistor probe 4.4 |
| loop | fast_1p26V_m40C | 32.3 | ten cycles 14.2, band table 9.0, transistor probe 7.5 |
| logic | typ_1p20V_25C | 23.1 | cases 13.5, band table 8.9, logic model's pump fits 0.7 |
| pump | typ_1p20V_25C | 10.7 | band table 8.1, lock decks 2.5 |
| pump | slow_1p14V_125C | 10.8 | band table 8.1, lock decks 2.7 |
| pump | fast_1p26V_m40C | 11.9 | band table 9.3, lock decks 2.5 |
| osc | each corner | 7.8 to 8.0 | one deck |
| vcmon | each corner | 4.4 to 5.1 | one deck |
| quad | 20 samples at slow | 0.3 to 0.6 each | one deck |
| refwindow | each corner | 0.2 | one deck |

The divider bench failed at once in that run (its deck missed the fourth program bit) and takes
440 to 510 s of CPU a corner when it runs. From the start to minute 28 the machine carried 10 to 16
simulations on 8 cores, so each run took about twice its time on an idle machine (a band run reads
0.4 min alone and 0.8 to 1.0 min in CI). After minute 34 only the loop bench ran, at typ and fast,
and from minute 39 only at fast. The filter fault's model runs took 16.2, 16.0 and 15.1 minutes,
of which the band table took 6.3 and the lock-time run 5.0.

### Left as they were

The band table's runs were not thinned. Refitting the typ points of the CI run without two of the
lock band's nine rail points, for each of the 21 pairs, left the table unfit twice (a band no longer
monotonic) and otherwise moved Kvco at the lock voltage by 1.5 to 23 % and the bandwidth by 1.4
to 20 %, and 5 pairs changed a trim code in the sweep. The band edges moved by at most 0.05 %.
A shorter settle was not tried for the same reason, because reading from 20 ns in place of 28 ns
moves a frequency by up to 110 ppm (oscillator notes), the size of the residual that moved Kvco
by percents above. Several bands in one ngspice run would save only the parse and set-up, 0.7 s
of a 24 s band run. The step (5 ps) was kept, since the table's frequencies carry the step's
trapezoidal warping.

### Measured

Each run below is `signoff sim signoff/bendiv.toml BENCH --corner CORNER` of this branch on the
schematic, on the 8-core machine while other jobs used 3 to 5 cores, so the times are only
comparable with one another to about 20 %.

| Bench | Corner | Before (e593fb0) | This branch | Printed figures |
|---|---|---|---|---|
| model | typ_1p20V_25C | 17.9 min | 11.3 min | identical, lock_time_us 86.77 in both |
| model | slow_1p14V_125C | 23.4 min in CI | 10.1 min | identical to the CI run of 1ddb548 |
| model | fast_1p26V_m40C | 24.6 min in CI | 10.7 min | identical to the CI run of 1ddb548 |
| loop | typ_1p20V_25C | 27.7 min in CI | 22.3 min | identical to the CI run of 1ddb548 |

In the model bench at typ the band table took 4.1 minutes in place of 4.5 to 6.2, and the
lock-time run (5.9 min) started 1.4 minutes after the table in place of 7.4. The bench now lasts
about as long as the table, the logic model's pump fits and the lock-time run one after another.
In the loop bench at typ the varactor load runs (2.3 min) ran inside the transistor probe (5.3 min),
and the ten cycles took 12.8 minutes on the loaded machine. The loop run above still had the
45 ns probe. The probe deck of that run, cut to 38 ns and run alone, gave the same time points,
alignment edges and reference-chain delay to the last digit, so the loop bench now stops it there.
The pytest suite passed on this branch (346 passed, 1 expected failure, 129 s).

The filter fault should now take about two model runs of 10 to 11 minutes in place of 31 minutes.

### Lock-time run

The lock-time run now ends at the first rise of lock or cal_fail, within at most 70 us (logic
bench notes). The deck of the model bench's lock run at typ_1p20V_25C (commit b07d0e1, lock at
53.92 us from reset) was run again alone with ngspice on one thread, as written and with the old
ending (100 us, vctrl linearized), on the machine shared with other jobs.

| Run | Simulated | CPU (user and system) | Lock time read |
|---|---|---|---|
| stop at lock | 53.94 us | 145 s | 53.92 us |
| fixed 100 us | 100 us | 329 s | 53.92 us |

Inside the bench the same run took about 130 s of CPU. The whole model bench at typ took
15.5 minutes of wall time and 28 minutes of CPU with BENDIV_SPICE_RUNS=2.
The benches' part is bounded by the loop bench at fast, which starts only after the earlier rows'
jobs, and now also waits behind the divider bench's three corners, which failed at once in the last
CI run. The logic and pump benches were not timed after the change, and no whole CI run was made.

## Tracking path in the model bench

The tracking path is a second, slow path from vctrl to the oscillator: a transconductor of gm
integrates vctrl against the mid-window reference (vdd/2) into the tracking capacitor C, and vtrk
moves the oscillator at Ktrk. With the main loop's gain G, the combined open loop is
G (1 + w_t / s), w_t = Ktrk gm / (Kvco C), so the path adds one zero at its bandwidth
f_t = w_t / 2 pi and lowers the phase margin by atan(f_t / f_c) at the crossover f_c
(`bendiv/tracking_loop.py`). gm is 10 nA/V and C 20 pF, the design values. Ktrk is the slope of
one light-deck run for each vtrk level (0.30 V, vdd/2 and 0.88 V, the bounds of the tracking
block's trip-level rows, so the reach holds for any block that meets them), with vctrl at vdd/2
in the band the model's table chose. The main loop is about five decades faster, so it holds the
frequency while vtrk moves, and vctrl settles to the reference with the time constant 1 / w_t.
The settling time is that linear model's time to come within 10 mV, from each end of the
landing range (the search point, and one band step plus two counts above it). It leaves out the
transconductor's current limit and the varactors' curvature.

| Figure | Meaning |
|---|---|
| tracking_bandwidth_hz | f_t |
| phase_margin_tracking_deg | phase margin of the combined loop at the model's lock point |
| tracking_phase_margin_shift_deg | its change from the main loop alone (row: within +-1 deg) |
| tracking_settle_low_ms, tracking_settle_high_ms | settling from the landing range's low and high end |
| drift_margin_mv | least distance of vctrl from 0.30 V and vdd - 0.30 V at -40 and 125 C (row: at least 30 mV) |

The drift margin is taken in the band of the lock from reset, once every other run of the bench
has finished, so the printed ngspice CPU time is its own. At -40 C and at 125 C the light deck
runs one vctrl stair (0.30 V, vdd/2 and vdd - 0.30 V with the two points halfway, vtrk at vdd/2)
and one vtrk stair, with the corner's header at the other temperature. The needed shift is the
target less the band's frequency at vdd/2 with vtrk at its centre. Inside the vtrk stair's reach
vctrl sits at vdd/2. Beyond it vtrk stays at its end and vctrl takes the rest on the vctrl curve,
which is extended straight past its ends. The tracking varactor's shift is added to the vctrl
curve as if the two were independent. This is done at the target and after a word step of one
band step up and down, and the least of the six margins is printed. Each level of a stair runs
18 ns after its step, which leaves up to about 3 MHz of settling error (vco notes).

## Light oscillator deck

`bendiv/oscdeck.py` writes every transistor deck of the oscillator. The whole body is the loop's
oscillator path: tank, bias, both vcobufs, the prescaler held in divide-by-4 (or closed by the
counters), cml2cmos, the quadrature generator with its four spines and the top's wire estimates.
The light body keeps the tank, the bias block and both vcobufs, and loads each buffer with the
input stage of the block it drives. The wire estimates stay on tp, tn, divp, divn, qp and qn.

| Function | Returns |
|---|---|
| `whole_body(corner, band, vtune, counters=None, quadrature=True)` | the whole body; counters replaces the held divider, and without quadrature the generator gives way to its clock buffer |
| `light_body(corner, band, vtune)` | the light body, with the same tank nodes (tp, tn), vctrl, band bits and bias lines |
| `light_circuit(control="vctrl")` | the light circuit without supplies or sources, for decks with their own tuning node |
| `band_sources(vdd, band)`, `tuning_source(vtune)`, `tank_start(vdd)` | the band bits, `vtune vctrl 0 ...` and the tank's start state |

vtune is a number in V or a source string (a pwl, for example). The prescaler's input is its six
clock pairs with their tails and series switches, ff3's two switched off as in divide-by-4. Their
drains go to vdd, because in the block they drive the sources of the track and hold pairs, which
are low-impedance nodes. The quadrature generator's input is its whole two-stage clock buffer
with its loads. Its first stage's gate to drain capacitance is seen multiplied by a gain that the
second stage's gates set, and with the first stage alone the light deck's error against the whole
deck moved by 27 ppm over the tuning range at typ in place of 12 (band 9, nine rail points).

### Band table

Every point of the band table runs on the light body (36 ns at 5 ps, read from 28 ns, as before).
One whole-deck run of the lock band at vref then scales every light frequency by the ratio of the
two runs at that band and voltage. The search is decided again on the scaled frequencies, and a
new lock band gets its own whole-deck run, since a target that lies within the scale of a band's
frequency at vref takes the other branch. The held-out band runs on the whole deck, so
table_held_out_error_ppm checks the scaled table at every corner, and table_light_scale_ppm is
printed beside it. The search path, the table's ends and the nine rail points are as before.
Every bench keeps bands 0 and 15. A table over the search path alone saved about 30 s a corner,
but at fast its fitted curve of band 4 was not monotonic, so that option was removed.

The varactor's load comes from light runs: the ramp in `tuning.measure_load` (table_load_pf) and
the two 10 mV steps in `blockfit.fit_load_and_delays` (varactor_load_pf). The divider delay is one
run of the whole body with the counters and without the quadrature generator, stopped at 34 ns.
It needs every fdiv edge after 10 ns whose buffered edge falls inside the record, at least two,
and at 34 ns it holds three (typ, fdiv at 16.7, 24.5 and 32.3 ns).

The gain-table and drift decks (`bendiv/calibration.py`, `bendiv/drift.py`) put their own tuning
node on `light_circuit`. The committed gain table and the drift figures were made with 25 fF on
each buffer output and no wire estimates, and have not been rerun.

### Check against the whole deck

`make light-check` runs, at each corner through `signoff sim`, the scaled light table, the same
points on the whole deck (the lock band from rail to rail and bands 0, 15 and those the search
visits at vref) and both load measurements on both decks. It must be rerun whenever vco, vcobuf,
prescaler, cml2cmos, quadgen, bias or the top's wire estimates change. The figures below come
from `BENDIV_SPICE_RUNS=3 make light-check` at f68fda2 (schematic blocks with the extracted
prescaler, the tail-less quadgen latch), one corner a process, which took 35 to 45 minutes of wall
time a corner on a machine shared with the other two. Kvco and the lock voltage
are read on the lock band's own curve, as the model takes them.

| Figure | typ_1p20V_25C | slow_1p14V_125C | fast_1p26V_m40C |
|---|---|---|---|
| scale, whole over light (ppm) | +118.7 | +132.5 | +114.7 |
| largest point error after scaling (ppm) | 16.6 | 18.2 | 16.1 |
| lock voltage on the lock band's curve, light less whole (mV) | -0.02 | -0.03 | -0.05 |
| Kvco there, light less whole (MHz/V) | +0.10 | +0.15 | +0.11 |
| lock voltage and Kvco on the whole table, light less whole (mV, MHz/V) | -0.02, +0.10 | -0.03, +0.14 | -1.18, +0.83 |
| held-out band, error of the scaled table (ppm) | 29.6 (band 11) | 77.7 (band 13) | 317.6 (band 5) |
| varactor load by the steps, light less whole (pF) | +0.0003 (0.7208) | +0.0003 (0.5896) | -0.0008 (0.6874) |
| varactor load by the ramp, light less whole (pF) | -0.0006 (0.4661) | -0.0002 (0.4111) | -0.0041 (0.5284) |
| divider delay, 34 ns without quadgen against 44 ns with it (ps) | 519.5, 519.6 | 712.1, 712.3 | 396.2, 396.1 |

The lock bands were 9, 11 and 6, with Kvco of 314, 377 and 224 MHz/V at lock voltages of 0.392,
0.425 and 0.454 V. The light deck reads 115 to 133 ppm below the whole deck at the lock band and
vref, and every other point differs from that by at most 18 ppm. The held-out error is the
table's own misfit of the binary-weighted bank (fit errors of 241, 212 and 498 ppm), not the
scaling. At fast the whole table's lock voltage and Kvco move by 1.2 mV and 0.8 MHz/V, where the
lock band's own curve moves by 0.05 mV and 0.1 MHz/V.

Two slips were tried once on the check run at 391a801, by refitting its own points outside the tests. Scaled by
the inverse ratio, the table misses the held-out band by 268 ppm in place of 117 at typ (first
check run), but by 150.6 ppm in place of 294.5 at fast, where the misfit of the bank has the
other sign, so the held-out figure alone does not catch it at every corner. Scaled by a whole-deck
run at another band at vref, the held-out error moves by at most 3 ppm at typ and 7 ppm at fast,
because the ratio is nearly the same on every band. The check's point errors show the inverse
ratio (about 145 ppm against 8 to 13), while the other band's scale moves them by no more than it
moves the held-out error, which is also all that it moves the table.

### Figures against the whole-deck table

The model bench on the light table (signoff sim at cc564f4, slow and fast, schematic) gave the
same lock band, lock voltage, Kvco and trim at every corner as the clean-clone run of 00d649c on
the whole-deck table: band 12, 0.393 V, 309 MHz/V, code 0 at slow and band 7, 0.445 V,
164 MHz/V, code 3 at fast, and at typ band 9, 0.490 V, 200 MHz/V, code 3. One figure moved by
more than the run's noise: the least bandwidth over the eleven targets at fast fell from 1.37 MHz
to 1.094 MHz, at the 3.28 GHz target. Band 6 lies 0.9 MHz above that target at vref on the scaled
table (3.2809 GHz fitted), so the table's search ends on band 5, which reaches the target at
0.522 V where its Kvco is 111 MHz/V, while the trim from the hold taps (code 4) is set for the
band's mean slope. A target within a megahertz of a band's frequency at vref moves to the next
band when the table moves by the light deck's scale (72 ppm, 0.24 MHz) or by the fit's own misfit
of the bank (up to 300 ppm), so this is the trim's known spread (the pending gain_trim item), not
an error of the light deck. The row still holds there with 9 % of margin, and the least phase margin at fast fell from 53.79 to 52.31 deg at the same target. The clean-clone CI run of c1c93f4 gave the same figures.

### Run time of the table

CPU seconds of single runs at typ, each deck run alone with `/usr/bin/time` on the shared machine
(decks as the benches write them, 391a801):

| Run | Light body | Whole body |
|---|---|---|
| band point, 36 ns | 14.7 | 62.0 |
| varactor load by the ramp, 64 ns | 30.5 | 108.6 |
| varactor load by a step, 44 ns (two runs) | 18.9 | 133.7 (with the counters) |
| divider delay, 34 ns, counters, no quadrature generator | | 90.2 |

A full table (four search bands, both ends, nine rail points, the held-out band and the ramp)
took about 1100 s of CPU on the whole deck and now takes about 375 s (15 light points, two
whole-deck points and the light ramp). The pump bench's table, without the load and held-out
runs, goes from about 930 to 283 s. The varactor load and the
divider delay go from about 267 to 128 s. Over the ten tables of a CI run this is about
120 CPU minutes less.
