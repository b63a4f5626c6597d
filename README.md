# bendiv

bendiv is a fractional-N PLL with a quadrature phase generator, built as hard IP for the PHY of a
wide stacked-memory interface on IHP SG13G2 at 1.2 V. A 125 MHz reference locks an LC oscillator
anywhere in 3.20 to 3.36 GHz, and a CML divide-by-2 turns it into four phases at 1.60 to 1.68 GHz,
each driving 250 fF of clock spine. The feedback divider is a pulse-swallow divider around an MCML
4/5 prescaler with automatic power-down: the prescaler's third flip-flop loses its tail current
while it divides by 4. A MASH 1-1-1 modulator clocked by the divider output sets M = 4N + A
(22 to 30 in operation, 20 to 34 accepted) every reference cycle. Control logic in SystemVerilog
calibrates the loop by itself: it searches the oscillator band by counting, measures the loop gain at
two hold taps and trims the pump current, and detects lock and its loss. Once lock is confirmed, a
slow tracking path (a second varactor on the tank, driven by an integrator of vctrl) holds vctrl
near the middle of the pump's window as the die's temperature moves.

```
 ref 125 MHz --> pfd --up/dn--> chargepump --> loopfilter --vctrl--> vco + coil --> vcobuf --> quadgen --> ck0 ck90 ck180 ck270
   |              ^                 ^ hold, icp_trim         |         ^ band           |
   |              |                 |                        +--> vcmon (vc_low, vc_high)+--> vcobuf --> prescaler (/4 or /5)
   |              |                 |                        +--> tracking --vtrk--> vco, trk_end to the logic
   +--> refwindow (refwin)          |                                  |                                  |        ^ mc, mcb
   |              |     logic: regs, sequencer, band search, gain measurement, lock detector, mash111    v        |
   |              |                 ^ fdiv, refwin, vc_low, vc_high          n, a -----------------> counters <-- cml2cmos
   +--------------+-------------------------------------------- fdiv <-----------------------------------+
```

Every analog block is a hand-written SPICE subcircuit in `blocks/`, and the whole loop is
`top/bendiv.spice`. The control logic (`bendiv_ctrl` with the modulator) is SystemVerilog in `rtl/`.
The behavioural loop models (Verilog-A oscillators compiled by OpenVAF, XSPICE detector, pump and
dividers, the logic through d_cosim and Verilator) are in `model/`, and the Python measurements,
fits, noise budget and the loop, model and logic benches are in `bendiv/`. Design notes for each block are in `doc/notes/`, the block interfaces in
`doc/interfaces.rst` and the design review in `doc/design_review.rst`.

## Results

Figures from `.ci/run` in a clean clone of commit c33af99 with an empty HOME (8 cores). Every
analog figure is from the schematic (hand-written netlists with estimated wire loads), except the
prescaler's, which come from its extracted layout (capacitance only). Model figures come from the
behavioural loop fitted to block simulations at the same corner. The loop bench's settling run is
that model, and its ten cycles are on transistors. Jitter and the fractional spur are model
estimates from simulated sensitivities and device noise, because ngspice has no periodic noise
analysis.

| Row | Limit | typ_1p20V_25C | slow_1p14V_125C | fast_1p26V_m40C | Run | Status |
|---|---|---|---|---|---|---|
| band low edge, band 0 at 0.30 V | at most 3.20 GHz | 3.034 | 2.935 | 3.133 | osc | met |
| band high edge, band 15 at vdd - 0.30 V | at least 3.36 GHz | 3.636 | 3.560 | 3.686 | osc | met |
| least band overlap | at least 25 % | 58.6 | 57.4 | 51.8 | osc | met |
| prescaler miscounts at 3.20, 3.36, 4.0 GHz | 0 (slow) | | 0 | | divider, extracted prescaler | met |
| prescaler current, divide-by-4 over divide-by-5 | at most 72 % | 68.9 | 69.2 | 68.4 | divider, extracted prescaler | met |
| prescaler count, 2.9 to 4.0 GHz with a divide-by-4 park | 0 | 0 | 0 | 0 | count (signoff/prescaler.toml), extracted prescaler | met |
| prescaler DRC, LVS, area | 0 errors, match | | | | signoff/prescaler.toml, 63.3 by 56.8 um (3595 um2) | met |
| modulus range, M = 34 and M = 20 | 0 wrong periods | 0 | 0 | 0 | range, extracted prescaler | met |
| reference spur | at most -42 dBc | -70.0 | -69.8 | -75.3 | pump | met |
| quadrature error, worst of 20 samples | at most 2.0 deg (slow) | | 4.28 | | quad | missed after four attempts |
| duty cycle, worst of 20 samples | 48 to 52 % (slow) | | 50.55 to 51.00 | | quad | met |
| power of the whole loop on transistors | at most 50 mW (typ) | 21.7 | 17.3 | 27.6 | loop | met |
| lock: cycles right on transistors from lock | at least 10 | 10 | 10 | 10 | loop | met |
| model against transistors, phase-step response | at most 20 % | 15.8 | 9.95 | 19.2 | loop | met |
| closed-loop -3 dB bandwidth, eleven targets and fraction 0.6 | 1.0 to 2.5 MHz | 1.23 to 1.68 | 1.39 to 1.81 | 1.27 to 1.83 | model | met |
| phase margin, same targets | at least 50 deg | 53.6 to 54.4 | 52.1 to 54.5 | 53.5 to 54.2 | model | met |
| integrated jitter, 10 kHz to 62.5 MHz at fraction 0.6 | at most 2.0 ps | 0.94 | 1.34 | 0.70 | model estimate | met |
| logic cases passed, failed | at least 6, 0 | 10, 0 | | | logic, model around the RTL | met |
| logic reset test, unknown outputs | 0 | 0 | | | logic, Icarus | met |
| logic setup and hold slack, worse of the Liberty corners | at least 0 ns | 0.897, 0.156 | | | flow, routed logic | met |
| logic routing: DRC markers, antenna violations, unrouted nets | 0 | 0 | | | flow | met; 5101 cells, 10.1 mW at typ (default activity) |
| logic crossings timed between two clocks without an exception | 0 | 0 | | | flow | met |
| lock time from reset (stretch) | at most 20 us | 53.1 | 52.5 | 53.0 | model | missed |
| fractional spur, worst of eight fractions near 26 and 26.5 (stretch) | at most -45 dBc | -73.8 | -74.0 | -73.5 | model estimate | met |

