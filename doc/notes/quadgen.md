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

The I latch is transparent while inp is high and the Q latch while inn is high. The I latch samples the inverted Q output, so I changes on rising edges of inp and Q follows half an input period later. Each latch has rppd loads of about 700 ohm and 16 um sense and hold pairs. The clock devices are 32/0.26 um and the tail is 112/1.2 um, both four times the area of the attempt 3 devices (16/0.13 um and 64/0.5 um). The longer tail gives the same current as the 16-unit tail at slow and about 12 % more at typ, because its threshold differs from that of the 0.5 um unit in the bias block. The latch output is 0.49 V differential peak to peak at slow nominal (0.48 V in attempt 3).

The clock devices cannot be driven at the vcobuf common mode. With the clock and data at the same level, the tail node sits near 0.15 V and the off clock device still conducts, so the latch never regenerates. The clock is therefore coupled through cap_cmim (about 1.7 pF a side) and rebiased through rppd (about 1.3 kohm, 2.2 ns) to a divider and diode reference that sits near 0.87 V at typ. The reference follows the nMOS threshold, so the tail keeps about 0.2 V at every corner.

## Clock buffer

The clock gates of both latches load each clock line with about 240 fF, four times the attempt 3 load, which the vcobuf (750 ohm loads) cannot drive at 3.36 GHz. The vcobuf therefore drives a two-stage CML buffer inside the quadgen. The first stage copies the vcobuf (12 um pair, 16-unit tail of 800 uA, rppd loads of about 680 ohm, so up to 0.54 V a side at typ), because the vcobuf swing (about 0.3 V a side at slow) cannot switch a pair wide enough to drive the clock gates. The second stage has a 32 um pair, a 40-unit tail (2 mA at typ) and rppd loads of about 230 ohm, and it drives the coupling capacitors. Its output slope is set by the tail current over the load, estimated at about 300 fF a side with the coupling capacitor, the pair's drains and wiring.

| Node, slow_1p14V_125C nominal | Attempt 3 | Attempt 4 |
|---|---|---|
| vcobuf output, differential peak to peak | 0.48 V | 0.63 V |
| vcobuf output, differential slope at the crossing | 7.9 mV/ps | 11.9 mV/ps |
| clock at the latch gates, differential peak to peak | 0.44 V | 0.51 V |
| clock at the latch gates, differential slope at the crossing | 7.3 mV/ps | 5.3 mV/ps |
| latch output, differential slope at the crossing | 3.8 mV/ps | 3.4 mV/ps |

These come from plain ngspice decks in build/quad4 (the bench with the corner header that `signoff sim` writes and the inner nodes added to wrdata), schematic. The clock slope at the latch gates is 27 % lower than in attempt 3, not twice as high. If the slope scales with the second stage's tail current, doubling the attempt 3 slope into four times the gate load needs a tail of about 5.5 mA instead of 2 mA, which puts the quadgen about 4 mW over the 3.5 mW allowed for this attempt. This estimate was not simulated.

## Converters and drivers

Each latch output is coupled through cap_cmim (about 200 fF) into a first inverter (12/24 um, the pMOS as four 6 um instances) that is biased at its own switching point by an rppd feedback resistor of about 13 kohm. The chain fed from in gives ck0 and the chain fed from ip gives ck180, so three inversions keep the polarity. The coupling settles with a time constant of about 1 ns. The first inverter drives a second inverter (18/36 um) and the driver (30/54 um). Weak inverters (8/16 um) couple the two second-stage nodes of each pair, so the falling edge of each output is pulled toward the rising edge of its complement. The residual duty cycle is set by the driver p to n ratio of 1.8, which puts the nominal duty cycle within 0.6 % of 50 % at all three corners.

The self-bias holds the mean of each first-stage output equal to the mean of its input. Because the output is clipped, this removes only about half of the first stage's threshold offset from the edge time, but it removes the level offsets of the latch and the whole offset of a converter stage, which the first attempt had in its place.

## Enable

en low pulls the local tail gate line (nbl) to vss and opens its pass device from nb, which turns off every tail, both clock buffer stages and the clock bias reference. In each pair, en low also opens the feedback resistors through small transmission gates and pulls the input of the first inverter to a rail, so the two chains of each pair park at opposite levels (ck0 and ck90 low, ck180 and ck270 high) and the coupling inverters do not fight the second stage. Dummy devices give both chains the same parking load.

