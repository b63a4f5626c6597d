.subckt vco vdd vss tp tn vtune vtrk band3 band2 band1 band0 nb_vco
* cross-coupled pairs
xmp1 tp tn vdd vdd sg13_lv_pmos w=240u l=0.13u ng=120   ; weak inversion, the stack must fit 1.14 v with the tail
xmp2 tn tp vdd vdd sg13_lv_pmos w=240u l=0.13u ng=120
xmn1 tp tn tail vss sg13_lv_nmos w=160u l=0.2u ng=80
xmn2 tn tp tail vss sg13_lv_nmos w=160u l=0.2u ng=80

* tail source
xmt tail nb_vco vss vss sg13_lv_nmos w=216u l=0.5u ng=54   ; 54 units, 2.5 ma at the tail's low drain voltage

* fixed tank capacitance
xcf tp tn cap_cmim w=26.6u l=26.6u

* varactor
xcv1 tp vg1 cap_cmim w=31.6u l=31.6u              ; 1.5 pf coupling, twice the varactor's largest value
xcv2 tn vg2 cap_cmim w=31.6u l=31.6u
xmv1 vtune vg1 vtune vss sg13_lv_nmos w=96u l=0.5u ng=48 rfmode=1
xmv2 vtune vg2 vtune vss sg13_lv_nmos w=96u l=0.5u ng=48 rfmode=1
xrg1 vg1 vgate vss rppd w=0.5u l=3.8u b=0          ; 2 kohm, about 5 ns with the gate's capacitance
xrg2 vg2 vgate vss rppd w=0.5u l=3.8u b=0

* tracking varactor, the main one's size, its steep region on vdd/2
* A quarter of the main varactor on vgate reached -22 and +6 MHz, because its curve is flat above vdd/2.
xct1 tp vt1 cap_cmim w=31.6u l=31.6u              ; 1.5 pf coupling, as the main varactor's
xct2 tn vt2 cap_cmim w=31.6u l=31.6u
xmt1 vtv vt1 vtv vss sg13_lv_nmos w=96u l=0.5u ng=48 rfmode=1
xmt2 vtv vt2 vtv vss sg13_lv_nmos w=96u l=0.5u ng=48 rfmode=1

* follower of vtrk onto the tracking varactor's source and drain
* The thin-oxide varactor passes up to 5 na of gate current at the low end of its reach, ten times
* what the tracking integrator can sink, so the integrator drives only this follower's gate. Its
* gate-source drop takes the place of the nmos diode that the gate bias no longer stacks.
xmtf vdd vtrk vtv vss sg13_lv_nmos w=32u l=0.5u ng=8          ; weak inversion at 50 ua
xmts vtv nb_vco vss vss sg13_lv_nmos w=4u l=0.5u              ; one unit, about 50 ua
xctv vtv vss cap_cmim w=26u l=26u                             ; about 1 pf, returns the varactors' common-mode current
xrt1 vt1 vgtrk vss rppd w=0.5u l=3.8u b=0
xrt2 vt2 vgtrk vss rppd w=0.5u l=3.8u b=0

* varactor gate bias
* A pmos follower stacks its source-gate voltage on an nmos diode's gate-source voltage, so the
* gate falls with temperature as the varactor's threshold does and follows vdd far less than a divider.
xmgs gref nb_vco vss vss sg13_lv_nmos w=4u l=0.5u           ; one unit, 50 ua
xmgd gref gref vdd vdd sg13_lv_pmos w=16u l=1u ng=4
xmgt vgate gref vdd vdd sg13_lv_pmos w=16u l=1u ng=4      ; 50 ua into the follower
xmgr vdiode gref vdd vdd sg13_lv_pmos w=4u l=1u             ; 12 ua
xmgn vdiode vdiode vss vss sg13_lv_nmos w=8u l=0.5u ng=2     ; weak inversion, about 0.32 v and -0.6 mv/c
xrgf vdiode vfilter vss rhigh w=0.5u l=18u b=0              ; 50 kohm and 2 pf, corner near 1.6 mhz
xcgf vfilter vss cap_cmim w=36u l=36u
xmgf vss vfilter vgate vgate sg13_lv_pmos w=40u l=0.5u ng=8  ; weak inversion, the pair lands near 0.78 v and -1.05 mv/c
xcd vgate vss cap_cmim w=20u l=20u

* tracking varactor gate bias, a pmos follower from vss
* Its own follower keeps vgate's load and the main varactor's curve as they were.
xmgu vgtrk gref vdd vdd sg13_lv_pmos w=48u l=1u ng=12       ; 150 ua, so the gate settles from the tank's rectified charge as fast as vgate
xmgk vss vss vgtrk vgtrk sg13_lv_pmos w=40u l=0.5u ng=8
xcgk vgtrk vss cap_cmim w=20u l=20u

* band inverters
xmip3 bandb3 band3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmin3 bandb3 band3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmip2 bandb2 band2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmin2 bandb2 band2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmip1 bandb1 band1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmin1 bandb1 band1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmip0 bandb0 band0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmin0 bandb0 band0 vss vss sg13_lv_nmos w=0.5u l=0.13u

* capacitor bank, a set bit removes its capacitors
* Off switches have their inner nodes pulled to vdd through the bit line, which reverse-biases the junctions.
* The 5 kohm pulls keep the nodes' self-bias settling within a few nanoseconds.
xcb3p tp sb3p cap_cmim w=24.0u l=24.0u             ; 8 units of 108 ff
xcb3n tn sb3n cap_cmim w=24.0u l=24.0u
xms3 sb3p bandb3 sb3n vss sg13_lv_nmos w=288u l=0.13u ng=144   ; 36 um a unit, narrower switches let band 0 die at the slow corner
xrb3p sb3p band3 vss rppd w=0.5u l=9.5u b=0
xrb3n sb3n band3 vss rppd w=0.5u l=9.5u b=0

xcb2p tp sb2p cap_cmim w=17.0u l=17.0u             ; 4 units
xcb2n tn sb2n cap_cmim w=17.0u l=17.0u
xms2 sb2p bandb2 sb2n vss sg13_lv_nmos w=144u l=0.13u ng=72
xrb2p sb2p band2 vss rppd w=0.5u l=9.5u b=0
xrb2n sb2n band2 vss rppd w=0.5u l=9.5u b=0

xcb1p tp sb1p cap_cmim w=12.0u l=12.0u             ; 2 units
xcb1n tn sb1n cap_cmim w=12.0u l=12.0u
xms1 sb1p bandb1 sb1n vss sg13_lv_nmos w=72u l=0.13u ng=36
xrb1p sb1p band1 vss rppd w=0.5u l=9.5u b=0
xrb1n sb1n band1 vss rppd w=0.5u l=9.5u b=0

xcb0p tp sb0p cap_cmim w=8.5u l=8.5u             ; 1 unit
xcb0n tn sb0n cap_cmim w=8.5u l=8.5u
xms0 sb0p bandb0 sb0n vss sg13_lv_nmos w=36u l=0.13u ng=18
xrb0p sb0p band0 vss rppd w=0.5u l=9.5u b=0
xrb0n sb0n band0 vss rppd w=0.5u l=9.5u b=0

* wire estimates on the tank
cwp tp vss 20f
cwn tn vss 20f
.ends
