# Feedback divider

The feedback divider is a pulse-swallow divider. An MCML 4/5 prescaler runs from the vcobuf output, a CML-to-CMOS converter turns its output into the counter clock, and TSPC counters give M = 4n + a with n = 5 to 8 and a = 0 to 3, so M runs from 20 to 34. The prescaler uses automatic power-down as described in "A Novel 4/5 Prescaler with Automatic Power Down" (sections 2 to 4). The third flip-flop has no tail current while the prescaler divides by 4, and the counters keep it in divide-by-4 for all but a of the n prescaler cycles.

## Prescaler

The prescaler has three master-slave flip-flops. FF2 samples FF1, FF3 samples FF2, and FF1 samples the NOR of Q2 and Q3. With Q3 held low the loop is a divide-by-4 Johnson counter (states Q1 Q2 = 10, 11, 01, 00). With FF3 running, the state Q1 Q2 Q3 = 001 is added, so the loop divides by 5. The output is FF1's slave (outp, outn).

| Port | Direction | Level |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal |
| inp, inn | input | CML from vcobuf |
| mc, mcb | input | CMOS, mc high for divide-by-5 |
| outp, outn | output | CML, Q1 |
| nb | bias | nb_cml line |

Each latch has rppd loads (w=0.5u, l=2.4u), a track pair (8 um), a cross-coupled hold pair (6 um), a clock pair (4 um) and an 8.1-unit tail on nb. The first sizing had 3.2 um loads and 6-unit tails; with the drawn wires that ring was too slow at slow, and the tails grew by a third while the loads shrank by a quarter, which keeps the swing (prescaler layout notes). Every tail has its own nMOS switch to vss. The switches of FF1 and FF2 are tied on and match those of FF3, which are driven by mc, so all three flip-flops sit at the same operating point while they run. Each latch needs its own switch because a shared source node lets the current of FF3's master reach the parked slave outputs described below.

The NOR is embedded in FF1's master. The Q2p and Q3p devices are in parallel on one side, and on the other side the Q2n device is in series with the Q3n device. A device driven by mcb is placed beside the Q3n device, as in section 3 of the paper, so the series branch conducts on Q2n alone in divide-by-4.

While FF3 is off, its slave outputs must not read as a 1 in FF1. A pMOS header driven by mcb cuts both slave loads from vdd, and an nMOS driven by mcb pulls q3p to vss. q3n follows it down through the slave pairs. The Q3p device in FF1 is then off, and FF3 wakes with Q3 low. Because the loads are cut, the park draws no standing current. An earlier version parked q3p with its load still connected and drew about 180 uA through the slave pairs from the q3n load.

### Stack at 1.14 V

The stack from vdd is the load (0.4 V swing), the track or hold pair, the clock pair, the tail and the switch. The on track device needs about 0.65 V of gate drive at 125 C on the slow models, so its source sits near 0.45 V. The clock device runs with about 0.14 V across it, which leaves about 0.28 V on the tail. The lv nMOS carries only about 25 uA/um at 0.65 V gate drive on the slow models, so the pairs are 8 um wide to keep gm/Id near 10 and the hold loop gain near 2. With 4 um pairs the ring did not toggle even at 1 GHz.

### Currents

The table gives the operating point of one latch of the first sizing (6-unit tail, 3.2 um loads) in its track state, from a DC run of the latch with the first bench's bias stand-in (a unit diode fed from an rppd resistor); it was not rerun for the drawn sizing, whose current is about a third higher at the same swing. A 6-unit tail gives less than 6 x 50 uA because its drain sits well below the 0.47 V of the reference diode. Six latches run in divide-by-5 and four in divide-by-4, so the ideal ratio is 67 %.

| Quantity | typ_1p20V_25C | slow_1p14V_125C |
|---|---|---|
| load resistance | 1.76 kohm | 1.95 kohm |
| latch current | 225 uA | 182 uA |
| single-ended swing | 0.40 V | 0.35 V |
| track pair source | 0.49 V | 0.45 V |
| tail drain | 0.36 V | 0.31 V |
| switch drop | 25 mV | 28 mV |

### Clock swing

