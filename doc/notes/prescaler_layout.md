# Prescaler layout

layout/prescaler.py draws the MCML 4/5 prescaler of blocks/prescaler.spice from the kit's own PCells (nmos, pmos, rppd, ptap1, ntap1) and wires them by coordinates. `make layout` writes build/layout/prescaler.gds, and `make layout-plot` renders it to doc/plots/prescaler_layout.png with layout/render_prescaler.py. Both scripts run under $PYTHON_EXE, which has the klayout module.

![prescaler layout](../plots/prescaler_layout.png)

## Floorplan

The six latches form a ring in two rows of three, in signal order. The upper row holds FF3's slave, FF1's master and FF1's slave from left to right. The lower row is drawn in the same frame and turned by 180 degrees about the shared vss rail, so it holds FF2's master, FF2's slave and FF3's master from right to left. Every latch therefore sits next to the latch it drives. Q3 reaches FF1's embedded NOR across one column boundary, and Q2 reaches it straight across the vss rail.

Each latch is a column. From the vss rail outwards it contains the tail switch, the 8.1-unit tail (six 5.4 um fingers at l = 0.5 um), the clock pair, the track and hold pairs, and the two rppd loads under the vdd rail. Stacked devices meet on metal1 bars, so the tail, clock and pair nodes need no vias except where two tails are exchanged. The outputs run on metal2 inside the latch, with qn on the lower track and qp on a raised one. Vertical wires are metal3, and the clock lines and the links between latches are metal4. An input that comes from the other row arrives on a metal3 corridor across the rail and a short metal4 jog under the gate contact.

inp and inn enter at the left edge as two metal3 verticals with nb between them. Each row has its own metal4 pair over the clock devices, with the two lines 1.75 um apart, because at 0.9 um pitch their coupling alone was 11.5 fF.

The tails of FF1 and FF2 form a cross-quad across the vss rail. FF1's tails sit in the upper row under FF1's master and in the lower row under FF2's master, and FF2's tails in the upper row under FF1's slave and in the lower row under FF2's slave. The tail positions of FF1's slave and FF2's master are therefore exchanged. Their tail nodes cross the rail on metal3 and reach the clock-pair sources on metal4. Every tail has the same finger pattern and gate direction, and each end of the quad carries a dummy tail whose terminals are all tied to vss. LVS drops these shorted dummies, so the schematic does not list them.

FF3's switches xw3m and xw3s sit under FF3's tails. The header xp3 is placed beside FF3's slave near the upper vdd rail, in its own n-well with an ntap1 tied to vdd. The clamp xn3 sits next to it on the q3p track.

The substrate is tied only to vss: through a ptap1 every 4 um in the shared rail, and through one at the upper end of each dummy tail's vss strap, which holds FF1 master's series device on q2n (21.8 um above the rail) within the 20 um of the kit's rule LU.b. The rails are metal1, 1.6 um wide. The lower row's vdd rail is fed from the upper one by a 0.9 um metal3 strap at the right edge.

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

Sign-off checks from `signoff run signoff/prescaler.toml --only drc,lvs,pex` at 677d507 (drawn layout, extracted capacitance):

| Check or figure | Result |
|---|---|
| drc, kit deck | 0 errors |
| lvs | match |
| prescaler.area_um2 | 3595 (63.3 um by 56.8 um) |
| prescaler.wiring_fF | 236 |
| LU.b, largest distance from a part of N+ active outside the n-well to a substrate tie | 17.1 um, against at most 20 um |

The deck as signoff runs it flags under LU.b only an N+ active shape that touches no part of the grown tie region, so the LU.b row was measured outside the project, by a KLayout script that grows the ties in octagon steps until every part of N+ active outside the n-well is covered. The kit's run_drc.py on the same GDS, with every table except density, reports no violation; the density rules (M1.j to M5.j, TM1.c, TM2.c, AFil.g, GFil.g) hold for a filled chip, not for a block.

The area is four and a half times the 800 um2 target: the tails (32.4 um at l = 0.5 um) and the loads each take a full row, every latch has its own column, and the routing is not compacted.

Wire capacitance of the signal nets in the extraction (d4c1de8), summed over every capacitor on the net, against the 2 fF a latch output carried in the schematic:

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

## Sizing for the slow corner

The drawn ring is sized for the extraction at slow_1p14V_125C, where the bias block gives each tail about 165 uA rather than 225 uA and every latch output carries 6 to 12 fF of wire. With 6-unit tails and 3.2 um loads the count bench's divide-by-4 ring locked to a fifth of a 4.0 GHz input there (71 wrong periods). Two resizings were simulated on hand-edited copies of that extraction with the count bench's deck:

| Tail | Load | Wrong periods typ, slow, fast | Current in divide-by-5, typ |
|---|---|---|---|
| 6 units, 24 um | 3.2 um, 1.76 kOhm | 0, 71, 0 | 1.23 mA |
| 8 units, 32 um | 2.4 um, three quarters | 0, 0, 0 | 1.57 mA |
| 9 units, 36 um | 2.13 um, two thirds | slow only: 36, all below 3.7 GHz | not run |

The second keeps each corner's swing and shortens the output time constant by a quarter. The third fails from 2.9 to 3.36 GHz at slow, where the sine-driven clock pair no longer steers the larger current fully, so the margin on the low side is narrow. The second is drawn (d4c1de8) as six 5.4 um fingers (8.1 units, 32.4 um), since 32 um in six fingers is off the 5 nm grid; every row above the tails moves up by 1.4 um.

