# bendiv fractional-N PLL with quadrature outputs

bendiv is a fractional-N PLL with a quadrature phase generator, delivered as hard IP for the PHY of
a wide stacked-memory interface on IHP SG13G2 at 1.2 V. A 125 MHz reference locks a complementary
LC oscillator anywhere in 3.20 to 3.36 GHz, and a CML divide-by-2 gives four clock phases at 1.60
to 1.68 GHz, each driving 250 fF of clock spine. A 16-bit fraction sets the rate in steps of 1.9
kHz of oscillator frequency. The IP calibrates itself after enable and reports lock through a
register and a lock output.

## Features

- Oscillator from 3.20 to 3.36 GHz at every corner, in 16 bands that overlap by at least 25 %
- Four phases (ck0, ck90, ck180, ck270) at half the oscillator frequency, CMOS into 250 fF each
- Type-II, third-order charge-pump loop with a closed-loop bandwidth of 1.0 to 2.5 MHz
- MASH 1-1-1 modulator clocked by the divider output, N.f from 25.6 to 26.88 in operation
- Pulse-swallow divider around an MCML 4/5 prescaler whose third flip-flop is powered down while
  it divides by 4
- Band search by counting, loop-gain measurement with pump-current trim, lock and loss-of-lock
  detection, all in synthesisable logic
- A single supply of 1.2 V, from -40 to 125 C

## Overview

The reference is buffered once and clocks the phase-frequency detector, the charge pump's offset
gate and the reference window. The tri-state detector drives a cascoded charge pump with a dummy
branch, whose current is set by the bias block's V/R line and scaled by icp_trim as 0.5 + 0.1 x
code. The pump works into a passive second-order filter in rppd and cap_cmim, and the filter
voltage (vctrl) tunes the oscillator's MOS varactor. A 4-bit cap_cmim bank selects the band. The
coil is a pi model with a Q of 10 outside the drawn area.

Two CML buffers take the tank's swing. One feeds the quadrature generator, two CML latches in a
divide-by-2 loop with CMOS drivers, and the other feeds the feedback divider. The divider is the
MCML 4/5 prescaler, a CML-to-CMOS converter and TSPC program and swallow counters that give
M = 4N + A from 20 to 34. The modulator loads a new modulus every divider cycle.

A window monitor compares vctrl with the pump's working range (0.30 V to vdd - 0.30 V) and flags
vctrl outside it on vc_low and vc_high. The reference window (refwin) is the buffered reference
delayed by 2.4 to 4.0 ns, and the lock detector samples fdiv with it.

The control logic holds the register block, the sequencer, the band search, the gain measurement,
the lock detector and the modulator. After enable it waits for the bias, searches the band with
vctrl held at vref (0.35 V at 1.2 V), counts the oscillator at two hold voltages to measure the
loop gain, trims the pump current, releases the loop and asserts lock. Lock is dropped on a phase
slip, on vctrl leaving the window, or on a stopped reference or divider. After three failed
attempts the sequencer stops with cal_fail set.

## Pins

The IP has the following pins.

| Pin | Direction | Domain | Meaning |
|---|---|---|---|
| vdd | supply | | 1.2 V |
| vss | supply | | ground |
| ref | input | | 125 MHz CMOS reference, into the analog part's reference buffer and to the logic as clk_ref |
| rst | input | asynchronous | reset of the logic, active high |
| reg_addr[2:0] | input | clk_ref | register address |
| reg_wdata[15:0] | input | clk_ref | write data |
| reg_we | input | clk_ref | write enable, one write a cycle |
| reg_rdata[15:0] | output | clk_ref | read data of reg_addr, combinational |
| lock | output | clk_ref and fdiv | loop locked |
| cal_fail | output | clk_ref | three attempts failed |
| ck0, ck90, ck180, ck270 | output | oscillator / 2 | quadrature clocks, ck90 lagging ck0 by a quarter period |
| vctrl | analog | | control voltage, for test only |

The analog part (`top/bendiv.spice`) and the logic (`rtl/bendiv_ctrl.sv`) are joined by the
signals below. The logic's outputs enter the analog part through kit buffers placed in it.

