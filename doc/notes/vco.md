# LC oscillator, coil and buffer

The oscillator is a complementary cross-coupled LC stage with an nMOS tail mirrored from `nb_vco`. Its tank is the external coil model in parallel with a fixed cap_cmim, a 4-bit binary bank of cap_cmim switched by nMOS, and an AC-coupled MOS varactor whose gate bias follows the varactor's threshold over temperature. Two CML buffers (`vcobuf`) sit on the tank. One feeds the prescaler and one the quadrature generator, so modulus changes in the divider do not pull the tank. Every figure below is from the schematic with estimated wire loads, and each names the run that made it. All runs are on this branch.

## Tank

| Element | Value | Notes |
|---|---|---|
| Coil | 1.0 nH differential, 1.95 ohm series, 50 fF and 500 ohm to vss at each end | Q = 10.07 and 1.008 nH at 3.3 GHz (AC check, typ) |
| Fixed capacitor | cap_cmim 26.6 x 26.6 um across tp and tn, about 1.1 pF | sets the centre of the band table, 28.3 um before the tracking varactor |
| Bank unit | 108 fF cap_cmim on each side, nMOS switch 36 um / 0.13 um between them | bits 0 to 3 use 1, 2, 4 and 8 units |
| Varactor | sg13_lv_nmos w=96u l=0.5u ng=48 rfmode=1 on each side, 1.5 pF coupling | gate fed through 2 kohm from `vgate`, source and drain on vtune |
| Tracking varactor | the same size and coupling | gate fed through 2 kohm from `vgtrk`, a second pMOS follower at 150 uA with its gate on vss; source and drain on `vtv`, an nMOS follower of `vtrk` at 50 uA with 1 pF (see the tracking note) |
| Wire estimate | 20 fF from each tank node to vss | until the block is drawn |

The coil stays outside every drawn cell because the PDK has no inductor model. Decks place `coil` beside `vco` on tp and tn.

A set band bit switches its capacitors out, so band 0 is the lowest frequency. Each bit has its own inverter inside the block. When a switch is off, its inner nodes are pulled to vdd through 5 kohm from the bit line, which reverse-biases the junctions and keeps the switch off under the tank swing. When it is on, the same resistors hold the inner nodes at vss.

The varactor gate is AC-coupled because the tank common mode (0.67 to 0.85 V over corners) would put the varactor's steep region near the bottom of the tuning window. With the gate above the channel, the capacitance falls as vtune rises, so Kvco is positive as the pump requires.

## Varactor gate bias

`vgate` is the source of a pMOS follower (40 um / 0.5 um, body tied to its source) that carries 50 uA from a pMOS mirror. Its gate sits on an nMOS diode (8 um / 0.5 um at 12 uA) through a 50 kohm rhigh and 2 pF cap_cmim filter with its corner near 1.6 MHz. Both devices run in weak inversion, so `vgate` is the sum of an nMOS and a pMOS threshold plus their weak-inversion terms. It falls by about 1.05 mV/C, which at tt cancels the varactor's own threshold drift together with the rest of the tank's drift. The currents are copies of `nb_vco`, and the network draws 112 uA where the earlier divider from vdd drew 240 uA.

| Process | vdd | -40 C | 25 C | 125 C |
|---|---|---|---|---|
| tt | 1.14 V | 0.839 | 0.780 | 0.662 |
| tt | 1.26 V | 0.856 | 0.799 | 0.684 |
| ss, wcs | 1.14 V | 0.915 | 0.856 | 0.738 |
| ss, wcs | 1.26 V | 0.933 | 0.876 | 0.760 |
| ff, bcs | 1.14 V | 0.762 | 0.704 | 0.589 |
| ff, bcs | 1.26 V | 0.779 | 0.723 | 0.611 |

The table gives `vgate` in volts from a DC operating point of `bias` and `vco` with vtune at 0.6 V (not oscillating). It moves by 0.16 V per volt of vdd at tt and 25 C, against 0.78 V per volt for the divider it replaces. What remains comes from the currents, which are copies of the V/R line and so scale with vdd.