## Testbench

benches/quad.sp drives a vcobuf instance from a 3.36 GHz differential source (0.5 V peak to peak a side around vdd/2, 60 ps edges, 100 ohm). The vcobuf output, with 10 fF of wire estimate a side, clocks the quadgen, and each output carries 250 fF. The nb_cml line of the bias block sets the vcobuf and quadgen tails, so they follow the corner as in the loop. en comes from a kit inverter and drives both the bias block and the quadgen. The source starts both sides at the common mode so that every coupling capacitor starts balanced. A noiseless nominal run stays on the balanced operating point of the latch loop, so the first latch starts with .ic at vdd - 0.21 V and vdd - 0.27 V. These levels are close to the running mean of the latch outputs, which keeps the start-up step on the data coupling capacitors small.

The deck runs 15.9 ns and writes the four clocks, the vcobuf output pair, v(vddq) and i(vsupq) to quad.txt in its run folder. The source stops after 48 cycles, so the static current can be taken from 15.0 to 15.9 ns. The post script `python3 -m bendiv.quad` measures six output cycles from the first ck0 rising edge after 9.5 ns, when the coupling networks have settled, at vdd/2 crossings. Each output cycle must hold exactly two input cycles and the waveform must reach its stop time. Any failure exits with an error and prints no figure, and a run with en held low ends that way. The measurement and its tests are described in Measurement code, section Quadrature bench.

| Figure | Meaning |
|---|---|
| phase_error_deg | largest absolute deviation from 90 deg of the four rising-edge spacings, each averaged over the six cycles |
| phase_error_signed_deg | the same deviation with its sign, negative for a short spacing (about -180 with I and Q swapped) |
| duty_pct | duty cycle of the output farthest from 50 %, averaged over the six cycles |
| i_quad_ma | quadgen supply current with the clock stopped (latch tails, clock bias, first inverters at their switching point) |
| p_drivers_mw | quadgen supply power while running minus the static part (inverter chains, drivers and their loads) |

On the 20 samples of the slow corner, the script-language measurement that the deck used before and the post script were run on the same waveforms. They agreed within 0.003 deg, 0.001 %, 0.004 mA and 0.005 mW. The attempt 3 figures (section Figures under Attempt 3) were taken with the earlier nb_cml stand-in (a unit sg13_lv_nmos fed from vdd through rppd w=1u l=48u). With the bias block, the attempt 3 design gave the figures below, from `signoff sim` of bench quad (schematic).

| Corner | phase_error_deg | duty_pct | i_quad_ma | p_drivers_mw |
|---|---|---|---|---|
| typ_1p20V_25C | 0.11 | 50.56 | 3.89 | 5.12 |
| slow_1p14V_125C | 0.20 | 50.79 | 3.89 | 3.74 |
| fast_1p26V_m40C | 0.08 | 50.42 | 6.34 | 4.01 |

| Figure | Row | Best sample | Worst sample | Samples outside |
|---|---|---|---|---|
| phase_error_deg | at most 2.0 | 0.78 | 5.02 | 14 of 20 |
| duty_pct | 48 to 52 | 50.83 | 51.88 | 0 of 20 |

The 20-sample set was run at slow_1p14V_125C with `--samples 20 -j 2`. Over its 80 spacings the rms deviation from 90 deg is 1.85 deg, against 1.51 deg with the stand-in. The 80 duty cycles have a mean of 50.7 % and a standard deviation of 0.5 %. i_quad_ma ran from 3.43 to 4.22 and p_drivers_mw from 3.39 to 4.26. Note that the samples are not the same draws as before. Adding the bias block's devices changes every sample's draw, and a run with the bias block present but unconnected and the stand-in still feeding the tails gave an rms of 2.04 deg and 5.53 deg at the worst sample. The change of the worst sample from 3.71 to 5.02 deg is therefore mostly a different sample set, and it shows how loosely 20 samples fix the worst case. The bias block gives 5 % (slow) to 12 % (typ) more static quadgen current than the stand-in did.