| Signal | From | Domain | Meaning |
|---|---|---|---|
| en | logic | clk_ref | enables the bias, the oscillator, the quadrature generator and the window monitor |
| band3..band0 | logic | clk_ref | oscillator band, band 0 lowest |
| icp3..icp0 | logic | clk_ref | pump current 50 uA x (0.5 + 0.1 x code) |
| hold | logic | clk_ref | ties vctrl to vref (0.35 V at 1.2 V) |
| hold_hi | logic | clk_ref | with hold, ties vctrl to vref_hi (0.80 V at 1.2 V) |
| n3..n0, a1..a0 | logic | fdiv | modulus M = 4n + a, loaded at each reload of the counters |
| fdiv | analog part | | divider output, clocks the modulator |
| refwin | analog part | | reference delayed 2.4 to 4.0 ns, samples fdiv in the lock detector |
| vc_low, vc_high | analog part | asynchronous | vctrl below 0.30 V or above vdd - 0.30 V |

After reset and release, en is 0, band 8, icp_trim 5, hold 1, hold_hi 0, n and a 6 and 2
(M = 26), and lock and cal_fail 0.

## Registers

All registers are on clk_ref. A write is refused when its value is out of range, when it sets a
reserved bit of ctrl, or when it goes to status or to a reserved address. A refused write sets
bad_write and changes nothing else, and the next accepted write clears bad_write.

| Address | Register | Bits | Field | Reset | Description |
|---|---|---|---|---|---|
| 0 | ctrl | 0 | enable | 0 | starts the sequence, clearing it stops the sequencer, drops en and clears cal_fail |
| | | 1 | restart | 0 | one-cycle strobe, reads 0 |
| | | 2 | band_override_en | 0 | use band_override instead of searching |
| | | 6:3 | band_override | 8 | |
| | | 7 | loop_gain_cal_en | 1 | 0 skips the gain measurement and keeps icp_trim at 5 |
| | | 15:8 | reserved | 0 | a write with any of them set is refused |
| 1 | nint | 4:0 | integer part | 26 | 23 to 30 accepted |
| 2 | frac | 15:0 | fraction | 0 | an accepted write sends nint and frac to the modulator as one word |
| 3 | status | 0 | lock | | read only, the reference-domain lock flag |
| | | 1 | searching | | band search or gain measurement running |
| | | 2 | cal_fail | | |
| | | 3 | bad_write | | |
| | | 7:4 | band | | |
| | | 11:8 | icp_trim | | |
| 4 to 7 | reserved | | | | read 0, writes refused |

The oscillator runs at 125 MHz x (nint + frac / 65536). A new word is written as nint first and
then frac, and a change of the fraction alone needs only the write of frac. The word reaches the
modulator through a handshake into the fdiv domain, so nint and frac change together on one fdiv
edge.

## Start-up sequence

| Step | Reference cycles | vctrl |
|---|---|---|
| bias | 256 | vref |
| band search, 4 steps | 4 x (16 + 256 + 1) + 2 | vref |
| gain measurement at vref_hi, then at vref | 2 x (256 + 2048) | vref_hi, vref |
| trim | about 32 | vref |
| wait for lock | 512 to 1024 | loop |
| lock confirmed | 1024 after lock | loop |

Lock is asserted when the difference between reference and fdiv edges has stayed within +-2 for
256 cycles, fdiv has lain inside the reference window for 512 cycles in a row and neither monitor
flag is set. The lock transient is plotted below.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.14 | 1.20 | 1.26 | V |
| Temperature | -40 | 25 | 125 | C |
| Reference frequency | | 125 | | MHz |
| Oscillator frequency | 3.20 | | 3.36 | GHz |
| Output frequency (ck0 to ck270) | 1.60 | | 1.68 | GHz |
| Load on each output | | 250 | | fF |
| N.f in operation | 25.6 | | 26.88 | |

The IP is simulated at three corners, each combining process, supply and temperature.

