.subckt chargepump vdd vss up upb dn dnb ref vctrl hold hold_hi icp3 icp2 icp1 icp0 pb nb
* trim and hold decode
xib3 icpb3 icp3 vdd vss sg13g2_inv_1
xib2 icpb2 icp2 vdd vss sg13g2_inv_1
xib1 icpb1 icp1 vdd vss sg13g2_inv_1
xib0 icpb0 icp0 vdd vss sg13g2_inv_1
xihd holdb hold vdd vss sg13g2_inv_1

* cascode gates
xncg pcas nb vss vss sg13_lv_nmos w=2u l=1u               ; 5 ua
xpcd pcas pcas vdd vdd sg13_lv_pmos w=2u l=1u               ; about 0.13 v across the up mirrors
xpcg ncas pb vdd vdd sg13_lv_pmos w=6u l=1u               ; about 5 ua
xncd ncas ncas vss vss sg13_lv_nmos w=0.3u l=1u             ; about 0.16 v across the sinks

* hold cuts the output cascodes, the replica keeps running
xhpn pcas holdb pcaso vss sg13_lv_nmos w=1u l=0.13u
xhpp pcas hold pcaso vdd sg13_lv_pmos w=1u l=0.13u
xhpu pcaso holdb vdd vdd sg13_lv_pmos w=1u l=0.13u
xhnn ncas holdb ncaso vss sg13_lv_nmos w=1u l=0.13u
xhnp ncas hold ncaso vdd sg13_lv_pmos w=1u l=0.13u
xhnd ncaso hold vss vss sg13_lv_nmos w=1u l=0.13u

* up sources in 5 ua units: base 5, then 1, 2, 4, 8
* each segment has its own cascode, so every device keeps one current density at any code
* mirrors are 2 um long because their drain voltage differs from the bias diode's
xpub sub pb vdd vdd sg13_lv_pmos w=60u l=2u ng=10
xpu0 su0 pb vdd vdd sg13_lv_pmos w=12u l=2u ng=2
xpu1 su1 pb vdd vdd sg13_lv_pmos w=24u l=2u ng=4
xpu2 su2 pb vdd vdd sg13_lv_pmos w=48u l=2u ng=8
xpu3 su3 pb vdd vdd sg13_lv_pmos w=96u l=2u ng=16
xpcb sub pcaso cub vdd sg13_lv_pmos w=25u l=0.3u ng=5
xpc0 su0 pcaso cu0 vdd sg13_lv_pmos w=5u l=0.3u
xpc1 su1 pcaso cu1 vdd sg13_lv_pmos w=10u l=0.3u ng=2
xpc2 su2 pcaso cu2 vdd sg13_lv_pmos w=20u l=0.3u ng=4
xpc3 su3 pcaso cu3 vdd sg13_lv_pmos w=40u l=0.3u ng=8
xtub cub vss pc vdd sg13_lv_pmos w=5u l=0.13u ng=5      ; always on, same drop per unit as the trim
xtu0 cu0 icpb0 pc vdd sg13_lv_pmos w=1u l=0.13u
xtu1 cu1 icpb1 pc vdd sg13_lv_pmos w=2u l=0.13u ng=2
xtu2 cu2 icpb2 pc vdd sg13_lv_pmos w=4u l=0.13u ng=4
xtu3 cu3 icpb3 pc vdd sg13_lv_pmos w=8u l=0.13u ng=8
xsup pc upb vctrl vdd sg13_lv_pmos w=8u l=0.13u ng=4
xsud pc up dummy vdd sg13_lv_pmos w=8u l=0.13u ng=4

* replica, two up units into a cascoded diode that sets the sinks
* the sinks copy the up current here rather than nb, so up and down match whatever the bias line does
xprr srr pb vdd vdd sg13_lv_pmos w=24u l=2u ng=4
xprc srr pcas crr vdd sg13_lv_pmos w=10u l=0.3u ng=2
xtrr crr vss nref vdd sg13_lv_pmos w=2u l=0.13u ng=2
xtnr nref vdd cnr vss sg13_lv_nmos w=1u l=0.13u ng=2
xnrc cnr ncas snr vss sg13_lv_nmos w=3u l=0.3u ng=2
xnrr snr nref vss vss sg13_lv_nmos w=8u l=2u ng=4

* down sinks, same units
xndb sdb nref vss vss sg13_lv_nmos w=20u l=2u ng=10
xnd0 sd0 nref vss vss sg13_lv_nmos w=4u l=2u ng=2
xnd1 sd1 nref vss vss sg13_lv_nmos w=8u l=2u ng=4
xnd2 sd2 nref vss vss sg13_lv_nmos w=16u l=2u ng=8
xnd3 sd3 nref vss vss sg13_lv_nmos w=32u l=2u ng=16
xcdb sdb ncaso cdb vss sg13_lv_nmos w=7.5u l=0.3u ng=5
xcd0 sd0 ncaso cd0 vss sg13_lv_nmos w=1.5u l=0.3u
xcd1 sd1 ncaso cd1 vss sg13_lv_nmos w=3u l=0.3u ng=2
xcd2 sd2 ncaso cd2 vss sg13_lv_nmos w=6u l=0.3u ng=4
xcd3 sd3 ncaso cd3 vss sg13_lv_nmos w=12u l=0.3u ng=8
xtdb cdb vdd nc vss sg13_lv_nmos w=2.5u l=0.13u ng=5
xtd0 cd0 icp0 nc vss sg13_lv_nmos w=0.5u l=0.13u
xtd1 cd1 icp1 nc vss sg13_lv_nmos w=1u l=0.13u ng=2
xtd2 cd2 icp2 nc vss sg13_lv_nmos w=2u l=0.13u ng=4
xtd3 cd3 icp3 nc vss sg13_lv_nmos w=4u l=0.13u ng=8
xsdn nc dn vctrl vss sg13_lv_nmos w=4u l=0.13u ng=4
xsdd nc dnb dummy vss sg13_lv_nmos w=4u l=0.13u ng=4