On its extraction (signoff sim, d4c1de8) the count bench counts all 137 periods at every corner, the 40-period park and the wake included. The prescaler draws 1.58, 1.27 and 1.92 mA in divide-by-5 at 3.36 GHz at typ, slow and fast, and 1.13, 0.93 and 1.35 mA in divide-by-4. The divider bench at slow on the same extraction counts every period, with miscounts_range 0, a current ratio of 69.1 % and FF3's wake in 324 ps (289 ps on the schematic).

## Count with the full device capacitance

The extraction gives every transistor pre_layout=0, so the kit's model leaves the gate fringe and part of the overlap to the extractor, while Magic returns only about 0.1 to 0.2 fF of gate to drain against about 1 fF of the model's overlap. The bench count_prelayout (bendiv/count_prelayout.py) therefore copies the extracted cells of the count bench, sets pre_layout=1 on every transistor, and runs benches/count.sp around the copy with bendiv/count.py's measurement. It fails when the number of pre_layout settings differs from the number of transistors. Its row prescaler_count_prelayout is held at slow_1p14V_125C only.

At that corner (signoff sim at af309b3, extracted) the count bench as extracted gets 0 of 137 periods wrong, and count_prelayout 71 of 125: 0 up to 3.36 GHz, 6 at 3.7 GHz, 18 at 4.0 GHz, and 34 and 13 in the park and the wake. A divide-by-5 period at 4.0 GHz lasts 5.94 to 6.06 input cycles, and the parked divide-by-4 ring takes 4.45 to 4.80. The prescaler's current hardly moves (1.27 mA in both). With the netlist left as extracted, the same bench printed exactly the count bench's figures.

## Planted fault

tests/faults/prescaler_layout_ff2_slave_clock.patch draws FF2's slave clock pair onto the wrong lines, so that latch tracks on inn like FF2's master. On a copy with the patch, `make layout` and `signoff run signoff/prescaler.toml --only drc,lvs` gave a clean DRC and an LVS failure naming xs2's four pair devices; the [[fault]] entry in signoff/prescaler.toml expects lvs to fail.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| DRC M1.b, 0.065 um between a dummy tail and FF3 master's clock-source bar | the dummy sat 7.0 um right of FF2 slave's tail, closer than the bar's end | dummy moved and its drain tie put on the side away from the bar |
| LVS: FF2 slave's tail node on vss, DRC clean | the dummy's drain tie ran into the clock-source bar and merged with it | every dummy ties its terminals on the side away from the clock-pair bars |
| LVS: one extra floating gate | after the tie moved, the dummy's gate contact no longer reached its source block | gate pad joined down to the source block |
| One row in signal order (fdec352): the divider bench on the extraction miscounts at 3.36 and 4.0 GHz at slow | the single row put the feedback 60 to 90 um from FF1 (q3n 30 fF, q3p 26 fF, q2n 23 fF, q2p 20 fF, mcb 19 fF), and inp and inn coupled 7.7 fF over 88 um | ring folded into two rows about the vss rail |
| DRC M3.b in the first fold | a 0.3 um wire between two 0.4 um via pads 0.42 um apart left a 0.02 um notch | jog wires drawn 0.4 um wide |
| 11.5 fF between inp and inn in the first fold | clock lines 0.6 um apart and the edge verticals 0.4 um apart | lines 1.75 um apart, nb between the edge verticals (4.5 fF left) |
| Two rows (4b7810c, 87bb4b1): every period at 4.0 GHz wrong under the modulator at slow | the FF1 and FF2 ring too slow at slow with 6 to 12 fF of drawn wire on each latch output (count bench), which also hid FF3's wake (443 to 668 ps against 289 ps on the schematic) | tails from 6 to 8.1 units and loads from 3.2 to 2.4 um, drawn (d4c1de8): 0 wrong periods at every corner, wake 324 ps at slow |
| The divider bench on the resized extraction gave no figures in the CI run of 3e467cd | about 17 CPU minutes a corner on cores shared with the command benches' own runs, against signoff's default 30 minutes of wall time | the bench is given 60 minutes (f896c85); its runs took 41 to 43 minutes of wall time in the CI run of f896c85 |
| LU.b: the upper part of FF1 master's series device 20.6 um from a substrate tie (the deck as signoff runs it passed) | ties only in the vss rail, and the series device stands 3.5 um above the other pairs | a ptap1 on the upper end of each dummy tail's vss strap (677d507): 17.1 um at most |
| count_prelayout: 71 wrong periods at slow, every period wrong at 4.0 GHz | with pre_layout=1 the kit's gate fringe and full overlap load every latch, which the extraction leaves out, and the ring is too slow at ss, 1.14 V, 125 C | not made: the prescaler must be resized for the full device capacitance (design review H11) |

## Open items

- The prescaler has to be resized for the full device capacitance (count_prelayout, design review H11).
- FF3's parked slave sits near (0, 0) and regenerates from near symmetry after mc rises (design review G3). The named fix holds q3n high while parked; two paths then join q3n to the q3p clamp (the slave's track pair, whose gates sit at vdd while FF3's master has no tail current, and the two slave loads through l3 once the header is off). One arrangement that removes both takes FF3's master loads onto the header, clamps m3p and m3n low with mcb and ties only the slave's q3n load to vdd. It has not been drawn or simulated.
- No crossed corner and no mismatch run was made on the extraction; the cross-quad and dummies are drawn for matching, but their effect was not simulated.