<!-- generated by python3 -m bendiv.datasheet (make datasheet), corners: edit the generator, not the table -->
| Corner | Process | vdd (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| typ_1p20V_25C | tt | 1.2 | 25 | typical |
| slow_1p14V_125C | ss | 1.14 | 125 | wcs |
| fast_1p26V_m40C | ff | 1.26 | -40 | bcs |
<!-- end of generated corners -->

## Performance

Every row of the specification is listed below with its limit and the figure at each corner. The
table is generated by `make datasheet` (`python3 -m bendiv.datasheet`) from a signoff run's
report.json and spec/values.csv in `build/signoff/bendiv` and `build/signoff/prescaler` and from
the limits files, and is rewritten whenever it runs. The bench and netlist column says how each
figure was made. Schematic means the hand-written netlists with junction areas and estimated wire
loads. Extracted prescaler means that the drawn prescaler's extracted netlist (capacitance only)
replaced its schematic in that bench. Model means the behavioural loop fitted to transistor runs
at the same corner. The status is signoff's judgement of the row in the same run.

<!-- generated by python3 -m bendiv.datasheet (make datasheet), rows: edit the generator, not the table -->
Figures from clean-clone CI run of c33af99. A range gives the least and greatest value printed at the corner (targets across the band, or mismatch samples). n/a marks a corner at which the specification does not hold the row. The margin is the worst value's distance from its limit over every corner, negative where the limit is missed.

| Row | Condition | Limit | typ_1p20V_25C | slow_1p14V_125C | fast_1p26V_m40C | Margin | Bench and netlist | Status |
|---|---|---|---|---|---|---|---|---|
| band_low_edge | schematic: lowest frequency of band 0 with the control voltage at the low end of the pump's range | at most 3.2 GHz | 3.034 | 2.935 | 3.133 | 0.0672 GHz | osc, schematic | met |
| band_high_edge | schematic: highest frequency of band 15 with the control voltage at the high end of the pump's range | at least 3.36 GHz | 3.636 | 3.56 | 3.686 | 0.2 GHz | osc, schematic | met |
| band_overlap | schematic: least overlap of two adjacent bands, as a share of the narrower band's span | at least 25 % | 58.6 | 57.44 | 51.82 | 26.8 % | osc, schematic | met |
| prescaler_speed | wrong output periods at 3.20, 3.36 and 4.0 GHz input, both moduli, under the modulator's sequence at fraction 0.6 | at most 0 periods | n/a | 0 | n/a | 0 periods | divider, schematic, extracted prescaler | met |
| prescaler_power_down | prescaler supply current in divide-by-4 as a share of divide-by-5, at 3.36 GHz input | at most 72 % | 68.87 | 69.18 | 68.36 | 2.82 % | divider, schematic, extracted prescaler | met |
| bandwidth | model: closed-loop -3 dB bandwidth at fraction 0.6 | 1 to 2.5 MHz | 1.233 to 1.683 | 1.39 to 1.811 | 1.274 to 1.832 | 0.233 MHz | model, model fitted at the corner | met |
| phase_margin | model: open-loop phase margin at fraction 0.6 | at least 50 deg | 53.64 to 54.36 | 52.14 to 54.53 | 53.49 to 54.18 | 2.14 deg | model, model fitted at the corner | met |
| jitter | model estimate from device noise: rms jitter integrated from 10 kHz to 62.5 MHz at fraction 0.6 | at most 2 ps | 0.9351 | 1.337 | 0.6961 | 0.663 ps | model, model fitted at the corner | met |
| reference_spur | schematic: spur at 125 MHz offset from the control-line ripple in lock and the measured oscillator gain | at most -42 dBc | -70.01 | -69.81 | -75.3 | 27.8 dBc | pump, schematic, extracted prescaler | met |
| quadrature_error | schematic: largest deviation of any adjacent phase spacing from 90 deg at 1.68 GHz, untrimmed, into 250 fF | at most 2 deg | n/a | 0.6341 to 4.284 | n/a | -2.28 deg | quad, schematic | missed |
| duty_cycle | schematic: duty cycle of each of the four outputs at 1.68 GHz, untrimmed, into 250 fF | 48 to 52 % | n/a | 50.55 to 51 | n/a | 1 % | quad, schematic | met |
| power | transistors: mean supply power of the whole loop over the ten cycles in lock | at most 50 mW | 21.7 | n/a | n/a | 28.3 mW | loop, schematic, extracted prescaler | met |
| lock_typical | settling run on the fitted model, then ten reference cycles on transistors from lock with the right count and a correction of the right sign | at least 10 cycles | 10 | n/a | n/a | 0 cycles | loop, schematic, extracted prescaler | met |
| lock | settling run on the fitted model, then ten reference cycles on transistors from lock with the right count and a correction of the right sign | at least 10 cycles | 10 | 10 | 10 | 0 cycles | loop, schematic, extracted prescaler | met |
| model_agreement | model against transistors: largest difference of the control-voltage response to a reference phase step, as a share of its peak | at most 20 % | 15.83 | 9.95 | 19.19 | 0.81 % | loop, schematic, extracted prescaler | met |
| logic_cases | self-checking cases passed, band search around the model included | at least 6 cases | 10 | n/a | n/a | 4 cases | logic, model around the RTL | met |
| logic_failures | self-checking cases failed, the case where calibration can't succeed included | at most 0 cases | 0 | n/a | n/a | 0 cases | logic, model around the RTL | met |
| logic_reset | outputs that are unknown after reset in the Icarus reset test | at most 0 outputs | 0 | n/a | n/a | 0 outputs | logic, model around the RTL | met |
| logic_setup | worst setup slack after routing, modulator clock at 6.5 ns | at least 0 ns | 0.897 | n/a | n/a | 0.897 ns | flow, drawn layout | met |
| logic_hold | worst hold slack after routing | at least 0 ns | 0.156 | n/a | n/a | 0.156 ns | flow, drawn layout | met |
| logic_routing | detailed-routing DRC markers, antenna violations and unrouted nets | at most 0 violations | 0 | n/a | n/a | 0 violations | flow, drawn layout | met |
| lock_time | model: from reset to lock, band search included | at most 20 us | 53.13 | 52.45 | 53 | -33.1 us | model, model fitted at the corner | missed (stretch) |
| fractional_spur | model: worst fractional spur over the fractions swept near an integer | at most -45 dBc | -73.78 | -73.95 | -73.47 | 28.5 dBc | model, model fitted at the corner | met (stretch) |
| prescaler_area | extracted: bounding box of the drawn prescaler, reported in the datasheet | none | 3595 | n/a | n/a | no limit | prescaler, drawn layout | measured (stretch) |
| modulus_range | wrong output periods at M = 34 (3.20, 3.36, 4.0 GHz) and M = 20 (3.20, 3.36, 3.70, 4.0 GHz), word held by kit buffers | at most 0 periods | 0 | 0 | 0 | 0 periods | range, schematic, extracted prescaler | met |
| divider_fast_hot_low_supply | extracted prescaler: wrong fdiv periods under the modulator at 3.20, 3.36 and 4.0 GHz, fast corner at 1.14 V and 125 C | at most 0 periods | n/a | n/a | 0 | 0 periods | divider, schematic, extracted prescaler | met |
| phase_margin_typ | model: open-loop phase margin at fraction 0.6, typical corner | at least 50 deg | 53.64 to 54.36 | n/a | n/a | 3.64 deg | model, model fitted at the corner | met |
| modulus_range_slow | wrong output periods at M = 34 and M = 20 at the slow corner, word held by kit buffers | at most 0 periods | n/a | 0 | n/a | 0 periods | range, schematic, extracted prescaler | met |
| logic_crossings | routed logic: endpoints timed between two clocks with no declared crossing exception | at most 0 endpoints | 0 | n/a | n/a | 0 endpoints | flow, drawn layout | met |
| refwin_early | schematic: least delay from the buffered reference's rising edge to refwin's | at least 2.4 ns | 3.121 | 3.925 | 2.436 | 0.0355 ns | refwindow, schematic | met |
| refwin_late | schematic: greatest delay from the buffered reference's rising edge to refwin's | at most 4 ns | 3.121 | 3.925 | 2.436 | 0.0749 ns | refwindow, schematic | met |
| vcmon_low_threshold | schematic: farther of vc_low's two switching levels from 0.30 V, 0.1 V/us ramp with ripple on vctrl | at most 40 mV | 12.9 | 28.26 | 26.89 | 11.7 mV | vcmon, schematic | met |
| vcmon_high_threshold | schematic: farther of vc_high's two switching levels from vdd - 0.30 V, 0.1 V/us ramp with ripple on vctrl | at most 40 mV | 12.61 | 24.85 | 28.73 | 11.3 mV | vcmon, schematic | met |
| vcmon_chatter | schematic: output edges beyond one rise and one fall of each output over the ramp with ripple | at most 0 edges | 0 | 0 | 0 | 0 edges | vcmon, schematic | met |
| vcmon_low_outer_threshold | schematic: farther of vc_low_outer's two switching levels from 0.17 vdd, 0.1 V/us ramp with ripple on vctrl | at most 40 mV | 13.71 | 13.47 | 13.2 | 26.3 mV | vcmon, schematic | met |
| vcmon_high_outer_threshold | schematic: farther of vc_high_outer's two switching levels from 0.83 vdd, 0.1 V/us ramp with ripple on vctrl | at most 40 mV | 12.69 | 12.67 | 13 | 27 mV | vcmon, schematic | met |
| vcmon_outer_chatter | schematic: edges of vc_low_outer and vc_high_outer beyond one rise and one fall each over the ramp with ripple | at most 0 edges | 0 | 0 | 0 | 0 edges | vcmon, schematic | met |
| pump_outer_share | schematic: least of the up and down currents at 0.17 vdd and 0.83 vdd as a share of each at vdd/2, at the bench's trim code | at least 90 % | 96.33 | 91.79 | 97.29 | 1.79 % | pump, schematic, extracted prescaler | met |
| locked_from_reset | model: lock asserted from reset with band search and gain measurement within 70 us, without cal_fail | at least 1 flag | 1 | 1 | 1 | 0 flag | model, model fitted at the corner | met |
| bandwidth_logic | model: closed-loop -3 dB bandwidth at the band, icp_trim and vctrl of the lock from reset | 1 to 2.5 MHz | 1.406 | 1.549 | 1.6 | 0.406 MHz | model, model fitted at the corner | met |
| phase_margin_logic | model: open-loop phase margin at the band, icp_trim and vctrl of the lock from reset | at least 50 deg | 54.32 | 53.75 | 54.18 | 3.75 deg | model, model fitted at the corner | met |
| tracking_phase_margin_shift | model: change of the open-loop phase margin when the tracking path (gm into its capacitor, through the tracking varactor) is added to the main loop at the model's lock point | -1 to 1 deg | -0.0025 | -0.0021 | -0.0031 | 0.997 deg | model, model fitted at the corner | met |
| drift_margin | light deck at the corner's process and supply, -40 and 125 C: least distance of vctrl from 0.30 V and vdd - 0.30 V with the tracking path settled, in the band of the lock from reset, at the target and after a word step of one band step either way | at least 30 mV | 115.8 | 184.1 | 241.6 | 85.8 mV | model, model fitted at the corner | met |
| logic_lock_from_reset | case 1: lock from reset at N.f = 26.60 with the gain measurement by 100 us, held 6 us, Icp x Kvco within +-15 % of nominal | at most 0 cases | 0 | n/a | n/a | 0 cases | logic, model around the RTL | met |
| logic_cal_fail_above_band15 | case 2: N.f = 29.2, above band 15, ends in cal_fail after exactly three attempts without lock | at most 0 cases | 0 | n/a | n/a | 0 cases | logic, model around the RTL | met |
| logic_cal_fail_near_band15 | case 3: 0.4 % above band 15 at vdd ends in cal_fail after exactly three attempts without lock | at most 0 cases | 0 | n/a | n/a | 0 cases | logic, model around the RTL | met |
| logic_cal_fail_below_band0 | case 4: N.f = 23, below band 0, ends in cal_fail after exactly three attempts without lock | at most 0 cases | 0 | n/a | n/a | 0 cases | logic, model around the RTL | met |
| logic_band_override | case 5: the searched band overridden locks and keeps its band, a band below the target ends in cal_fail and keeps it | at most 0 cases | 0 | n/a | n/a | 0 cases | logic, model around the RTL | met |
| logic_word_step | case 6: a 10 MHz word step is followed in lock without a search, steps of 160 MHz relock within 25 us each | at most 0 cases | 0 | n/a | n/a | 0 cases | logic, model around the RTL | met |
| logic_stopped_clock | case 7: lock drops within 12 reference cycles of the reference or fdiv stopping | at most 0 cases | 0 | n/a | n/a | 0 cases | logic, model around the RTL | met |
| logic_bad_write | case 8: illegal register writes set bad_write and leave lock, band and modulus as they were | at most 0 cases | 0 | n/a | n/a | 0 cases | logic, model around the RTL | met |
| logic_restart | case 9: restart while locked drops lock within 1 us and locks again | at most 0 cases | 0 | n/a | n/a | 0 cases | logic, model around the RTL | met |
| logic_tracking_end | case 10: trk_end in a confirmed lock reruns the search and the loop locks again | at most 0 cases | 0 | n/a | n/a | 0 cases | logic, model around the RTL | met |
| tracking_gm | schematic: current into vtrk per volt of vctrl about the block's middle tap, vtrk held at vdd/2 | 5 to 20 nA/V | 9.899 | 8.101 | 14.47 | 3.1 nA/V | tracking, schematic | met |
| tracking_hold_error | schematic: vtrk from vdd/2 with trk_hold high and vctrl at 0.30 V and vdd - 0.30 V | at most 5 mV | 0.2888 | 0.2833 | 0.2924 | 4.71 mV | tracking, schematic | met |
| tracking_hold_settle | schematic: time for vtrk to come within 2 mV of its held value from 0 V with trk_hold high, vctrl at the middle tap | at most 4 us | 0.9356 | 1.232 | 0.7232 | 2.77 us | tracking, schematic | met |
| tracking_trip_low | schematic: vtrk below which trk_end rises, vtrk swept by a source | 0.18 to 0.3 V | 0.243 | 0.233 | 0.253 | 0.047 V | tracking, schematic | met |
| tracking_trip_high | schematic: vtrk above which trk_end rises, vtrk swept by a source | 0.88 to 1.05 V | 0.955 | 0.903 | 1.005 | 0.023 V | tracking, schematic | met |
| tracking_current | schematic: supply current of the tracking block, enabled and tracking | at most 10 uA | 2.607 | 2.473 | 3.254 | 6.75 uA | tracking, schematic | met |
| tracking_raise | schematic: current into vtrk with vctrl at vdd - 0.30 V, trk_hold low, vtrk held at vdd/2; positive, so the path raises vtrk at the top of the pump's window | at least 0 nA | 0.6468 | 0.7907 | 0.7605 | 0.647 nA | tracking, schematic | met |
| tracking_lower | schematic: current out of vtrk with vctrl at 0.30 V, trk_hold low, vtrk held at vdd/2; positive, so the path lowers vtrk at the bottom of the pump's window | at least 0 nA | 0.6441 | 0.6334 | 0.7529 | 0.633 nA | tracking, schematic | met |
| tracking_raise_tt_hot | schematic: as tracking_raise, typical transistors at 1.20 V and 125 C | at least 0 nA | 1.107 | n/a | n/a | 1.11 nA | tracking, schematic | met |
| tracking_lower_tt_hot | schematic: as tracking_lower, typical transistors at 1.20 V and 125 C | at least 0 nA | 0.9288 | n/a | n/a | 0.929 nA | tracking, schematic | met |
| tracking_raise_ff_hot | schematic: as tracking_raise, fast transistors and passives at 1.26 V and 1.14 V, 125 C | at least 0 nA | n/a | n/a | 1.446 to 1.614 | 1.45 nA | tracking, schematic | met |
| tracking_lower_ff_hot | schematic: as tracking_lower, fast transistors and passives at 1.26 V and 1.14 V, 125 C | at least 0 nA | n/a | n/a | 1.258 to 1.417 | 1.26 nA | tracking, schematic | met |
| quad_start | schematic: output cycles at the end of a 17 ns run in which every phase divides the oscillator by two, from the operating point with en high and no initial state, clocked by the tank in band 12 at vctrl = 0.4 vdd after a 0.1 ns kick | at least 10 cycles | 24 | 18 | 26 | 8 cycles | quad, schematic | met |
| quad_start_mismatch | schematic: as quad_start, worst of the mismatch run | at least 10 cycles | n/a | 19 to 21 | n/a | 9 cycles | quad, schematic | met |
| tracking_reach | schematic: smaller of the oscillator's frequency steps from vtrk = vdd/2 to each trip, band 8, vtune at vdd/2, tank with bias and one buffer | at least 30 MHz | 38.76 | 42.37 | 32.3 | 2.3 MHz | tracking, schematic | met |
| prescaler_count | extracted, prescaler alone: wrong output periods with its input from 2.9 to 4.0 GHz in both moduli, mc driven by the modulator's sequence through kit gates, outputs loaded by the CML-to-CMOS converter's input | at most 0 periods | 0 | 0 | 0 | 0 periods | count, extracted layout | met |
| prescaler_count_prelayout | extracted with pre_layout=1 on every transistor, prescaler alone: wrong output periods in the count bench's sequence from 2.9 to 4.0 GHz | at most 0 periods | n/a | 69 | n/a | -69 periods | count_prelayout, extracted layout | missed |
<!-- end of generated rows -->

Rows that are missed or not measured stand in `signoff/pending` with their reasons. The quadrature
error is missed at the slow corner after four recorded attempts, the last of them the redesign of
the I/Q latch clock pair. Logic case 1 fails its loop-gain check when the band search ends one
count high and the loop locks below the gain measurement's lower tap. The lock time from reset is
a stretch row, and most of it is the two 2048-cycle windows of the gain measurement.

## Loop

<!-- generated by python3 -m bendiv.datasheet (make datasheet), loop: edit the generator, not the table -->
The model bench fits its loop to transistor runs at each corner for the request at fraction 0.6 (N.f = 26.6, 3.325 GHz), from clean-clone CI run of c33af99. The first rows are at the band that the band table's search picks and the trim that the logic's gain measurement would set there (the locked bandwidth and phase_margin rows); the last rows are at the band, trim and vctrl of the logic's own lock from reset on the same model (the project's rows bandwidth_logic and phase_margin_logic).

