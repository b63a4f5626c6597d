# bendiv

bendiv is a fractional-N PLL with a quadrature phase generator, built as hard IP for the PHY of a
wide stacked-memory interface on IHP SG13G2 at 1.2 V. A 125 MHz reference locks an LC oscillator
anywhere in 3.20 to 3.36 GHz, and a CML divide-by-2 turns it into four phases at 1.60 to 1.68 GHz,
each driving 250 fF of clock spine. The feedback divider is a pulse-swallow divider around an MCML
4/5 prescaler with automatic power-down: the prescaler's third flip-flop loses its tail current
while it divides by 4. A MASH 1-1-1 modulator clocked by the divider output sets M = 4N + A
(22 to 30 in operation, 20 to 34 accepted) every reference cycle. Control logic in SystemVerilog
calibrates the loop by itself: it searches the oscillator band by counting, measures the loop gain at
two hold taps and trims the pump current, and detects lock and its loss.

```
 ref 125 MHz --> pfd --up/dn--> chargepump --> loopfilter --vctrl--> vco + coil --> vcobuf --> quadgen --> ck0 ck90 ck180 ck270
   |              ^                 ^ hold, icp_trim         |         ^ band           |
   |              |                 |                        +--> vcmon (vc_low, vc_high)+--> vcobuf --> prescaler (/4 or /5)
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

Figures from `.ci/run` (`signoff run signoff/bendiv.toml`) in a clean clone of commit 1ddb548 with
an empty HOME, unless a row says otherwise. Every analog figure is from the schematic (hand-written
netlists with estimated wire loads). Model figures come from the behavioural loop fitted to block
simulations at the same corner. The loop bench's settling run is that model, and its ten cycles are
on transistors. The prescaler is the one drawn block. Its rows come from its extracted layout
(capacitance only) in the clean-clone CI run of f896c85 (tails of 8.1 units and 2.4 um loads, prescaler layout notes). Jitter is an estimate from simulated sensitivities and device
noise, because ngspice has no periodic noise analysis.

| Row | Limit | typ_1p20V_25C | slow_1p14V_125C | fast_1p26V_m40C | Run | Status |
|---|---|---|---|---|---|---|
| band low edge, band 0 at 0.30 V | at most 3.20 GHz | 3.023 | 2.920 | 3.115 | osc, schematic | met |
| band high edge, band 15 at vdd - 0.30 V | at least 3.36 GHz | 3.590 | 3.515 | 3.637 | osc, schematic | met |
| least band overlap | at least 25 % | 51.5 | 52.4 | 45.2 | osc, schematic | met |
| prescaler miscounts at 3.20, 3.36, 4.0 GHz | 0 (slow) | 0 | 0 | 0 | divider, extracted prescaler (CI run of f896c85) | met; at slow it counts at 4.2 GHz and misses 10 of 143 periods at 4.4 GHz (count deck, divider notes) |
| prescaler current, divide-by-4 over divide-by-5 | at most 72 % | 68.6 | 69.1 | 68.1 | divider, extracted prescaler (CI run of f896c85) | met |
| prescaler count, 2.9 to 4.0 GHz with a divide-by-4 park | 0 | 0 | 0 | 0 | count (signoff/prescaler.toml), extracted prescaler (CI run of f896c85) | met |
| prescaler DRC, LVS, area | 0 errors, match | | | | signoff/prescaler.toml (CI run of f896c85), 63.3 by 56.8 um (3595 um2), 236 fF of wiring | met |
| reference spur | at most -42 dBc | -79.5 | -69.1 | -73.5 | pump, schematic | met |
| quadrature error, worst of 20 samples | at most 2.0 deg (slow) | | 4.37 | | quad, schematic (signoff sim of the attempt 4 design) | missed after four attempts |
| duty cycle, worst of 20 samples | 48 to 52 % (slow) | | 51.46 | | quad, schematic (signoff sim of the attempt 4 design) | met |
| power of the whole loop | at most 50 mW (typ) | 16.9 | | | loop, transistors, extracted prescaler (CI run of f896c85) | met |
| lock: cycles right on transistors from lock | at least 10 | 10 | 10 | 10 | loop, model then transistors, extracted prescaler (CI run of f896c85) | met |
| model against transistors, phase-step response | at most 20 % | 11.7 | 7.7 | 28.9 | loop, model and transistors | missed at fast |
| closed-loop -3 dB bandwidth, eleven targets and fraction 0.6 | 1.0 to 2.5 MHz | 1.26 to 1.52 | 1.12 to 1.67 | 1.28 to 1.70 | model | met |
| phase margin, same targets | at least 50 deg | 54.8 to 55.0 | 52.8 to 55.0 | 53.5 to 54.1 | model | met |
| integrated jitter, 10 kHz to 62.5 MHz at fraction 0.6 | at most 2.0 ps | 0.78 | 1.20 | 0.71 | model estimate from device noise | met |
| logic cases passed, failed | at least 6, 0 | 9, 0 | | | logic, model around the RTL (clean-clone CI run of c32774a) | met; case 1 failed its loop-gain check before c32774a, see below |
| logic reset test, unknown outputs | 0 | 0 | | | logic, Icarus | met |
| lock time from reset (stretch) | at most 20 us | 52.2 | not run | not run | model (`signoff sim` at typ with 2048-cycle gain windows; 86.2, 85.1 and 84.9 with 4096 in the CI run of f896c85) | missed |
| fractional spur, worst of eight fractions near 26 and 26.5 (stretch) | at most -45 dBc | -74.6 | -76.3 | -73.2 | model; typ from the model bench in `signoff sim` of 5d5a22c, slow and fast from the sweep on the fits of the CI run of f896c85 (spur notes) | met |
| logic setup slack, worse of the Liberty corners | at least 0 ns | 0.978 (slow 0.978, fast 2.894) | | | flow, routed logic with extracted wires (`signoff sim` of the flow bench at 63f26b9) | met |
| logic hold slack, worse of the Liberty corners | at least 0 ns | 0.158 (slow 0.319, fast 0.158) | | | flow, same run | met |
| logic routing: DRC markers, antenna violations, unrouted nets | 0 | 0 | | | flow, same run | met; 4915 cells, 75546 um2, 9.78 mW at typ (default activity) |

The model bench at typ exited with an error in the CI run of 1ddb548, because its lock-time run ended without
lock after 100 us, so signoff refused its typ figures. The typ figures above are the ones that run
printed before the lock-time step (its command.log). Logic case 1 failed for the same reason: with the varactor's
new bias the search landed on band 10, whose frequency at vref lay one count above the target, the
lock voltage sat 45 mV above the monitor's threshold, and the pull-in from the release of hold kept
vctrl below it for more than 128 cycles, so the attempt failed and the gain measurement ran again.
The sequencer now counts the monitor only after 512 cycles of the closed attempt, and a lock run
that ends without lock leaves lock_time unmeasured with its reason. With both changes (commit
ae00406, `signoff sim` of benches model and logic at typ) the model bench prints its typ figures
and locks at 86.8 us, and logic case 1 locks at 86.8 us on band 10 with vctrl at 0.338 V, below
vref. It still fails its loop-gain check, because the gain measurement places a lock point below
its lower tap in the clamped end of its slope table and chooses icp_trim 0, which gives
Icp x Kvco 0.70 of nominal. That case stays in as a listed miss.

The project's own rows held at every corner in the same run: the reference window (3.12, 3.93 and
2.44 ns against 2.4 to 4.0 ns), the vctrl monitor's thresholds (at most 28.3 mV from the window's
edges against 40 mV, no extra edges), and the modulus range (0 wrong periods at M = 34 and M = 20, divider notes; on the extracted resized prescaler 0 at every corner in the CI run of f896c85).

The model bench prints what it fitted at each corner:

| Figure | typ_1p20V_25C | slow_1p14V_125C | fast_1p26V_m40C |
|---|---|---|---|
| band found by the search | 9 | 12 | 7 |
| lock voltage (V) | 0.490 | 0.393 | 0.439 |
| Kvco at the lock voltage (MHz/V) | 200 | 312 | 211 |
| icp_trim code from the logic's gain measurement | 2 | 0 | 2 |
| fitted pump current (uA) | 34.4 | 20.2 | 42.3 |
| varactor load on vctrl (pF) | 0.60 | 0.64 | 0.70 |
| offset gate (ns) | 1.13 | 1.62 | 0.83 |

Power at slow and fast is printed but held only at typ. The whole CI run took 80 minutes on 8 cores
(44 minutes of benches and 31 of planted faults), longer than the 30 minutes aimed at, mostly because the band table is fitted again in the
pump, model, loop and logic benches and the planted filter fault reruns the model bench at every
corner.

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
`signoff run signoff/prescaler.toml` beside `signoff run signoff/bendiv.toml`, and prints both logs,
`signoff/pending` and the time of every bench. The command benches of bendiv.toml share a run cache
(build/run_cache, emptied first): a deck whose text, included netlist subcircuits, corner header and
ngspice start-up file all match one already run in the same check takes that run's output files,
and its log starts with a line naming the folder of that run.
`.ci/run` runs exactly these two commands.

`signoff` is a required tool. It runs the project's benches at the three locked corners, holds each
figure to the locked limits in `signoff/bendiv.limits.toml` and to the project's own rows, and
prints a verdict as its last line. Only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`, the one list of what is not met or not built
yet.

