quadrature generator at 1.68 GHz out, 250 fF a phase
.param fin=3.36g
.param per={1/fin}
.param edge=60p

* supplies
vsup vdd 0 {vdd}
vsupq vddq 0 {vdd}

* nb_cml stand-in
xrb vdd nb 0 rppd w=1u l=48u b=0        ; about 50 uA into the unit device at typ
xmb nb nb 0 0 sg13_lv_nmos w=4u l=0.5u

* enable from a kit inverter
xen en 0 vdd 0 sg13g2_inv_1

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

xbuf vdd 0 tp tn outp outn nb vcobuf
cwd1 outp 0 10f                          ; wire estimate
cwd2 outn 0 10f                          ; wire estimate

xdut vddq 0 outp outn en nb ck0 ck90 ck180 ck270 quadgen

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
option method=trap
tran 1p 15.9n 0 2p

let tstop = 15.9n
let tend = time[length(time)-1]
if tend < tstop*0.999
  echo error: waveform ends at $&tend
  quit 1
end

let vmean = -1
meas tran vmean avg v(vddq) from=1n to=15n
let half = vmean/2
let period_nominal = 2/3.36g

* power, running and after the clock stops
let irun = 1
let istatic = 1
meas tran irun avg i(vsupq) from=9.5n to=13.8n
meas tran istatic avg i(vsupq) from=15.0n to=15.9n
if vmean < 0
  echo error: no supply reading
  quit 1
end
if irun > 0
  echo error: no running current
  quit 1
end
if istatic > 0
  echo error: no static current
  quit 1
end

* rising edges and duty over six output cycles
let cycles = 6
let sum0 = 0
let sum1 = 0
let sum2 = 0
let sum3 = 0
let duty0 = 0
let duty1 = 0
let duty2 = 0
let duty3 = 0
let start = 9.5n
let bad = 0
let k = 0
while k < cycles
  let ta = -1
  let tb = -1
  let tc = -1
  let tq = -1
  let te = -1
  let fa = -1
  let fb = -1
  let fc = -1
  let fq = -1
  meas tran ta when v(ck0)=$&half rise=1 td=$&start
  meas tran tb when v(ck90)=$&half rise=1 td=$&ta
  meas tran tc when v(ck180)=$&half rise=1 td=$&tb
  meas tran tq when v(ck270)=$&half rise=1 td=$&tc
  meas tran te when v(ck0)=$&half rise=1 td=$&tq
  meas tran fa when v(ck0)=$&half fall=1 td=$&ta
  meas tran fb when v(ck90)=$&half fall=1 td=$&tb
  meas tran fc when v(ck180)=$&half fall=1 td=$&tc
  meas tran fq when v(ck270)=$&half fall=1 td=$&tq
  if ta < start
    let bad = 1
  end
  if tb < ta
    let bad = 1
  end
  if tc < tb
    let bad = 1
  end
  if tq < tc
    let bad = 1
  end
  if te < tq
    let bad = 1
  end
  if fa < ta
    let bad = 1
  end
  if fb < tb
    let bad = 1
  end
  if fc < tc
    let bad = 1
  end
  if fq < tq
    let bad = 1
  end
  if bad > 0
    echo error: missing or misplaced output edge
    quit 1
  end
  let period = te - ta
  if abs(period/period_nominal - 1) > 0.02
    echo error: output period $&period is not two input periods
    quit 1
  end
  let sum0 = sum0 + 360*(tb - ta)/period - 90
  let sum1 = sum1 + 360*(tc - tb)/period - 90
  let sum2 = sum2 + 360*(tq - tc)/period - 90
  let sum3 = sum3 + 360*(te - tq)/period - 90
  let duty0 = duty0 + 100*(fa - ta)/period
  let duty1 = duty1 + 100*(fb - tb)/period
  let duty2 = duty2 + 100*(fc - tc)/period
  let duty3 = duty3 + 100*(fq - tq)/period
  let start = te - 10p
  let k = k + 1
end
if te > 14.2n
  echo error: measurement window runs past the clock
  quit 1
end

let spacing = vector(4)
let spacing[0] = sum0/cycles
let spacing[1] = sum1/cycles
let spacing[2] = sum2/cycles
let spacing[3] = sum3/cycles
let duty = vector(4)
let duty[0] = duty0/cycles
let duty[1] = duty1/cycles
let duty[2] = duty2/cycles
let duty[3] = duty3/cycles
let phase_error = vecmax(abs(spacing))
let worst = 0
let j = 1
while j < 4
  if abs(duty[j] - 50) > abs(duty[worst] - 50)
    let worst = j
  end
  let j = j + 1
end
let duty_worst = duty[worst]
let i_quad = -istatic*1000
let p_drivers = -(irun - istatic)*vmean*1000

echo spacing_deg $&spacing
echo duty_each_pct $&duty
echo phase_error_deg = $&phase_error
echo duty_pct = $&duty_worst
echo i_quad_ma = $&i_quad
echo p_drivers_mw = $&p_drivers
.endc
.end
