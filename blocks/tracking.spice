.subckt tracking vdd vss en vctrl hold vtrk trk_end
* enable and hold inverters
xmei enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmen enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xmhi holdb hold vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmhn holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u

* reference ladder, ten rhigh units of about 60 kohm, taps at 0.2, 0.5 and 0.8 vdd
* About 2 ua at 1.2 v. Each tap's source resistance stays below 150 kohm, so the hold settles in microseconds.
xmle ltop enb vdd vdd sg13_lv_pmos w=2u l=0.13u
xrl1 ltop l9 vss rhigh w=0.5u l=21.6u b=0
xrl2 l9 vhi vss rhigh w=0.5u l=21.6u b=0
xrl3 vhi l7 vss rhigh w=0.5u l=21.6u b=0
xrl4 l7 l6 vss rhigh w=0.5u l=21.6u b=0
xrl5 l6 vmid vss rhigh w=0.5u l=21.6u b=0
xrl6 vmid l4 vss rhigh w=0.5u l=21.6u b=0
xrl7 l4 l3 vss rhigh w=0.5u l=21.6u b=0
xrl8 l3 vlo vss rhigh w=0.5u l=21.6u b=0
xrl9 vlo l1 vss rhigh w=0.5u l=21.6u b=0
xrl10 l1 vss vss rhigh w=0.5u l=21.6u b=0
cwm vmid vss 10f                                   ; wire estimate

* current reference, about 0.5 ua from vdd less one gate-source voltage over 1.6 mohm of rhigh
xmbe btop enb vdd vdd sg13_lv_pmos w=1u l=0.13u
xrb btop nbias vss rhigh w=0.5u l=576u b=0
xmbd nbias nbias vss vss sg13_lv_nmos w=2u l=1u           ; w/l of 2, the unit the mirrors divide
xmboff nbias enb vss vss sg13_lv_nmos w=0.5u l=0.13u      ; holds every tail off while disabled

* tail, the reference divided by 8 twice in stacks of the mirrors' own units
* Stacked units keep each mirror's length and width equal to its diode's, because a weak-inversion
* copy between unlike lengths moved the tail by 2.7 times over the corners.
xmta1 ta1 nbias vss vss sg13_lv_nmos w=2u l=1u
xmta2 ta2 nbias ta1 vss sg13_lv_nmos w=2u l=1u
xmta3 ta3 nbias ta2 vss sg13_lv_nmos w=2u l=1u
xmta4 ta4 nbias ta3 vss sg13_lv_nmos w=2u l=1u
xmta5 ta5 nbias ta4 vss sg13_lv_nmos w=2u l=1u
xmta6 ta6 nbias ta5 vss sg13_lv_nmos w=2u l=1u
xmta7 ta7 nbias ta6 vss sg13_lv_nmos w=2u l=1u
xmta8 pdiv nbias ta7 vss sg13_lv_nmos w=2u l=1u
xmpd pdiv pdiv vdd vdd sg13_lv_pmos w=1u l=2u                 ; about 64 na
xmpb1 tb1 pdiv vdd vdd sg13_lv_pmos w=1u l=2u
xmpb2 tb2 pdiv tb1 vdd sg13_lv_pmos w=1u l=2u
xmpb3 tb3 pdiv tb2 vdd sg13_lv_pmos w=1u l=2u
xmpb4 tb4 pdiv tb3 vdd sg13_lv_pmos w=1u l=2u
xmpb5 tb5 pdiv tb4 vdd sg13_lv_pmos w=1u l=2u
xmpb6 tb6 pdiv tb5 vdd sg13_lv_pmos w=1u l=2u
xmpb7 tb7 pdiv tb6 vdd sg13_lv_pmos w=1u l=2u
xmpb8 ndiv pdiv tb7 vdd sg13_lv_pmos w=1u l=2u
xmnd ndiv ndiv vss vss sg13_hv_nmos w=2u l=4u                 ; about 7 na, thick oxide so the diode keeps 0.35 v at 125 c
xmtt ntail ndiv vss vss sg13_hv_nmos w=2u l=4u

* transconductor, nmos pair in weak inversion at about 7 na with 1:11 output mirrors
* The pair alone gives about 100 na/v (tail over 2 n ut), so the outputs divide it down to about 10 na/v.
* Each mirror's diode is one unit and its output eleven units in series, so the diodes run at the
* highest current density and keep at least 0.15 v at 125 c. A thin-oxide nmos diode at these
* currents sits within a few ut of 0 v there, so its copy would carry several times its share.
xmip da vctrl ntail vss sg13_lv_nmos w=4u l=2u               ; wide and long for weak inversion and low offset
xmin db vmid ntail vss sg13_lv_nmos w=4u l=2u
xmda da da vdd vdd sg13_lv_pmos w=1u l=8u                   ; long units, 3 mv null offset rms at typ
xmdb db db vdd vdd sg13_lv_pmos w=1u l=8u
xmcb dc db vdd vdd sg13_lv_pmos w=1u l=8u
xmcd dc dc vss vss sg13_hv_nmos w=1u l=8u                    ; thick oxide, as the tail's diode

