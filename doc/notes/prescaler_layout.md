# Prescaler layout

layout/prescaler.py draws the MCML 4/5 prescaler of blocks/prescaler.spice from the kit's own PCells (nmos, pmos, rppd, ptap1, ntap1) and wires them by coordinates. `make layout` writes build/layout/prescaler.gds, and `make layout-plot` renders it to doc/plots/prescaler_layout.png with layout/render_prescaler.py. Both scripts run under $PYTHON_EXE, which has the klayout module.

![prescaler layout](../plots/prescaler_layout.png)

## Floorplan

The six latches form a ring in two rows of three, in signal order. The upper row holds FF3's slave, FF1's master and FF1's slave from left to right. The lower row is drawn in the same frame and turned by 180 degrees about the shared vss rail, so it holds FF2's master, FF2's slave and FF3's master from right to left. Every latch therefore sits next to the latch it drives. Q3 reaches FF1's embedded NOR across one column boundary, and Q2 reaches it straight across the vss rail.

Each latch is a column. From the vss rail outwards it contains the tail switch, the 8.1-unit tail (six 5.4 um fingers at l = 0.5 um), the clock pair, the track and hold pairs, and the two rppd loads under the vdd rail. Stacked devices meet on metal1 bars, so the tail, clock and pair nodes need no vias except where two tails are exchanged. The outputs run on metal2 inside the latch, with qn on the lower track and qp on a raised one. Vertical wires are metal3, and the clock lines and the links between latches are metal4. An input that comes from the other row arrives on a metal3 corridor across the rail and a short metal4 jog under the gate contact.

inp and inn enter at the left edge as two metal3 verticals with nb between them. Each row has its own metal4 pair over the clock devices, with the two lines 1.75 um apart, because at 0.9 um pitch their coupling alone was 11.5 fF.

The tails of FF1 and FF2 form a cross-quad across the vss rail. FF1's tails sit in the upper row under FF1's master and in the lower row under FF2's master, and FF2's tails in the upper row under FF1's slave and in the lower row under FF2's slave. The tail positions of FF1's slave and FF2's master are therefore exchanged. Their tail nodes cross the rail on metal3 and reach the clock-pair sources on metal4. Every tail has the same finger pattern and gate direction, and each end of the quad carries a dummy tail whose terminals are all tied to vss. LVS drops these shorted dummies, so the schematic does not list them.

FF3's switches xw3m and xw3s sit under FF3's tails. The header xp3 is placed beside FF3's slave near the upper vdd rail, in its own n-well with an ntap1 tied to vdd. The clamp xn3 sits next to it on the q3p track.

The substrate is tied only to vss: through a ptap1 every 4 um in the shared rail, and through one ptap1 at the upper end of each dummy tail's vss strap. FF1 master's series device on q2n stands 3.5 um above the other pair devices and reaches 21.8 um above the rail, so the rail's ties alone would leave its upper part 20.6 um from a tie, beyond the 20 um of the kit's rule LU.b. With the dummies' ties every part of N+ active outside the n-well is within 17.1 um of a tie. The rails are metal1, 1.6 um wide. The lower row's vdd rail is fed from the upper one by a 0.9 um metal3 strap at the right edge.

## Ports

| Port | Layer | Place |
|---|---|---|
| vdd | Metal1 | upper vdd rail, left end |
| vss | Metal1 | shared vss rail, left end |
| inp, inn, nb, mc | Metal3 | left-edge verticals, at the vss rail |
| mcb | Metal4 | upper row, left end of the mcb track |
| outp, outn | Metal2 | FF1 slave's output tracks |

Each label is a box on the metal's pin layer (datatype 2) and a text on its label layer (datatype 25) at the box's centre, in the top cell.

## Schematic for LVS

blocks/prescaler.spice is the schematic that LVS compares with. Its wire estimates (c1 and c2 in prescaler_latch, c1p and c1n in prescaler) were removed, because the extraction carries the wire loads. Every device of the schematic is drawn as one PCell with the schematic's w, l and ng.

## Results

Sign-off checks from `signoff run signoff/prescaler.toml --only drc,lvs,pex` on the resized layout (d4c1de8: 8.1-unit tails, 2.4 um loads). The first drawing (87bb4b1, 6-unit tails and 3.2 um loads) gave the same DRC and LVS results with 3418 um2 (63.3 um by 54.0 um) and 228 fF.

| Check or figure | Result |
|---|---|
| drc, kit deck | 0 errors |
| lvs | match |
| prescaler.area_um2 | 3595 (63.3 um by 56.8 um) |
| prescaler.wiring_fF | 236 |
| LU.b, largest distance from a part of N+ active outside the n-well to a substrate tie | 17.1 um, against at most 20 um (677d507) |

