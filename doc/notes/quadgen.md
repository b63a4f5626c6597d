# Quadrature generator

The quadrature generator divides the 3.20 to 3.36 GHz oscillator clock by 2 and drives four CMOS clock phases at 1.60 to 1.68 GHz, each into 250 fF of clock spine. Two CML latches run in a divide-by-2 loop, clocked from the vcobuf output through a two-stage CML clock buffer. Each latch output pair is AC coupled into a pair of self-biased inverters, and each of these feeds a second inverter and a driver. The subcircuit is `quadgen` in blocks/quadgen.spice, with the helper cells `quadgen_latch` and `quadgen_pair` in the same file.

## Ports

| Port | Direction | Level |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal |
| inp, inn | input | CML from vcobuf |
| en | input | CMOS, high to run |
| nb | bias | nb_cml line |
| ck0, ck90, ck180, ck270 | output | CMOS, rail to rail, 250 fF each |

ck90 lags ck0 by a quarter of the output period, and ck180 and ck270 are the complements of ck0 and ck90. When en is low, ck0 and ck90 are low and ck180 and ck270 are high.

## Divider

The I latch is transparent while inp is high and the Q latch while inn is high. The I latch samples the inverted Q output, so I changes on rising edges of inp and Q follows half an input period later. Each latch has rppd loads of about 700 ohm and 16 um sense and hold pairs.

The latch has no tail. Its clock pair (32/0.26 um, four times the area of a 16/0.13 um pair for matching) is the current source, with its sources on vss and its gates AC coupled from the clock buffer and rebiased to a replica of itself. Half a clock device (16/0.26 um) carries four units of the nb_cml line through a pMOS mirror, so each clock device carries about 7.3 units and each latch about 15 units with the clock balanced. The current rises while the clock swings, because the on side of the pair is driven above its bias.

The tail-less latch is needed for start-up at the low supply. The balanced state of the loop (both latches with equal outputs) is a solution at every corner, and the loop leaves it only if the clock steers the current between the sense and hold pairs hard enough that the hold pair regenerates. The earlier latch stacked its clock pair on a 112/1.2 um tail. At slow_1p14V_125C the data common mode (0.90 V) less the pairs' gate-source voltage left 0.33 V for the clock pair and the tail together, so the tail took 0.26 V and the clock pair sat in triode with 74 mV across it against the 245 mV it needed to saturate. The clock then modulated the split only slightly, the balanced state was stable, and the outputs never toggled (Design failures). With the clock pair on vss, it has 0.34 V across it against about 0.20 V to saturate at slow, and the balanced state of the same operating point grows into division within a few output cycles.