The divider's vcobuf has a 14-unit tail (0.7 mA from nb_cml) into its 750 ohm rppd loads. Below its own ring frequency a CML divider needs a larger clock to hold the latches, and with fast passives at 125 C and 1.14 V the ring of the drawn prescaler runs alone at about 1.2 GHz at its output (4.8 GHz at the input), against 1.03 GHz with slow passives. The rppd loads are lower there and the bias block's rppd reference gives more tail current, so the latches are faster at the same swing. With a 10-unit vcobuf tail the clock at the prescaler was 0.55 to 0.60 V differential peak to peak, and the prescaler followed a 3.2 GHz clock only in part while it counted at 4.0 GHz. The vcobuf swing grows with its tail while the prescaler's speed at the slow corner is kept, which the resized prescaler's 5 to 10 % margin at 4.0 GHz needs (count bench, Extraction). The same vcobuf drives the quadrature generator.

## CML-to-CMOS converter

An nMOS pair (8 um) with a pMOS mirror load and a 4-unit tail (200 uA) drives two inverters. inp is placed on the diode side so that out follows Q1, and the counters count on Q1 rising. The second inverter drives the clocks of the eight counter flip-flops.

## Counters

The counters are positive-edge TSPC flip-flops with static CMOS next-state logic and transmission-gate multiplexers. Flip-flops that feed transmission gates have two static output inverters, because the TSPC output node is dynamic while clk is low.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal |
| clk | input | counter clock from the converter, rising with Q1 |
| n3, n2, n1, n0 | input | program value n = M div 4, from kit buffers |
| a1, a0 | input | swallow value a = M mod 4, from kit buffers |
| mc, mcb | output | modulus control to the prescaler, mc high for divide-by-5 |
| fdiv | output | divider output to the detector and the modulator |

The program counter has four bits (p3 to p0) and the swallow counter two (s1, s0).

| Signal | Next state |
|---|---|
| tc | p = 0 or 1 (p3, p2 and p1 low) |
| p | n on tc, otherwise p - 1 |
| s | a on tc, otherwise s - 1, holding at 0 |
| mc | (a != 0) on tc, otherwise s >= 2 |
| fdiv | tc, or p >= 5 |

The program counter counts n, n - 1, and so on to 1 and reloads, so the fdiv period is n prescaler cycles, of which the first a divide by 5. Any start state reaches tc within 15 cycles. n and a are sampled only on the reload edge. The modulator updates them about 0.3 ns after the fdiv edge that clocks it, so every value has been stable for a whole fdiv period before it is loaded. fdiv is high for the reload cycle and while p counts down to 4, which is 2 to 5 prescaler cycles.

p3 has its own load multiplexer and toggles when p2, p1 and p0 are all low. tc and the fdiv decode take p3 through three-input NOR gates (3 um pMOS in series). The mc flip-flop, its inverters and the path from the reload edge to mc are the same as in the three-bit counters. The fourth flip-flop adds one clock load, and t_clk_to_mc_ps rose by 2 to 5 ps.

mcb is made from mc by an inverter. When mc and mcb came from two flip-flops, the bench started with both low, so FF3 sat at vdd with its header on, FF1 read Q3 as 1, the prescaler stopped and the counters were never clocked again.

## Timing of mc

The counter clock rises with Q1, the first state of the prescaler cycle. In a divide-by-5 cycle FF3 must capture Q2 on the third input edge after that and hold it until FF1 samples on the fourth, which leaves about 2.5 input periods (0.63 ns at 4.0 GHz) for the converter, the mc flip-flop and FF3's wake-up. mc falling has about four input periods. The mc flip-flop has a doubled output stage, and the mc and mcb inverters have 3 um nMOS and 6 um pMOS devices. At slow_1p14V_125C the bench measured 163 ps from the counter clock to mc and 289 ps from mc to a valid FF3 output with the bias block, and the divider counted every period at 4.0 GHz. The converter delay is not printed by the bench. With a 16 um series device on q3n and the first-cut drivers, the wake-up took 500 ps at the slow corner.

## Reference window

refwindow delays the buffered reference by about 3 ns for the lock detector, which expects fdiv to rise between a reference edge and the refwin edge that follows it. It is placed in the top after the reference's sg13g2_buf_4 and drives the logic's refwin input.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal |
| ref | input | buffered reference (ref_b in the top) |
| refwin | output | reference delayed about 3 ns, to the logic |

The delay is made by three RC sections, each an rppd resistor (0.5 um by 23 um) into a cap_cmim plate (7.3 um square), with a sg13g2_buf_1 after the first two and a sg13g2_buf_2 after the last. The window is defined by the rising edge of refwin, which must follow the reference's rising edge by at least 2.4 ns at fast_1p26V_m40C and at most 4.0 ns at slow_1p14V_125C. The falling edge comes 0.15 to 0.33 ns earlier and must not be used for the window.

