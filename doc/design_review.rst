Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the
plan (R1 to R10). Each finding was shown by calculation on a concrete case. A second set of cases
came from a later reading of the plan (S1 to S5), a third from the review of the first closed loop
(F1 to F12), a fourth from the review of the revised plan (G1 to G5), and a fifth from a review of
the control logic by a reader who had only the specification, the plan and the logic itself
(L1 to L9). The new analog parts that the logic needs (the vctrl window monitor and the reference
window) were reviewed the same way (V rows). The review of the self-calibrating loop added the H
rows, of which those on the sign-off's evidence and on lock over temperature are below, with K5
from a later reading of the revised plan. The tracking block was then read by a reviewer who had
only the specification, the plan and the block with the varactor it drives (T rows), without
simulation, so its figures are hand estimates, except T7, which came later from operating points of
the block at 125 C. The last column names the test or run that covers the
case, or says plainly that the part is not built yet or that the case is still open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Icp from a beta multiplier and Kvco spread over bands make the loop gain spread about 3.6:1,
       while 1.0 to 2.5 MHz with 50 deg allows about 2.5:1.
     - high
     - Icp is a V/R current on rppd (Icp x R follows vdd only). A 4-bit icp_trim set from the
       measured Kvco holds Icp x Kvco within +-15 %. The loop is designed to a -3 dB bandwidth
       of 1.43 MHz.
     - The model bench prints Kvco at the lock voltage, the icp_trim it sets, and bandwidth and
       phase margin at every corner: 1.24 to 1.49 MHz and 57.7 to 58.0 deg (model, fitted to the
       schematic).
   * - R2
     - MASH 1-1-1 quantisation noise alone integrates to 1.2 to 2.5 ps with the first-cut filter.
     - high
     - Lower crossover (0.9 MHz, pole at 3.15 MHz), filter kept second order.
     - The model bench's noise budget prints jitter_ps and each source's share at every corner
       (model estimate from simulated sensitivities and device noise); tests/test_noise.py checks
       the quantisation formula against a hand-computed value.
   * - R3
     - A 5 uA bleed neither keeps the detector one-sided nor keeps the spur under -42 dBc.
     - high
     - Offset down current equal to Icp, gated for about 1.0 ns from each reference edge.
     - Pump bench (ripple and ref_spur_dbc at the band and trim found for the target).
   * - R4
     - Band search with vctrl at mid-window picks bands that cannot reach the target.
     - high
     - Search holds vctrl at vref = 0.35 V, 40 % overlap by design, a slipping loop steps one band.
     - The oscillator bench holds the overlap row (51 % least). The loop bench runs the same
       binary search on transistors before it locks, and steps one band where the settled band
       cannot reach the target. Logic bench case 1 locks from reset through the logic's own search.
   * - R5
     - Window-by-window lock detection reads lock on a slipping loop and keeps lock when a clock
       stops.
     - high
     - Running edge difference, loss on any excursion beyond +-2, watchdogs, timeout.
     - tests/rtl/tb_lock_detect.sv; logic bench cases 3 (railed 0.4 % above band 15) and 7
       (reference stopped, then fdiv stopped).
   * - R6
     - Band search at the ends of the table sets cal_fail for a legal rate or hangs.
     - medium
     - cal_fail only after three closed-loop attempts fail by slip or timeout.
     - Logic bench cases 2 to 5 (above band 15, 0.4 % above its reach, below band 0, an
       unreachable override).
   * - R7
     - mc rising has about 2.5 input periods, not one output period.
     - medium
     - mc computed before the reload and set by one TSPC flip-flop on the reload edge.
     - Divider bench: t_clk_to_mc_ps and t_mc_to_ff3_ps (158 ps and 288 ps at the slow corner),
       and no miscount at 4.0 GHz at the slow corner.
   * - R8
     - The embedded OR does not steer fully while FF3 is powered down.
     - medium
     - FF3's output is forced to a known state while it is off.
     - Divider bench (divide-by-4 at 4.0 GHz at the slow corner).
   * - R9
     - The counters' reload can sample the modulator's outputs as they change.
     - medium
     - fdiv rises on the reload edge, the modulator updates after it, the model's divider keeps
       the same one-cycle latency.
     - Divider bench (every period against the modulator's sequence). The loop bench checks every
       divider period against the modulus that was loaded, on transistors and on the model. The
       flow's slack is not built yet.
   * - R10
     - The loop bench and CI overrun their time.
     - medium
     - The loop bench fits only what its settling run needs, runs the behavioural oscillator at a
       quarter of its rate, and overlaps independent runs.
     - CI prints each bench's run time. The whole CI run took 16 minutes on 8 cores, the loop
       bench 11.9 minutes at its longest corner.
   * - S1
     - Lock is asserted while the loop is railed 0.4 % off frequency.
     - high
     - To be built with the lock detector: lock also needs fdiv inside a fixed window after the
       reference for 512 cycles, and an early loss of lock counts as a failed attempt.
     - Built in rtl/lock_detect.sv with the reference window block; logic bench case 3 and
       tests/rtl/tb_sequencer.sv (see also L1).
   * - S2
     - A band chosen hot runs out of tuning range as the chip cools.
     - medium
     - See G1.
     - make drift (see G1); still open, listed in signoff/pending.
   * - S3
     - Bandwidth is trimmed from a mean Kvco while the loop gain follows the local slope.
     - high
     - The loop bench sets icp_trim from the local slope at the lock voltage. The logic's gain
       measurement is to use the same local slope.
     - The model bench prints bandwidth_mhz and phase_margin_deg at eleven targets across 3.20 to
       3.36 GHz with the trim that the logic's gain measurement chooses (see G4).
   * - S4
     - A legal frequency change while locked can end in cal_fail.
     - medium
     - A new word is followed in the present band, and a loss after it reruns search and gain
       measurement with the attempts cleared (see G2 and L2).
     - Logic bench case 6.
   * - S5
     - A clamp on the powered-down flip-flop draws the current that power-down saves.
     - high
     - While FF3 is off a pMOS header driven by mcb cuts both of its slave loads and an nMOS
       pulls q3p low, so its state is known with no standing current.
     - Divider bench: current_ratio_pct 68.2 to 69.6 % over the three corners (schematic).

   * - F1
     - Model agreement cannot see the loop gain: a model with Kvco x0.5 read 6.6 %, with Kvco x2
       12.2 %, with Icp x0.8 6.6 %, because the 1.0 ns reference step cancelled the settled lag and
       the detector worked in its reset region.
     - high
     - The reference is advanced by 1 ns, so the up pulses stay near 2 ns, and the per-cycle phase
       correction is compared as well as vctrl.
     - Loop bench at typ (recorded in the loop notes, outside CI): Kvco x2 reads 46.8 %, Kvco x0.5
       115.3 %, Icp x0.8 47.5 %, the fitted model 6.2 %. tests/test_loop.py feeds the comparison
       synthetic per-cycle data with a known gain error.
   * - F2
     - lock_cycles read 10 with the pump's output cut, because the drift from the preset state had
       the right sign.
     - high
     - The correction must exceed half the model's and several times the drift before the step,
       and the phase error must stay bounded; the run is the corner's whole top deck.
     - Loop bench at typ with the pump's output cut from vctrl (recorded, outside CI): lock_cycles 0,
       step_mismatch_pct 104.8.
   * - F3
     - The quadrature and duty rows came from ngspice script code that no test fed a known answer;
       I and Q swapped aborted instead of reading the wrong sign.
     - high
     - The quad bench writes the four clocks and a post script measures them with the tested
       Python (bendiv/quad.py).
     - tests/test_quad.py on the post script's own path: known spacing and duty, I and Q swapped
       (reads -180 deg on phase_error_signed_deg), a truncated file and a missing column (both
       fail). On the bench, I and Q swapped at the instance read 180.17 deg.
   * - F4
     - The varactor's gate bias followed the supply (about 120 MHz/V of pushing, 240 uA).
     - medium
     - The gate is biased by a pMOS follower on an nMOS diode through an rhigh and cap_cmim filter
       (112 uA).
     - Oscillator bench prints supply_pushing_mhz_per_v: -139, -81 and -171 MHz/V at typ, slow and
       fast, against -191 MHz/V for the old tap on the same bench. Most of what remains is the
       tail current following vdd through the V/R line, still open.
   * - F5
     - The model and the bandwidth rows left out the varactor's load on vctrl (about 0.8 pF).
     - medium
     - The load is measured with the oscillator running at the lock voltage and added to C2 in the
       model and the transfer function.
     - Model bench prints varactor_load_pf (0.818 pF at typ); the phase margin at fraction 0.6
       fell from 57.7 to 53.9 deg with it.
   * - F6
     - Kvco was read before the varactor's gate bias settled.
     - medium
     - Every oscillator fit reads its frequency from 28 to 36 ns (bendiv/tuning.py), and the
       oscillator bench prints settle_ppm_max.
     - The band table serves the model, loop, pump and logic benches alike. The oscillator bench's
       settle_ppm_max stays under its 300 ppm gate (271 ppm at the worst crossing).
   * - F7
     - The benches biased the blocks with stand-ins that do not track the corners.
     - medium
     - The oscillator, divider and quadrature benches instantiate the bias block.
     - osc, divider and quad rows rerun on the bias block (oscillator, divider and measurement
       notes).
   * - F8
     - Divider delay, modulator delay, offset-gate width and reset pulse were constants.
     - low
     - The model bench fits them from the corner's block simulations.
     - Model bench prints offset_gate_ns, reset_pulse_ps, divider_delay_ps and modulator_delay_ps
       (1.128 ns, 492 ps, 526 ps and 286 ps at typ). The logic bench's loop still uses fixed values
       for these three delays, listed in signoff/pending.
   * - F9
     - The modulator's noise shaping was tested only against a copy of its own equation.
     - medium
     - The RTL output's error spectrum and the sum of its moduli are tested.
     - tests/test_mash.py: slopes of 56 to 58 dB/decade; with the planted carry-order fault 0.3 to
       17 dB/decade, and all seven new cases fail.
   * - F10
     - Some rejection branches of the measurements could not fail their tests.
     - low
     - Boundary cases: an edge at a window's end, a file ending at 99.9 % of its stop time, a
       header missing a name, a first column that is not time.
     - tests/test_measure.py; each slip was tried once on a copy and now fails a case.
   * - F11
     - The quadrature miss is the I/Q latch clock pair.
     - high
     - Clock pair and latch tails at four times the area, a two-stage clock buffer (2.8 mA) into
       1.7 pF coupling capacitors, first-stage pMOS as four instances; 3.4 mW more at typ. The
       clock slope at the latch gates is 5.3 mV/ps at slow (7.3 before), not doubled, because
       twice the slope into the larger gates needs about 4 mW more.
     - Quad bench, 20 samples at slow (signoff sim, schematic): worst 4.37 deg (5.02 before), 10 of
       20 outside, rms 1.59 deg (1.85). With mismatch on one group, the latch and its clock add
       about 0.66 deg rms and the output chains about 1.5 deg, so the finding holds only in part.
       Still missed after four attempts, listed in signoff/pending.
   * - F12
     - The accepted request range could not reach above the top band, and a wider one would wrap
       the modulus.
     - medium
     - nint accepted from 23 to 30, a fourth program-counter bit (n3), modulus 20 to 34.
     - Divider bench prints miscounts_range (M = 34 and M = 20 at 3.20 to 4.0 GHz), held to 0 by
       the project's row modulus_range; the planted counters fault reads 15. Logic bench cases 2
       and 4 request rates above band 15 and below band 0.
   * - G1
     - A band chosen at one temperature limit leaves the pump's window at the other.
     - high
     - Varactor gate from a follower whose level falls about 1.05 mV/C, oscillator tail on the V/R
       line (flat within 2 % over temperature).
     - make drift: tt holds at 1.14 and 1.26 V; ss at 1.14 V puts 9 lock points below 0.30 V and
       ff puts 1 and 8 above vdd - 0.30 V. Still open, listed in signoff/pending.
   * - G2
     - Rerunning the search on every new word stops the clock for about 22 us.
     - high
     - A new word is followed by the closed loop in the present band; search and gain
       measurement rerun only when lock is then lost.
     - Logic bench case 6 (3.30 to 3.31 GHz held without a search, then 3.20, 3.36 and 3.20 GHz
       relocked); tests/rtl/tb_sequencer.sv step cases.
   * - G3
     - FF3 parks near (0, 0) and its wake after a long divide-by-4 run is the path that extraction
       slows.
     - medium
     - Tested on the extracted prescaler. The first drawing's divide-by-4 ring was too slow at
       slow before the wake mattered (count bench, 71 wrong periods from 3.7 GHz up). The tails
       were raised to 8.1 units and the loads shortened to three quarters, and drawn (d4c1de8).
     - Count bench of signoff/prescaler.toml (40-period park, then divide-by-5) on the resized
       extraction: 0 wrong periods at typ, slow and fast; the divider bench at slow counts every
       period with the wake at 324 ps (prescaler layout notes).
   * - G4
     - A local slope from fdiv counts is coarser than the trim needs.
     - medium
     - Two windows at the hold taps, the lock point placed in 256ths of the span, and the
       varactor's measured slope interpolated between segment centres. The windows were 4096
       cycles and are now 2048, which resolve Kvco within +-5.4 % at every corner.
     - python3 -m bendiv.calibration check: Icp x Kvco within 0.881 to 1.119 of nominal over every
       band, target and count phase (typ table); bandwidth and phase margin printed at eleven
       targets across the range by the model bench; python3 -m bendiv.gain_window on the model
       bench folders of the CI run of f896c85 for the window length (logic notes).
   * - G5
     - The ends of the range lay too close to the band table, and a word change could put M = 20
       on a 3.7 GHz oscillator.
     - medium
     - nint 23 to 30, modulus 20 to 34, the band table fitted from rail to rail, the modulator's
       clock to be constrained at 5.0 ns.
     - Logic bench cases 2 to 4 and the divider bench's M = 20 run at 3.70 GHz. The 5.0 ns
       constraint belongs to the flow, which is not built yet.
   * - L1
     - Lock was asserted while the loop was railed 0.005 % beyond band 15's reach, and a late loss
       cleared the attempt count, so cal_fail never came.
     - high
     - The vctrl window monitor (vcmon) holds lock low and fails a railed attempt early; a late
       loss counts as an attempt unless a new word arrived.
     - tests/rtl/tb_sequencer.sv cases railed and late_loss; vcmon bench and its project rows.
   * - L2
     - A new word written before lock was confirmed, or during calibration, ended in cal_fail for
       a reachable rate.
     - high
     - The word's arrival at the modulator restarts the search with the attempts cleared, and the
       next loss after a word in LOCKED reruns search and gain measurement.
     - tb_sequencer cases word_in_search and word_after_lock (100 and 900 cycles).
   * - L3
     - icp_trim depended on the count phase (codes 1 to 6 for one band and target).
     - high
     - As G4.
     - tb_calibration and tests/test_calibration.py; the band 10 case now gives code 3 at every
       count phase.
   * - L4
     - Kvco was resolved only to about +-22 % with 512-cycle windows.
     - medium
     - As G4.
     - As G4.
   * - L5
     - A small step inside the band lost lock through the phase window.
     - medium
     - After confirmation, loss is judged by the +-2 count, the monitor and the watchdogs; the
       window only acquires lock.
     - tb_sequencer case step_in_band (20 MHz down-step, lock kept).
   * - L6
     - nint and frac written apart reached the modulator as two words.
     - low
     - The word is sent on a write of frac.
     - tb_regs and tb_sequencer case word_step.
   * - L7
     - The lock output pulsed after a stopped reference returned.
     - low
     - The stopped-reference flag clears the lock flop asynchronously.
     - tb_lock_detect and tb_sequencer case stopped_reference at four seeds.
   * - L8
     - Lock from reset takes about 28 us, over the 20 us stretch target.
     - low
     - Not fixed: with the gain windows cut from 4096 to 2048 cycles, which keep G4's +-10 %,
       it is about 52 us (1536 cycles would also keep it, about 45 us). 20 us needs a count at
       the prescaler's rate and faster tap settling (logic notes).
     - Model bench prints lock_time_us at every corner; listed in signoff/pending.
   * - L9
     - The sequencer testbench hid L1, L5, L6 and L7.
     - low
     - Its loop follows the modulator's word through a type-II loop at 1 fs, and lock is watched
       continuously.
     - tests/rtl/tb_sequencer.sv.

   * - V1
     - At ss, 1.14 V, a band chosen at -40 C locks near 0.255 V at 125 C, where the pump still
       works (40.6 uA down at 0.26 V), but vc_low trips at 0.27 V; in LOCKED that drops lock,
       counts an attempt, and reruns the gain measurement (about 70 us off target), and three
       such events end in cal_fail.
     - high
     - Open. In LOCKED, act only on outer trip levels near the pump's real compliance (about
       0.15 V and vdd - 0.15 V) or on a monitor flag together with a count excursion, and clear
       the attempt count once lock is confirmed. The root cause is the open drift item (G1).
     - Not fixed yet, listed in signoff/pending.
   * - V2
     - At the fast corner the mean fdiv lag is about 0.75 ns and the modulator moves the edge by
       +-0.62 ns, so the least lag is 0.13 to 0.25 ns; a 0.3 ns clock-tree delay on the logic's
       reference-edge sampling flop would make 1.5 % of cycles miss the window and lock would
       rarely be acquired.
     - medium
     - Open. Lengthen the offset gate to about 1.1 ns at fast, or sample the reference edge in
       the analog top beside the detector, or bound clk_ref's insertion delay against fdiv in the
       flow's constraints and rerun the logic bench at the fast corner.
     - Not fixed yet; the logic bench runs at typ with ideal clocks. Listed in signoff/pending.
   * - V3
     - The divider notes give fdiv's high time as about 3.4 ns, read at one period; the counters
       give 4(n - 3) + min(a, n - 3) oscillator periods, 10 periods (3.0 ns) at n = 5.
     - low
     - The least of phase lag plus high time is 10.8 periods (3.37 ns at 3.2 GHz), so refwin at
       up to 4.27 ns (ss, -40 C) keeps 0.2 to 0.4 ns; the notes are to state the minimum.
     - Review calculation only; a late-side check at slow and cold with n = 5 is not built.

   * - L10
     - Found by the logic bench at typ: the search can land on a band whose frequency at vref lies
       up to one count above the target (band 10, 1.3 MHz above), so the loop locks below vref,
       45 mV above the monitor's threshold; the pull-in from the release of hold at an arbitrary
       detector phase kept vctrl below it for more than 128 cycles, the attempt failed, and the
       gain measurement ran again, so lock took more than 100 us.
     - medium
     - The monitor fails a closed attempt only after 512 cycles of it. The landing one count above
       the target is still open (see G1): a lock point below the lower tap falls in the clamped end
       of the gain measurement's slope table, and the trim then reads Icp x Kvco 0.70 of nominal.
     - Model bench at typ locks at 86.8 us; logic bench case 1 locks but fails its loop-gain check
       (signoff sim at ae00406), listed in signoff/pending.
   * - H1
     - Benches shared results through a run cache: 127 deck runs of the loop, pump, logic and
       model benches took another bench's output files (about 125 CPU minutes), and without it
       the same CI run took about 97 minutes against CI's hard 120.
     - high
     - The cache is removed. Every bench simulates what it measures in its own run folder, and
       the benches are made lean (H5).
     - CI on a clean clone, which prints each bench's wall time and each command bench's ngspice
       CPU time (``bendiv/report.py``); ``git grep -i cache`` finds no shared results.
   * - H2
     - A broken calibration passed the sign-off: the pending row on logic_failures waived any
       failing case, the model bench turned a lock that never came into a comment, and nothing
       held lock from reset at slow or fast.
     - high
     - The logic bench prints one failure figure a case, each with a project row (at most 0),
       so the pending row names case 1 alone. The model bench prints locked_from_reset (1 or 0)
       at every corner with a project row (at least 1). A fractional-spur sweep error fails the
       model bench.
     - The filter fault's copy at typ read locked_from_reset = 0 (lock not asserted within
       70 us) and a phase margin of 9 to 10 deg (signoff sim, wip/lockrows at 6be8079); the
       logic bench read 1 on case 1 alone and 0 on the other eight (91cb8a1).
   * - H3
     - Bandwidth and phase margin were judged at a trim the logic does not set: at typ the rows
       used band 9 and code 3 at 0.490 V, while the RTL's own lock chose band 10 and code 0 at
       0.338 V.
     - high
     - The model bench also prints bandwidth and phase margin at the band, trim and vctrl of the
       RTL's own lock record, with project rows of the same limits at every corner. The
       datasheet's loop table names which is which.
     - Model bench at typ (signoff sim, 6be8079): 1.030 MHz and 54.21 deg at band 10, code 0,
       0.338 V against 1.256 to 1.514 MHz at the table's trim. A logic point that misses stays
       in signoff/pending until the gain is measured at the lock point.
   * - H4
     - Measurement tests could not fail: pytest.approx with rel alone and np.allclose with its
       default atol passed anything on values in seconds, farads or V^2/Hz, and 20 of 32 x2 and
       x0.5 mutants of the noise transfers and sources survived.
     - medium
     - Tests compare in ps, fF, mV and dB or give abs. Each noise transfer (filter, open and
       closed loop, oscillator, tuning, pump, the filter's R, resistor, edges) and each source
       has a known-answer test.
     - tests/test_noise.py kills all 32 mutants, each tried once on a copy; tests/test_loop.py,
       test_tuning.py and test_spurs.py compare in engineering units. The deck measurements in
       ngspice's script language (osc, divider, range, vcmon) are not moved yet.
   * - H5
     - The benches simulated far more than they measured: a band-table point ran 36 ns of the
       whole deck (50 to 62 s of CPU), lock from reset ran 100 us where lock came at 53 us, and
       the filter fault reran the whole model bench at three corners.
     - high
     - The band table runs on a light deck (tank, bias and both buffers loaded by their next
       stages' input stages) scaled by one whole-deck run, with the held-out band on the whole
       deck; lock from reset stops at lock or cal_fail within 70 us; the varactor load comes from
       light step runs and the divider delay from one 34 ns run; the impulse sensitivity runs on
       the light deck; the transistor start and the ten cycles are one transient; the two
       circuit faults aim at one-corner project rows; supply pushing and the pump's wander run
       are make targets.
     - make light-check at three corners (doc/notes/model.md): point errors at most 13 ppm and
       lock voltage within 0.1 mV, Kvco within 0.09 MHz/V at typ and fast and 0.90 MHz/V at
       slow. CI's bench times (README).
   * - H11
     - The prescaler met 4.0 GHz at slow only without the kit's device fringe: the extraction
       writes pre_layout=0 while Magic returns only 0.1 to 0.2 fF of gate to drain, and with
       pre_layout=1 the extracted prescaler divides by 6 for 5 at 4.0 GHz at ss, 1.14 V, 125 C.
     - high
     - A pending row starting 'tool:' says what was seen, and a project bench in
       signoff/prescaler.toml (count_prelayout) runs the count sequence at slow on the
       extraction with pre_layout=1 on every transistor, with a row of at most 0 miscounts.
       The resize for it is not made yet.
     - count_prelayout at slow read 71 wrong periods of 125 against 0 of 137 as extracted
       (signoff sim at af309b3), so the row stays in signoff/pending.
   * - H7
     - A slip after lock stepped the band and was never forgiven: three lost fdiv edges after
       confirmation moved band 7 to 8 and vctrl from 0.651 to 0.384 V, a 5-cycle reference gap
       spent two of three attempts and about 85 us, and the attempt count was never cleared.
     - medium
     - In lock only the monitor's outer levels and the tracking path's trk_end start a search.
       Any other loss holds for 256 cycles and closes again in the same band with the same trim,
       and the attempt count clears at confirmation.
     - The sequencer's bench (tests/rtl/tb_sequencer.sv under Icarus and Verilator): three
       losses of three fdiv edges keep band 7 and spend no attempt, and a 5-cycle gap keeps the
       band and relocks 868 cycles later with the count clear. Applied once to a copy, the old
       rule read band 7 to 8 to 9 to 8 and a relock after about 84 us.
   * - H13
     - The band plan could not hold lock over temperature at ss and ff: at slow the landing
       needed up to 39 + 12.8 + 21 MHz above the search tap and 21 MHz below it with only 8 MHz
       between 0.30 V and the tap, and at ff the bands spanned only 51 to 70 MHz inside the
       window.
     - high
     - A tracking path: a second varactor on the tank, the main one's size, on vtrk, and the
       tracking block (about 10 nA/V into 20 pF, tens of Hz) that integrates vctrl against
       vdd/2, held at its centre until lock is confirmed. The search reruns only on trk_end.
     - Tracking bench at three corners in the clean-clone CI run of c33af99 (schematic, the
       varactor on its follower): gm 9.90, 8.10 and 14.5 nA/V, reach at least 32.3 MHz each way
       in band 8; model bench in the same run: tracking bandwidth 35 to 49 Hz, phase margin moved
       by at most 0.003 deg, drift_margin_mv 116, 184 and 242. make drift at all six cases with the varactor on its
       follower (fa56dd0, vco notes) still leaves 15, 7, 8, 9, 22 and 0 points outside the
       window, from the downward reach at ss and 1.14 V and, at 125 C and 1.26 V, a band span
       narrower than the landing range, so band_temperature_drift stays in signoff/pending.
   * - H15
     - The monitor dropped a lock that the pump could hold: vc_low switched at 0.272 V at slow
       while the pump still delivered 96.7 % of its current at 0.25 V.
     - high
     - Outer trip levels at 0.17 and 0.83 of vdd, read by the logic only in lock; the inner
       levels serve search and closing.
     - vcmon bench at three corners (signoff sim at 0bc2e92): outer levels within 13.7 mV of
       their targets with no extra edges; pump bench: at least 91.8 % of the current at the
       outer levels at the trim it chose (88.9 % at slow at code 15, which no row holds). A
       copy with the down steering switch at a tenth of its width read 83.9 %.
   * - K5
     - A finer bank alone could not hold lock once a new word was followed in band: at slow a
       +16 MHz word step in band took vctrl to 0.77 to 0.80 V and the temperature swing then to
       0.89 to 0.92 V.
     - high
     - The tracking path above, with reach for the drift and a word step followed in band.
     - The model bench's drift_margin_mv takes the band of the RTL's lock from reset and a word
       step of one band step, and reads vctrl at -40 and 125 C with the tracking path settled
       (row drift_margin, at least 30 mV). make drift at fa56dd0 runs a word step of one band
       step either way after every landing of all six cases: it fails as in H13.
   * - T1
     - The tracking varactor, the main one's size on thin oxide, leaks gate current into vtrk:
       by hand from the kit's model card about 0.1 nA at 25 C and 0.5 nA at 125 C (within a
       factor of 3), against at most about 0.48 nA that the transconductor delivers at slow, so
       vctrl may settle 100 mV or more below vdd/2 and the downward reach may vanish.
     - high
     - Drive the varactor's source and drain from a follower of vtrk, so the integrator sees
       only a gate, and compare trk_end on the follower's output; or a thick-oxide varactor.
     - Done, schematic (commit fa56dd0). Operating points of the light deck in plain ngspice
       confirmed it and worse: up to 6.1 nA into vtrk at ff, 1.26 V, 125 C and 7.7 nA at 27 C
       with vtrk at 0.25 V, so vtrk could not pass about 0.40 to 0.49 V at ff. An nMOS follower
       at 50 uA now drives the varactor's source and drain from vtrk, and the gate bias lost its
       diode so the curve stays on vdd/2; at most 0.15 nA (the follower's gate) remains. Tracking
       bench at three corners: reach 52.4 / 55.8 / 45.5 MHz down and 38.8 / 42.4 / 32.3 MHz up;
       osc bench band rows met (tracking note).
   * - T2
     - The hold charges vtrk through about 160 to 230 kohm from the ladder's middle tap: 18 to
       26 us to within 2 mV from 0 V, and after a rerun on trk_end vtrk is still 85 to 130 mV
       off at the search's last decision and moves 18 to 33 mV between the gain counts.
     - high
     - Hold vtrk from a low impedance (a switched rppd divider or a follower of the middle tap)
       and precharge it while disabled.
     - Done, schematic (commit fa56dd0): two 15 kohm rppd are switched onto the middle tap
       while hold is high (about 40 uA then). The tracking bench releases vtrk from 0 V and reads
       1.04 / 1.42 / 0.78 us to within 2 mV at typ / slow / fast, held by the project row
       tracking_hold_settle (at most 4 us). The logic bench's behavioural loop still holds the
       tracking path at its centre.
   * - T3
     - The hold point (vdd/2) follows vdd while the tracking varactor's centre is set by a diode,
       a pMOS follower and a lift in rhigh, so at fast it sits an estimated 55 mV above the
       curve's centre and the upward reach may fall to about 17 MHz.
     - medium
     - Hold vtrk at a replica of the curve's centre and keep vdd/2 as the transconductor's
       reference; measure the reach from the real hold point.
     - Partly: the tracking bench reads 45.5 and 32.3 MHz down and up at fast from vdd/2 in band
       8 with the follower (signoff sim at fa56dd0; 42.3 and 41.0 MHz at 2dc8c71). The drift run
       reads every band at both temperature limits. At the crossings the upward reach is 19.1 to
       29.9 MHz with fast transistors (crossings note).
   * - T4
     - The trk_end trips (about 0.2 and 0.8 of vdd) lie beyond the steep part of the varactor,
       so after the reach is used up vtrk still travels about 0.2 V, some 25 s at 30 mV of
       vctrl error, and at 125 C the low trip may never come (T1).
     - medium
     - Place the trips where the tracking Kvco falls to about a fifth of its peak, referenced
       as the hold point.
     - Open. The drift margin takes the reach only up to the trip rows' bounds (0.30 and 0.88 V).
   * - T5
     - trk_end has no hysteresis, is undefined while en is low, and is high for about 1.6 us
       after enable while vtrk rises.
     - low
     - A few mV of hysteresis or a flag latched on the first edge and cleared by hold; defined
       levels while disabled; the logic ignores trk_end while trk_hold is high.
     - Open; the logic reads trk_end only in lock, after trk_hold has fallen.
   * - T6
     - The tracking varactor's gate bias is filtered only near 9 MHz (about 8.5 kohm and 2 pF),
       about 15 nV/rtHz, estimated -120 dBc/Hz at 1 MHz and about 60 fs rms, which the noise
       budget leaves out.
     - low
     - Filter the lift like the main gate (about 50 kohm of rhigh ahead of 2 pF) and add the
       source to the budget.
     - Partly (commit fa56dd0): the lift's 5.6 kohm rhigh and diode are gone, so the gate bias
       is a pMOS follower at 150 uA with its gate on vss. The budget's tracking source still holds
       the transconductor's noise only; the gate follower and the new vtv follower (about 4 nV/rtHz
       each by hand) are left out.
   * - T7
     - At 125 C with tt or ff transistors the path lowered vtrk across the pump's window.
     - high
     - One-unit mirror diodes, thick-oxide sink mirror and tail diode, nMOS hold switch.
     - Rows tracking_raise and tracking_lower and their hot copies, tracking bench.
   * - Q1
     - From its operating point the quadgen never divides at 1.14 V and 125 C: the clock pair
       sits in triode above its tail.
     - high
     - No tail; the clock pair is the current source.
     - Rows quad_start at three corners, 20 samples and fast passives.
