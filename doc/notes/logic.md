# Control logic

`rtl/bendiv_ctrl.sv` is the loop's control logic. It holds the register block, the start-up sequencer with band search and loop-gain measurement, the lock detector, the modulator and the clock-crossing logic between them. It runs on two clocks. clk_ref is the reference (8.0 ns), and fdiv, the divider output, clocks the modulator and the divider-side half of the crossings. refwin, the reference delayed by about 3 ns in the analog top, clocks one sampling flop of the lock detector.

| Module | Clock | Contents |
|---|---|---|
| bendiv_ctrl | both | reset release in each domain, instances, lock output gate |
| regs | clk_ref | register file, write checks, read mux |
| word_handshake | both | toggle handshake that carries nint and frac to the modulator |
| mash111 | fdiv | MASH 1-1-1 modulator (see the modulator notes) |
| fdiv_count | both | Gray-coded fdiv edge counter, fdiv edges per reference cycle, stopped-fdiv watchdog |
| ref_watchdog | both | stopped-reference watchdog in the fdiv domain |
| lock_detect | clk_ref, refwin | running edge difference, phase window, lock flag |
| sequencer | clk_ref | start-up and retry state machine, window counter |
| band_search | clk_ref | binary search register |
| gain_measure | clk_ref | segment lookup and icp_trim choice |
| gain_table | none | slope table, generated |
| synchroniser | any | two-flop synchroniser with asynchronous reset |

## Ports

| Port | Direction | Width | Domain | Meaning |
|---|---|---|---|---|
| clk_ref | in | 1 | | reference, 8.0 ns |
| rst | in | 1 | | asynchronous reset, active high |
| fdiv | in | 1 | | divider output |
| refwin | in | 1 | | reference delayed about 3 ns |
| reg_addr | in | 3 | clk_ref | register address |
| reg_wdata | in | 16 | clk_ref | write data |
| reg_we | in | 1 | clk_ref | write enable, one write a cycle |
| reg_rdata | out | 16 | clk_ref | read data of reg_addr, combinational |
| en | out | 1 | clk_ref | bias and oscillator enable |
| band | out | 4 | clk_ref | oscillator band, 0 is the lowest frequency |
| icp_trim | out | 4 | clk_ref | pump gain 0.5 + 0.1 x code |
| hold | out | 1 | clk_ref | vctrl tied to vref (0.35 V at 1.2 V) |
| hold_hi | out | 1 | clk_ref | with hold, vctrl tied to vref_hi (0.80 V at 1.2 V) |
| n | out | 4 | fdiv | program count, M div 4 |
| a | out | 2 | fdiv | swallow count, M mod 4 |
| lock | out | 1 | both | loop locked |
| cal_fail | out | 1 | clk_ref | three attempts failed |

Every output leaves a flop with a reset value. lock is the AND of the reference-domain lock flop and the inverse of the fdiv-domain stopped-reference flag, because the reference-domain flop cannot be cleared while the reference is stopped.

| Output | Value in reset and after release |
|---|---|
| en | 0 |
| band | 8 |
| icp_trim | 5 |
| hold, hold_hi | 1, 0 |
| n, a | 6, 2 (M = 26) |
| lock, cal_fail | 0, 0 |

## Registers

All registers are on clk_ref. A write is refused when its value is out of range, when it goes to status or to a reserved address, or when it sets a reserved bit of ctrl. A refused write sets bad_write and changes nothing else. The next accepted write clears bad_write.

| Address | Name | Bits | Field | Reset | Notes |
|---|---|---|---|---|---|
| 0 | ctrl | 0 | enable | 0 | clearing it stops the sequencer, drops en and clears cal_fail |
| | | 1 | restart | 0 | one-cycle strobe, reads 0 |
| | | 2 | band_override_en | 0 | skip the search and use band_override |
| | | 6:3 | band_override | 8 | |
| | | 7 | loop_gain_cal_en | 1 | 0 skips the gain measurement and sets icp_trim to 5 |
| | | 15:8 | reserved | 0 | a write with any of them set is refused |
| 1 | nint | 4:0 | integer part | 26 | 23 to 30 accepted, the whole 16-bit value is checked |
| 2 | frac | 15:0 | fraction | 0 | |
| 3 | status | 0 | lock | | read only, the reference-domain lock flag |
| | | 1 | searching | | band search or gain measurement running |
| | | 2 | cal_fail | | |
| | | 3 | bad_write | | |
| | | 7:4 | band | | |
| | | 11:8 | icp_trim | | |
| 4 to 7 | reserved | | | | read 0, writes refused |