With ck0 and ck90, and ck180 and ck270, exchanged at the quadgen instance, the slow nominal run read phase_error_signed_deg = -180.17 with all four spacings near -90 deg. A run stopped at 15.0 ns made the post script fail on the stop time, and signoff reported the run as failed.

## Results

All figures below are schematic and come from the present design (attempt 4) on the bench with the bias block. Nominal rows come from `signoff sim` of bench quad with `--samples 0`, one run a corner. Every run divided by two and gave the four phases at 1.68 GHz.

| Corner | phase_error_deg | duty_pct | i_quad_ma | p_drivers_mw | quadgen power (mW) |
|---|---|---|---|---|---|
| typ_1p20V_25C | 0.12 | 50.52 | 5.29 | 6.81 | 13.2 |
| slow_1p14V_125C | 0.23 | 50.43 | 6.90 | 2.93 | 10.8 |
| fast_1p26V_m40C | 0.09 | 50.31 | 7.33 | 7.11 | 16.4 |

The quadgen power is i_quad_ma times the supply plus p_drivers_mw, the whole supply power while running. The split between the two figures moves with the state that the chains settle in after the clock stops, while the running current moves much less (9.40 to 9.59 mA at slow across the mismatch samples below, against 4.83 to 7.09 mA for i_quad_ma alone). Against attempt 3 on the same bench, the quadgen takes 3.4 mW more at typ, 2.6 mW more at slow and 4.4 mW more at fast. The loop read 16.9 mW at typ in the clean-clone CI run of f896c85, so it should read about 20.3 mW with this design, against the 50 mW limit. The loop has not been rerun with it.

The 20-sample mismatch set at the slow corner comes from `signoff sim` of bench quad with `--samples 20 -j 2` (build/sim_quad). The duty row is met. The quadrature row is missed, and after four recorded attempts it stays listed as unmet with its best figure, 4.37 deg at the worst sample.

| Figure | Row | Best sample | Worst sample | Samples outside |
|---|---|---|---|---|
| phase_error_deg | at most 2.0 | 0.82 | 4.37 | 10 of 20 |
| duty_pct | 48 to 52 | 50.43 | 51.46 | 0 of 20 |

Over the 80 spacings of the set, the rms deviation from 90 deg is 1.59 deg, against 1.85 deg for attempt 3 on the same bench. The part that alternates between the I-to-Q and Q-to-I spacings fell from 1.41 to 1.00 deg rms. The 80 duty cycles have a mean of 50.3 % and a standard deviation of 0.5 %, and the lowest is 49.07 %.

With en held low (plain ngspice deck build/quad4/quad_disabled.sp, the bench with the enable inverter input tied to vdd), ck0 and ck90 sit at vss and ck180 and ck270 at vdd, and the quadgen draws 0.21 uA at typ and 2.3 uA at slow with the clock stopped, and 0.22 uA and 2.3 uA with it running. The larger latch and buffer devices leak more at 125 C than those of attempt 3 (0.6 and 1.1 uA).

## Attempt 4

The design review (F11) split each sample's spacings of attempt 3 into a part that alternates between the I-to-Q and Q-to-I spacings and a remainder, and found the alternating part (1.30 deg rms) larger than the remainder (0.77 deg). One-sigma moves of single parameters put 26 % of the variance in the threshold of the latch clock pair, 11 % in its length and 24 % in the length of the first inverters' pMOS. Attempt 4 therefore changed the following, and nothing else.

| Part | Attempt 3 | Attempt 4 |
|---|---|---|
| latch clock pair | 16/0.13 um, ng=8 | 32/0.26 um, ng=16 |
| latch tail | 64/0.5 um, ng=16 | 112/1.2 um, ng=28 |
| clock drive | vcobuf straight into the coupling capacitors | two-stage CML buffer (section Clock buffer) |
| clock coupling | 430 fF, 2.6 kohm (1.1 ns) | 1.7 pF, 1.3 kohm (2.2 ns) |
| first inverter pMOS | one 24 um instance, ng=8 | four 6 um instances, ng=2 |