The tracking varactor's source and drain are driven by a follower of vtrk, so the tracking
integrator carries none of the thin-oxide varactor's gate current, and the hold divider settles
vtrk in about a microsecond. The tracking block's mirrors run their diodes at one unit each, with
the sink side and the tail's last diode in thick oxide, so the block raises vtrk with vctrl at
vdd - 0.30 V and lowers it with vctrl at 0.30 V also at 125 C with tt and ff transistors (at least
0.63 nA either way, rows tracking_raise and tracking_lower and their hot copies). The jitter at
slow is 1.34 ps, 1.14 ps of it the pump's share.

The project's own rows held at every corner in the same run, among them the reference window
(3.12, 3.93 and 2.44 ns against 2.4 to 4.0 ns), the vctrl monitor's inner and outer levels (at most
28.7 mV from their targets against 40 mV, no extra edges), the pump's share of its current at the
outer levels (at least 91.8 % against 90 %), the tracking block (9.90, 8.10 and 14.5 nA/V, hold
settled in 0.94, 1.23 and 0.72 us, reach at least 32.3 MHz each way), the drift margin (116, 184
and 242 mV against 30 mV, model with light-deck tables), the quadgen's start from rest (24, 18 and
26 divided cycles, 19 to 21 over the 20 samples, against 10), the divider at the fast corner at
1.14 V and 125 C and, in signoff/fast_passives.toml, the divider and the quadgen at slow
transistors with fast passives, and lock from reset on the RTL at every corner. The whole run took
3607 s (60 minutes): 52 minutes of spec benches (3115 s) and 7 of planted faults (440 s), every
fault caught. signoff/bendiv.toml ended SIGNOFF OPEN, its one miss the listed quadrature error;
signoff/prescaler.toml SIGNOFF OPEN (the pre_layout=1 count) and signoff/fast_passives.toml
SIGNOFF PASS; pytest gave 525 passed, 2 xfailed.

The drift run outside CI (`make drift`, all six cases) still leaves lock points outside the pump's
window after a word step down at ss and at 125 C and 1.26 V, where a band's span is narrower than
the landing range (`doc/notes/vco.md`, listed in `signoff/pending`).

The datasheet (`doc/datasheet.md`) holds every row by corner, the loop, jitter, power and area
tables, generated from a signoff run's folders by `make datasheet`. `make plots` writes the tuning
curves, the lock transients and the phase noise by source into `doc/plots/` from a run folder, and
`python3 -m bendiv.plots --step` adds the ten-cycle step responses, model against transistors.
Both take the run folders in `RUNS` (default `build/signoff/bendiv build/signoff/prescaler`) and
name the run by `RUN_NAME` or by the commit that the run recorded.

## Setting up and testing

Two commands set up and test a fresh clone:

```
make setup
make check
```

