behavioural oscillator and divider at fraction 0.6
.param vdd=1.2
.param fvco=3.325e9
.param tdiv=400p
.include ../../model/behav.inc

vsup vdd 0 {vdd}
vtune vtune 0 0.6
vrst rst 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
* the pre-warp step must match the tran line's maximum step
xpll vdd 0 vtune rst fdiv n3 n2 n1 n0 a1 a0 x y vco_divider_model
+ f0={fvco} v0=0.6 k1=150e6 tmax=7.519p integer_part=26 fraction=39322 tdiv={tdiv}
* kit flip-flop clock input and wire, estimate
cfdiv fdiv 0 5f
.ic v(x)=1 v(y)=0

.control
pre_osdi ../../build/model/vco.osdi
set num_threads=1
option method=trap
tran 1p 1.66u 0 7.519p
rusage time

* oscillator over the same span
meas tran xfirst when v(x)=0 rise=200
meas tran xlast when v(x)=0 rise=5200
let fvco_ghz = 5000 / (xlast - xfirst) / 1e9
let tperiod = 1 / (fvco_ghz * 1e9)

* 200 fdiv cycles after the modulator has left reset
meas tran tfirst when v(fdiv)=0.6 rise=5
meas tran tlast when v(fdiv)=0.6 rise=205
let fdiv_mhz = 200 / (tlast - tfirst) / 1e6

* each period against the modulus loaded at its start, and the oscillator
* phase at each fdiv edge against the rotation that sets tdiv
let m = (32*v(n3) + 16*v(n2) + 8*v(n1) + 4*v(n0) + 2*v(a1) + v(a0)) / 1.2
let modulus_sum = 0
let theta = 2 * pi * 3.325e9 * 400p
let period_error_max = 0
let delay_error_max = 0
let k = 5
while k < 205
  let next = k + 1
  let tedge = -1
  let tnext = -1
  meas tran tedge when v(fdiv)=0.6 rise=$&k
  meas tran tnext when v(fdiv)=0.6 rise=$&next
  if tedge < 0 or tnext < 0
    echo "error: fdiv edge $&k missing"
    quit 1
  end
  let tsample = tedge - 1n
  meas tran medge find m at=$&tsample
  meas tran xedge find v(x) when v(fdiv)=0.6 rise=$&k
  meas tran yedge find v(y) when v(fdiv)=0.6 rise=$&k
  echo "modulus $&k $&medge"
  let modulus_sum = modulus_sum + medge
  let period_error = abs((tnext - tedge) / tperiod - medge)
  let delay_error = abs(xedge * cos(theta) + yedge * sin(theta)) / (2 * pi * 3.325e9)
  let period_error_max = max(period_error_max, period_error)
  let delay_error_max = max(delay_error_max, delay_error)
  let k = k + 1
end

let modulus_mean = modulus_sum / 200
let fdiv_expected_mhz = fvco_ghz * 1e3 / modulus_mean
let delay_error_ps = delay_error_max * 1e12
print fvco_ghz fdiv_mhz modulus_mean fdiv_expected_mhz period_error_max delay_error_ps
.endc
.end