| Figure | typ_1p20V_25C | slow_1p14V_125C | fast_1p26V_m40C |
|---|---|---|---|
| band found by the search | 9 | 11 | 6 |
| lock voltage (V) | 0.393 | 0.425 | 0.453 |
| Kvco at the lock voltage (MHz/V) | 316 | 394 | 203 |
| icp_trim code from the gain measurement | 0 | 0 | 2 |
| pump current (uA) | 24.4 | 20.3 | 42.4 |
| varactor load on vctrl (pF) | 0.72 | 0.59 | 0.69 |
| filter R (kOhm) | 21.9 | 24.5 | 19.5 |
| filter C1 (pF) | 28.3 | 31.1 | 25.5 |
| filter C2 (pF) | 2.53 | 2.79 | 2.28 |
| open-loop crossover (MHz) | 0.887 | 0.979 | 0.912 |
| -3 dB bandwidth at the table's band and trim (MHz) | 1.46 | 1.63 | 1.49 |
| phase margin at the table's band and trim (deg) | 54 | 53 | 54 |
| band that the logic chose in its lock from reset | 9 | 11 | 6 |
| icp_trim code that the logic set | 0 | 0 | 2 |
| vctrl in the logic's lock (V) | 0.388 | 0.421 | 0.446 |
| Kvco at the logic's band and vctrl (MHz/V) | 310 | 379 | 224 |
| -3 dB bandwidth at the logic's own point (MHz) | 1.41 | 1.55 | 1.6 |
| phase margin at the logic's own point (deg) | 54 | 54 | 54 |
<!-- end of generated loop -->