Note that the follower can only pull `vgate` down hard. When the tank starts, the gates' rectified charge moves `vgate` by tens of millivolts. With the tracking varactor on the tank, `vgate` and `vgtrk` still recover by 1 to 3 mV between 20 and 28 ns, with a time constant near 14 ns at ss and 125 C, and both varactors sit on their steep slopes at vtune = 0.30 V. The osc bench therefore reads from 36 ns and checks against 28 ns (settle_ppm_max below). A step of vtune by 0.1 V or more settles more slowly: in the drift run's stair the frequency still moved by up to 3 MHz between 8 and 18 ns after the step.

## Core and currents

| Device | Size | Reason |
|---|---|---|
| pMOS pair | 240 um / 0.13 um, ng=120 | weak inversion, so that the stack fits 1.14 V with the tail in saturation |
| nMOS pair | 160 um / 0.2 um, ng=80 | at low gate voltage l = 0.2 um carries about twice the current per width of l = 0.13 um in this kit |
| Tail | 54 units (216 um / 0.5 um, ng=54) | the tail runs at 0.24 to 0.44 V drain voltage, so four extra units bring it to about 2.5 mA |

The tail follows `nb_vco`, which `bias` now makes as a copy of its V/R current (vdd/4 over an rppd resistor) instead of the beta multiplier. The line holds within 2 % from -40 to 125 C and reads 53 uA at tt, 47 uA at ss with wcs and 60 uA at ff with bcs (1.26 V, DC operating point). From the beta multiplier it rose from 39 to 69 uA over the same temperatures, and the tank amplitude and the varactor's curve rose and fell with it. Because the V/R current scales with vdd, so does the tail, and this sets most of the supply pushing below.

The oscillator's own supply current, gate bias included, is 2.72 mA at typ, 2.21 mA at slow and 3.39 mA at fast (i_vco_ma below).

## Buffer

`vcobuf` is one CML stage with 12 um / 0.13 um input devices, about 750 ohm rppd loads and a 14-unit tail (0.7 mA from `nb`). Its gates are AC-coupled (250 fF) and biased at 0.75 vdd through 20 kohm, because with the gates on the tank common mode the tail sat below 80 mV, in triode. The high-pass corner is near 30 MHz.

## Oscillator bench

`benches/osc.sp` places `bias`, `vco`, `coil` and both buffers, each buffer output loaded with 25 fF (15 fF of latch input and 10 fF of wire, both estimates). `nb_vco` and `nb_cml` come from the bias block, enabled, so the oscillator and buffer currents follow each corner. vtune is driven through 21 kohm onto 2.6 pF, and each band bit through 2 kohm.

`vtrk` is held at vdd/2 by a source. For each band and each end of the window (vtune = 0.30 V and vdd - 0.30 V) one transient of 44 ns at a 5 ps step is run from a 0.1 V imbalance. Frequency is taken from sixteen periods of v(tp) - v(tn) from 36 ns, after the gate bias has settled, and amplitude from 36 to 44 ns. The same sixteen periods from 28 ns give a settling check. A run that ends early, finds too few crossings, settles below 0.15 V of amplitude or still moves by 300 ppm between the two readings withholds every figure that depends on it, and an error is printed instead.

Supply pushing feeds no row, so it has its own deck (`benches/pushing.sp`, the same circuit) outside CI, run by `make pushing` at the three corners. It picks the band whose frequency at vtune = vdd/2 lies nearest 3.28 GHz and makes two runs of 36 ns with every supply at vdd and at vdd + 20 mV, so each frequency is fully settled.

| Figure | Meaning |
|---|---|
| f_low_ghz | band 0 at vtune = 0.30 V |
| f_high_ghz | band 15 at vtune = vdd - 0.30 V |
| overlap_min_pct | least overlap of two adjacent bands, as a share of the narrower band's span |
| kvco_min_mhz_per_v, kvco_max_mhz_per_v | least and largest band span divided by the window (vdd - 0.6 V) |
| swing_min_v | least differential peak amplitude over the 32 runs |
| i_vco_ma | largest oscillator supply current over the 32 runs, gate bias included |
| settle_ppm_max | largest change between the readings from 28 ns and from 36 ns |
| supply_pushing_mhz_per_v | frequency change over the 20 mV supply step (`make pushing`) |

The bench takes about 8 minutes of CPU a corner (7.7 to 8.6 minutes at commit 2dc8c71), above the 3 minutes budgeted for it, because every run is four times longer than before.