| Quantity, slow_1p14V_125C nominal | Latch with a tail | Tail-less latch |
|---|---|---|
| clock pair, drain to source in the balanced state | 74 mV (saturation at 245 mV) | 336 mV (saturation at 203 mV) |
| least clock amplitude a side at the vcobuf input that starts the loop | above 0.19 V (the tank's own) | 0.06 to 0.10 V |
| latch output, differential peak, dividing | 0.25 V | 0.41 V |

The clock amplitudes come from plain ngspice decks (a sine source through 50 ohm into the vcobuf, schematic) at ss, 1.14 V, 125 C, where the tail-less latch starts at 0.06 V a side with wcs passives and at 0.10 V with bcs. The tank gives about 0.19 V a side at slow.

## Clock buffer and coupling

The clock gates of both latches load each clock line with about 240 fF, which the vcobuf (750 ohm loads) cannot drive at 3.36 GHz. The vcobuf therefore drives a two-stage CML buffer inside the quadgen. The first stage copies the vcobuf (12 um pair, 16-unit tail, rppd loads of about 680 ohm), because the vcobuf swing cannot switch a pair wide enough to drive the clock gates. The second stage has a 32 um pair, a 40-unit tail and rppd loads of about 230 ohm, and it drives the coupling capacitors (cap_cmim, about 1.7 pF a side). The clock is rebiased through rppd (about 1.3 kohm, 2.2 ns) to the replica's gate.

After enable the replica's four units recharge the coupling capacitors by about 2.3 pC in about 15 ns. One unit took about 60 ns, which added to the bias block's own start.

## Converters and drivers

Each latch output is coupled through cap_cmim (about 200 fF) into a first inverter (12/24 um, the pMOS as four 6 um instances) that is biased at its own switching point by an rppd feedback resistor of about 13 kohm. The chain fed from in gives ck0 and the chain fed from ip gives ck180, so three inversions keep the polarity. The first inverter drives a second inverter (18/36 um) and the driver (30/54 um). Weak inverters (8/16 um) couple the two second-stage nodes of each pair, so the falling edge of each output is pulled toward the rising edge of its complement. The driver's p to n ratio of 1.8 centres the duty cycle at slow.

The self-bias holds the mean of each first-stage output equal to the mean of its input. Because the output is clipped, this removes only about half of the first stage's threshold offset from the edge time, but it removes the level offsets of the latch and the whole offset of a converter stage.

## Enable

en low pulls the local tail gate line (nbl) to vss and opens its pass device from nb, which turns off both clock buffer stages and the replica's mirror, and a small nMOS pulls the clock bias to vss, so the latches carry no current. In each pair, en low also opens the feedback resistors through small transmission gates and pulls the input of the first inverter to a rail, so the two chains of each pair park at opposite levels and the coupling inverters do not fight the second stage. Dummy devices give both chains the same parking load. Disabled, the quadgen draws 1.49 uA at slow, 0.12 uA at typ and 0.05 uA at fast (operating points of the bench with en low, schematic).

## Testbench

benches/quad.sp clocks the quadgen as the top does. The bias block, the oscillator in band 12 with vctrl at 0.4 vdd (the loop's tuning point) through the filter's series resistor and c2, the coil, the tracking block in hold and both vcobufs are on one supply, the quadgen on its own. en, the band bits and trk_hold come through kit buffers. The prescaler's input pairs are estimated at 30 fF a side, the top's wire estimates are on the tank, buffer and control nodes, and each output carries 250 fF. The run starts from the operating point with en high and no initial state anywhere, which is the balanced state of both the tank and the latch loop. Only the tank gets a start, a 1 mA kick for 0.1 ns at 0.2 ns, which leaves it at about a sixth of its swing. The tank runs at 3.376 GHz at slow, 3.46 GHz at typ and 3.53 GHz at fast.

The deck runs 17 ns and writes the four clocks, the quadgen's input pair and its supply to quad.txt, and the post script `python3 -m bendiv.quad` measures them (Measurement code, section Quadrature bench). Phase and duty are measured over six output cycles from 12 ns, after the coupling networks have settled, and only when the outputs divide from then on; otherwise the phase and duty rows find no figure and fail.

| Figure | Meaning |
|---|---|
| divided_cycles | output cycles at the end of the run that divide by two on every phase (rows quad_start, at least 10) |
| start_ns | time of the first ck0 rise of those cycles |
| phase_error_deg | largest absolute deviation from 90 deg of the four rising-edge spacings, each averaged over six cycles |
| phase_error_signed_deg | the same deviation with its sign, negative for a short spacing (about -180 with I and Q swapped) |
| duty_pct | duty cycle of the output farthest from 50 %, averaged over six cycles |
| f_out_ghz | output frequency over the window |
| p_quad_mw | mean quadgen supply power from 12 to 17 ns |

Ten cycles at the end of a 17 ns run mean that the outputs divide from about 10.5 ns at the slowest output rate, before the phase window. The rows quad_start (three corners), quad_start_mismatch (20 samples at slow) and, in signoff/fast_passives.toml, quad_start_slow_fast_passives hold the start.

## Results

All figures are schematic. Nominal rows come from `signoff sim` of bench quad with `--samples 0`, one run a corner.

| Corner | divided_cycles | start_ns | phase_error_deg | duty_pct | f_out_ghz | p_quad_mw |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | 24 | 2.96 | 0.19 | 50.27 | 1.730 | 14.25 |
| slow_1p14V_125C | 18 | 5.78 | 0.21 | 50.55 | 1.688 | 11.33 |
| fast_1p26V_m40C | 26 | 1.99 | 0.11 | 50.14 | 1.765 | 18.00 |
| ss, bcs, 1.14 V, 125 C (signoff/fast_passives.toml) | 21 | 4.92 | 0.20 | 50.57 | 1.786 | 12.50 |

The same bench on the latch with a tail read 0 cycles at slow and at the fast-passive crossing, 15 cycles from 8.21 ns at typ and 24 from 2.82 ns at fast. The tail-less latch takes about 0.9 mW more at typ, from the current that the clock adds above the balanced bias and the replica's four units.

The 20-sample mismatch set at the slow corner (`signoff sim --samples 20`) divided in every sample, 18 to 22 cycles, starting at 3.69 to 6.08 ns. The duty row is met and the quadrature row is missed.

| Draw | phase_error_deg, worst | Samples outside 2.0 deg | rms spacing deviation (80 spacings) | duty_pct | divided_cycles |
|---|---|---|---|---|---|
| seed 1, as CI | 3.81 | 9 of 20 | 1.50 deg | 50.38 to 51.19 | 18 to 22 |
| seed 2 | 3.37 | 4 of 20 | 1.28 deg | 50.41 to 51.04 | 18 to 21 |
| seed 1, clean-clone CI run of c33af99 | 4.28 | 8 of 20 | 1.59 deg | 50.55 to 51.00 | 19 to 21 |

The first two draws are signoff sim of the tail-less latch at d4825f7. The third has the same quadgen and seed, with the tracking block's stacked outputs added to the library, which redraws every sample.

From an enable edge, in a plain ngspice copy of the bench at slow with en rising at 0.5 ns and the tank kicked at 60 ns, the bias block's nb_cml line reaches 90 % of its final level at 64 ns, the clock bias follows it, and the outputs divide from 91.5 ns. At 1.14 V and 125 C the same run divides from 79.4 ns with ss transistors and bcs passives, from 69.4 ns with tt and from 56.9 ns with ff and bcs passives.

The quadgen was run at every crossing of supply and temperature with tt, ss and ff transistors and at both passive crossings (Corner crossings notes, Quadrature generator). Every case divides.

## Quadrature row

The quadrature row is held at the worst of 20 mismatch samples at slow and is not met after four recorded attempts and the start-up change. Its nominal spacings are within 0.3 deg at every crossing, so the error is mismatch. Until the start-up change the bench drove the vcobuf with a 0.5 V p-p square a side and set the I latch with .ic, a stronger clock than the tank's at slow.

| Design | Change | rms spacing deviation | Worst of 20 | Drive |
|---|---|---|---|---|
| attempt 1 | CML-to-CMOS converter and three inverters for each output | 3.5 deg | 10.04 deg | square, .ic |
| attempt 2 | converters replaced by AC-coupled self-biased inverters | 1.8 deg | 4.26 deg | square, .ic |
| attempt 3 | first inverter 12/24 um, second 18/36 um | 1.85 deg | 5.02 deg | square, .ic |
| attempt 4 | clock pair and tail at four times the area, two-stage clock buffer, split first-stage pMOS | 1.59 deg | 4.37 deg (3.93 in a later draw) | square, .ic |
| tail-less latch | start-up change, output chains as in attempt 4 | 1.50 deg | 3.81 deg | own oscillator, from rest |

With mismatch on one group of the attempt 4 design (seeds 1 to 6), the spread split as follows.

| Group with mismatch | rms spacing deviation (deg) |
|---|---|
| clock buffer | 0.19 |
| latch clock pair | 0.45 |
| latch loads, sense and hold pairs and tail | 0.48 |
| first stage | 0.71 |
| second stage | 1.00 |
| complementary coupling | 0.43 |
| drivers | 0.51 |
| all of quadgen_pair | 1.58 |

The output chains dominate. They turn threshold and length offsets into time on slow edges (3.4 mV/ps at the latch output and about 4 mV/ps at the first-stage output at slow in attempt 4), and the kit's per-instance length and width offsets (about 2 nm and 4 nm) do not shrink with area. In attempts 3 and 4, resizing, splitting into separate instances or lengthening the chain devices left the whole spread between 1.37 and 2.73 deg rms in eight-sample sets, against about 0.75 deg rms that 2.0 deg at the worst of 20 needs. Split instances add end diffusion to every internal node, which slows the edges and turned the expected averaging into a larger spread. The plan's fifth design (a CML buffer after each latch into one self-biased inverter, the driver in six instances and twice the clock slope) is not built.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| no output edge from the operating point at 1.14 V and 125 C with ss and tt transistors, and none at all at ss with fast passives, where even a 1 V kick across the latch decayed | the tail took 0.26 V of the headroom and left the clock pair in triode, so the clock could not steer the current and the balanced state of the loop was stable; the old bench hid it with .ic and a strong square drive | tail removed, the clock pair is the latch's current source on a replica bias; bench clocked by the tank from rest |
| the clock bias came up 60 ns after the bias block | one unit recharging 2.3 pC of coupling capacitance | four units in the replica |
| clock-buffer variants below about 4.5 mV/ps at the latch gates, and latch tails of 1.2 mA on 470 ohm loads, did not divide at slow | the same steering limit under the tail | as above |
| outputs never toggled in the first nominal run | the loop sat on its balanced operating point, which a noiseless run never leaves | at the time an .ic on the I latch; now the tail-less latch |
| latch outputs equal, no division | clock at the data common mode, so the off clock device conducted | clock AC coupled and rebiased lower |
| spacings off by 1.9 deg after start, decaying with a time constant of about 2.5 ns | the coupling capacitors started unbalanced | window from 12 ns, after the coupling networks settle |
| duty cycle 42.4 % at typ | rise and fall asymmetry of the single-ended converter | complementary coupling and driver p to n ratio |
| edges moved by 25 to 78 deg under mismatch at slow | coupling inverters on the first stage formed a latch with hysteresis | coupling kept on the second stage only |
| 4.8 mA drawn while disabled | both chains parked at the same level, so the coupling inverters fought the second stage | chains parked at opposite levels |
| 0.4 deg systematic quadrature error | parking devices on one chain only | dummy devices on the other chain |
| quadrature error of 3.8 to 10 deg at the worst of 20 samples | offsets turned into time on slow edges in the output chains | none yet; listed in signoff/pending |