The tuning curves below are the model bench's band table at each corner. The curves are the table
fitted again by `python3 -m bendiv.plots` from the bench's own oscillator runs, and the plot is
refused unless the refit gives the fitted frequencies that the bench printed. Circles are the
runs in the fit, the square is the band that the bench holds out to check the fit, and crosses
are the oscillator bench's points at the edges of the pump's window (shaded). The oscillator bench
loads the tank differently, and in the clean-clone CI run of f896c85 its points lay within 0.46 %
of the fitted curves at every corner (not checked again for the run plotted). The dotted lines mark 3.20 and 3.36 GHz.

![tuning curves at typ](plots/tuning_typ_1p20V_25C.png)
![tuning curves at slow](plots/tuning_slow_1p14V_125C.png)
![tuning curves at fast](plots/tuning_fast_1p26V_m40C.png)

The lock transient is the model bench's run from reset with the logic around the behavioural
loop, at each corner. The band is the logic's output and the phases are taken from its outputs
(en, searching, hold_hi, hold and lock).

![lock from reset at typ](plots/lock_transient_typ_1p20V_25C.png)
![lock from reset at slow](plots/lock_transient_slow_1p14V_125C.png)
![lock from reset at fast](plots/lock_transient_fast_1p26V_m40C.png)

## Jitter and phase noise