A chain of kit delay cells alone cannot meet the two limits together, because its delay moves about 2:1 from the fast to the slow corner. With the RC sections carrying most of the delay, the window spreads about 1.6:1 between the two locked corners. rhigh sections spread only 1.5:1 at the two locked corners, but rhigh's negative temperature coefficient took the window to 1.94 ns at ff and 125 C and 5.33 ns at ss and -40 C. rppd keeps the fast process nearly flat over temperature.

benches/refwindow.sp drives the reference through 50 ohm into a sg13g2_buf_4, as in the top, loads ref_b with a kit flip-flop clock and 20 fF, and loads refwin with a sg13g2_dfrbpq_1 clock input and 15 fF. It prints refwin_rise_ns and refwin_fall_ns on the second cycle. Two of the project's rows in signoff/bendiv.toml, refwin_early and refwin_late, hold refwin_rise_ns within 2.4 to 4.0 ns at every corner.

| refwindow, schematic, this branch (401941f) | refwin_rise_ns | refwin_fall_ns |
|---|---|---|
| typ_1p20V_25C | 3.12 | 2.90 |
| slow_1p14V_125C | 3.93 | 3.60 |
| fast_1p26V_m40C | 2.44 | 2.29 |
| slow process, -40 C, 1.14 V | 4.27 | |
| slow process, -40 C, 1.26 V | 3.75 | |
| fast process, 125 C, 1.26 V | 2.44 | |
| fast process, 125 C, 1.14 V | 2.57 | |

The crossed rows were run with `signoff sim --at` at the corner's process and passives. Passives opposite to the transistors were not run.

## Bench

benches/divider.sp drives a phase-continuous sine (0.25 V a side, 100 ohm a side) into vcobuf and then the prescaler, the converter and the counters. The tails take nb_cml from the bias block, enabled through a sg13g2_buf_1, so the chain sees each corner's current. fdiv clocks the MASH 1-1-1 model (nint 26, frac 39322) and a sg13g2_dfrbpq_1, and n and a reach the counters through sg13g2_buf_1 cells.

The modulator sets n and a (n3 held low), and the input runs at 3.20 GHz to 68 ns, 3.36 GHz to 127 ns and 4.0 GHz to 197 ns, where the run ends with a 5 ps step limit.

benches/range.sp holds the ends of the modulus range. It has the same chain, loads and bias, but the word buffers are fed held words from the start, M = 34 (n = 8, a = 2) and then M = 20 (n = 5, a = 0), with the input stepped as below. The modulator's clock pin is a 5 fF estimate. The run ends at 190 ns. The two decks were one 377 ns run until the CI run of f896c85, and they were split so that they run side by side and a planted counters fault runs the shorter one only.

| Window | M | Input | Periods counted from, to |
|---|---|---|---|
| m34_4p00 | 34 | 4.0 GHz | 12 ns, 38 ns |
| m34_3p36 | 34 | 3.36 GHz | 40 ns, 71 ns |
| m34_3p20 | 34 | 3.20 GHz | 73 ns, 105 ns |
| m20_3p20 | 20 | 3.20 GHz | 107 ns, 130 ns |
| m20_3p36 | 20 | 3.36 GHz | 132 ns, 151 ns |
| m20_3p70 | 20 | 3.70 GHz | 153 ns, 171 ns |
| m20_4p00 | 20 | 4.0 GHz | 173 ns, 190 ns |

Every fdiv period is compared with 4n + a read 0.5 ns before its opening edge. Its length in input cycles is the change of the stimulus phase between the two edges. A period is counted in a window when it starts at or after the window's first time and ends by its last, and periods before 8 ns or within 2 ns after a frequency or word change are not counted. miscounts covers the three modulator windows and is printed only when they hold at least 6, 6 and 9 periods. miscounts_range covers the seven held windows of the range bench and is printed only when each holds at least 2 periods. Both need fdiv to run to within 10 ns of the end of their run, so a stopped divider gives no figure. The prescaler current is averaged over the 3.36 GHz modulator window while mc is high and while it is low. Wake-up transients fall into these averages and raise the ratio slightly. t_mc_to_ff3_ps is the worst time in the 4.0 GHz modulator window from mc crossing vdd/2 to FF3's high output reaching vdd - 0.2 V with the outputs 0.2 V apart, and t_clk_to_mc_ps is the worst delay from the counter clock to mc.

