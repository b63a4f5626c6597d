range bench: vcobuf, prescaler, cml2cmos and counters at the ends of the modulus range, words held
.param f1=3.20e9 f2=3.36e9 f3=4.0e9 f4=3.70e9
.param tr1=38n tr2=71n tr3=105n tr4=130n tr5=151n tr6=171n tstop=190n

* supply and bias
vsup vdd 0 {vdd}
vgnd vss 0 0
xben en vdd vdd vss sg13g2_buf_1
xbias vdd vss en nb pb_cp nb_cp nb_vco bias

* tank stand-in, phase continuous through every frequency step
bphase phase 0 v = {f3}*min(time,{tr1}) + {f2}*max(min(time,{tr2})-{tr1},0) + {f1}*max(min(time,{tr4})-{tr2},0)
+ + {f2}*max(min(time,{tr5})-{tr4},0) + {f4}*max(min(time,{tr6})-{tr5},0) + {f3}*max(time-{tr6},0)
bsp sp 0 v = 0.6 + 0.25*sin(2*pi*v(phase))
bsn sn 0 v = 0.6 - 0.25*sin(2*pi*v(phase))
rsp sp tp 100
rsn sn tn 100

* chain, as in the divider bench
xbuf vdd vss tp tn ckp ckn nb vcobuf
vps vdd vddps 0
xpre vddps vss ckp ckn mc mcb outp outn nb prescaler
xc2c vdd vss outp outn clk nb cml2cmos
xcnt vdd vss clk n3 n2 n1 n0 a1 a0 mc mcb fdiv counters
cwc clk vss 5f                                 ; wire estimate
cwm mc vss 5f                                  ; wire estimate
cwb mcb vss 5f                                 ; wire estimate

* fdiv loads, detector flip-flop and the modulator's clock input
xpfd pq fdiv vdd vdd vdd vss sg13g2_dfrbpq_1
cwf fdiv vss 10f                               ; wire estimate
cmod fdiv vss 5f                               ; modulator clock pin, estimate

* held words, M = 34 (n 8, a 2) up to tr3 and M = 20 (n 5, a 0) after it
vh3 h3 0 pwl(0 {vdd} {tr3} {vdd} {tr3+50p} 0)
vh2 h2 0 pwl(0 0 {tr3} 0 {tr3+50p} {vdd})
vh0 h0 0 pwl(0 0 {tr3} 0 {tr3+50p} {vdd})
vha1 ha1 0 pwl(0 {vdd} {tr3} {vdd} {tr3+50p} 0)
xb3 n3 h3 vdd vss sg13g2_buf_1
xb2 n2 h2 vdd vss sg13g2_buf_1
xb1 n1 vss vdd vss sg13g2_buf_1
xb0 n0 h0 vdd vss sg13g2_buf_1
xba1 a1 ha1 vdd vss sg13g2_buf_1
xba0 a0 vss vdd vss sg13g2_buf_1

.ic v(xpre.q2p)=1.1 v(xpre.q2n)=0.8

.control
set num_threads=1
tran 5p 190n 0 5p

let tstop = 190e-9

compose wstart values 12e-9 40e-9 73e-9 107e-9 132e-9 153e-9 173e-9
compose wend values 38e-9 71e-9 105e-9 130e-9 151e-9 171e-9 190e-9
compose needed values 2 2 2 2 2 2 2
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
let periods_m34_4p00 = checked[0]
let periods_m34_3p36 = checked[1]
let periods_m34_3p20 = checked[2]
let periods_m20_3p20 = checked[3]
let periods_m20_3p36 = checked[4]
let periods_m20_3p70 = checked[5]
let periods_m20_4p00 = checked[6]
echo "periods_m34_4p00 = $&periods_m34_4p00"
echo "periods_m34_3p36 = $&periods_m34_3p36"
echo "periods_m34_3p20 = $&periods_m34_3p20"
echo "periods_m20_3p20 = $&periods_m20_3p20"
echo "periods_m20_3p36 = $&periods_m20_3p36"
echo "periods_m20_3p70 = $&periods_m20_3p70"
echo "periods_m20_4p00 = $&periods_m20_4p00"

* A stopped or short fdiv leaves too few periods, and then the miscount is not printed.
let short = mean(checked lt needed)*nwin
let running = tlast ge tstop - 10e-9
if (short eq 0) & running
  let miscounts_range = mean(wrong)*nwin
  echo "miscounts_range = $&miscounts_range"
else
  echo "fdiv stopped or too few periods, miscounts_range not given"
end
.endc
.end
