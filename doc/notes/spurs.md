# Fractional spurs

The model bench sweeps eight fractions close to an integer or a half-integer channel and reads the
largest tone in the oscillator's phase in lock. The loop is a sampled-data model in Python
(`bendiv/spurs.py`) built from the bench's own fit at the corner: the pump's charge per cycle
against the phase error from the transistor pump fit, the offset current and its gate, the filter's
R, C1 and C2 with the varactor's load, and Kvco at the lock voltage. The modulator's sequence is
the MASH 1-1-1 of `rtl/mash111.sv`, pipeline included, and a test holds it equal to the reference
model of `tests/test_mash.py`. The figure `frac_spur_dbc` is the worst fraction's reading, and each
fraction prints its own as `spur_NINT_WORD_dbc`.

A fractional spur comes from the pump's charge not being a straight line in the phase error. The
modulator moves the divider edge by up to about 2.3 oscillator periods each cycle, the pump's curve
folds that shaped noise down to low offsets, and near an integer or a half-integer channel part of
it falls on tones at multiples of the fraction's offset. The offset down current keeps the detector
on the up side of its characteristic, where the transistor curve is close to a line.

## Loop equations

Each reference cycle starts 2 ns before its reference edge. The state at the start is the charge
above lock on C1 + C2 (q, in C), the voltage across the filter resistor (d = v(C2) -
v(C1), in V) and the oscillator's phase against an ideal clock at N.f x f_ref (phi, in oscillator
cycles). vctrl sits u = (q + C1 d) / (C1 + C2) above its lock value, and tau = R C1 C2 / (C1 + C2).

| Function | Equation |
|---|---|
| `phase_error_s` | e[k] = (r[k] - phi(t_ref[k] + e[k])) / f_out, with r[k] the sum of M - N.f up to cycle k plus f_out e_lock |
| `pump_charge_c` | Q(e) from the pump fit's curve (below) |
| `pump_pulses` | Icp over 0 to e (or -Icp over e to 0), -Ioff over 0 to the gate, and Q(e) - (Icp e - Ioff t_gate) as an impulse at the end of the pulse |
| `filter_update` | dq/dt = i, dd/dt = i / C2 - d / tau, solved exactly for each piece of the current |
| `oscillator_phase_cycles` | dphi/dt = Kvco u, integrated exactly over the same pieces |

A current step of I from time t0 adds, after h = t - t0,

- q: I h
- d: (I tau / C2)(1 - exp(-h / tau))
- phi: Kvco / (C1 + C2) x (I h^2 / 2 + C1 (I tau / C2)(h - tau (1 - exp(-h / tau))))

and a pulse is a step up and a step down. The divider edge ends the up pulse, so the phase at that
edge depends on the edge itself. Three substitutions of the phase-error equation settle it far
below a femtosecond, because the phase moves by about 1e-3 of the edge's own shift. The phase
record is phi at each reference edge, times 2 pi. The divider's and detector's fixed delays shift
the lock point only and are left out. Kvco is taken as constant over the few millivolts of ripple.

A test integrates one cycle of these equations with 200000 small steps and matches the exact
solution to 1e-4 in charge, 1e-3 in d and 1e-6 cycles in phase.

## Pump curve

The pump fit measures the charge in seven cycles with the divider edge at -1.0 to 2.5 ns from the
reference edge (transistors at the corner, vctrl held at the lock voltage). The sweep passes a
cubic through the six cycles from about 0 ns up, where the up pulse carries the charge, and below
the lowest of them continues with a line at the slope between the two lowest cycles, which is the
down pulse's. The kink between up and down slopes therefore stays near zero. The cubic misses the
six cycles by at most 0.05 fC at typ and 0.15 fC at fast. A phase error outside the fit's range
stops the sweep with the cycle and the error printed, and the bench then prints no figure.

| Corner (CI run of f896c85) | Down slope | Up slope, cycle to cycle | Largest misfit of the line |
|---|---|---|---|
| typ_1p20V_25C | 34.97 uA | 33.90 to 34.60 uA | 0.40 fC |
| slow_1p14V_125C | 20.77 uA | 19.78 to 20.40 uA | 0.40 fC |
| fast_1p26V_m40C | 43.16 uA | 41.39 to 42.39 uA | 0.47 fC |

## Fractions and record

The fractions put their offsets at 250 kHz to 2 MHz from channel 26 and from 26.5, on both sides,
so the tones fall inside, at and beyond the loop's 1.3 MHz bandwidth. The oscillator then runs at
3.25 or 3.31 GHz, inside the specified range. Near a half-integer channel the second harmonic of
the fraction lands at twice the offset, and the odd ones near 62.5 MHz.

