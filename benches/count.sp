count bench: the prescaler between vcobuf and cml2cmos, every output period checked from 2.9 to 4.0 GHz
.include model/behav.inc
.include blocks/bias.spice
.include blocks/vcobuf.spice
.include blocks/cml2cmos.spice
.include blocks/counters.spice

.param f1=2.9e9 f2=3.2e9 f3=3.36e9 f4=3.7e9 f5=4.0e9
.param t2=30n t3=50n t4=70n t5=90n
.param tpark=112n twake=152n tstop=170n
.csparam tstop={tstop}

* supply and bias
vsup vdd 0 {vdd}
vgnd vss 0 0
xben en vdd vdd vss sg13g2_buf_1
xbias vdd vss en nb pb_cp nb_cp nb_vco bias

* tank stand-in, phase continuous through every step
bphase phase 0 v = {f1}*min(time,{t2}) + {f2}*max(min(time,{t3})-{t2},0) + {f3}*max(min(time,{t4})-{t3},0)
+ + {f4}*max(min(time,{t5})-{t4},0) + {f5}*max(time-{t5},0)
bsp sp 0 v = 0.6 + 0.25*sin(2*pi*v(phase))
bsn sn 0 v = 0.6 - 0.25*sin(2*pi*v(phase))
rsp sp tp 100
rsn sn tn 100
cwt tp vss 10f
cwn tn vss 10f

* buffer, prescaler on its own 0 V source, converter and counters
xbuf vdd vss tp tn divp divn nb vcobuf
cwdp divp vss 8f
cwdn divn vss 8f
vps vdd vddps 0
xpre vddps vss divp divn mc mcb pp pn nb prescaler
cwpp pp vss 4f
cwpn pn vss 4f
xc2c vdd vss pp pn pclk nb cml2cmos
cwc pclk vss 6f
xcnt vdd vss pclk n3 n2 n1 n0 a1 a0 mc mcb fdiv counters
cwm mc vss 4f
cwb mcb vss 4f

* fdiv loads, detector flip-flop and the modulator
xpfd pq fdiv vdd vdd vdd vss sg13g2_dfrbpq_1
cwf fdiv vss 15f
vrst rst 0 0
xmod vdd vss fdiv rst m3 m2 m1 m0 ma1 ma0 mash111_cosim integer_part=26 fraction=39322

* held words
* From tpark the counters are fed n = 7, a = 0, so FF3 stays parked for about 40 prescaler cycles.
* From twake they get n = 7, a = 3, so the first division after the park starts with three in divide-by-5.
vheld held 0 pwl(0 0 {tpark} 0 {tpark+50p} 1)
vwake wake 0 pwl(0 0 {twake} 0 {twake+50p} 1)
bw3 w3 0 v = v(m3)*(1 - v(held))
bw2 w2 0 v = v(m2)*(1 - v(held)) + {vdd}*v(held)
bw1 w1 0 v = v(m1)*(1 - v(held)) + {vdd}*v(held)
bw0 w0 0 v = v(m0)*(1 - v(held)) + {vdd}*v(held)
bwa1 wa1 0 v = v(ma1)*(1 - v(held)) + {vdd}*v(wake)
bwa0 wa0 0 v = v(ma0)*(1 - v(held)) + {vdd}*v(wake)

* word buffers
xb3 n3 w3 vdd vss sg13g2_buf_1
xb2 n2 w2 vdd vss sg13g2_buf_1
xb1 n1 w1 vdd vss sg13g2_buf_1
xb0 n0 w0 vdd vss sg13g2_buf_1
xba1 a1 wa1 vdd vss sg13g2_buf_1
xba0 a0 wa0 vdd vss sg13g2_buf_1

* A balanced ring of latches can stay at its metastable point in simulation, so the output starts
* from a definite state. Only the ports are named, because the extraction may rename inner nets.
.ic v(pp)=1.1 v(pn)=0.8

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 5p $&tstop 0 5p

* The waveform is written only for a complete run, so a stopped transient leaves no file and the
* measurement fails.
let tend = time[length(time) - 1]
if tend ge tstop - 1e-12
  wrdata count.txt v(phase) v(pp) v(pn) v(mc) v(vdd) i(vps)
else
  echo "count: transient ended at $&tend s"
end
.endc
.end