## Results

Bench osc, `signoff sim signoff/bendiv.toml osc --corner C -j 1`, schematic with the tracking varactor on its follower and `vtrk` at vdd/2, commit fa56dd0.

| Figure | typ_1p20V_25C | slow_1p14V_125C | fast_1p26V_m40C |
|---|---|---|---|
| f_low_ghz | 3.035 | 2.936 | 3.133 |
| f_high_ghz | 3.636 | 3.560 | 3.686 |
| overlap_min_pct | 58.6 | 57.4 | 51.8 |
| kvco_min_mhz_per_v | 132 | 134 | 104 |
| kvco_max_mhz_per_v | 170 | 193 | 126 |
| swing_min_v | 0.44 | 0.27 | 0.60 |
| i_vco_ma | 2.92 | 2.34 | 3.64 |
| settle_ppm_max | 104 | 204 | 75 |

At commit 2dc8c71, with the tracking varactor's source and drain on `vtrk`, the same bench read f_low_ghz 3.023 / 2.929 / 3.121, f_high_ghz 3.625 / 3.552 / 3.675 and overlap_min_pct 60.9 / 57.9 / 54.3. Supply pushing has its own deck (below).

`make pushing` at b9513fd (schematic, `signoff sim sweeps/recorded.toml pushing`) read -129.9 MHz/V in band 7 at typ_1p20V_25C, -74.5 MHz/V in band 9 at slow_1p14V_125C and -167.8 MHz/V in band 4 at fast_1p26V_m40C. The bands differ from the older runs because the new deck chooses by the frequency at mid-window rather than by the centre of the band's two ends.

The three rows hold at every corner. The largest settle reading is band 0 at vtune = 0.30 V at slow, where the amplitude is least. The least overlap is between bands 14 and 15, because the bank step grows as the cube of frequency while the varactor's reach grows less.

The earlier design (gate at 0.78 vdd from an 858 ohm divider, tail from the beta multiplier) was run once on the same bench at typ_1p20V_25C with plain ngspice. It read -191 MHz/V of supply pushing, f_low_ghz 3.013, f_high_ghz 3.587, overlap_min_pct 57.8, Kvco 137 to 159 MHz/V and 2.82 mA. The gate bias alone accounts for about 40 MHz/V of today's pushing, and the tail current's share of vdd for most of the rest.

The window's average Kvco fell (122 to 139 MHz/V at typ, from 137 to 159) because the varactor's steep region now starts at vref and the curve is flat above about 0.7 V. The local Kvco where the loop locks, between vref and about 0.2 V above it, is higher than the average. In the drift run at tt and 1.14 V it was 190 to 280 MHz/V in band 8, against about 200 MHz/V at the lock voltage in the earlier design.

Band table at typ_1p20V_25C (bench osc, schematic, commit 2dc8c71), in GHz:

| Band | 0.30 V | 0.90 V | Band | 0.30 V | 0.90 V |
|---|---|---|---|---|---|
| 0 | 3.023 | 3.103 | 8 | 3.259 | 3.352 |
| 1 | 3.049 | 3.132 | 9 | 3.292 | 3.387 |
| 2 | 3.077 | 3.161 | 10 | 3.327 | 3.423 |
| 3 | 3.105 | 3.191 | 11 | 3.362 | 3.461 |
| 4 | 3.135 | 3.222 | 12 | 3.400 | 3.500 |
| 5 | 3.164 | 3.253 | 13 | 3.438 | 3.540 |
| 6 | 3.195 | 3.286 | 14 | 3.478 | 3.581 |
| 7 | 3.226 | 3.319 | 15 | 3.518 | 3.625 |

Against the table before the tracking varactor (same bench, 36 ns runs) the bands lie within 12 MHz at 0.30 V and 7 to 35 MHz higher at 0.90 V, the upper bands most.

## Temperature drift