`make setup` checks the tools that come with the machine (ngspice 45 with its vlnggen script,
OpenVAF, Verilator, Icarus, a Python with KLayout's module, the IHP SG13G2 PDK under `PDK_ROOT`) and
installs the Python packages the project imports (numpy, pytest, matplotlib). `make check` builds
the behavioural models, the logic's Verilator model and the prescaler's GDS (`make layout`, from
layout/prescaler.py and the kit's PCells) from source. It then runs the pytest suite (the
measurements, the fits, the noise budget's known answers, the modulator and the logic in Icarus) and
`signoff run` on every other configuration in `signoff/` (the drawn prescaler's and the divider's
crossing with fast passives) beside `signoff run signoff/bendiv.toml`, and prints every log,
`signoff/pending` and the time of every bench (wall time of each run folder, and the ngspice CPU
time that each command bench prints). Every bench simulates what it measures in its own run folder,
and no bench reads another's results. The oscillator's band tables run on a light deck (tank, bias
and both buffers, each loaded by its next stage's input stage) scaled by one run of the whole deck,
and `make light-check` compares the two decks at the three corners; it must be rerun whenever vco,
vcobuf, prescaler, cml2cmos or quadgen change (results in `doc/notes/model.md`).
`.ci/run` runs exactly these two commands.

`signoff` is a required tool. It runs the project's benches at the three locked corners, holds each
figure to the locked limits in `signoff/bendiv.limits.toml` and to the project's own rows, and
prints a verdict as its last line. Only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`, the one list of what is not met or not built
yet.

| Bench | Form | What it holds |
|---|---|---|
| osc | deck | band edges and overlap, settling |
| divider | deck | prescaler miscounts and power-down under the modulator, also at the fast corner at 1.14 V and 125 C, and in signoff/fast_passives.toml at slow transistors with fast passives (project rows) |
| range | deck | the modulus range 20 to 34, words held at M = 34 and M = 20 (project row modulus_range) |
| count | deck with a Python post script, in signoff/prescaler.toml | every output period of the extracted prescaler alone from 2.9 to 4.0 GHz, with a long divide-by-4 park and the wake after it |
| count_prelayout | command, in signoff/prescaler.toml, slow corner | the count bench's sequence on the extraction with pre_layout=1 on every transistor, so the kit's model keeps the gate fringe and overlap that the extraction leaves out (project row prescaler_count_prelayout) |
| refwindow | deck | the reference window's delay (project rows refwin_early and refwin_late) |
| vcmon | deck | the vctrl monitor's inner and outer thresholds and chatter (project rows) |
| tracking | deck | the tracking block's transconductance, its current into vtrk at either end of the pump's window (also at 125 C with tt and ff transistors), hold error, trk_end levels, current and the tracking varactor's reach (project rows) |
| pump | command | reference spur at the band and trim that the search picks, and the share of the pump's current at the monitor's outer levels (project row) |
| quad | deck with a Python post script | the quadgen on its own oscillator from rest: its start (project rows quad_start, also on 20 mismatch samples at slow and in signoff/fast_passives.toml), quadrature error and duty cycle on 20 mismatch samples at slow |
| model | command | bandwidth and phase margin at fraction 0.6 and at eleven targets across the range, the noise budget (jitter), lock from reset on the RTL (locked_from_reset, lock time), bandwidth and phase margin at the band, trim and vctrl that the RTL's own lock set, the tracking path's bandwidth and its shift of the phase margin, and the drift margin at -40 and 125 C with the tracking path settled (project rows) |
| loop | command | lock on transistors, power, model against transistors; the transistor start and the ten cycles are one transient |
| logic | command, typical corner only | ten self-checking cases of the logic around the behavioural loop, each with its own failure figure and project row, and the Icarus reset test |

Four planted faults are listed in `signoff/bendiv.toml` and one in `signoff/prescaler.toml`. Each
is a patch in `tests/faults/` that `signoff run` applies to a copy of the project:

| Fault | Slip | Caught by |
|---|---|---|
| filter_resistor_decimal | the filter resistor drawn 8.48 um long instead of 84.8 um (about 2.2 kOhm) | the project's phase_margin_typ row (the phase margin at the typical corner alone), so the fault reruns one corner of the model bench |
| counters_fdiv_decode_p3 | the counters' fdiv decode leaves out the fourth program bit, so fdiv rises twice a division whenever n3 is set | the project's modulus_range_slow row (the range bench at the slow corner alone) |
| prescaler_layout_ff2_slave_clock | the layout script draws FF2 slave's clock pair onto the wrong clock lines | LVS of signoff/prescaler.toml |
| mash_carry_order | the modulator's second-stage difference takes its delayed carries in the wrong order | tests/test_mash.py (sequences, noise-shaping slope and the sum of the moduli) |
| quadgen_latch_tail | the quadrature latches' clock pair stacked on a 112/1.2 um tail, with the clock biased from a divider, so at 1.14 V and 125 C the clock pair sits in triode | the project's quad_start row (0 divided cycles at slow) |

While designing, one bench runs at one corner with `make sim-BENCH CORNER=typ_1p20V_25C`, where
BENCH is osc, divider, range, refwindow, vcmon, tracking, pump, quad, model, loop or logic. `make pushing` measures the oscillator's supply pushing and `make pump-wander` the share of cycles with a down pulse under the modulator's wander, at the three corners through `sweeps/recorded.toml`, since neither feeds a row (results in `doc/notes/vco.md` and `doc/notes/pump.md`). `make drift` runs the
band-search temperature-drift sweep (not part of CI; its results are in `doc/notes/vco.md`), and
`python3 -m bendiv.calibration table` writes the logic's varactor slope table again from
oscillator runs at typ.