An accepted write to nint or to frac starts a transfer of both to the modulator four reference cycles after the last such write, so nint and frac written within four cycles of each other leave as one word. The word is loaded into a holding register, which crosses into the fdiv domain through a 21-bit synchroniser, and a request toggle follows one reference cycle later through its own synchroniser. The fdiv side takes the word when it sees the toggle and returns it as the acknowledge. Because the request moves a cycle after the word, the word has settled in its synchroniser before any fdiv edge can see the request, so nint and frac change together on one fdiv edge. A write that arrives during a transfer is sent when the transfer ends. The transfer needs fdiv to run. Until it does, the modulator keeps the word it had (26 and 0 after reset).

## Sequence

Setting enable asserts en and starts the sequence. hold is asserted from reset and whenever the loop is open.

| Step | State | Reference cycles | vctrl | Notes |
|---|---|---|---|---|
| bias | BIAS | 256 | vref | en asserted |
| band search, 4 steps | SEARCH_SETTLE, SEARCH_COUNT, SEARCH_END | 4 x (16 + 256 + 1) + 2 | vref | skipped with band_override_en |
| upper tap | HIGH_SETTLE, HIGH_COUNT | 256 + 512 | vref_hi | skipped with loop_gain_cal_en = 0 |
| lower tap | LOW_SETTLE, LOW_COUNT | 256 + 512 | vref | |
| trim | TRIM | about 23 | vref | one code a cycle |
| settle without gain measurement | HOLD_SETTLE | 16, or 256 after a failed attempt | vref | only with loop_gain_cal_en = 0 |
| wait for lock | CLOSE | at least 512, at most 1024 | loop | hold released |
| locked | LOCKED | | loop | lock confirmed after 1024 cycles |

The band search is a binary search from band 8. Each step sets a trial band, waits 16 cycles, and counts fdiv edges over 256 reference cycles. A count below 256 means the oscillator at vref runs below the target, and the trial bit is kept. The search therefore ends on the highest band whose frequency at vref lies below the target, within one count (12.8 MHz of oscillator frequency).

The gain measurement counts fdiv edges over 512 cycles at each tap. The upper tap is measured first, so that the lower tap's settling time also returns vctrl to vref before the release. The switch drives the filter's C1 (about 29 pF) through about 26 kOhm, a time constant near 0.75 us. After 256 cycles (2.7 time constants) vctrl is 6.6 % of the tap step short of its final value, and averaged over the following 512-cycle window this reads as about 1.2 % of the span. One count in 512 cycles is 6.4 MHz of oscillator frequency, and the taps lie 60 to 90 MHz apart, so the span (count_hi - count_lo) is resolved to about 7 to 11 %.

The trim is chosen from the span and the varactor's local slope where the loop will lock. The lock voltage lies where the window length (512) falls between count_lo and count_hi. Its position is taken as the eighth of the span that contains it,

segment = the largest k in 0 to 7 with k x span <= 8 x (512 - count_lo),

and the slope s of that eighth, relative to the mean slope between the taps, is read from `rtl/gain_table.sv` in units of 1/256. The loop gain is proportional to Icp x span x s, because the division ratio cancels between the count and the loop. icp_trim is the code whose (5 + code) x span x s lies nearest to 26609, the value of 10 x 256 x span at Icp x Kvco = 50 uA x 150 MHz/V with N.f = 26.6 and the taps 0.45 V apart. The lower code is kept on a tie, and the span is clamped to 0 to 63. gain_measure steps through the multiples of span x s by addition, one a cycle, rather than holding sixteen multipliers.

`python3 -m bendiv.calibration table` writes the slope table. It runs the oscillator with the bias block, the coil and both buffers with their 25 fF loads (as the oscillator bench loads them) at typ_1p20V_25C, one ngspice run at a time, at 10 voltages from 0.35 to 0.80 V on bands 7 and 10. Each run lasts 36 ns and the frequency is taken from 28 to 36 ns, after the varactor's gate bias has settled. The segments are equal in frequency, because the counts place the lock point by frequency. The curve is taken as piecewise linear between the points, with the slope from their differences. The table must be written again whenever the varactor or its bias changes.

| Segment | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| band 7, s | 0.826 | 1.261 | 1.414 | 1.358 | 1.208 | 1.043 | 0.873 | 0.660 |
| band 10, s | 0.842 | 1.256 | 1.385 | 1.317 | 1.171 | 1.016 | 0.864 | 0.675 |
| table (mean x 256) | 214 | 322 | 358 | 342 | 305 | 264 | 222 | 171 |

These are schematic figures from the generator run on this branch (typ_1p20V_25C only). Band 7 spans 3.215 to 3.296 GHz and band 10 spans 3.312 to 3.392 GHz between the taps.

As a worked case, a request of N.f = 26.6 on band 10 at typ counts 509 and 522 (`python3 -m bendiv.calibration trim 3.31151 3.39202 26.6`). The window length falls in segment 1 (s = 322/256), and the trim is code 1 (gain 0.6). The generator's points put the lock voltage at 0.435 V with a local slope of about 219 MHz/V, so Icp x Kvco lands at about 0.87 of its nominal value. Much of that error is the trim step itself, which is 17 % of the gain at code 1.

