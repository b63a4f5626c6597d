# Logic bench

The logic bench (`python3 -m bendiv.logic_bench`, bench `logic` in `signoff/bendiv.toml`) runs
`bendiv_ctrl` in closed loop around a behavioural model of the analog top and judges nine
cases, each a plain pass or fail with its reason. The model is fitted at typ_1p20V_25C from
block simulations that the bench makes itself, because benches share no results. The same
loop gives the lock time from reset (`python3 -m bendiv.logic_loop`).

## Model

The deck is written by `bendiv/logic_loop.py` around `model/logic_loop.inc`.

| Part | Form | Fitted from |
|---|---|---|
| oscillator | `model/vco_bands.va`, two-state quadrature oscillator at a sixteenth of the rate, band from four logic-level inputs, enable, varactor load on vctrl | band table |
| divider | `model/phase_counter.v`, counting the model's quarter turns (four oscillator periods each), fdiv edge formed in continuous time from the states rotated to a multiple of 22.5 deg | none |
| logic | `rtl/*.sv` and the counter in one Verilator library (`model/ctrl_loop_top.v`) through d_cosim | none |
| detector and pump | XSPICE flops and offset gate, Icp = (5 + code) units, output compliance, hold taps as Thevenin sources | chargepump block |
| vctrl monitor | comparators at 0.30 V and vdd - 0.30 V driving vc_low and vc_high | none |
| loop filter | `blocks/loopfilter.spice` from the netlist | none |
| reference, ref_b, refwin | kit inverters through 50 Ohm, the top's `sg13g2_buf_4` and `blocks/refwindow.spice`, replayed from their own transistor run | reference chain run |
| register port | d_source vector file, writes start 4 ns after a clk_ref rising edge and last one cycle | none |

The oscillator obeys 1/f^2 = p0 + p1 b + p2 b^2 + q(v), with b the band code read from the
logic's outputs. A band change made by the logic therefore moves the model as the tank would.
Disabled, the states stop rotating and decay, so fdiv stops until `en` rises again.

The counter steps on every sign change of the delayed states. It arms the edge in the quarter
turn that holds it, and takes the modulus from the logic at that moment, before fdiv rises and
clocks the modulator. The counters' one-cycle latency is kept. fdiv is fed back to the logic and
the detector as an analog node, so the logic sees the same edge as the pump.

The analog top has no vctrl monitor yet. The model's comparators stand in for it at the window
that the logic's own testbench assumes.

The wrapper passes only `reg_rdata[3:0]` out, because the Verilator shim of ngspice reads output
bits with a 32-bit shift. While the port is idle the bench holds `reg_addr` at 3, so these bits
are the status flags (lock, searching, cal_fail, bad_write). During a write they show the
addressed register, and the checks leave that cycle out.

### Speed

The cost of the loop was measured on 1 us runs at typ (ngspice `rusage`, one thread).

| Deck | Time points per us | CPU seconds per us |
|---|---|---|
| quarter-rate oscillator at 40 ps, reference chain on transistors with a kit delay-cell window | 44800 | 27.1 |
| the same without the kit cells | 37200 | 4.3 |
| oscillator at f/16 and 120 ps, chain and `refwindow` block on transistors | 26600 | 11.8 |
| oscillator at f/16, kit driver and buffer on transistors, window ideal | 24400 | 4.7 |
| oscillator at f/16, chain replayed | 20000 to 25000 | 2.7 to 3.2 |

One CPU minute buys about 20 us of the final loop, against 2.2 us with the quarter-rate model and
the chain in the loop. With the chain on transistors the cases would take about 170 CPU minutes.
The chain is therefore simulated once on transistors at the corner (eight reference pulses and the
stop after them, with kit buffer inputs standing for the logic's and the detector's inputs), and
its three outputs are replayed as piecewise-linear sources within 30 mV. One steady period
repeats, and the chain's own tail follows where a case stops the reference. Nothing feeds back
into the chain, so the replay carries its edges and delays as the transistors made them. At f/16
the oscillator takes about 40 steps a cycle at 120 ps, and the counter still places every fdiv
edge on the right oscillator period, so the logic sees the same counts and phases as with the
quarter-rate model.

## Fits

Every fit runs on transistors at the corner inside the bench, two simulations at a time.