The design was chosen from plain ngspice decks in build/quad4 at the slow corner, made as in attempt 3. The deck reproduces the signoff figures sample by sample (attempt 3 sample 4 read 5.0185 deg in both, and attempt 4 samples 1 to 8 agree with the 20-sample set). Seeds are 1 to 8 unless noted, and a different device list gives different draws for the same seed.

| Variant | rms spacing deviation (deg) | alternating part (deg) | worst sample (deg) |
|---|---|---|---|
| attempt 3 | 1.84 | 1.57 | 5.02 |
| attempt 4 (adopted) | 1.54 | 1.27 | 3.30 |
| attempt 4, every chain device as ng=2 instances | 1.77 | 1.01 | 3.87 |
| the same, and the latch pairs and clock devices as ng=2 instances | 1.46 | 1.02 | 4.16 |
| attempt 4, second inverter 24/48 um | 1.43 | 1.19 | 3.06 |
| attempt 4, first inverter 16/32 um and second inverter 24/48 um | 1.37 | 1.16 | 2.73 |

Splitting into ng=2 instances keeps the drain area of each node, unlike the splits of attempt 3, and still gave no clear gain, so the splits were left out.

The two resized variants keep the device list of the adopted design, so each seed draws the same offsets, and the second one read lower on seven of the eight samples. The gain is real but small, and it costs 0.7 mW more at typ (4.1 mW over attempt 3, against the 3.5 mW allowed), with the lowest duty cycle at slow down to 48.96 %. The variant with the larger second inverter alone costs 0.3 mW and read lower on only four of the eight samples. Neither was adopted, and both still left four of eight samples outside the row.

Five buffer variants were run once at slow nominal before the adopted one. A single stage with a 32 um pair, 2.4 mA and about 230 ohm loads (with a 128/1.0 um latch tail, which gives 30 % more latch current at slow) and the same stage with a 48 um pair did not divide. The vcobuf could switch neither pair fully, and the wider pair also slowed the vcobuf to 6.3 mV/ps. A single stage with 2.8 mA and about 190 ohm loads divided with 5.0 mV/ps at the latch gates. Two stages with 0.6 and 2.0 mA and a 24 um second pair divided with 4.7 mV/ps, and two stages with 0.6 and 2.2 mA and about 190 ohm loads did not divide, with 4.5 mV/ps. The latch with the larger clock devices therefore stops dividing near 4.5 mV/ps at slow, and the adopted design (5.3 mV/ps) has little margin there.

With the Q latch's clock pair put back at 16/0.13 um and the I latch left at 32/0.26 um (plain deck, outside CI), the slow nominal run read 2.06 deg, with the spacings alternating between 92.1 and 88.0 deg, and seeds 1 to 8 gave 1.87 deg rms (alternating part 1.74 deg) and 4.43 deg at the worst sample. The bench therefore sees a clock pair that differs between the two latches, mostly as a steady offset from the unequal delays.

### Where the error sits

With mismatch on one group of the attempt 4 design, and on the vcobuf and bias block, the spread was as follows (seeds 1 to 6, so each figure is uncertain by about 15 %).

| Group with mismatch | rms spacing deviation (deg) | alternating part (deg) |
|---|---|---|
| clock buffer | 0.19 | 0.12 |
| latch clock pair | 0.45 | 0.42 |
| latch loads, sense and hold pairs and tail | 0.48 | 0.41 |
| first stage | 0.71 | 0.54 |
| second stage | 1.00 | 0.33 |
| complementary coupling | 0.43 | 0.07 |
| drivers | 0.51 | 0.19 |
| all of quadgen_pair | 1.58 | 0.88 |

The latch and its clock now add about 0.66 deg rms, down from about 1.1 deg for the review's 37 % of the attempt 3 variance, while the output chains add about 1.4 to 1.6 deg and dominate. A delay difference between the I and Q chains also alternates, so the review's split put part of the chains' error on the latch. The row needs about 0.75 deg rms for 2.0 deg at the worst of 20 samples. The chains alone are about twice that, and they are set by threshold and length offsets turned into time by slow edges (3.4 mV/ps at the latch output at slow, and about 4 mV/ps at the first-stage output in attempt 2). In attempts 3 and 4, resizing, splitting and lengthening these stages left the whole spread between 1.37 and 2.73 deg rms in eight-sample sets, never near 0.75 deg. A further attempt would need an output path whose edge time does not set its offset error, for example a phase correction after the drivers, and the doubled clock slope, which needs about 4 mW more than this attempt's budget.