`bendiv/calibration.py` mirrors the search decisions and the trim choice with the same integer arithmetic and reads the same table. `trim_for_target` gives the code the logic would choose for a band's tap frequencies and a division ratio, and `search_for_target` the band for a set of band frequencies at vref.

## Lock detection

The lock detector runs while the loop is closed (CLOSE and LOCKED) and is cleared whenever hold is asserted. It keeps the running difference of reference edges and fdiv edges from the release of hold, and never clears it while the loop stays closed. fdiv edges reach the reference domain as an 8-bit Gray count, synchronised and converted back to binary. Only one bit of the Gray count changes per fdiv edge, and fdiv edges are at least 5 ns apart, so every sample reads either the old or the new count. The count of fdiv edges in one reference cycle is clamped to 7.

The phase window needs fdiv low when sampled at the reference edge and high when sampled at refwin. Each sample is taken by the first flop of a synchroniser. The refwin sample crosses into clk_ref through a second synchroniser, and the reference sample is delayed by two flops so that both samples of one reference cycle are judged together. In lock the fdiv edge lags the reference by 0.7 to 1.6 ns over the corners and stays high for a few ns, so both samples sit well away from its edges.

| Condition | Rule |
|---|---|
| lock asserted | difference within +-2 for 256 cycles and fdiv inside the window for 512 consecutive cycles |
| lock dropped | difference beyond +-2, two window misses in a row, a stopped fdiv or a stopped reference |
| stopped fdiv | no fdiv edge in 4 reference cycles, seen in the reference domain |
| stopped reference | no toggle of a reference-domain flop for 4 fdiv cycles, seen in the fdiv domain |

Lock is dropped after two misses in a row rather than one. An fdiv edge that lands on a sampling edge resolves either way and says nothing about the loop, while a loop that has left the window misses in every cycle. The stopped-reference flag clears the lock output directly, and its synchronised copy clears the reference-domain flop once the reference returns.

## Attempts

A closed attempt fails on a slip (difference beyond +-2 before lock), on the 1024-cycle timeout, or on a loss of lock within 1024 cycles of its assertion. After a failed attempt hold is asserted again, and the band is stepped by one towards the target unless band_override_en is set. The target lies higher while fdiv lags (positive difference). A slip steps the band by the sign of the difference. At the timeout the band is stepped by the sign of the drift over the second half of the wait, so that a loop railed just short of its target moves on, while a constant count left from the pull-in does not. The gain measurement (or the 256-cycle settling) then runs again before the next close. After the third failed attempt cal_fail is set, lock stays low and the sequencer waits for restart or for enable to be cleared.

A new word leaves the sequencer in LOCKED. A small step is followed by the closed loop in the present band and keeps lock. If lock is lost after it was confirmed, whether from a new word or otherwise, the attempt count is cleared and the band search and gain measurement run again. With band_override_en set the override band is loaded again in place of the search. restart runs the whole sequence again from the bias step.

## Lock time

At 125 MHz one reference cycle is 8 ns. The cycle counts add up as follows for an oscillator that locks at once on release, which is what the sequencer testbench models.

| Step | Cycles | Time (us) |
|---|---|---|
| bias | 256 | 2.05 |
| band search | 1094 | 8.75 |
| gain measurement and trim | 1559 | 12.47 |
| window and count qualification, with the synchroniser delays | about 516 | 4.13 |
| total from the write of ctrl to lock (tb_sequencer, reachable case) | 3429 | 27.4 |
| total without the gain measurement (no_gain_cal case) | 1887 | 15.1 |

The specification's stretch target of 20 us from reset is missed by about 7.4 us with the gain measurement, before the real loop's pull-in is added. Most of the time goes to the gain measurement, whose two 512-cycle windows are set by the +-10 % resolution and whose two 256-cycle waits are set by the filter's time constant. Shorter waits would read the upper tap low by the unsettled part of vctrl. The search windows (256 cycles) set the 12.8 MHz landing resolution that the band overlap is designed around. Without the gain measurement the sequence fits the target, at the cost of the loop-gain spread that the trim is there to remove.

## Timing

