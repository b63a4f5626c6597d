divider bench: vcobuf, prescaler, cml2cmos and counters under the modulator sequence
.include model/behav.inc

.param f1=3.20e9 f2=3.36e9 f3=4.0e9
.param tb1=68n tb2=127n tstop=197n

* supply and bias
vsup vdd 0 {vdd}
vgnd vss 0 0
xben en vdd vdd vss sg13g2_buf_1
xbias vdd vss en nb pb_cp nb_cp nb_vco bias

* tank stand-in, phase continuous through every frequency step
bphase phase 0 v = {f1}*min(time,{tb1}) + {f2}*max(min(time,{tb2})-{tb1},0) + {f3}*max(time-{tb2},0)
bsp sp 0 v = 0.6 + 0.25*sin(2*pi*v(phase))
bsn sn 0 v = 0.6 - 0.25*sin(2*pi*v(phase))
rsp sp tp 100
rsn sn tn 100

* chain, with the prescaler supply through its own 0 V source
xbuf vdd vss tp tn ckp ckn nb vcobuf
vps vdd vddps 0
xpre vddps vss ckp ckn mc mcb outp outn nb prescaler
xc2c vdd vss outp outn clk nb cml2cmos
xcnt vdd vss clk n3 n2 n1 n0 a1 a0 mc mcb fdiv counters
cwc clk vss 5f                                 ; wire estimate
cwm mc vss 5f                                  ; wire estimate
cwb mcb vss 5f                                 ; wire estimate

* fdiv loads, detector flip-flop and the modulator
xpfd pq fdiv vdd vdd vdd vss sg13g2_dfrbpq_1
cwf fdiv vss 10f                               ; wire estimate
vrst rst 0 0
xmod vdd vss fdiv rst m3 m2 m1 m0 ma1 ma0 mash111_cosim integer_part=26 fraction=39322

* word buffers
xb3 n3 m3 vdd vss sg13g2_buf_1
xb2 n2 m2 vdd vss sg13g2_buf_1
xb1 n1 m1 vdd vss sg13g2_buf_1
xb0 n0 m0 vdd vss sg13g2_buf_1
xba1 a1 ma1 vdd vss sg13g2_buf_1
xba0 a0 ma0 vdd vss sg13g2_buf_1

* A perfectly balanced ring of latches can sit at its metastable point in simulation, so one
* latch starts from a definite state.
.ic v(xpre.q2p)=1.1 v(xpre.q2n)=0.8

.control
set num_threads=1
tran 5p 197n 0 5p

* window edges, matching the .param lines
let tb1 = 68e-9
let tb2 = 127e-9
let tstop = 197e-9
let guard = 2e-9

* windows: 3.20, 3.36 and 4.0 GHz under the modulator
compose wstart values 8e-9 70e-9 129e-9
compose wend values 68e-9 127e-9 197e-9
compose needed values 6 6 9
let checked = 0*wstart
let wrong = 0*wstart
let nwin = length(wstart)

* check every fdiv period against 4n + a loaded at its opening edge
let tprev = -1
let phprev = 0
let mprev = 0
let fd = v(fdiv) gt 0.6
let np = length(fd)
let fdup = (fd[1,np-1] - fd[0,np-2]) gt 0.5
let nedges = floor(mean(fdup)*(np-1) + 0.5)
let k = 1
while k <= nedges
  meas tran tk when v(fdiv)=0.6 rise=$&k
  meas tran phk find v(phase) at=$&tk
  let ts = tk - 0.5e-9
  meas tran b3 find v(n3) at=$&ts
  meas tran b2 find v(n2) at=$&ts
  meas tran b1 find v(n1) at=$&ts
  meas tran b0 find v(n0) at=$&ts
  meas tran c1 find v(a1) at=$&ts
  meas tran c0 find v(a0) at=$&ts
  let mk = 32*(b3 gt 0.6) + 16*(b2 gt 0.6) + 8*(b1 gt 0.6) + 4*(b0 gt 0.6) + 2*(c1 gt 0.6) + (c0 gt 0.6)
  let cycles = phk - phprev
  let miss = (abs(cycles - mprev) gt 0.25)
  let w = 0
  while w < nwin
    if (tprev ge wstart[w]) & (tk le wend[w])
      let checked[w] = checked[w] + 1
      let wrong[w] = wrong[w] + miss
    end
    let w = w + 1
  end
  let tprev = tk
  let phprev = phk
  let mprev = mk
  let k = k + 1