At 677d507 the same three checks give 0 errors, match, 3595 um2 and 236 fF. The deck as signoff runs it flags under LU.b only an N+ active shape that touches no part of the grown tie region, so it does not measure each part's distance. The LU.b row above was measured outside the project by a KLayout script that grows the ties in octagon steps until every part of N+ active outside the n-well is covered; at 65dc84b it gave 20.6 um, at FF1 master's series device. At 677d507 the kit's run_drc.py, run on the GDS with every table except density, reported no violation; with density it reports only the metal and filler density rules (M1.j to M5.j, TM1.c, TM2.c, AFil.g, GFil.g), which hold for a filled chip and not for a block.

The area is four and a half times the 800 um2 target. The tails (32.4 um at l = 0.5 um) and the loads each take a full row, every latch has its own column, and the routing uses the space between them rather than being compacted.

Wire capacitance of the signal nets in the extraction (build/signoff/prescaler/netlists/prescaler.spice, d4c1de8), summed over every capacitor on the net:

| Net | fF | Net | fF |
|---|---|---|---|
| inp | 15.4 | inn | 17.1 |
| q2p | 10.4 | q2n | 12.2 |
| m3p | 11.0 | m3n | 9.8 |
| q3p | 9.0 | q3n | 8.9 |
| outp | 8.8 | outn | 9.1 |
| m1p | 7.7 | m1n | 7.3 |
| m2p | 6.4 | m2n | 6.9 |
| mcb | 6.2 | mc | 4.6 |

The schematic carried 2 fF on each latch output.

### Divider bench on the extraction

`signoff sim signoff/bendiv.toml divider --corner slow_1p14V_125C`, with the prescaler's layout key in signoff/bendiv.toml, so the prescaler is the extracted netlist and the other blocks are schematics. The modulator windows need 6, 6 and 9 periods before miscounts is printed, and miscounts_range needs every window filled, so neither figure was printed in any run below.

| Run | Layout | Miscounts 3.20, 3.36, 4.0 GHz | Periods | current_ratio_pct | t_mc_to_ff3_ps | t_clk_to_mc_ps | CPU time |
|---|---|---|---|---|---|---|---|
| schematic (divider notes) | none | 0, 0, 0 | 7, 6, 10 | 68.7 | 289 | 163 | 508 s |
| 1 | one row in signal order (fdec352) | 0, 5, 7 | 7, 6, 7 | 68.8 | 410 | 164 | 921 s |
| 2 | two rows, cross-quad (4b7810c) | 0, 0, 8 | 7, 6, 8 | 68.8 | 668 | 167 | 803 s |
| 3 | two rows, minimum-width metal (87bb4b1) | 0, 0, 8 | 7, 6, 8 | 68.8 | 443 | 167 | 984 s |
| 4 | 8.1-unit tails, 2.4 um loads (d4c1de8) | 0, 0, 0 | 7, 6, 10 | 69.1 | 324 | 167 | 1012 s |