## Results

Schematic, benches/divider.sp through `signoff sim`, one run at each corner on this branch (2180040).

| Figure | typ_1p20V_25C | slow_1p14V_125C | fast_1p26V_m40C |
|---|---|---|---|
| miscounts (3.20, 3.36, 4.0 GHz, modulator) | 0 | 0 | 0 |
| periods checked | 7, 6, 10 | 7, 6, 10 | 7, 6, 10 |
| miscounts_range (M = 34 and M = 20) | 0 | 0 | 0 |
| periods checked, M = 34 at 4.0, 3.36, 3.20 GHz | 2, 2, 2 | 2, 2, 2 | 2, 2, 2 |
| periods checked, M = 20 at 3.20, 3.36, 3.70, 4.0 GHz | 2, 3, 2, 2 | 2, 3, 2, 2 | 2, 3, 2, 2 |
| i_prescaler_div5_ma | 1.276 | 1.050 | 1.536 |
| i_prescaler_div4_ma | 0.872 | 0.722 | 1.043 |
| current_ratio_pct | 68.3 | 68.7 | 67.9 |
| t_clk_to_mc_ps | 119 | 163 | 88 |
| t_mc_to_ff3_ps | 273 | 289 | 205 |
| fdiv_high_ns | 3.45 | 3.42 | 3.47 |
| CPU time | 496 s | 508 s | 442 s |

The bias block gives 3 % less prescaler current than the first stand-in at typ, 1 % less at slow and 5 % less at fast. The rows of the specification hold (miscounts 0 at slow, current ratio at most 72 %).

Two crossings were run on this branch (2180040) through `signoff sim --at`, with the passives of the corner's process. Both counted every period.

| Run | miscounts | miscounts_range | current_ratio_pct | i_prescaler_div5_ma | t_clk_to_mc_ps | t_mc_to_ff3_ps | CPU time |
|---|---|---|---|---|---|---|---|
| ss, res and cap wcs, -40 C, 1.14 V | 0 | 0 | 68.5 | 0.987 | 162 | 248 | 625 s |
| ff, res and cap bcs, 125 C, 1.14 V | 0 | 0 | 68.4 | 1.370 | 106 | 239 | 591 s |

The runs below are from the three-bit counters with the bias stand-in, run once outside signoff with the kit's corner libraries at the crossings that the specification's ranges allow. Every run counted all periods correctly. The two rows with passives opposite to the transistors have not been repeated with the bias block and the fourth bit.

| Run | miscounts | current_ratio_pct | i_prescaler_div5_ma | t_clk_to_mc_ps | t_mc_to_ff3_ps | CPU time |
|---|---|---|---|---|---|---|
| ss, res and cap wcs, -40 C, 1.14 V | 0 | 69.0 | 0.968 | 156 | 250 | 266 s |
| ff, res and cap bcs, 125 C, 1.14 V | 0 | 68.9 | 1.443 | 103 | 237 | 210 s |
| ss, res and cap bcs, 125 C, 1.14 V | 0 | 69.4 | 1.208 | 158 | 271 | 211 s |
| ff, res and cap wcs, -40 C, 1.26 V | 0 | 68.2 | 1.410 | 86 | 224 | 265 s |

Band search counts fdiv at the lowest band, so the same earlier deck was run once more at ff, res and cap bcs, -40 C, 1.26 V with the input at 2.80, 2.90 and 3.20 GHz. It counted 6, 5 and 8 periods with no miscount, and the prescaler current ratio was 68.1 %.

### Fast passives at 125 C and 1.14 V

A probe deck held the prescaler in divide-by-4 (mc low) behind the vcobuf and ahead of cml2cmos, with the bias block, 0.25 V a side at 3.2 GHz to 30 ns and at 4.0 GHz to 42 ns, and the input stopped at the common mode from 42 to 54 ns for the ring's own frequency. It ran in ngspice on the cells of the `signoff sim` run folders of the divider bench (extracted prescaler, schematic vcobuf and bias) at 321c087, and with the vcobuf variants as subcircuits beside them. Figures are read from 16 to 30 ns. The 10-unit case with slow transistors and fast passives was read from 6 to 16 ns, and the slow corner read 3.73 cycles over that early window, so its early figure only shows the start.

| Figure | ss, wcs, 1.14 V, 125 C | ff, bcs, 1.14 V, 125 C | ss, bcs, 1.14 V, 125 C |
|---|---|---|---|
| clock at the prescaler, differential peak to peak, 10 units (V) | 0.52 | 0.60 | 0.55 |
| clock common mode, 10 units (V) | 0.98 | 0.97 | 0.98 |
| prescaler current, four latches (mA) | 0.91 | 1.17 | 1.04 |
| FF2 slave swing, differential peak to peak (V) | 0.64 | 0.66 | 0.58 |
| ring alone, output frequency (GHz) | 1.03 | 1.21 | 1.20 |
| input cycles an output period at 3.2 GHz, 10 units | 4.00 | 3.11 to 3.88, alternating | 3.21 (mean, 6 to 16 ns) |
| clock, 14 units (V) | 0.71 | 0.80 | 0.73 |
| input cycles an output period at 3.2 GHz, 14 units | 4.00 | 4.00 | 4.00 |

Every case counted 4.00 cycles at 4.0 GHz. A 12-unit tail at ff, bcs gave 0.70 V and counted at 3.2 GHz. With mc held low the counters take no part, so the failure lies in the prescaler and its clock. The project's rows divider_fast_hot_low_supply (signoff/bendiv.toml, fast corner at 1.14 V and 125 C) and divider_slow_fast_passives (signoff/fast_passives.toml, its own corner slow_fast_rc_1p14V_125C) hold divider.miscounts at 0 there. The divider and loop runs at the crossings are in the crossing notes.

With the 14-unit tail at dc10229, `signoff sim signoff/bendiv.toml osc --corner slow_1p14V_125C -j 1` (schematic, 233 s) read f_low_ghz 2.919, f_high_ghz 3.514 and overlap_min_pct 52.58, against 2.92, 3.515 and 52.41 in the clean-clone CI run of c1c93f4, so the larger tail leaves the tank's band rows in place there. The osc bench at typ and fast, the divider bench at the three corners, range and quad have not been rerun with it, nor the count bench, which includes blocks/vcobuf.spice too.

## Planted fault

tests/faults/counters_fdiv_decode_p3.patch leaves p3 out of the fdiv decode, as in the three-bit counters. With n3 set, fdiv falls after the reload cycle and rises again at p = 7, so every division at M = 34 gives two short periods, while programs with n3 clear are unchanged. A patched copy run through `signoff sim` at slow_1p14V_125C read miscounts_range = 15 with 5 periods in each M = 34 window (all 15 wrong), miscounts = 0 and no miscount in the M = 20 windows. The project's row modulus_range holds miscounts_range at 0 at every corner, with a goal on the same figure, and the fault entry expects that row to fail. A goal alone cannot catch a planted fault in signoff, so the gate is a row. signoff's fault check, run once on a copy of the configuration cut down to slow_1p14V_125C and the divider bench, turned modulus_range from pass to fail (688 s). Since the held windows moved to the range bench, the patched copy reads miscounts_range = 15 there at slow_1p14V_125C on the extracted prescaler (5 periods in each M = 34 window, all wrong, and 2 right in each M = 20 window), against 0 for the unpatched design in the same session (`signoff sim` of bench range, 11.6 minutes of wall time each with the machine loaded).

## Count bench

The drawn prescaler has its own configuration, signoff/prescaler.toml, in which the prescaler is the only listed cell. Its row prescaler_count holds count.miscounts at 0 at every corner, on the extracted prescaler alone. benches/count.sp places the prescaler where it sits in the top. A phase-continuous sine (0.25 V a side, 100 ohm a side) drives vcobuf, which drives the prescaler, and the prescaler's outputs drive cml2cmos, whose output clocks the counters. The bias block sets nb for all three CML blocks. The counters take n and a from the MASH 1-1-1 model (nint 26, frac 39322) through sg13g2_buf_1 cells, so mc and mcb come from the counters' own flip-flop and inverters and change where they do in the loop. fdiv loads a sg13g2_dfrbpq_1, and the wire loads between the blocks are those of the top (8 fF on the prescaler input, 4 fF on its outputs and on mc and mcb, 6 fF on the counter clock, 15 fF on fdiv). vcobuf, cml2cmos, the counters and the bias block are included from blocks/ by paths from the project's root, and the prescaler comes from signoff as schematic or extraction. The prescaler's supply runs through its own 0 V source.