| Fit | Runs | Result at typ_1p20V_25C |
|---|---|---|
| band table (`bendiv/tuning.py`) | oscillator, both buffers with their loads, prescaler in divide-by-4, quadgen into 250 fF spines, 36 ns read from 28 ns; bands 8, 12, 10, 11 (the search), 0 and 15 at vref; band 10 at nine voltages from 0 to 1.2 V | worst error 201 ppm at the measured points, 18 ppm at band 9 left out |
| varactor load | band 10 with vctrl ramped 0.1 V over 32 ns after 32 ns of settling, whole-cycle mean current | 0.743 pF |
| pump unit | charge per cycle against phase at codes 2 and 9, vctrl at the lock voltage | 34.24 uA and 67.26 uA, unit 4.822 uA, both codes within 1.4 % of it |
| offset current | intercept of the same fits over a 1 ns gate | 5.220 uA a unit |
| compliance | DC sweep of vctrl with up or dn held | current halved at 0.057 V (dn) and 1.137 V (up) |
| hold taps | pump on the loop filter and the varactor load with hold, then hold_hi, from 1.05 V, current against vctrl | vref 0.3356 V through 7.49 kOhm, vref_hi 0.8006 V through 9.08 kOhm |
| reference chain | eight pulses, 5 ps step | driver 45.3 ps, ref_b to refwin 3.283 ns |

q is a cubic in s = tanh((v - vc)/w) with q(0.6) = 0, vc and w found on a grid. A polynomial of
degree 5 in v fitted the same rail-to-rail runs only within 823 ppm and bent back below 0.15 V and
above 1.05 V, where out-of-range requests park vctrl. At typ the fit gives vc = 0.590 V and
w = 0.176 V, lock at 0.441 V in band 10 and Kvco 197 MHz/V there, against 0.442 V and 198 MHz/V
from the loop bench's local fit. `tests/test_tuning.py` recovers a synthetic tank with known p and
q and refuses a curve that does not tune upwards, bands out of order, a missing end of the table,
a missing rail run and a failed run.

The divider delay (350 ps), the offset gate (1.0 ns) and the detector's reset pulse (150 ps) are
not fitted at the corner. The offset charge is, because the offset current is fitted over the
fixed gate.

## Cases

Every case starts from reset with nint and frac written, then ctrl with enable, as a host would.
Case 1 sets loop_gain_cal_en as well. The other cases clear it, because each gain measurement
takes two 4096-cycle windows (about 70 us) and three failed attempts would then need about
230 us. "While locked" means from 24 us, and such a case fails if lock was not asserted by 21 us.

| Case | Stimulus | Pass |
|---|---|---|
| 1 | N.f = 26.6 with the gain measurement | lock by 100 us, held 6 us, no cal_fail, fdiv at 125 MHz within 100 ppm, Icp x Kvco at the lock voltage within +-15 % of 50 uA x 150 MHz/V |
| 2 | N.f = 29.2, above band 15 at vdd | cal_fail after exactly three closed attempts (releases of hold), lock never asserted |
| 3 | 0.4 % above band 15's frequency at vdd | as case 2 |
| 4 | N.f = 23, below band 0 at 0 V | as case 2 |
| 5 | band override to the band that the search picks, and to the highest band that stays below the target at vdd | the first locks as case 1 without the gain check and keeps its band; the second ends as case 2 and keeps its band |
| 6 | 3.30 GHz, then 3.31 GHz while locked; in a second run 3.30 GHz, then 3.20, 3.36 and 3.20 GHz every 25 us | small step: lock held to the end, no search, mean M of the new word. Large steps: lock again within each step's 25 us, no cal_fail |
| 7 | reference stopped after its pulse at 24 us; in a second run fdiv stopped at 24 us | lock drops within 8 reference cycles |
| 8 | nint 22, nint 31, a write to address 5 and a write to status while locked, 1 us apart, each followed by a good write of the same frac | bad_write set within 4 cycles of each, lock held, no band change or search, mean M unchanged |
| 9 | ctrl written with restart while locked | lock drops within 1 us and returns |

The checking code is tested in `tests/test_logic_bench.py` on synthetic records: a lock that
drops, a late lock, fdiv off frequency, cal_fail after two or four attempts, cal_fail with a lock,
status read during a write, the loop-gain ratio, the lock phases, a missing output and garbled VCD.

## Results

RESULTS

## Lock time

LOCKTIME

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| Band and enable outputs of the logic read as other bits | ngspice's Verilator shim reads each output bit with `1 << i` on an int, so bits above 31 of a 39-bit vector alias bits 0 to 6 | the output vector kept within 32 bits, with only the status flags of reg_rdata |
| A polynomial tuning curve bent back near both rails | the varactor's curve is flat below 0.15 V and above 1.05 V | q fitted as a cubic in the varactor's own tanh shape |
| The logic loop ran at 27 CPU seconds per simulated microsecond | about 36 PSP devices of the reference chain evaluated at every time point | the chain replayed from its own transistor run, the oscillator model at f/16 |
| The model's oscillator kept counting after en fell | a decaying rotation still crosses zero | the rotation stops with en |
| A stopped reference written as one long PWL ran for minutes without progress | ngspice searches the whole point list at every step | the steady period repeats and a B-source switches to the chain's tail at the stop |
| fdiv_enable was rejected as non-increasing | 24 us and 24 us + 50 ps printed alike at five digits | times printed to eight digits |
FAILURES