`make drift` (`python3 -m bendiv.drift`) checks that a lock holds from one temperature limit to the other with the tracking path. It is not part of CI. For each case it runs every band at -40 C and at 125 C on the light deck. One transient a band steps vtune through six levels (0.30 V, vref, then four levels from vref + 0.1 V to vdd - 0.30 V) with vtrk held at vdd/2. The first level runs 30 ns and each further one 18 ns, and the frequency is read over the last 5 ns of each. vtune is driven through 1 kohm of rppd onto the filter's 2.6 pF so each step settles fast. Three further runs of 30 ns hold vtrk at 0.30 V, vdd/2 and 0.88 V with vtune at vdd/2, and give the tracking varactor's reach up to trk_end's trips, taken at the bounds of the trip rows (tracking_trip_low at most 0.30 V, tracking_trip_high at least 0.88 V) rather than at the block's measured 0.23 to 0.25 V and 0.90 to 1.01 V. vref is 0.35 V at 1.2 V and scales with vdd, as the pump's hold tap does.

The band search is repeated as the logic runs it, with vtrk held at its centre: a binary search from band 8 with vctrl at vref, taking the upper band while its frequency at vref lies below the target. A count window of 256 reference cycles resolves one count (the target over 256, about 13 MHz), and the last decision uses two counts, so a band within two counts below the target can read as fast. Each search is run at both ends of that uncertainty. Targets are taken every 10 MHz from 3.20 to 3.36 GHz, and at both ends of every band's landing range inside that span: just above the band's own frequency at vref, and two counts above the next band's.

For each landing the run records the lock voltage at the search temperature and the vctrl that the settled tracking path leaves at the other limit. The tracking path needs the target less the band's frequency at vdd/2 with vtrk at its centre. Inside vtrk's reach vctrl sits at vdd/2, and beyond it vtrk stays at its end and vctrl takes the rest on the band's curve (straight past its ends). It then does the same after a word step of one band step up and one down, followed in the band, at the search temperature and at the other limit. Every voltage must lie within 0.30 V to vdd - 0.30 V.

The run prints every band's curve and reach and every landing, writes build/drift/drift.json, and exits non-zero while any voltage lies outside the window or a simulation fails. It takes about four light-deck runs a band and temperature, about 12 CPU minutes a case. The cases are tt, ss with wcs passives and ff with bcs passives, each at 1.14 V and at 1.26 V.

Results of `python3 -m bendiv.drift tt ss ff --vdd 1.14` and `--vdd 1.26` before the tracking path, with one count in the last decision (schematic, commit 321c087):

| Case | Landings | Lowest lock voltage | Highest lock voltage | Outside the window | Hot minus cold at vref |
|---|---|---|---|---|---|
| tt, typ, 1.14 V | 87 | 0.308 V | 0.568 V | 0 | +1.7 to +8.4 MHz |
| ss, wcs, 1.14 V | 85 | below 0.30 V (about 0.26 V) | 0.553 V | 9 | +17.6 to +20.9 MHz |
| ff, bcs, 1.14 V | 91 | 0.302 V | above 0.84 V (by 0.2 MHz) | 1 | -3.7 to -9.8 MHz |
| tt, typ, 1.26 V | 88 | 0.357 V | 0.727 V | 0 | -4.3 to +1.7 MHz |
| ss, wcs, 1.26 V | 86 | 0.321 V | 0.611 V | 0 | +10.8 MHz in band 8 |
| ff, bcs, 1.26 V | 91 | 0.324 V | above 0.96 V | 8 | -5.3 to -9.8 MHz |

The window is 0.30 to 0.84 V at 1.14 V and 0.30 to 0.96 V at 1.26 V. A landing is one target, one search temperature and one end of the count's uncertainty. tt holds with 8 mV to spare at the bottom. At ss the band chosen at -40 C for a target just above its frequency at vref runs 11 MHz above that target at 125 C even at 0.30 V, which puts the lock voltage about 45 mV below the window (extrapolated on the local slope of 260 MHz/V). At ff one landing (search at -40 C, target one count above band 7, band 6) needs 0.2 MHz more than band 6 reaches at 125 C and 0.84 V. At 1.26 V the margin below vref grows to 67 mV and ss holds, but at ff eight landings chosen at -40 C in the upper half of their band lie above what the band reaches at 125 C, where its curve is flat above about 0.8 V and about 19 MHz lower than at -40 C.

