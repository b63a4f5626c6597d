.subckt bias vdd vss en nb_cml pb_cp nb_cp nb_vco
xinv enb en vdd vss sg13g2_inv_1

* beta multiplier, 25 ua a branch
xmp1 pg pg vdd vdd sg13_lv_pmos w=4u l=1u
xmp2 nbeta pg vdd vdd sg13_lv_pmos w=4u l=1u
xmn1 nbeta nbeta vss vss sg13_lv_nmos w=2u l=1u
xmn2 pg nbeta src vss sg13_lv_nmos w=8u l=1u ng=4       ; k = 4
xrs src vss vss rppd w=1u l=19.5u b=0

* start-up
* the pull-up is long and weak so that the sense device wins once the core runs
xms1 start enb vdd vdd sg13_lv_pmos w=0.5u l=4u
xms2 start nbeta vss vss sg13_lv_nmos w=1u l=0.5u
xms3 pg start nbeta vss sg13_lv_nmos w=0.5u l=0.5u

* oscillator line
* The oscillator copies the v/r current, because the beta multiplier's current rises by 75 % from
* -40 to 125 c and the tank's amplitude and the varactor's curve follow it.
xmp3 nb_vco pvr vdd vdd sg13_lv_pmos w=8u l=1u ng=2             ; 50 ua, as the cml line
xmvco nb_vco nb_vco vss vss sg13_lv_nmos w=4u l=0.5u     ; one unit

* vdd/4 reference
xrt vdd vfrac vss rhigh w=0.5u l=66u b=0                 ; 180 kohm
xrb vfrac vfoot vss rhigh w=0.5u l=22u b=0               ; 60 kohm
xmf vfoot en vss vss sg13_lv_nmos w=4u l=0.13u              ; under 1 % of the lower leg

* v/r amplifier
xmt tail pg vdd vdd sg13_lv_pmos w=1.6u l=1u             ; 10 ua
xma na vr tail vdd sg13_lv_pmos w=4u l=1u
xmb pvr vfrac tail vdd sg13_lv_pmos w=4u l=1u
xmla na na vss vss sg13_lv_nmos w=2u l=1u
xmlb pvr na vss vss sg13_lv_nmos w=2u l=1u
xcc pvr vdd cap_cmim w=18u l=18u                         ; 0.5 pf, dominant pole

* v/r core, rppd like the filter resistor
xm0 vr pvr vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xrvr vr vss vss rppd w=1u l=23.5u b=0                    ; 6 kohm, 50 ua at vdd/4

* cml line
xmcml nb_cml pvr vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xmncml nb_cml nb_cml vss vss sg13_lv_nmos w=4u l=0.5u    ; one unit
xcml nb_cml vss cap_cmim w=26u l=26u                     ; 1 pf against tail kicks

* pump lines, 25 ua each
xmpcp nb_cp pvr vdd vdd sg13_lv_pmos w=4u l=1u               ; half a line, 25 ua
xmncp nb_cp nb_cp vss vss sg13_lv_nmos w=10u l=1u ng=5      ; five pump units
xmnpb pb_cp nb_cp vss vss sg13_lv_nmos w=9.4u l=1u ng=5   ; trimmed for 50 ua out of the pump at typ
xmppb pb_cp pb_cp vdd vdd sg13_lv_pmos w=60u l=2u ng=10     ; five pump units

* disable
xmd1 pg en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmd2 nbeta enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmd3 start enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmd4 pvr en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
.ends