| Word on nint | N.f | Offset from the channel | Expected tones (k = 1 to 4) |
|---|---|---|---|
| 131 on 26 | 26.002007 | 251 kHz above 26 | 251, 502, 752, 1003 kHz |
| 262 on 26 | 26.004005 | 501 kHz above 26 | 0.5, 1.0, 1.5, 2.0 MHz |
| 524 on 26 | 26.008003 | 1.00 MHz above 26 | 1, 2, 3, 4 MHz |
| 1049 on 26 | 26.016014 | 2.00 MHz above 26 | 2, 4, 6, 8 MHz |
| 65274 on 25 | 25.996010 | 499 kHz below 26 | 0.5, 1.0, 1.5, 2.0 MHz |
| 32899 on 26 | 26.502007 | 251 kHz above 26.5 | 502 kHz, 1.0 MHz |
| 33292 on 26 | 26.508003 | 1.00 MHz above 26.5 | 2, 4 MHz |
| 32506 on 26 | 26.496010 | 499 kHz below 26.5 | 1, 2 MHz |

Each fraction runs 4096 cycles (33 us, over 40 time constants of the loop) from the lock point and
then records 65536 cycles (524 us). The record is detrended and taken through a five-term flat-top
window, whose scalloping stays below 0.02 dB and whose side lobes stay below -90 dB. The bins are
1.9 kHz apart and the main lobe is five bins each side, so the lowest tone, at 250 kHz, is resolved
by more than a hundred bins. The level in a bin is what a phase tone of peak beta there reads, 20
log10(beta / 2) dBc.

Two readings are taken from 50 kHz to 62.5 MHz. The first is the highest bin within two bins of
each expected tone. The second is any local peak that stands 15 dB above its floor, the median of
the bins 8 to 64 away on both sides. A bin of noise passes 15 dB above the median about once in 3e9
bins. A fraction's figure is the largest of both. At these fractions the expected tones stand only
0 to 11 dB above the floor, so the figure is mostly the modulator noise that the pump folds into a
1.9 kHz bin, and the tone itself lies within that noise. A longer record would lower the floor by 3
dB for each doubling and the CPU time would double with it.

## Figures

Each figure is the largest reading in a 1.9 kHz bin (dBc), from the model. The typ column is the
model bench's own output in `signoff sim signoff/bendiv.toml model --corner typ_1p20V_25C -j 1` of
commit 5d5a22c, on the schematic, where signoff read the row as met at -74.61 dBc. The slow and
fast columns are the same sweep run by `python3 -m bendiv.spurs` on the model bench's folders of
the clean-clone CI run of f896c85, whose typ folder gives the typ column to the last digit.

| Word on nint | typ_1p20V_25C | slow_1p14V_125C | fast_1p26V_m40C |
|---|---|---|---|
| 131 on 26 | -79.69 | -83.99 | -84.97 |
| 262 on 26 | -76.52 | -78.89 | -78.61 |
| 524 on 26 | -74.61 | -76.29 | -73.15 |
| 1049 on 26 | -76.44 | -78.21 | -74.65 |
| 65274 on 25 | -76.76 | -79.34 | -80.47 |
| 32899 on 26 | -81.06 | -82.64 | -80.63 |
| 33292 on 26 | -77.03 | -79.84 | -73.36 |
| 32506 on 26 | -78.05 | -81.81 | -78.28 |
| frac_spur_dbc | -74.61 | -76.29 | -73.15 |

The stretch limit of -45 dBc is met by 28 dB at the worst corner (fast). No fraction at any corner
has a tone that stands 15 dB above its floor.

That run took 25 minutes of wall time, and the sweep 24.5 s of CPU in it. An earlier run of the
same bench (commit ec357d4) printed the same figures, and signoff then stopped it at the bench's
45-minute limit while the lock-time run was still going, with the machine carrying 13 to 15 runs on
its 8 cores. The band table and the pump fits alone had taken 28 minutes there, and the sweep 30 s.

At every corner the worst reading is the third harmonic at word 524, 3.0 MHz from the carrier, and
the same fraction on a straight-line pump reads -75.2 dBc at typ. That bin holds the modulator's
shaped noise passed by the loop rather than a product of the pump's curve. The curve lifts the
smaller offsets instead, by 6 dB at word 131 (-85.7 dBc with the line). The plot
`doc/plots/spur_spectrum_typ_1p20V_25C.png` shows word 131 on the typ fit. Below about 300 kHz the
curve raises the folded noise by up to 20 dB, and above 1 MHz both pumps show the same shaped
noise, -75 to -100 dBc a bin.