ngspice has no periodic noise analysis, and its devices are silent in a transient run. Jitter and
phase noise are therefore estimates from simulated sensitivities and device noise. The oscillator,
pump, bias and edge sources are simulated on the corner's schematic netlist, in .noise runs at fixed
bias points and in transient sensitivity runs, the filter resistor and the modulator follow from
the loop values, and each source passes through the loop fitted at the corner. Edges means the time
jitter of the reference buffer's and the divider's edges at the detector. The noise budget is
described in the noise notes.

<!-- generated by python3 -m bendiv.datasheet (make datasheet), jitter: edit the generator, not the table -->
Integrated rms jitter in ps from 10 kHz to 62.5 MHz at fraction 0.6, by source, from clean-clone CI run of c33af99. These are estimates from simulated sensitivities and device noise on the model fitted at each corner, with the reference taken as noiseless.

| Source | typ_1p20V_25C | slow_1p14V_125C | fast_1p26V_m40C |
|---|---|---|---|
| pump | 0.756 | 1.14 | 0.463 |
| resistor | 0.358 | 0.507 | 0.193 |
| modulator | 0.383 | 0.385 | 0.463 |
| oscillator | 0.13 | 0.184 | 0.115 |
| bias | 0.0753 | 0.155 | 0.0489 |
| edges | 0.0732 | 0.131 | 0.0529 |
| total | 0.935 | 1.34 | 0.696 |
<!-- end of generated jitter -->