| Bench | Form | What it holds |
|---|---|---|
| osc | deck | band edges and overlap, supply pushing, settling |
| divider | deck | prescaler miscounts and power-down under the modulator |
| range | deck | the modulus range 20 to 34, words held at M = 34 and M = 20 (project row modulus_range) |
| count | deck with a Python post script, in signoff/prescaler.toml | every output period of the extracted prescaler alone from 2.9 to 4.0 GHz, with a long divide-by-4 park and the wake after it |
| refwindow | deck | the reference window's delay (project rows refwin_early and refwin_late) |
| vcmon | deck | the vctrl monitor's thresholds and chatter (project rows) |
| pump | command | reference spur at the band and trim that the search picks |
| quad | deck with a Python post script | quadrature error and duty cycle, 20 mismatch samples at slow |
| model | command | bandwidth and phase margin at fraction 0.6 and at eleven targets across the range, the noise budget (jitter), lock time from reset |
| loop | command | lock on transistors, power, model against transistors |
| logic | command, typical corner only | nine self-checking cases of the logic around the behavioural loop, and the Icarus reset test |

Three planted faults are listed in `signoff/bendiv.toml` and one in `signoff/prescaler.toml`. Each
is a patch in `tests/faults/` that `signoff run` applies to a copy of the project:

| Fault | Slip | Caught by |
|---|---|---|
| filter_resistor_decimal | the filter resistor drawn 8.48 um long instead of 84.8 um (about 2.2 kOhm) | the phase_margin row of the model bench |
| counters_fdiv_decode_p3 | the counters' fdiv decode leaves out the fourth program bit, so fdiv rises twice a division whenever n3 is set | the project's modulus_range row of the range bench |
| prescaler_layout_ff2_slave_clock | the layout script draws FF2 slave's clock pair onto the wrong clock lines | LVS of signoff/prescaler.toml |
| mash_carry_order | the modulator's second-stage difference takes its delayed carries in the wrong order | tests/test_mash.py (sequences, noise-shaping slope and the sum of the moduli) |

While designing, one bench runs at one corner with `make sim-BENCH CORNER=typ_1p20V_25C`, where
BENCH is osc, divider, range, refwindow, vcmon, pump, quad, model, loop or logic. `make drift` runs the
band-search temperature-drift sweep (not part of CI; its results are in `doc/notes/vco.md`), and
`python3 -m bendiv.calibration table` writes the logic's varactor slope table again from
oscillator runs at typ.
