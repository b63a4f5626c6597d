quadrature generator on its own oscillator, 250 fF a phase
.param vtune_level={0.4*vdd}

* supplies, the quadgen on its own
vsup vdd 0 {vdd}
vsupq vddq 0 {vdd}

* enable and codes through kit buffers, as the logic drives them
* en is high from the operating point on, so the run starts in the balanced state of both rings
ven en_set 0 {vdd}
xben en en_set vdd 0 sg13g2_buf_1
vb3 band3_set 0 {vdd}
vb2 band2_set 0 {vdd}
vb1 band1_set 0 0
vb0 band0_set 0 0
xbb3 band3 band3_set vdd 0 sg13g2_buf_1
xbb2 band2 band2_set vdd 0 sg13g2_buf_1
xbb1 band1 band1_set vdd 0 sg13g2_buf_1
xbb0 band0 band0_set vdd 0 sg13g2_buf_1
vth hold_set 0 {vdd}
xbth trk_hold hold_set vdd 0 sg13g2_buf_1

* bias and tracking path, the tracking block in hold
xbias vdd 0 en nb_cml pb_cp nb_cp nb_vco bias
xtrk vdd 0 en vctrl trk_hold vtrk trk_end tracking

* band 12 at the loop's tuning point, through the filter's series resistor with c2 at the node
vtn vctrl_set 0 {vtune_level}
xrt vctrl_set vctrl 0 rppd w=0.5u l=40u b=0      ; about 21 kohm
xct vctrl 0 cap_cmim w=41.6u l=41.6u             ; 2.6 pf

* oscillator
xvco vdd 0 tp tn vctrl vtrk band3 band2 band1 band0 nb_vco vco
xcoil tp tn 0 coil

* the tank's own balanced state holds in a noiseless run, so a 0.1 ns kick starts it at about
* a sixth of its swing; the quadgen gets no start of its own
ikick tp 0 pulse(0 1m 0.2n 10p 10p 80p 1)

* buffers, the prescaler's input pairs estimated at 30 fF a side
xbufd vdd 0 tp tn divp divn nb_cml vcobuf
xbufq vdd 0 tp tn qp qn nb_cml vcobuf
cpre1 divp 0 30f
cpre2 divn 0 30f

* the top's wire estimates
cwt1 tp 0 10f
cwt2 tn 0 10f
cwd1 divp 0 8f
cwd2 divn 0 8f
cwq1 qp 0 8f
cwq2 qn 0 8f
cwv1 vtrk 0 10f
cwv2 vctrl 0 10f

xdut vddq 0 qp qn en nb_cml ck0 ck90 ck180 ck270 quadgen

* clock spine, 250 fF a phase
cl0 ck0 0 250f
cl90 ck90 0 250f
cl180 ck180 0 250f
cl270 ck270 0 250f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
tran 1p 17n 0 2p
wrdata quad.txt v(ck0) v(ck90) v(ck180) v(ck270) v(qp) v(qn) v(vddq) i(vsupq)
.endc
.end