![phase noise at typ](plots/phase_noise_typ_1p20V_25C.png)
![phase noise at slow](plots/phase_noise_slow_1p14V_125C.png)
![phase noise at fast](plots/phase_noise_fast_1p26V_m40C.png)

## Power

<!-- generated by python3 -m bendiv.datasheet (make datasheet), power: edit the generator, not the table -->
Power in mW from clean-clone CI run of c33af99, supply current times vdd where a bench prints a current. Block figures come from each block's own bench with its own load, so they do not add up to the loop's.

| Part | typ_1p20V_25C | slow_1p14V_125C | fast_1p26V_m40C | Bench |
|---|---|---|---|---|
| whole loop on transistors, mean over the ten cycles in lock | 21.7 | 17.3 | 27.6 | loop |
| of which the oscillator core, largest over the bands | 3.51 | 2.67 | 4.59 | osc |
| of which the prescaler dividing by 5, 3.36 GHz input | 1.94 | 1.5 | 2.45 | divider |
| of which the prescaler dividing by 4, 3.36 GHz input | 1.34 | 1.04 | 1.67 | divider |
| of which the quadrature generator and its drivers, on its oscillator in band 12, mean of the samples | 14.2 | 11.3 | 18 | quad |
| of which the vctrl monitor | 0.029 | 0.0235 | 0.0405 | vcmon |
| control logic at 125 MHz, from the flow's power report | 10.1 | not measured in this run | not measured in this run | flow |
| whole IP, loop and logic | 31.8 | not measured in this run | not measured in this run | loop, flow |
<!-- end of generated power -->