## Attempt 3

The first inverter was doubled to 12/24 um and the second inverter was raised to 18/36 um. Nothing else was changed. A larger first stage has a smaller threshold offset for the slow latch edge it sees, and it drives the second stage harder. The static current rose by about 0.2 mA and the driver power by about 0.4 mW at typ.

The change was chosen from the runs below, made with plain ngspice decks in build/quad3 at the slow corner with mismatch on every device (seeds 1 to 8 unless noted). The deck is the bench with the corner header that `signoff sim` writes, and it reproduces the signoff figures of attempt 2 sample by sample. With eight samples the rms figure is uncertain by about 15 %.

| Variant, changed from attempt 2 | rms spacing deviation (deg) |
|---|---|
| none | 1.94 |
| first inverter 9/18 um | 1.54 |
| first inverter 12/24 um | 1.64 |
| first inverter 12/24 um, second inverter 18/36 um (adopted) | 1.51 |
| first and second inverters at l=0.2u, widths raised by 1.5 | 2.73 |
| drivers split into six instances | 2.22 |
| latch, inverter, coupling and driver devices split into two to six instances | 2.72 |
| second stage as two half inverters driven by adjacent phases (six samples) | 3.09 |
| latch tails raised to 1.2 mA with loads of about 470 ohm | no division at nominal |

The longer channels were tried because the 2 nm length offset is a smaller fraction of 0.2 um, but the slower inverters turn every remaining offset into more time and the spread grew. In the interpolating second stage, the two halves drive in opposite directions between the edges of adjacent phases (149 ps apart). The crossing of the mixed node then follows the strength ratio of the halves, which amplifies their mismatch instead of averaging the phases. The latch variant lost its output edges at the nominal slow run and was not pursued.

### Figures

All figures below are schematic and come from the attempt 3 design with the earlier nb_cml stand-in. Nominal rows come from `signoff sim` of bench quad with `--samples 0`.

| Corner | phase_error_deg | duty_pct | i_quad_ma | p_drivers_mw |
|---|---|---|---|---|
| typ_1p20V_25C | 0.15 | 50.56 | 3.47 | 5.71 |
| slow_1p14V_125C | 0.19 | 50.67 | 3.71 | 3.97 |
| fast_1p26V_m40C | 0.10 | 50.31 | 5.72 | 4.88 |

The 20-sample mismatch set at the slow corner comes from `signoff sim` of bench quad with `--samples 20 -j 1`, as `signoff run` makes it. The duty row was met and the quadrature row missed, with 3.71 deg at the worst sample.

| Figure | Row | Best sample | Worst sample | Samples outside |
|---|---|---|---|---|
| phase_error_deg | at most 2.0 | 0.49 | 3.71 | 8 of 20 |
| duty_pct | 48 to 52 | 50.64 | 51.24 | 0 of 20 |

Over the 80 spacings of the set, the rms deviation from 90 deg was 1.51 deg (1.8 deg in attempt 2). The 80 duty cycles had a mean of 50.6 % and a standard deviation of 0.3 %. i_quad_ma ran from 2.61 to 3.82 and p_drivers_mw from 3.87 to 5.23. The attempt 3 quadgen took about 9.9 mW at typ, so the loop stays far below the 50 mW limit.

With en held low (plain ngspice deck build/quad3/quad_disabled.sp, the bench with the enable inverter input tied to vdd), ck0 and ck90 sat at vss and ck180 and ck270 at vdd. The quadgen then drew 0.06 uA at typ and 0.6 uA at slow with the clock stopped, and 0.4 uA and 1.1 uA with the clock running.

### Split instances

Each group was split on its own, with mismatch left on that group only (seeds 1 to 6). Splitting lowers each group's own contribution, most clearly in the drivers, where the length offset dominates.

| Group with mismatch | One instance (deg) | Split | Split (deg) |
|---|---|---|---|
| latch pairs and clock devices | 1.58 | four | 1.11 |
| first inverters | 1.61 | four | 1.33 |
| second inverters | 1.22 | four | 1.11 |
| complementary coupling | 0.36 | four | 0.36 |
| drivers | 0.76 | six | 0.32 |