The bottom of the window is the binding side. The lowest landing of any band lies exactly at vref, so the other temperature may move it down by only vref - 0.30 V (33 mV at 1.14 V, 50 mV at 1.2 V). At a local slope of about 250 MHz/V that allows roughly 8 MHz between the two temperature limits at vref, at every process corner. The gate's temperature coefficient balances tt, but the tank's own drift differs by corner (ss rises by about 19 MHz from cold to hot at vref, ff falls by about 6 MHz), so no single coefficient holds all three. Frequencies at the levels above vref + 0.1 V carry up to 3 MHz of settling error, which does not touch the bottom-side check.

With the tracking path on its follower, `python3 -m bendiv.drift tt|ss|ff --vdd 1.14|1.26 --workers 1` ran once for each of the six cases at commit fa56dd0 (schematic, light deck, six runs side by side, about 45 minutes each). A point lies beyond the reach where the settled tracking path would need more than vtrk can give between 0.30 and 0.88 V, so trk_end would rise and the search would rerun.

| Case | Landings | Landing voltages | Lowest and highest settled vctrl | Outside the window | Landings beyond the band's top | Points beyond the reach (of five a landing) | vtrk reach at -40 C / 125 C |
|---|---|---|---|---|---|---|---|
| tt, typ, 1.14 V | 88 | 0.333 to 0.630 V | 0.284 to 0.630 V | 7 | 0 | 176 of 440 | -57..-43 / +44..+56, -54..-45 / +31..+39 MHz |
| tt, typ, 1.26 V | 87 | 0.368 to 0.814 V | from 0.367 V | 8 | 4 | 132 of 435 | -56..-48 / +31..+37, -55..-47 / +23..+29 MHz |
| ss, wcs, 1.14 V | 86 | 0.333 to 0.546 V | 0.224 to 0.597 V | 15 | 0 | 218 of 430 | -55..-36 / +52..+74, -60..-43 / +36..+49 MHz |
| ss, wcs, 1.26 V | 86 | 0.368 to 0.631 V | 0.321 to 0.710 V | 0 | 0 | 176 of 430 | -63..-46 / +37..+49, -63..-49 / +28..+35 MHz |
| ff, bcs, 1.14 V | 90 | 0.333 to 0.803 V | from 0.333 V | 9 | 8 | 149 of 450 | -48..-42 / +35..+43, -47..-41 / +27..+33 MHz |
| ff, bcs, 1.26 V | 88 | 0.368 to 0.775 V | from 0.368 V | 22 | 10 | 143 of 440 | -47..-43 / +26..+31, -48..-43 / +20..+26 MHz |

Two limits show. At the bottom, as before, a band searched at -40 C and then a word step of one band step down, read at 125 C, leaves vctrl below 0.30 V at ss and 1.14 V (15 points, lowest 0.224 V) and at tt and 1.14 V (7 points, lowest 0.284 V), because the downward reach of 36 to 60 MHz does not cover the step (35 to 41 MHz), the drift and the climb from the landing to vdd/2 together. At the top, at 125 C and in the low bands, the landing range (one band step plus two counts, 54 to 57 MHz) is wider than the band's whole span from vref to vdd - 0.30 V (42 to 53 MHz at ff and 1.26 V in the three-band runs below), so a search at 125 C can choose a band that cannot reach the target inside the window at all (8, 10 and 4 landings at ff 1.14 V, ff 1.26 V and tt 1.26 V), and a word step up from the upper landings leaves the window on the flat top. The same shortfall appears on the earlier design with the varactor on `vtrk` (three-band run below), so it comes from the band plan and not from the follower. Over every case, 30 to 50 % of the settled points need more than the reach, so trk_end would rerun the search after a word step or a temperature swing in about a third of the cases.

The drift at commit a064b45, with the tracking varactor's source and drain on `vtrk`, ran only at ss and 1.14 V and left 17 points outside the window, the lowest 0.218 V, for the same reason as the 15 above.