From 112 ns the counters are fed n = 7 and a = 0, so FF3 stays parked for about 40 prescaler cycles at 4.0 GHz. From 152 ns they are fed n = 7 and a = 3, so the first division after the park starts with three cycles in divide-by-5. This is the wake after a long park that extraction slows. The run ends at 170 ns with trap and a 5 ps step limit (50 steps a cycle at 4.0 GHz).

| Window | Input | Words | Periods counted from, to | Periods needed |
|---|---|---|---|---|
| 2p90 | 2.9 GHz | modulator | 10 ns, 30 ns | 10 |
| 3p20 | 3.2 GHz | modulator | 30 ns, 50 ns | 11 |
| 3p36 | 3.36 GHz | modulator | 50 ns, 70 ns | 12 |
| 3p70 | 3.7 GHz | modulator | 70 ns, 90 ns | 13 |
| 4p00 | 4.0 GHz | modulator | 90 ns, 112 ns | 16 |
| park_4p00 | 4.0 GHz | n = 7, a = 0 | 112 ns, 152 ns | 31, with 32 in a row in divide-by-4 |
| wake_4p00 | 4.0 GHz | n = 7, a = 3 | 152 ns, 170 ns | 13, of which 3 in divide-by-5 |

The deck writes the waveform only when the transient reaches 170 ns, and bendiv/count.py (the bench's post) judges it. An output period runs from one rising zero crossing of outp - outn to the next, and a crossing counts only after the pair has been below -0.1 V and goes above +0.1 V. The period's length in input cycles is the change of the stimulus phase between its two edges. The modulus asked for is read from mc 20 ps before the closing edge, ahead of the counter clock that moves mc for the next period, and a period is wrong when its length differs from that modulus by more than 0.25 cycles. A period belongs to the window in which it starts, so every period from 10 ns to the end is checked. Each window needs at least one period fewer than its length would give in divide-by-5 alone. Every period missing from that count, from the three divide-by-5 periods of the wake window or from the 32-period divide-by-4 run of the park window is added to miscounts, so a stopped or slow prescaler fails the row with a figure. A waveform that is missing, short of 170 ns or lacking a vector gives no figure and the post exits with an error.

| Figure | Meaning |
|---|---|
| miscounts | wrong periods in both moduli over every window, plus the missing periods (periods_short) |
| miscounts_div4, miscounts_div5 | wrong periods where mc asked for divide-by-4 and for divide-by-5 |
| periods_checked, periods_div4, periods_div5 | periods judged, in all and by modulus |
| periods_short | periods missing from the counts needed |
| periods_NAME, miscounts_NAME | the same for each window |
| park_div4_run | longest run of divide-by-4 periods in the park window |
| i_prescaler_div5_ma, i_prescaler_div4_ma | prescaler supply current over the 3.36 GHz periods, by the modulus mc asked for |
| i_prescaler_park_ma | prescaler supply current over the park window's divide-by-4 periods |

The currents are averaged period by period, so the wake and the fall of FF3's current land in the periods next to each change of mc. They read higher in divide-by-4 than the divider bench's time-weighted figures and give no current ratio.

### Results

Schematic, `signoff sim signoff/prescaler.toml count --corner CORNER --schematic` on this branch (e8eda18), one run a corner, two at a time.

| Figure | typ_1p20V_25C | slow_1p14V_125C | fast_1p26V_m40C |
|---|---|---|---|
| miscounts | 0 | 0 | 0 |
| periods_checked | 137 | 137 | 137 |
| periods_div4, periods_div5 | 107, 30 | 107, 30 | 107, 30 |
| periods in 2p90, 3p20, 3p36, 3p70, 4p00 | 13, 15, 16, 17, 20 | 13, 15, 16, 17, 20 | 13, 15, 16, 17, 20 |
| periods in park_4p00, wake_4p00 | 40, 16 | 40, 16 | 40, 16 |
| park_div4_run | 40 | 40 | 40 |
| i_prescaler_div5_ma | 1.228 | 0.995 | 1.493 |
| i_prescaler_div4_ma | 0.875 | 0.727 | 1.046 |
| i_prescaler_park_ma | 0.862 | 0.713 | 1.033 |
| wall time of signoff sim | 247 s | 238 s | 248 s |

A clean clone of this branch (1481fde), after `make build`, gave the same typ_1p20V_25C figures in 229 s.

### Extraction

Extracted prescaler (`make layout`, then `signoff sim signoff/prescaler.toml count --corner CORNER`) on this branch (6680451, the drawn prescaler merged at cbf1df2, LVS matching), one run a corner, two at a time. The other blocks are schematics, and signoff extracts the kit cells from their layouts. The schematic table above still has the prescaler's wire estimates, which the drawn version's schematic no longer carries.

| Figure | typ_1p20V_25C | slow_1p14V_125C | fast_1p26V_m40C |
|---|---|---|---|
| miscounts | 0 | 71 | 0 |
| miscounts_div4, miscounts_div5 | 0, 0 | 61, 10 | 0, 0 |
| periods in 2p90, 3p20, 3p36, 3p70, 4p00 | 13, 15, 16, 17, 20 | 13, 15, 16, 15, 17 | 13, 15, 16, 17, 20 |
| wrong periods in 3p70, 4p00 | 0, 0 | 9, 17 | 0, 0 |
| periods in park_4p00, wake_4p00 | 40, 16 | 32, 13 | 40, 16 |
| wrong periods in park_4p00, wake_4p00 | 0, 0 | 32, 13 | 0, 0 |
| i_prescaler_div5_ma | 1.227 | 0.991 | 1.493 |
| i_prescaler_div4_ma | 0.875 | 0.727 | 1.045 |
| i_prescaler_park_ma | 0.861 | 0.705 | 1.032 |
| wall time of signoff sim | 476 s | 466 s | 485 s |

The row prescaler_count is not met at slow_1p14V_125C. The extracted prescaler counts every period up to 3.36 GHz and none reliably from 3.7 GHz on, in both moduli. In the park window, with FF3 powered down and mc low, every period lasts 5.00 input cycles after the first few (4.88 to 4.99), so the FF1 and FF2 ring no longer toggles at a quarter of 4.0 GHz and locks to the input at a fifth. At 3.7 GHz the periods run from 4.08 to 5.88 cycles. This is a failure of the divide-by-4 ring's speed, which comes before the wake of FF3 after the park (review finding G3) and hides it. The latch outputs carry 6 to 12 fF of extracted wire capacitance against the 2 fF estimates of the earlier schematic. An earlier extraction of the same geometry (fee878d) read the same figures at all three corners.

The resized prescaler (d4c1de8: 8.1-unit tails, 2.4 um loads, drawn; prescaler layout notes) was run the same way, `signoff sim signoff/prescaler.toml count -j 3`, the three corners at once, in 455 s of wall time.

| Figure | typ_1p20V_25C | slow_1p14V_125C | fast_1p26V_m40C |
|---|---|---|---|
| miscounts | 0 | 0 | 0 |
| periods_checked | 137 | 137 | 137 |
| periods in park_4p00, wake_4p00 | 40, 16 | 40, 16 | 40, 16 |
| park_div4_run | 40 | 40 | 40 |
| i_prescaler_div5_ma | 1.584 | 1.272 | 1.919 |
| i_prescaler_div4_ma | 1.133 | 0.934 | 1.346 |
| i_prescaler_park_ma | 1.117 | 0.917 | 1.332 |

Speed margin at slow_1p14V_125C on this extraction: a copy of the count bench's run folder with the last three windows (4p00, park and wake) at 4.4 GHz in place of 4.0 GHz, run once through ngspice and the bench's post, read miscounts = 10 of 143 periods: 6 of 22 in the modulator window and 4 of 16 in the wake, with all 44 periods of the divide-by-4 park right. The same copy at 4.2 GHz read miscounts = 0 (21, 42 and 17 periods in the three windows). So the ring now runs at 4.4 GHz, FF3's wake into divide-by-5 is the limit, and the margin over the 4.0 GHz row at slow lies between 5 and 10 %.

### Broken prescalers

Four copies of the project were run once through `signoff sim` at slow_1p14V_125C on the schematic.

| Copy | Result |
|---|---|
| FF3's two tail switches tied to vss, so FF3 never wakes | the prescaler stopped at the first mc high, one output edge in the run, miscounts = 141 (all short) |
| clock pair of FF3's master swapped, so both of FF3's latches track together | miscounts = 5, all in divide-by-5 in the 2p90 window |
| deck with 6.0 GHz in place of 3.36 GHz | miscounts = 19, 18 of 18 periods wrong in the 6.0 GHz window and 1 in the period that crosses into it |
| deck with 4.6 GHz in place of 4.0 GHz | miscounts = 72, 71 of the 74 periods at 4.6 GHz wrong (4.4 to 6.0 input cycles, the ring no longer following its clock) and 1 in the period that crosses into 4.6 GHz |

The first copy was run before a stopped output was counted as short, and its post then exited with an error (one output edge), so the row was not measured. The committed post, run again on the same waveform, read miscounts = 141.

### Open items of the count bench

On the extraction the bench takes about 8 minutes a corner with two runs at a time, against the 5 minutes aimed at, and about 4 minutes on the schematic. Windows of 12 ns below 4.0 GHz and a 30 ns park would bring it near 5 minutes, with fewer periods a window. The slow corner failed on the first drawing's extraction and counts on the resized one. No crossing, no mismatch run and no planted fault through signoff's fault check have been run with this bench.

| Failure | Cause | Fix |
|---|---|---|
| Extracted prescaler miscounts from 3.7 GHz at slow_1p14V_125C, divide-by-4 included | wire capacitance of 6 to 12 fF on the latch outputs slows the FF1 and FF2 ring below a quarter of 3.7 GHz | tails from 6 to 8.1 units and loads from 3.2 to 2.4 um, drawn (d4c1de8): 0 at every corner |
| A stopped prescaler left the bench without a figure | the post refused a run with fewer than two output edges | every window short of its periods adds them to miscounts |

## Open items

The divider bench takes 440 to 510 s of CPU a corner, against the 4 minutes aimed at, because the held windows almost double the simulated time. Of the crossings, only ss at -40 C and ff at 125 C and 1.14 V have been rerun with the bias block and the fourth bit, and passives opposite to the transistors have not. No mismatch run has been simulated. The extracted prescaler is in the prescaler layout notes and the count bench section below. The current ratio has 3.3 points of margin at slow_1p14V_125C, part of which is the wake-up transient counted in the divide-by-5 average. With the bias block t_mc_to_ff3_ps rose from 251 to 273 ps at typ and from 288 to 289 ps at slow. Each held window checks only 2 or 3 periods.

The reference window meets its limits at the two locked corners with 1.5 % margin at fast and 1.9 % at slow. At ss, -40 C and 1.14 V it reads 4.27 ns, above 4.0 ns, and its falling edge is at 2.29 ns at fast_1p26V_m40C.

ngspice prints each measure of the edge loops, so signoff lists those helper values (tk, phk and others) beside the figures.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| Ring of latches did not toggle at 1 GHz | 4 um pairs at about 60 uA/um gave a loop gain below 1 | 8 um track and 6 um hold pairs |
| 180 uA drawn with FF3 off | q3p parked with its load on, current ran from the q3n load through the slave pairs | header cuts both slave loads |
| Current in FF3's master with FF3 off | master and slave tails shared one switch node | one switch for each latch |
| Divider stopped at start | mc and mcb from two flip-flops could both be low | mcb made from mc |
| Ring stayed at its balanced point in simulation | symmetric DC solution | the bench sets an initial state on FF2's slave |
| FF3 wake-up of 500 ps at slow_1p14V_125C | weak mc flip-flop output, mcb one slow inverter later, 16 um series device on q3n | doubled output stage, 3 um and 6 um inverters, 8 um series device |
| Bench void under signoff | the edge loops ended on a failed measure | edges are counted from the vectors first |
| Window of six kit delay cells spread 1.57 to 3.09 ns (fast to slow) | CMOS delay follows process, supply and temperature together | RC sections on rppd and cap_cmim carry most of the delay |
| Window on rhigh sections read 1.94 ns at ff and 125 C, 5.33 ns at ss and -40 C | rhigh's negative temperature coefficient offset the CMOS spread only at the two locked corners | rppd sections |
| Every divider period wrong at 3.20 and 3.36 GHz, right at 4.0 GHz, with fast passives at 125 C and 1.14 V (ff and ss transistors) | the prescaler's ring ran alone at 1.2 GHz, and the 0.55 to 0.60 V clock from the 10-unit vcobuf could not hold it at 3.2 GHz | vcobuf tail from 10 to 14 units (0.73 to 0.80 V) |
| Held windows after a word change held only one period | the period in progress at the change (up to 10.6 ns at M = 34) was not allowed for | windows lengthened |