A DC deck (build/quad3/drawtest) with two instances of one subcircuit, each holding six equal nMOS devices, showed twelve different currents, so the kit draws every instance independently inside repeated subcircuits as well. The same deck showed that an ng=1 device carries about 15 % more current than an ng=2 device of the same total width, so a split that changes the finger count also changes the nominal drive. With every group split and mismatch everywhere, the spread still grew (2.72 deg against 1.94 deg). The likely cause is the extra end diffusion that each separate instance adds to the internal nodes, because the kit computes the source and drain areas of every instance with its own end diffusions. This slows the edges, like the l=0.2u variant above, and more time error then comes from every offset that the split does not average. This explanation was not confirmed by a run with the junction areas held at their unsplit values.

### Not tried

A linear or resistively loaded first stage, a second AC-coupled self-biased stage and a differential input stage on ip and in were not tried in this attempt. The remaining rms deviation (1.51 deg) is about twice what the row needs (about 0.7 deg). The runs above suggest that the remaining error scales with the edge times of the first two stages rather than with device count, so a route to the row would have to shorten those edges or correct the phases after the drivers.

## Attempt 2

The first attempt (below) missed both rows, with 19 of 20 samples outside the quadrature row. Its breakdown showed that the CML-to-CMOS converters and the first inverters, which see the slow CML edges, contributed as much as the latches. Runs with plain ngspice decks in build/quad2 on the attempt 1 design, at the slow corner with mismatch, gave the following split (four samples each, so each figure is rough).

| Mismatch left on | rms spacing deviation (deg) |
|---|---|
| every device | 3.3 |
| vcobuf only | 0.07 |
| vcobuf and the quadgen passives | 0.86 |
| vcobuf and the latch load resistors | 0.55 |

The vcobuf adds almost nothing, and the latch loads add about 0.55 deg through the level offset they give the converters. The converters were therefore replaced by AC coupling into self-biased inverters, which removes the latch level offsets and the converter offsets together and shortens the path by one stage. The converter tails (1.6 mA at typ) are no longer drawn, and the first inverters take about the same current at their switching point. The complementary coupling was doubled and the driver ratio was set again for the new chain. The testbench window was moved from 7.5 to 9.5 ns, because the data coupling still moved the spacings by up to 1 deg at 7.5 ns.

With mismatch left on one group at a time on this design (four samples each), the rms spacing deviation was 0.9 deg for the latches, 1.6 deg for the first stage, 1.4 deg for the second stage and coupling, 0.6 deg for the drivers and 0.3 deg for the enable and clock bias. The first and second stages still dominate. The first stage keeps about half of its offset, as explained above, and the second stage switches on the slow first-stage output (about 4 mV/ps at the slow corner).

A variant that split every latch, inverter and driver device into two to five separate instances, to average the length offset that the kit draws once per instance, was run once as a 20-sample set. It gave 2.3 to 10.1 deg, worse than the design above, which repeats what attempt 1 saw. A DC test with eight equal nMOS instances confirmed that the kit draws each instance independently, so the cause lies elsewhere and was not found. That variant also had half the complementary coupling, a smaller second stage and bigger latch loads, so the split alone is not proven to be the cause.

The attempt 2 design had a first inverter of 6/12 um and a second inverter of 12/24 um, with everything else as described above. Its nominal rows came from `signoff sim` of bench quad with `--samples 0`, and its 20-sample set from `--samples 20 -j 1`.

| Corner | phase_error_deg | duty_pct | i_quad_ma | p_drivers_mw |
|---|---|---|---|---|
| typ_1p20V_25C | 0.19 | 50.23 | 3.26 | 5.29 |
| slow_1p14V_125C | 0.33 | 50.55 | 3.46 | 3.80 |
| fast_1p26V_m40C | 0.13 | 49.86 | 4.92 | 4.75 |

| Figure | Row | Best sample | Worst sample | Samples outside |
|---|---|---|---|---|
| phase_error_deg | at most 2.0 | 0.41 | 4.26 | 11 of 20 |
| duty_pct | 48 to 52 | 50.37 | 51.39 | 0 of 20 |