The phase error stays on the up side of the detector at every fraction, 0.44 to 1.66 ns at typ,
0.82 to 2.04 ns at slow and 0.08 to 1.30 ns at fast, so no cycle has a down pulse. The fast corner
keeps only 76 ps from the detector's zero, because the offset gate is 0.83 ns there.

The sweep takes 21 to 25 s of CPU at a corner on this machine (21.0 s at typ, 24.3 s at slow and
24.8 s at fast from the saved fits, one thread). It runs beside the lock-time run, which waits on
its own simulations.

## Slips tried

Each trial ran the sweep once on the typ fit of the CI run of f896c85 with one value changed (trial
scripts, not in the repository).

| Pump in the sweep | frac_spur_dbc | Word 131 | Word 65274 on 25 |
|---|---|---|---|
| as fitted | -74.61 | -79.69 | -76.76 |
| the fitted line, no curve | -75.23 | -85.71 | -81.17 |
| misfit from the line doubled | -70.86 | -74.70 | -70.86 |
| offset current dropped | -63.48 | -66.67 | -63.48 |

Without the offset current the detector works across its zero (-0.61 to 0.61 ns), where the down
slope is about 2 % steeper than the fitted slope, and the worst reading rises by 11 dB. That trial
carried the down line 1 ns below the fit's range, because the modulator's start-up swing at word
65274 otherwise stopped the sweep at -1.22 ns.

## Shape of the pump curve

The figure depends on how the charge curve is drawn between the fit's cycles. The pump fit's deck
was run once more at typ outside the bench, with the divider edge on a 0.1 ns grid from -0.25 to
2.35 ns (27 cycles, 170 s of CPU), and the sweep was repeated on the typ fit with each curve below.

| Curve through the charge per cycle | frac_spur_dbc | Word 131 | Word 262 |
|---|---|---|---|
| cubic through the fit's 0.5 ns grid (the bench) | -74.61 | -79.69 | -76.52 |
| cubic through the 0.1 ns grid | -75.20 | -84.69 | -79.25 |
| sixth degree through the 0.1 ns grid | -74.88 | -78.58 | -77.61 |
| straight pieces between the fit's 0.5 ns points | -59.99 | -60.52 | -61.31 |
| straight pieces between the 0.1 ns points | -53.11 | -54.27 | -53.11 |

On the 0.1 ns grid the local slope runs from 33.7 to 34.3 uA over the lock range and dips to its
lowest around the offset gate's end at 1.13 ns, with no step. Smooth curves agree within 1 dB in
the worst figure. Straight pieces put a kink at every point, and a kink folds the modulator's noise
far more than a smooth bend, so they read 15 to 22 dB higher. The smooth curve is kept because the
transistor curve shows no kink at 0.1 ns, and the sixth-degree fit leaves 0.05 fC of ripple, about
the deck's own resolution. A pump with a real kink in the lock range, narrower than the fit
resolves, would read near the straight-piece figures, still inside -45 dBc.

## Running the sweep alone

`python3 -m bendiv.spurs RUN_FOLDER VDD` repeats the sweep from a model bench's run folder. It
reads the filter, the varactor's load and Kvco from the folder's command.log and refits the pump
from its pump_fit.txt, so no simulation is run.

## Tests

`tests/test_spurs.py` holds 17 cases. A tone planted in a phase record with white noise, a ramp and
a slow wander (`tests/cases/spur_tones.csv`) reads back within 0.5 dB and one bin, both as a found
tone and at its expected offset. A straight-line pump on an integer channel (word 0) gives no tone
above the floor. Without the offset current, a pump whose down side is 20 % weaker reads more than
20 dB above the same loop with a straight line. The other cases cover the modulator's sequence, the
one-cycle integration above, the pump curve and its impulse, a phase error that leaves the fit and
a stopped sweep that prints no figure. The loop values come from the typ fit of the CI run of
f896c85 (`tests/cases/spur_loop_typ.csv`).

## Not covered

Every fraction uses the loop fitted at fraction 0.6 (band, trim, Icp and Kvco at 3.325 GHz),
although the band search would pick another band and trim at 3.25 and 3.31 GHz. The pump curve was
checked on a 0.1 ns grid at typ only, and a kink narrower than that would lift the figure as the
straight-piece rows above show. The reference, the oscillator and the pump's device noise are not
in the record, and the vctrl ripple within a cycle is taken through a constant Kvco.