Three-band runs beside it (bands 0, 8 and 15, plain ngspice with the drift module's own deck on copies of the oscillator, outside signoff, vtrk reach from vdd/2 to 0.30 and 0.88 V with vctrl at vdd/2), for the choices of the tracking varactor's bias and size:

| Variant | ss 1.14 V, 125 C reach | ff 1.26 V, 125 C reach | tt 1.20 V, 27 C reach |
|---|---|---|---|
| varactor on `vtrk`, gate lifted 67 mV (commit 61c2c58) | -43..-62 / +43..+58 | -46..-53 / +25..+31 | -42..-53 / +43..+51 |
| the same without the lift | -56..-75 / +27..+40 | -51..-57 / +18..+24 | -57..-68 / +27..+36 |
| follower, no lift (as built, with a 12 uA follower) | -46..-63 / +34..+47 | -44..-49 / +21..+26 | -48..-57 / +33..+40 |
| follower, one and a half times the varactor | -58..-81 / +53..+69 | -54..-55 / +28..+31 | -61..-75 / +48..+54 |

A lower gate bias only trades the upward reach, which ff at 125 C needs, for the downward reach, which ss needs. The larger varactor gives both but slowed the tank's settling at slow beyond the osc bench's check (tracking note), and even it would leave the landings beyond the band's top at 1.26 V and 125 C, which no reach of vtrk mends because the search itself chose the band. What is left for the band plan is a search point and varactor curve that leave headroom at the top at 125 C, or a finer bank whose landing range fits the window with the drift and the word step; neither is built. Two of the 54 to 57 MHz of landing range are the search's two counts of 13 MHz; a count of the prescaler's output over 128 reference cycles (about 3.9 MHz a count, as the plan's fast counter gives) would shrink the range to about 36 MHz, inside the band's span at ff and 125 C.

## Search point

The search ends with vtrk held at vdd/2, so a band lands between the search point (vref) and one band step plus two counts above the band's frequency there. That range must lie inside the pump's window at every corner and temperature. The budget has two sides: vref - 0.30 V at the bottom, and at the top the headroom f(vdd - 0.30 V) - f(vref) - (step + 2 counts), with a count of 13.0 MHz (256 reference cycles). Once lock is confirmed the tracking path needs f(target) - f(vdd/2), which for a landing near vref is 50 to 94 MHz downward, while vtrk reaches only 28 to 56 MHz down from its centre (and 40 to 85 MHz up).

Figures from the light deck with the new tracking varactor held at vdd/2 (plain ngspice with the kit's corner libraries, `bendiv.drift.tuning_table`, two bands near 3.325 GHz, commit a3a42ad, schematic, 1124 s of CPU):

| Case | Temp | Band step | Landing range | Above vref to vdd - 0.30 V | Headroom | f(vdd/2) - f(vref) | vtrk reach |
|---|---|---|---|---|---|---|---|
| tt, 1.20 V | -40 C | 34.0 MHz | 60.0 MHz | 108 to 110 MHz | +48 MHz | 82 MHz | -31 / +75 MHz |
| tt, 1.20 V | 125 C | 34.6 MHz | 60.6 MHz | 80 to 81 MHz | +19 MHz | 64 MHz | -46 / +52 MHz |
| ss, wcs, 1.14 V | -40 C | 37.9 MHz | 63.8 MHz | 126 to 130 MHz | +62 MHz | 91 to 94 MHz | -48 / +84 MHz |
| ss, wcs, 1.14 V | 125 C | 39.4 MHz | 65.4 MHz | 99 to 102 MHz | +33 MHz | 78 to 80 MHz | -55 / +63 MHz |
| ff, bcs, 1.26 V | -40 C | 28.5 MHz | 54.5 MHz | 80 to 81 MHz | +25 MHz | 60 to 62 MHz | -28 / +58 MHz |
| ff, bcs, 1.26 V | 125 C | 27.7 MHz | 53.7 MHz | 62 to 63 MHz | +8 MHz | 49 to 50 MHz | -45 / +40 MHz |

Every landing range fits above today's vref, with the least headroom (8 MHz, about 35 mV at 240 MHz/V) at ff and 125 C. The bottom side is vref - 0.30 V itself: 33 mV at 1.14 V, 50 mV at 1.20 V, 68 mV at 1.26 V. The search point can move up by at most the top headroom, about 35 mV at ff and 125 C, so it stays at 0.35 V at 1.2 V (it is set by the pump's hold tap in `blocks/chargepump.spice` and by the logic's search, which holds vctrl on that tap). What limits the lock after release is the tracking path's centre, which sits 50 to 94 MHz above the landing's low end, beyond vtrk's downward reach. The same tables give the drift margin (settled vctrl at both limits, target 3.325 GHz and a word step of one band step either way): 48 mV at tt (search at -40 C), 158 mV (search at 125 C), -4 mV at ss (search at -40 C, band 13, word step down, 125 C: 144 MHz needed, 56 MHz of reach), 99 mV (search at 125 C), 121 mV at ff (search at -40 C). The ff case searched at 125 C chose a band that was not run. Either the tracking varactor's centre must move down by about 40 MHz (a lower gate bias on the tracking varactor, so that vtrk = vdd/2 gives the frequency of vctrl near vref + 0.1 V) or its downward reach must grow to about 100 MHz.

## Corner crossings

The same deck was run once outside signoff at the crossings that the specification's ranges allow (`python3 -m bendiv.drift --crossings`, plain ngspice with the kit's corner libraries, this branch). Resistors, capacitors and HBTs were switched together.