Over the 80 spacings of the set, the rms deviation from 90 deg was 1.8 deg. i_quad_ma ran from 2.75 to 3.74 and p_drivers_mw from 3.48 to 4.61. The quadgen took about 9.2 mW at typ. At the slow corner a steady error of about 0.3 deg remained in both complementary pairs, which was not traced.

### Next steps

The quadrature row was missed by 2.26 deg at the worst sample. Meeting it needs the rms spacing deviation to fall from 1.8 to about 0.7 deg. The remaining error sat in the first and second stages, which both switch on slow edges. The following were proposed for the next attempt:

- a first stage that stays linear (lower coupling ratio or a resistive load), so that its self-bias lands exactly on its switching point and cancels its whole offset
- a second AC-coupled self-biased stage in place of the second inverter
- an input stage that senses the differential crossing of ip and in instead of each side against its own mean
- the cause of the worse spread with split instances, with one change at a time

## Attempt 1

The first attempt used a CML-to-CMOS converter for every output and a three-inverter chain behind it. Its record is kept below as it was written. Each converter was an nMOS pair (12 um) with a pMOS mirror load (12 um, l=0.2u) on an 8-unit tail (400 uA at typ), and each converter output drove a footed first inverter (2.5/5 um), a second inverter (10/20 um) and the driver (24/66 um). Weak inverters (4/8 um) coupled the two second-stage nodes of each pair, and the driver p to n ratio was 2.75. It was measured with a window from 7.5 ns and the first latch set with .ic at vdd and vdd - 0.4 V.

| Corner | phase_error_deg | duty_pct | i_quad_ma | p_drivers_mw |
|---|---|---|---|---|
| typ_1p20V_25C | 0.029 | 49.72 | 3.15 | 6.43 |
| slow_1p14V_125C | 0.041 | 50.10 | 2.54 | 5.47 |
| fast_1p26V_m40C | 0.027 | 49.52 | 3.99 | 7.28 |

| Figure | Row | Best sample | Worst sample | Samples outside |
|---|---|---|---|---|
| phase_error_deg | at most 2.0 | 1.99 | 10.04 | 19 of 20 |
| duty_pct | 48 to 52 | 50.51 | 46.69 | 5 of 20 |

Over the 80 spacings of the set, the rms deviation from 90 deg was 3.5 deg. The 80 duty cycles had a mean of 50.1 % and a standard deviation of 1.2 %. i_quad_ma ran from 2.49 to 2.58 and p_drivers_mw from 5.43 to 5.52. The same set with the bench's own CML driver in place of vcobuf (and a driver p to n ratio of 3) gave 0.59 to 7.41 deg and 48.70 to 53.30 %.

The following runs of attempt 1 were made once with plain ngspice decks in build/quad, outside signoff, on the nominal models with the same testbench.

| Run | phase_error_deg | duty_pct | i_quad_ma | p_drivers_mw |
|---|---|---|---|---|
| slow models, passives bcs, 1.14 V, -40 C | 0.059 | 50.86 | 2.90 | 5.36 |
| fast models, passives wcs, 1.14 V, 125 C | 0.022 | 49.73 | 3.02 | 6.08 |
| slow_1p14V_125C, 4.0 GHz input | 0.067 | 49.04 | 2.54 | 6.45 |
| slow_1p14V_125C, 4.5 GHz input | 0.17 | 47.24 | | |

Both crossed corners divided and stayed within 1 % of 50 % duty. The output edges (20 to 80 %, ck0 into 250 fF) were 29 ps rising and 34 ps falling at typ, 40 and 48 ps at slow, and 21 and 25 ps at fast. With en low, ck0 and ck90 sat at vss, ck180 and ck270 at vdd, and the quadgen drew 0.8 uA at typ and 2.3 uA at slow.

### Budget

The architecture budget was 1.6 mA for the CML part and 2.5 mW for the drivers at typ. The design draws 3.15 mA and 6.4 mW. The four 250 fF loads alone take 2.4 mW at 1.2 V and 1.68 GHz. The CML current was doubled from the first cut because that halved the spread of the phase spacings under mismatch. The quadgen then takes about 10.2 mW at typ, against 4.4 mW in the budget, which still leaves the loop far below the 50 mW limit.

