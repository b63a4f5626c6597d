.subckt cml2cmos vdd vss inp inn out nb
* pair with mirror load
* inp sits on the diode side, so the amplifier output follows inp and the two inverters keep the sense.
xm1 dio inp tail vss sg13_lv_nmos w=8u l=0.13u ng=4    ; wide, so the tail stays clear of vss at the CML common mode
xm2 amp inn tail vss sg13_lv_nmos w=8u l=0.13u ng=4
xm3 dio dio vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xm4 amp dio vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmt tail nb vss vss sg13_lv_nmos w=16u l=0.5u ng=4    ; 200 uA

* inverters
xn1 mid amp vss vss sg13_lv_nmos w=0.6u l=0.13u       ; threshold near the mirror level
xp1 mid amp vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xn2 out mid vss vss sg13_lv_nmos w=2u l=0.13u         ; drives seven flip-flop clocks
xp2 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u
.ends