| Case | MOS | Passives | vdd | Temp | f_low_ghz | f_high_ghz | overlap_min_pct | Kvco MHz/V | swing_min_v | i_vco_ma | settle_ppm_max | Pushing MHz/V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow and cold | ss | wcs | 1.14 | -40 | 2.905 | 3.534 | 66.7 | 169 to 234 | 0.30 | 2.06 | 126 | -43 |
| fast and hot, low supply | ff | bcs | 1.14 | 125 | 3.123 | 3.634 | 34.6 | 93 to 108 | 0.55 | 3.00 | 121 | -153 |
| slow devices, fast passives | ss | bcs | 1.14 | 125 | 3.155 | 3.720 | 52.0 | 134 to 154 | 0.50 | 2.61 | 37 | -116 |
| fast devices, slow passives | ff | wcs | 1.26 | -40 | 2.904 | 3.461 | 46.9 | 104 to 116 | 0.51 | 2.85 | 271 | -143 |

Every band oscillated and settled in every case, and the three rows hold. The band edges have the least margin with the passives opposite to the transistors: 3.155 GHz against 3.20 GHz at the bottom (ss with bcs) and 3.461 GHz against 3.36 GHz at the top (ff with wcs). The least overlap, 34.6 %, is at ff and 125 C, where the amplitude is largest. The settling check came within 30 ppm of its 300 ppm limit at ff with wcs and -40 C.

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| No band oscillated in the first cut, and the supply current was 0.79 mA | pairs of 20 um and 40 um at l = 0.13 um needed about 0.6 V of gate drive each, so the tail sat at 33 mV | pairs widened into weak inversion, nMOS pair at l = 0.2 um, tail raised to 54 units |
| Buffer tails at 65 to 80 mV | buffer gates on the tank common mode | gates AC-coupled and biased at 0.75 vdd |
| Band 0 decayed at slow_1p14V_125C (0.04 V amplitude) | bank switches of 12 um a unit left the MSB branch with an estimated 20 ohm on and a Q near 4 | switches three times wider, bank range reduced to what the corners need |
| Frequency still drifting 0.2 % after 60 ns in the loop bench, so the ten transistor cycles did not follow a tuning curve fitted from 14 ns runs | the varactor gates sat on 20 kohm feeds and the bank's off nodes on 20 kohm pulls, and the tank swing shifts their mean through the nonlinear capacitance, which then settled with 40 to 50 ns | gate feed 2 kohm, bank pulls 5 kohm; the frequency now settles within 1e-4 in about 30 ns |
| Overlap of 27 % between bands 14 and 15 at fast_1p26V_m40C | large amplitude at fast flattens the varactor curve, and its step sat above the middle of the window | varactor 80 to 96 um with 1.5 pF coupling, bank unit 130 to 108 fF, varactor gate bias 0.82 to 0.78 vdd |
| Supply pushing of -191 MHz/V at typ on the bench with the bias block | varactor gate at 0.78 vdd from a divider | gate from the follower and diode described above, -139 MHz/V |
| Lock voltage moved by about 0.3 V between -40 and 125 C in band 8 (tt, 1.2 V, first drift stair) | beta multiplier current rose by 77 % over temperature, which raised the amplitude and lowered the tank's frequency by 35 to 73 MHz, and the gate was flat with temperature | oscillator line moved off the beta multiplier, tracking gate bias |
| With a first tracking gate (pMOS follower on `nb_vco`, 0.93 V, -0.63 mV/C) 6 landings at tt and 1.14 V fell below 0.30 V | vref sat on the flat bottom of the varactor curve, where 12 MHz of drift takes more than 0.1 V | nMOS diode under the follower, gate lowered by about 0.15 V and its coefficient raised to -1.05 mV/C |
| A beta multiplier with an rsil source resistor (flat over temperature and supply) gave -89 MHz/V at typ, but 16 landings outside the window at ff and 11 at ss | its current spreads from 43 uA at ss to 66 uA at ff, and the drift at vref follows the amplitude | V/R copy kept (tighter over corners), at the cost of the higher supply pushing |
| 9 landings at ss and 1 at ff outside the window at 1.14 V, 8 at ff at 1.26 V | the search tap sits 33 mV above the window's bottom at 1.14 V, and the tank's drift at vref differs by corner by more than the slope can absorb there. At ff and 1.26 V a band's flat top lies about 19 MHz lower at 125 C than at -40 C | tracking varactor on a slow integrator of vctrl |
| osc bench errored at slow_1p14V_125C (bands 0 to 5 at 0.30 V settled by 370 to 400 ppm) and at fast_1p26V_m40C (band 15 at 0.30 V, 321 ppm) once the tracking varactor was on the tank | the amplitude still falls by 0.6 % between 20 and 28 ns at slow, both gate biases recover by 1 to 3 mV with it (time constant near 14 ns), and both varactors sit on slopes of about 400 MHz/V at 0.30 V. In single runs of band 0 at 0.30 V at slow (plain ngspice, the bench's circuit and reading times) against 375 ppm as drawn, `vgtrk` held by a source read 184 ppm, `vgate` held 270 ppm, vtune driven without the 21 kohm 416 ppm, a main follower at 150 uA 298 ppm, a 1 kohm gate feed 209 ppm at 0.22 V of amplitude, and both followers raised 176 ppm at 0.22 V with `vgtrk` 70 mV higher | circuit kept, osc bench reads from 36 ns against 28 ns (201 ppm at slow, 101 ppm at fast) |
| With the tracking path, ss at 1.14 V after a word step of one band step down ends at 0.296 V at 125 C (band 13 searched at -40 C) | vtrk's centre gives 79 to 94 MHz more than the band at vref, and vtrk reaches only 48 to 56 MHz down | open: the tracking varactor's centre or its downward reach, see Search point |
| With the tracking path on its follower (fa56dd0), 15, 7, 8, 9, 22 and 0 points outside the window in the six drift cases; 4 to 10 landings at 125 C and 1.26 V (1.14 V at ff) lie beyond the band's top | the downward reach against the step and the drift at ss, and at 125 C a band span (42 to 53 MHz at ff) narrower than the landing range (54 to 57 MHz) | open after three attempts (lift removed, follower, a larger varactor), see Temperature drift |

## Open points

- The band choice does not yet hold over temperature at ss (1.14 V) and ff (both supplies), see the table above. At 1.14 V the margin below vref is the limit, at ff and 1.26 V the reach of a band at 125 C. A search tap 0.1 V higher (0.43 V at 1.14 V) leaves about 130 mV below it, but with the present curves the bands then cannot reach one step and one count above the tap at the other temperature (14 landings above 0.84 V at tt, from the same tables), so a higher tap also needs a wider reach per band (a larger varactor or a smaller bank step). The search tap is the pump's hold tap and the logic's search point.
- Supply pushing is -81 to -171 MHz/V. The tail current and the gate network's currents scale with vdd through the V/R line. A supply-independent current that is also flat over temperature and tight over corners would bring it near the gate's own -40 MHz/V.
- `vgate` now carries the noise of `nb_vco`, the diode and the follower, filtered at 1.6 MHz on the follower's gate, instead of the divider's thermal noise. Its share of the oscillator's phase noise has not been simulated.
- After a vtune step of 0.1 V the frequency takes longer than 18 ns to settle to 1 MHz. The loop bench reads its tuning points from 28 to 36 ns after a cold start, which the settling check here covers, but not after a step.
- Wire loads are estimates (20 fF a tank node, 10 fF a buffer output) until layout.