### First cut

The first cut used 400 uA latch tails with 8 um pairs, 200 uA converters with 6 um pairs and drivers of 20/50 um, about 1.6 mA in all. It was run with a bench-local CML driver in place of vcobuf.

| Run | phase_error_deg | duty_pct | i_quad_ma | p_drivers_mw |
|---|---|---|---|---|
| typ_1p20V_25C, nominal | 0.007 | 49.95 | 1.57 | 5.21 |
| slow_1p14V_125C, nominal | 0.022 | 49.80 | 1.23 | 4.48 |
| slow_1p14V_125C, 5 mismatch samples | 5.2 to 13.2 | 43.3 to 49.7 | 1.26 to 1.29 | 4.44 to 4.50 |

### Design failures

| Failure | Cause | Fix |
|---|---|---|
| Outputs never toggled in the nominal run | the loop sat on its balanced operating point, which a noiseless run never leaves | the bench sets the I latch with .ic |
| Latch outputs equal, no division | clock at the data common mode, so the off clock device conducted and the tail sat at 0.13 V | clock AC coupled and rebiased lower |
| Latch swing 0.23 V at slow | tail in triode with the clock bias at 0.77 V, and 4 um pairs with too little gain | clock bias raised to about 0.87 V, pairs and loads resized |
| Phase spacings off by 1.9 deg after start, decaying with a time constant of about 2.5 ns | the source started at its low level, so the coupling capacitors started unbalanced | source starts at the common mode, bias resistor lowered, window starts at 7.5 ns |
| Duty cycle 42.4 % at typ | rise and fall asymmetry of the single-ended converter | complementary coupling and driver p to n ratio |
| Edges moved by 25 to 78 deg under mismatch at slow | coupling inverters on the first stage formed a latch on the slow converter output, with hysteresis | coupling kept on the second stage only |
| 4.8 mA drawn while disabled | both chains parked at the same level, so the coupling inverters fought the second stage | chains parked at opposite levels with a footed first stage |
| 0.4 mA drawn while disabled | the pull-down on the complementary converter output fought the converter's own pMOS load | park on the first stage instead of the converter |
| 0.4 deg systematic quadrature error | parking devices on one chain only | dummy devices on the other chain |

### Quadrature under mismatch

The quadrature row is not met. The nominal spacings are within 0.05 deg, so the error is mismatch. To find its sources, mismatch was switched off (mm_ok=0) in all devices except one group, on the present sizes before the enable rework, for three samples at the slow corner.

| Group left with mismatch | rms spacing deviation (deg) |
|---|---|
| latches | 1.45 |
| converters | 1.58 |
| first stage | 1.49 |
| second stage and coupling | 0.75 |
| drivers | 0.53 |

Every stage contributes, and no single device dominates. The path from the latch output to a clock output takes about 320 ps at the slow corner, more than half the output period. In the kit's statistical models, the length and width offsets (2 nm and 4 nm, one draw per instance) do not shrink with device size. With those two offsets set to zero, the rms deviation fell from about 3 deg to about 1.8 deg in three samples, so they account for more than half of the variance. A 2 nm length offset is a drive error of about 1.5 % at l=0.13u, and it acts on the whole path delay. Doubling every current and width (the current design) halved the spread. A further scaling by 1.5 gave no improvement. Splitting multi-finger devices into separate single-finger instances made the spread worse (about 10 deg rms over six samples), which was not explained.

Meeting 2 deg at the worst of 20 samples needs the rms spacing deviation near 0.7 deg, about five times lower than the 3.5 deg of the set above. The duty row would follow, since its spread comes from the same chains. The likely routes are a much shorter CMOS path after the last point where the phases are set, or a correction that acts after the drivers, such as phase averaging between the four chains. Neither was tried.

## Not done

The 20-sample mismatch sets were run at the slow corner only, since both rows are held there. The crossed corners and the 4.0 and 4.5 GHz inputs were run on attempt 1 only and were not repeated on attempts 2 to 4. The disabled state was checked on attempts 1, 3 and 4. The whole loop has not been run with the attempt 4 design, so its power and lock with it are not measured. Jitter of the quadgen was not estimated.
