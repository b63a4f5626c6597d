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

Figures from `signoff run signoff/bendiv.toml` in a clean clone of commit 258eae4 (CI run). Every
analog figure is from the schematic (hand-written netlists with estimated wire loads); the loop
bench's settling run is the behavioural model fitted at the same corner, and its ten cycles are on
transistors. No block is drawn yet.

| Row | Limit | typ_1p20V_25C | slow_1p14V_125C | fast_1p26V_m40C | Run | Status |
|---|---|---|---|---|---|---|
| band low edge, band 0 at 0.30 V | at most 3.20 GHz | 3.013 | 2.907 | 3.100 | osc, schematic | met |
| band high edge, band 15 at vdd - 0.30 V | at least 3.36 GHz | 3.583 | 3.512 | 3.623 | osc, schematic | met |
| least band overlap | at least 25 % | 56.8 | 61.3 | 51.0 | osc, schematic | met |
| prescaler miscounts at 3.20, 3.36, 4.0 GHz | 0 (slow) | 0 | 0 | 0 | divider, schematic | met on the schematic, not yet extracted |
| prescaler current, divide-by-4 over divide-by-5 | at most 72 % | 68.8 | 69.6 | 68.2 | divider, schematic | met on the schematic, not yet extracted |
| reference spur | at most -42 dBc | -74.1 | -85.3 | -77.4 | pump, schematic | met |
| quadrature error, worst of 20 samples | at most 2.0 deg (slow) | | 3.71 | | quad, schematic | missed after three attempts |
| duty cycle, worst of 20 samples | 48 to 52 % (slow) | | 51.24 | | quad, schematic | met |
| power of the whole loop | at most 50 mW (typ) | 16.5 | 14.1 | 19.9 | loop, transistors | met |
| lock: cycles right on transistors from lock | at least 10 | 10 | 10 | 10 | loop, model then transistors | met |
| model against transistors, phase-step response | at most 20 % | 16.0 | 10.5 | 18.9 | loop, model and transistors | met |
| closed-loop -3 dB bandwidth | 1.0 to 2.5 MHz | 1.476 | 1.239 | 1.493 | model | met |
| phase margin | at least 50 deg | 57.99 | 57.96 | 57.65 | model | met |
| integrated jitter | at most 2.0 ps | | | | model bench | noise budget not built yet |
| logic cases, reset test, flow slack and routing | | | | | logic, flow | not built yet |

The loop bench also prints what it fitted at each corner:

| Figure | typ_1p20V_25C | slow_1p14V_125C | fast_1p26V_m40C |
|---|---|---|---|
| band found by the binary search (after one step where needed) | 10 | 12 | 7 |
| lock voltage (V) | 0.442 | 0.537 | 0.491 |
| Kvco at the lock voltage (MHz/V) | 198 | 204 | 204 |
| icp_trim code | 3 | 2 | 2 |
| fitted pump current (uA) | 39.0 | 28.4 | 42.4 |
| settled reference phase, t(ref) - t(fdiv) (ns) | -1.05 | -1.63 | -0.73 |

The bandwidth and phase margin come from the model bench (`python3 -m bendiv.loop model`): the
tuning curve and pump fitted on transistors, the filter's R, C1 and C2 fitted to its own AC
impedance at the corner (21.85 kOhm, 28.3 pF, 2.53 pF at typ), and the open loop
G = Icp Kvco Z / (N s).

Power at slow and fast is printed but held only at typ. The loop bench took 11.9 minutes at its
longest corner, and the whole CI run 16 minutes on 8 cores. With the two planted faults added
(commit 5731bbe) the same .ci/run took 18 minutes, ended SIGNOFF OPEN and caught both faults.

Plots of the ten-cycle step response, model against transistors, are in `doc/plots/` (written by
`python3 -m bendiv.plots` from that run's folders).

## Setting up and testing

Two commands set up and test a fresh clone:

```
make setup
make check
```

`make setup` checks the tools that come with the machine (ngspice 45 with its vlnggen script,
OpenVAF, Verilator, Icarus, the IHP SG13G2 PDK under `PDK_ROOT`) and installs the Python packages
the project imports (numpy, pytest, matplotlib). `make check` builds the behavioural models and the
logic's Verilator model from source, runs the pytest suite (the measurements, the fits, the noise
budget's known answers, the modulator and the logic in Icarus) and then
`signoff run signoff/bendiv.toml`, and prints `signoff/pending` and the time of every bench.
`.ci/run` runs exactly these two commands.

`signoff` is a required tool. It runs the project's benches at the three locked corners, holds each
figure to the locked limits in `signoff/bendiv.limits.toml` and to the project's own rows, and
prints a verdict as its last line. Only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`, the one list of what is not met or not built
yet.

| Bench | Form | What it holds |
|---|---|---|
| osc | deck | band edges and overlap, supply pushing, settling |
| divider | deck | prescaler miscounts and power-down, the modulus range 20 to 34 |
| refwindow | deck | the reference window's delay (project rows refwin_early and refwin_late) |
| vcmon | deck | the vctrl monitor's thresholds and chatter (project rows) |
| pump | command | reference spur at the band and trim that the search picks |
| quad | deck with a Python post script | quadrature error and duty cycle, 20 mismatch samples at slow |
| model | command | bandwidth and phase margin at fraction 0.6 and at eleven targets across the range, the noise budget (jitter), lock time from reset |
| loop | command | lock on transistors, power, model against transistors |
| logic | command, typical corner only | nine self-checking cases of the logic around the behavioural loop, and the Icarus reset test |

Three planted faults are listed in `signoff/bendiv.toml`. Each is a patch in `tests/faults/` that
`signoff run` applies to a copy of the project:

| Fault | Slip | Caught by |
|---|---|---|
| filter_resistor_decimal | the filter resistor drawn 8.48 um long instead of 84.8 um (about 2.2 kOhm) | the phase_margin row of the model bench |
| counters_fdiv_decode_p3 | the counters' fdiv decode leaves out the fourth program bit, so fdiv rises twice a division whenever n3 is set | the project's modulus_range row of the divider bench |
| mash_carry_order | the modulator's second-stage difference takes its delayed carries in the wrong order | tests/test_mash.py (sequences, noise-shaping slope and the sum of the moduli) |

While designing, one bench runs at one corner with `make sim-BENCH CORNER=typ_1p20V_25C`, where
BENCH is osc, divider, refwindow, vcmon, pump, quad, model, loop or logic. `make drift` runs the
band-search temperature-drift sweep (not part of CI; its results are in `doc/notes/vco.md`), and
`python3 -m bendiv.calibration table` writes the logic's varactor slope table again from
oscillator runs at typ.