The specification limits the total power at the typical corner to 50 mW. The logic's figure is
taken from the flow's power report at 125 MHz once the flow bench prints `logic_power_mw`.

## Area

<!-- generated by python3 -m bendiv.datasheet (make datasheet), area: edit the generator, not the table -->
Area in um2 from clean-clone CI run of c33af99.

| Part | Source | Area (um2) |
|---|---|---|
| prescaler | drawn layout, bounding box | 3595 |
| control logic | flow, placed and routed | not measured in this run |
| every other block | schematic only | not drawn |
<!-- end of generated area -->

The prescaler is the one drawn block. In the clean-clone CI run of db980a9 it passed the kit's
DRC (without the density and antenna rules, which that configuration does not run) and LVS, and
every bench that contains the prescaler simulated its extracted netlist. That deck tests LU.b only
for an N+ active shape that touches no part of the grown tie region; measured part by part, every
N+ active outside the n-well lies within 17.1 um of a substrate tie, against 20 um (677d507,
drawn layout; prescaler layout notes, Results). The logic's area is taken
from the flow once the flow bench prints `logic_area_um2`.

![prescaler layout](plots/prescaler_layout.png)

## Plots

Every plot names the run or the commit that made it in its title. `make plots` writes the tuning
curves, the lock transients and the phase noise from a run folder (`RUNS`, by default
`build/signoff/bendiv`), and `make layout-plot` renders the prescaler's layout.

| Plot | Generator | Source |
|---|---|---|
| tuning_CORNER.png | bendiv/plots.py | schematic, model and osc benches |
| lock_transient_CORNER.png | bendiv/plots.py | model around the RTL, model bench |
| phase_noise_CORNER.png | bendiv/plot_noise.py, called by bendiv/plots.py | model estimate, model bench |
| prescaler_layout.png | layout/render_prescaler.py | drawn layout |