end
let tlast = tprev
let periods_3p20 = checked[0]
let periods_3p36 = checked[1]
let periods_4p00 = checked[2]
let miscounts_3p20 = wrong[0]
let miscounts_3p36 = wrong[1]
let miscounts_4p00 = wrong[2]
echo "periods_3p20 = $&periods_3p20"
echo "periods_3p36 = $&periods_3p36"
echo "periods_4p00 = $&periods_4p00"
echo "miscounts_3p20 = $&miscounts_3p20"
echo "miscounts_3p36 = $&miscounts_3p36"
echo "miscounts_4p00 = $&miscounts_4p00"
* A stopped or short fdiv leaves too few periods, and then the miscount is not printed.
let running = tlast ge tstop - 10e-9
if (vecmax(needed[0,2] - checked[0,2]) le 0) & running
  let miscounts = wrong[0] + wrong[1] + wrong[2]
  echo "miscounts = $&miscounts"
else
  echo "fdiv stopped or too few periods, miscounts not given"
end

* prescaler current by mode at 3.36 GHz, time weighted
let dt = time[1,np-1] - time[0,np-2]
let ips = i(vps)
let ip = ips[1,np-1]
let tw = time[1,np-1]
let mcp = v(mc)
let mcs = mcp[1,np-1]
let win = (tw ge tb1 + guard) * (tw le tb2)
let w5 = win * (mcs gt 0.6) * dt
let w4 = win * (mcs le 0.6) * dt
if (mean(w5) gt 0) & (mean(w4) gt 0)
  let i5 = mean(ip*w5)/mean(w5)
  let i4 = mean(ip*w4)/mean(w4)
  let i5ma = i5*1e3
  let i4ma = i4*1e3
  let ratio = 100*i4/i5
  echo "i_prescaler_div5_ma = $&i5ma"
  echo "i_prescaler_div4_ma = $&i4ma"
  echo "current_ratio_pct = $&ratio"
end

* mc rising to ff3 output valid at 4.0 GHz under the modulator, worst case
* Valid means the high side of ff3's slave is within 0.2 V of vdd and the outputs are 0.2 V apart.
let q3p = v(xpre.q3p)
let q3n = v(xpre.q3n)
let q3d = abs(q3p - q3n)
let q3h = (q3p + q3n + q3d)/2
let x1 = q3h - v(vdd) + 0.2
let x2 = q3d - 0.2
let ff3ok = (x1 + x2 - abs(x1 - x2))/2
let mch = v(mc) gt 0.6
let mcup = (mch[1,np-1] - mch[0,np-2]) gt 0.5
let late = (tw gt tb2) * (tw lt tstop - 1e-9)
let nmc = floor(mean(mcup*late)*(np-1) + 0.5)
let wake = 0
let reload = 0
let wakes = 0
let j = 1
while j <= nmc
  meas tran tm when v(mc)=0.6 rise=$&j td=$&tb2
  meas tran tv when ff3ok=0 rise=1 td=$&tm
  let tc0 = tm - 0.6e-9
  let tc = -1
  meas tran tc when v(clk)=0.6 rise=1 td=$&tc0
  if (tv > tm) & (tc > 0) & (tc < tm)
    let wake = vecmax(wake) + (tv - tm - vecmax(wake))*((tv - tm) gt vecmax(wake))
    let reload = vecmax(reload) + (tm - tc - vecmax(reload))*((tm - tc) gt vecmax(reload))
    let wakes = wakes + 1
  end
  let j = j + 1
end
if wakes ge 2
  let wakeps = wake*1e12
  let reloadps = reload*1e12
  echo "t_mc_to_ff3_ps = $&wakeps"
  echo "t_clk_to_mc_ps = $&reloadps"
end

* fdiv high time at 4.0 GHz
let th0 = tb2 + guard
meas tran thigh trig v(fdiv) val=0.6 rise=1 td=$&th0 targ v(fdiv) val=0.6 fall=1 td=$&th0
let thighns = thigh*1e9
echo "fdiv_high_ns = $&thighns"
.endc
.end