* source output, raises vtrk when vctrl is above vmid
xmop1 vtrk da mop1 vdd sg13_lv_pmos w=1u l=8u
xmop2 mop1 da mop2 vdd sg13_lv_pmos w=1u l=8u
xmop3 mop2 da mop3 vdd sg13_lv_pmos w=1u l=8u
xmop4 mop3 da mop4 vdd sg13_lv_pmos w=1u l=8u
xmop5 mop4 da mop5 vdd sg13_lv_pmos w=1u l=8u
xmop6 mop5 da mop6 vdd sg13_lv_pmos w=1u l=8u
xmop7 mop6 da mop7 vdd sg13_lv_pmos w=1u l=8u
xmop8 mop7 da mop8 vdd sg13_lv_pmos w=1u l=8u
xmop9 mop8 da mop9 vdd sg13_lv_pmos w=1u l=8u
xmop10 mop9 da mop10 vdd sg13_lv_pmos w=1u l=8u
xmop11 mop10 da vdd vdd sg13_lv_pmos w=1u l=8u

* sink output
xmon1 vtrk dc mon1 vss sg13_hv_nmos w=1u l=8u
xmon2 mon1 dc mon2 vss sg13_hv_nmos w=1u l=8u
xmon3 mon2 dc mon3 vss sg13_hv_nmos w=1u l=8u
xmon4 mon3 dc mon4 vss sg13_hv_nmos w=1u l=8u
xmon5 mon4 dc mon5 vss sg13_hv_nmos w=1u l=8u
xmon6 mon5 dc mon6 vss sg13_hv_nmos w=1u l=8u
xmon7 mon6 dc mon7 vss sg13_hv_nmos w=1u l=8u
xmon8 mon7 dc mon8 vss sg13_hv_nmos w=1u l=8u
xmon9 mon8 dc mon9 vss sg13_hv_nmos w=1u l=8u
xmon10 mon9 dc mon10 vss sg13_hv_nmos w=1u l=8u
xmon11 mon10 dc vss vss sg13_hv_nmos w=1u l=8u

* integrating capacitor, 20 pf of cap_cmim in four plates, about 13300 um2
xci1 vtrk vss cap_cmim w=57.7u l=57.7u
xci2 vtrk vss cap_cmim w=57.7u l=57.7u
xci3 vtrk vss cap_cmim w=57.7u l=57.7u
xci4 vtrk vss cap_cmim w=57.7u l=57.7u

* hold, vtrk to the ladder's middle tap
* An nmos switch alone, because a pmos switch would leak about 0.25 na into vtrk at 125 c.
* It still has 0.57 v of gate drive at vdd/2 and 1.14 v.
xmhsn vtrk hold vmid vss sg13_lv_nmos w=4u l=0.5u

* hold divider, two 15 kohm rppd switched on with hold
* The ladder alone leaves 150 kohm behind the middle tap, 18 to 26 us for vtrk to settle from 0 v.
xmhdp hdtop holdb vdd vdd sg13_lv_pmos w=12u l=0.13u          ; its drop matches the nmos switch's, so the tap stays at vdd/2
xrhd1 hdtop vmid vss rppd w=0.5u l=28.5u b=0
xrhd2 vmid hdbot vss rppd w=0.5u l=28.5u b=0
xmhdn hdbot hold vss vss sg13_lv_nmos w=4u l=0.13u

* end-of-reach comparators, 20 na tails
xmct chtail nbias vss vss sg13_lv_nmos w=0.4u l=5u           ; 1:25 of the reference
xmch1 ha vtrk chtail vss sg13_lv_nmos w=2u l=1u
xmch2 hout vhi chtail vss sg13_lv_nmos w=2u l=1u
xmch3 ha ha vdd vdd sg13_lv_pmos w=1u l=1u
xmch4 hout ha vdd vdd sg13_lv_pmos w=1u l=1u

xmcp pbias nbias vss vss sg13_lv_nmos w=0.4u l=5u            ; 20 na into the pmos bias diode
xmcpd pbias pbias vdd vdd sg13_lv_pmos w=0.5u l=5u
xmcq pbias en vdd vdd sg13_lv_pmos w=0.5u l=0.13u          ; holds the pmos tail off while disabled
xmcl cltail pbias vdd vdd sg13_lv_pmos w=0.5u l=5u
xmcl1 la vtrk cltail vdd sg13_lv_pmos w=2u l=1u
xmcl2 lout vlo cltail vdd sg13_lv_pmos w=2u l=1u
xmcl3 la la vss vss sg13_lv_nmos w=1u l=1u
xmcl4 lout la vss vss sg13_lv_nmos w=1u l=1u

* above and below to trk_end
* Each 5-transistor output swings only to its tail on one side, so a common-source stage on a
* 20 na load follows it before the logic.
xma1p habove1 hout vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xma1n habove1 nbias vss vss sg13_lv_nmos w=0.4u l=5u
xma2p above habove1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xma2n above habove1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmb1p below pbias vdd vdd sg13_lv_pmos w=0.5u l=5u
xmb1n below lout vss vss sg13_lv_nmos w=0.3u l=0.5u
xmo1p norm above vdd vdd sg13_lv_pmos w=1u l=0.13u
xmo2p endb below norm vdd sg13_lv_pmos w=1u l=0.13u
xmo1n endb above vss vss sg13_lv_nmos w=0.5u l=0.13u
xmo2n endb below vss vss sg13_lv_nmos w=0.5u l=0.13u
xmoip trk_end endb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmoin trk_end endb vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends
