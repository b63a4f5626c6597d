quadrature generator at 1.68 GHz out, 250 fF a phase
.param fin=3.36g
.param per={1/fin}
.param edge=60p

* supplies
vsup vdd 0 {vdd}
vsupq vddq 0 {vdd}

* enable from a kit inverter, bias from the bias block
xen en 0 vdd 0 sg13g2_inv_1
xbias vdd 0 en nb_cml pb_cp nb_cp nb_vco bias

* 3.36 GHz tank-like source with real edges through 100 ohm
* the clock stops after 48 cycles for the static current window, and a half step in
* series starts both sides from the common mode so that every coupling capacitor
* starts balanced
.param low={vdd/2-0.25}
.param high={vdd/2+0.25}
vclkp clkp 0 pulse({low} {high} {per/2} {edge} {edge} {per/2-edge} {per} 48)
vclkn clkn 0 pulse({high} {low} {per/2} {edge} {edge} {per/2-edge} {per} 48)
vstartp srcp clkp pulse({(high-low)/2} 0 0 {edge/2} {edge/2} 1 2)
vstartn srcn clkn pulse({(low-high)/2} 0 0 {edge/2} {edge/2} 1 2)
rsp srcp tp 100
rsn srcn tn 100

xbuf vdd 0 tp tn outp outn nb_cml vcobuf
cwd1 outp 0 10f                          ; wire estimate
cwd2 outn 0 10f                          ; wire estimate

xdut vddq 0 outp outn en nb_cml ck0 ck90 ck180 ck270 quadgen

* clock spine, 250 fF a phase
cl0 ck0 0 250f
cl90 ck90 0 250f
cl180 ck180 0 250f
cl270 ck270 0 250f

* a noiseless nominal run stays on the balanced operating point of the latch loop,
* so the first latch starts slightly unbalanced, near the running mean of its outputs
* to keep the start-up step on the data coupling capacitors small
.ic v(xdut.ip)={vdd-0.21} v(xdut.in)={vdd-0.27}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
tran 1p 15.9n 0 2p
wrdata quad.txt v(ck0) v(ck90) v(ck180) v(ck270) v(outp) v(outn) v(vddq) i(vsupq)
.endc
.end