* offset sinks, a copy of the down sinks
xnob sob nref vss vss sg13_lv_nmos w=20u l=2u ng=10
xno0 so0 nref vss vss sg13_lv_nmos w=4u l=2u ng=2
xno1 so1 nref vss vss sg13_lv_nmos w=8u l=2u ng=4
xno2 so2 nref vss vss sg13_lv_nmos w=16u l=2u ng=8
xno3 so3 nref vss vss sg13_lv_nmos w=32u l=2u ng=16
xcob sob ncaso cob vss sg13_lv_nmos w=7.5u l=0.3u ng=5
xco0 so0 ncaso co0 vss sg13_lv_nmos w=1.5u l=0.3u
xco1 so1 ncaso co1 vss sg13_lv_nmos w=3u l=0.3u ng=2
xco2 so2 ncaso co2 vss sg13_lv_nmos w=6u l=0.3u ng=4
xco3 so3 ncaso co3 vss sg13_lv_nmos w=12u l=0.3u ng=8
xtob cob vdd oc vss sg13_lv_nmos w=2.5u l=0.13u ng=5
xto0 co0 icp0 oc vss sg13_lv_nmos w=0.5u l=0.13u
xto1 co1 icp1 oc vss sg13_lv_nmos w=1u l=0.13u ng=2
xto2 co2 icp2 oc vss sg13_lv_nmos w=2u l=0.13u ng=4
xto3 co3 icp3 oc vss sg13_lv_nmos w=4u l=0.13u ng=8
xsoo oc gate vctrl vss sg13_lv_nmos w=4u l=0.13u ng=4
* the idle offset current goes to vdd so that the dummy amplifier never has to source it
xsod oc gateb vdd vss sg13_lv_nmos w=4u l=0.13u ng=4

* offset gate, from each reference rising edge
xdl0 ref0 ref vdd vss sg13g2_dlygate4sd1_1                 ; lines up with the detector flop
xdl1 ref1 ref0 vdd vss sg13g2_dlygate4sd3_1
xdl2 ref2 ref1 vdd vss sg13g2_dlygate4sd3_1
xdl3 ref3 ref2 vdd vss sg13g2_dlygate4sd3_1
xdl4 ref4 ref3 vdd vss sg13g2_dlygate4sd2_1                 ; keeps the gate above 0.8 ns at the fast corner
xgate gate ref4 ref0 vdd vss sg13g2_nor2b_1
xgateb gateb gate vdd vss sg13g2_inv_1

* dummy amplifier, n and p input pairs into one output
xatn atn nb vss vss sg13_lv_nmos w=4u l=1u                ; 10 ua
xan1 am1 vctrl atn vss sg13_lv_nmos w=4u l=0.5u
xan2 dummy dummy atn vss sg13_lv_nmos w=4u l=0.5u
xalp1 am1 am1 vdd vdd sg13_lv_pmos w=4u l=0.5u
xalp2 dummy am1 vdd vdd sg13_lv_pmos w=4u l=0.5u
xatp atp pb vdd vdd sg13_lv_pmos w=12u l=1u               ; 10 ua
xap1 am2 vctrl atp vdd sg13_lv_pmos w=8u l=0.5u
xap2 dummy dummy atp vdd sg13_lv_pmos w=8u l=0.5u
xaln1 am2 am2 vss vss sg13_lv_nmos w=2u l=0.5u
xaln2 dummy am2 vss vss sg13_lv_nmos w=2u l=0.5u
xcdum dummy vss cap_cmim w=26u l=26u                      ; 1 pf holds the node through each pulse

* hold taps, powered only in hold
xhdr dtop holdb vdd vdd sg13_lv_pmos w=4u l=0.13u          ; 1 % of the divider
xr1 dtop vhi vss rppd w=1u l=29.4u b=0                     ; 24 kohm in all, vref 0.35 v and vref_hi 0.80 v at 1.2 v
xr2 vhi vlo vss rppd w=1u l=34.6u b=0
xr3 vlo vss vss rppd w=1u l=27.4u b=0
xsello sello hold_hi hold vdd vss sg13g2_nor2b_1
xselhi selhi hold hold_hi vdd vss sg13g2_and2_1
xsellob sellob sello vdd vss sg13g2_inv_1
xselhib selhib selhi vdd vss sg13g2_inv_1
xtln vlo sello vctrl vss sg13_lv_nmos w=2u l=0.13u
xtlp vlo sellob vctrl vdd sg13_lv_pmos w=2u l=0.13u
xthn vhi selhi vctrl vss sg13_lv_nmos w=2u l=0.13u
xthp vhi selhib vctrl vdd sg13_lv_pmos w=2u l=0.13u
.ends