The flow must know three clocks: clk_ref at 8.0 ns, fdiv at 5.0 ns (the modulator's constraint after a word change, tighter than its specified 6.5 ns) and refwin at 8.0 ns, about 3 ns after clk_ref. Paths into the first flop of every synchroniser are asynchronous and can be cut, with one exception. The 21-bit word enters its synchroniser one reference cycle before the request toggles, so the path from the word's holding register to that synchroniser must be held below 8 ns (a maximum delay rather than a false path). The lock output is a gate of one flop from each domain. The modulator's path from its outputs to the counters is timed as a whole fdiv cycle in the analog divider, not in the logic.

## Verification

All runs below are RTL simulations on this branch. Nothing here has been through the kit's OpenROAD flow, and the closed loop around the behavioural model is run by the logic bench, not here.

| Run | Checks | Result |
|---|---|---|
| tests/rtl/tb_regs.sv (tests/test_rtl.py) | reset values, accepted writes, restart strobe, word pulses, refused writes (nint 22, 31, 0, a high bit, a reserved ctrl bit, status, addresses 4 and 7), each leaving ctrl, nint and frac unchanged | pass |
| tests/rtl/tb_lock_detect.sv | lock 512 to 514 cycles after release, edges at 0.3 and 2.2 ns kept in lock, one miss tolerated, repeated misses drop lock, difference -2 kept and -3 dropped, three lost edges read +3, stopped reference and stopped fdiv clear lock | pass |
| tests/rtl/tb_sequencer.sv, 12 cases | reachable target, no gain measurement, above the top band, below band 0, override out of reach, loss of lock on an override band after a large word step, timeout with fdiv outside the window, band step after a slip and after a drift of 0.15 %, small word step without a search, nint and frac written back to back reaching the modulator as one word, large word step with a new search, restart and disable, stopped reference | pass |
| tb_sequencer against bendiv/calibration.py | band and icp_trim from the counts the RTL measured, counts within one of the testbench oscillator | pass |
| tests/rtl/tb_calibration.sv (tests/test_calibration.py) | 53 trim cases and 25 searches against the mirror, segments included | pass |
| verilator --lint-only -Wall on bendiv_ctrl | no warning, no waiver | pass |
| yosys, read_verilog -sv and synth -top bendiv_ctrl | no latch, 2627 generic cells | pass |
| python3 -m bendiv.reset_test | reset_unknown_outputs = 0 | pass |

The reset test (`bendiv/reset_test.py`) builds bendiv_ctrl with Icarus, drives every input (both clocks, refwin 3 ns after the reference, the register address stepping through every register, write enable low), asserts reset for 16 cycles and runs 400 more. Each output bit is sampled every reference cycle from the first cycle of reset on and counted once if it ever reads X or Z. It stops with an error and no figure when Icarus is missing, the build fails or the run ends early. A copy of the RTL with the reset of the sequencer's icp_trim register removed reads reset_unknown_outputs = 8 (icp_trim and its status bits), and tests/test_rtl.py keeps that copy as a case.

Three slips were each tried once on a copy of the RTL, outside the test suite. With the band step turned the wrong way, both band-step cases end in cal_fail at band 3 after three closes. With the search decision inverted (a trial kept when the count exceeds 256), the search ends on band 0 and the reachable case fails three attempts on its way up to band 2. With the word transfer started on every write, nint and frac written back to back reach the modulator as two words.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| gain_measure took 4301 of 5667 generic cells | sixteen multipliers and comparators for the trim, evaluated at once | the codes are stepped through by addition, one a cycle (1149 cells) |
| The first slope table read the varactor's peak slope as 1.28 times the mean instead of 1.41 | a cubic fit cannot follow the S-shaped curve between the taps | piecewise linear curve and slopes from the point differences |
| A loop railed 0.15 % short of its target never stepped its band and ended in cal_fail (testbench oscillator, slip rule alone) | it drifts by less than three counts in the 1024-cycle wait, so the slip rule never fired | the drift over the second half of the wait steps the band at the timeout |
| A constant count left over from the pull-in stepped the band at the timeout | the first version stepped on any non-zero difference at the timeout | the drift over the second half is used instead of the difference itself |
| Widening the modulator's output vector made the modulator deck read M = 13 for 26 | d_cosim maps a shorter port list onto the first bits, so n3 in front shifted every bit | n3 is placed last in each wrapper's output vector |
| nint and frac written back to back reached the modulator as two words, the new nint running with the old fraction for a few fdiv cycles | each accepted write started its own transfer at once | a transfer starts four reference cycles after the last write |
| A loss of lock after confirmation on an override band ran a band search and left the override | the late-loss path went to the search whatever the override | the override band is loaded again and the attempts rerun on it |
| Every flop stayed X in the first Icarus runs | a reset held high by a variable initialiser makes no edge, so no asynchronous reset fires | the testbenches raise reset after 1 ns |
| Verilator refused the lock detector | `inside` is an operator keyword | signal renamed in_window |

## Open

The slope table is from the typ corner only, and the varactor's bias may still change. A loop that misses its target by less than about 0.1 % drifts by less than one count in the wait and is retried in the same band, so its third attempt ends in cal_fail. The lock time has not been measured around the behavioural loop here.