At typ_1p20V_25C the same extraction (run 3's layout) was run once with `--corner typ_1p20V_25C`. It counted every period, with miscounts 0 (7, 6 and 10 periods), miscounts_range 0, current_ratio_pct 68.4, t_mc_to_ff3_ps 341 and t_clk_to_mc_ps 121, in 942 s of CPU time. At fast_1p26V_m40C it also counted every period, with miscounts 0 (7, 6 and 10 periods), miscounts_range 0, current_ratio_pct 67.8, t_mc_to_ff3_ps 223 and t_clk_to_mc_ps 90, in 1034 s.

Runs 1 to 3 do not meet the row prescaler_speed (miscounts 0 at slow) on the extraction. The current ratio stays within its 72 % limit, and 3.20 and 3.36 GHz count correctly since the fold. At 4.0 GHz every checked period under the modulator is wrong. FF3 has about 0.46 ns from mc to hold the extra state, and its wake moved from 668 ps to 443 ps between runs 2 and 3 for a change of only 5 to 8 % in the wire loads, which fits a latch that regenerates from near symmetry. In run 3 the M = 20 window at 4.0 GHz held only one period against two in run 2, so divide-by-4 at 4.0 GHz may be marginal on the extraction as well. This bench does not separate the two; the count bench below does, and shows the ring to be the limit. Run 4, the resized layout, counts every period at slow with miscounts_range 0 as well, and its wake takes 324 ps.

## Resizing for the slow corner

The count bench (divider notes) shows that the drawn ring of FF1 and FF2 is itself too slow at slow_1p14V_125C, before FF3's wake matters. In its park window with mc low every period lasts 5.00 input cycles at 4.0 GHz, so the divide-by-4 ring locks to a fifth of the input. At slow the bias block gives each tail about 165 uA rather than 225 uA, and the extracted latch outputs carry 6 to 12 fF of wire against the 2 fF that the schematic estimated.

Two resizings were simulated on a copy of the extraction of 87bb4b1, edited by hand (every tail finger widened, every rppd load shortened) and run through the count bench's own deck and post script at the corner. The layout was not redrawn, so the wiring capacitance is that of the present drawing.

| Copy | Tail | Load | typ_1p20V_25C | slow_1p14V_125C | fast_1p26V_m40C | Current /5, typ |
|---|---|---|---|---|---|---|
| drawn (count bench, 6680451) | 6 units, 24 um | 3.2 um, 1.76 kOhm | 0 | 71 | 0 | 1.23 mA |
| a | 8 units, 32 um | 2.4 um, three quarters | 0 | 0 | 0 | 1.57 mA |
| b | 9 units, 36 um | 2.13 um, two thirds | | 36 (all below 3.7 GHz) | | |
| drawn (count bench, d4c1de8) | 8.1 units, 32.4 um | 2.4 um, 1.32 kOhm | 0 | 0 | 0 | 1.58 mA |

Copy a keeps each corner's swing (the current rises by a third, the load falls by a quarter) and shortens the output time constant by a quarter, and it counted all 137 periods at every corner, the wake after the 40-period park included. Copy b, with the same swing at a lower resistance, failed from 2.9 to 3.36 GHz at slow, where the sine-driven clock pair no longer steers the larger current fully, so the margin on the low side is narrow and has to be checked on the redrawn layout at every corner. The prescaler's current rises by about 0.4 mA at typ (0.4 mW).

Copy a was then drawn (d4c1de8). A 32 um tail in six fingers puts each finger off the 5 nm grid, so the tails are six 5.4 um fingers (8.1 units, 32.4 um), which keeps the columns' width. Every row above the tails, the vdd rail, the header and its n-well included, moves up by the 1.4 um that the fingers grew, and the loads keep their lower ends where they were. The cell grows from 54.0 to 56.8 um in height.

`signoff sim signoff/prescaler.toml count` on its extraction counted all 137 periods at every corner, the 40-period park and the wake included (miscounts 0 at typ, slow and fast). The prescaler's current in divide-by-5 at 3.36 GHz is 1.58 mA at typ, 1.27 mA at slow and 1.92 mA at fast, and 1.13, 0.93 and 1.35 mA in divide-by-4. The divider bench at slow on the same extraction (run 4 above) counts every period, with miscounts_range 0 and a current ratio of 69.1 %.

The park change of design review G3 (FF3's master loads on the header, mcb clamps on m3p and m3n, the slave's q3n load on vdd, a header twice as wide) was written for the schematic in an earlier session but not simulated, and it was not kept, because the drawn resizing wakes in time.

## Count with the full device capacitance

The extraction gives every transistor pre_layout=0, so the kit's model leaves the gate fringe and part of the overlap to the extractor, while Magic returns only about 0.1 to 0.2 fF of gate to drain against about 1 fF of the model's overlap. The bench count_prelayout (bendiv/count_prelayout.py) therefore copies the extracted cells of the count bench (the prescaler and the kit cells that the bench uses), sets pre_layout=1 on every transistor, and runs benches/count.sp around the copy with bendiv/count.py's measurement. It fails when the number of pre_layout settings differs from the number of transistors. Its row prescaler_count_prelayout is held at slow_1p14V_125C only.

Both benches were run with `signoff sim signoff/prescaler.toml BENCH --corner slow_1p14V_125C -j 1` at af309b3, on the extracted layout (capacitance only).

| Bench | pre_layout | Checked | Wrong at 2.9, 3.2, 3.36, 3.7, 4.0 GHz | Wrong in park, wake | miscounts | CPU time |
|---|---|---|---|---|---|---|
| count | 0, as extracted | 137 | 0, 0, 0, 0, 0 | 0, 0 | 0 | 335 s |
| count_prelayout | 1 | 125 | 0, 0, 0, 6, 18 | 34, 13 | 71 | 282 s |

With pre_layout=1 a divide-by-5 period at 4.0 GHz lasts 5.94 to 6.06 input cycles, against 5.01 to 5.04 as extracted, and the parked divide-by-4 ring no longer follows its input (4.45 to 4.80 cycles a period, against 3.94 to 4.00). At 3.7 GHz the first misses appear, with divide-by-4 periods of up to 4.55 cycles. Up to 3.36 GHz every period is right. The prescaler's current hardly moves (1.27 mA in divide-by-5 at 3.36 GHz in both runs). A copy of the bench that left the netlist as extracted printed exactly the count bench's figures (miscounts 0, 137 periods, 1.2724 mA), so the two decks differ only in pre_layout.

## Planted fault

tests/faults/prescaler_layout_ff2_slave_clock.patch draws FF2's slave clock pair onto the wrong lines, so that latch tracks on inn like FF2's master. It was applied to a copy of this branch without build/, and `make layout` with `signoff run signoff/prescaler.toml --only drc,lvs` there gave a clean DRC and an LVS failure naming xs2's four pair devices as wired differently. The [[fault]] entry at the end of signoff/prescaler.toml expects lvs to fail.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| DRC M1.b, 0.065 um between a dummy tail and FF3 master's clock-source bar | the dummy sat 7.0 um right of FF2 slave's tail, closer than the bar's end | dummy moved and its drain tie put on the side away from the bar |
| LVS: FF2 slave's tail node on vss, DRC clean | the dummy's drain tie ran into the clock-source bar and merged with it | every dummy ties its terminals on the side away from the clock-pair bars |
| LVS: one extra floating gate | after the tie moved, the dummy's gate contact no longer reached its source block | gate pad joined down to the source block |
| Run 1 miscounts at 3.36 and 4.0 GHz | the single row put the feedback 60 to 90 um from FF1 (q3n 30 fF, q3p 26 fF, q2n 23 fF, q2p 20 fF, mcb 19 fF), and inp and inn coupled 7.7 fF over 88 um | ring folded into two rows about the vss rail |
| DRC M3.b in the first fold | a 0.3 um wire between two 0.4 um via pads 0.42 um apart left a 0.02 um notch | jog wires drawn 0.4 um wide |
| 11.5 fF between inp and inn in the first fold | clock lines 0.6 um apart and the edge verticals 0.4 um apart | lines 1.75 um apart, nb between the edge verticals (4.5 fF left) |
| Runs 2 and 3 miss every period at 4.0 GHz under the modulator | the FF1 and FF2 ring too slow at slow with 6 to 12 fF of drawn wire on each latch output (count bench), which also hid FF3's wake (443 to 668 ps against 289 ps on the schematic) | tails from 6 to 8.1 units and loads from 3.2 to 2.4 um, drawn (d4c1de8): 0 wrong periods at every corner, wake 324 ps at slow |
| The divider bench on the resized extraction gave no figures in the CI run of 3e467cd | about 17 CPU minutes a corner on cores shared with the command benches' own runs, against signoff's default 30 minutes of wall time | the bench is given 60 minutes (f896c85); its runs took 41 to 43 minutes of wall time in the CI run of f896c85 |
| LU.b: the upper part of FF1 master's series device 20.6 um from a substrate tie (the deck as signoff runs it passed) | ties only in the vss rail, and the series device stands 3.5 um above the other pairs | a ptap1 on the upper end of each dummy tail's vss strap (677d507): 17.1 um at most |
| count_prelayout: 71 wrong periods at slow, every period wrong at 4.0 GHz | with pre_layout=1 the kit's gate fringe and full overlap load every latch, which the extraction leaves out, and the ring is too slow at ss, 1.14 V, 125 C | not made: the prescaler must be resized for the full device capacitance (design review H11) |

## Open items

The extracted prescaler does not count at 4.0 GHz at slow_1p14V_125C, which is the failure that review finding G3 predicted. A parked FF3 slave sits near (0, 0) and must regenerate from near symmetry after mc rises, and the extraction's added load on q3, m3 and the clock lines makes that slower than the 0.46 ns the divide-by-5 cycle leaves. The fix named in the review (hold q3n high while parked and open the slave's path between q3n and q3p) is a circuit change and was not made. Note that two paths join q3n to the q3p clamp while FF3 is parked: the slave's track pair through its source node, whose gates m3p and m3n sit at vdd while FF3's master has no tail current, and the two slave loads through l3 once the header is off. A pull-up on q3n has to deal with both, or it draws current into the clamp. One arrangement that removes both paths takes FF3's master loads onto the header too, clamps m3p and m3n low with mcb, and ties only the slave's q3n load straight to vdd, so the parked slave holds Q3 = 0 with no standing current. It has not been drawn or simulated.

The divider bench ran on the extraction at slow for each row of the table above and once each at typ and fast. No crossed corner and no mismatch run was made. The cross-quad and dummies are drawn for matching, but their effect was not simulated.
