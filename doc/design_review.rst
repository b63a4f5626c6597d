Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the
plan. Each finding below was shown by calculation on a concrete case. A second set of cases came
from a later reading of the plan (S1 to S5). The last column names the test or run that covers the
case, or says plainly that the part is not built yet.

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
     - Not built yet: the noise budget belongs to the model bench.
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
       cannot reach the target. The logic cases are not built yet.
   * - R5
     - Window-by-window lock detection reads lock on a slipping loop and keeps lock when a clock
       stops.
     - high
     - Running edge difference, loss on any excursion beyond +-2, watchdogs, timeout.
     - Not built yet (logic).
   * - R6
     - Band search at the ends of the table sets cal_fail for a legal rate or hangs.
     - medium
     - cal_fail only after three closed-loop attempts fail by slip or timeout.
     - Not built yet (logic).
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
     - Not built yet (logic), listed in signoff/pending.
   * - S2
     - A band chosen hot runs out of tuning range as the chip cools.
     - medium
     - Open.
     - Not built yet: needs the temperature-sweep run, listed in signoff/pending.
   * - S3
     - Bandwidth is trimmed from a mean Kvco while the loop gain follows the local slope.
     - high
     - The loop bench sets icp_trim from the local slope at the lock voltage. The logic's gain
       measurement is to use the same local slope.
     - The bandwidth and phase-margin rows across 3.20 to 3.36 GHz need the model bench, which is
       not built yet, listed in signoff/pending.
   * - S4
     - A legal frequency change while locked can end in cal_fail.
     - medium
     - To be built with the sequencer: a new word after loss of lock reruns search and gain
       measurement.
     - Not built yet (logic), listed in signoff/pending.
   * - S5
     - A clamp on the powered-down flip-flop draws the current that power-down saves.
     - high
     - While FF3 is off a pMOS header driven by mcb cuts both of its slave loads and an nMOS
       pulls q3p low, so its state is known with no standing current.
     - Divider bench: current_ratio_pct 68.2 to 69.6 % over the three corners (schematic).
