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

* 3.36 GHz source with real edges through 100 ohm
* The clock is stopped after 42 cycles for the static current window. A half step in
* series starts both sides from the common mode, so the coupling capacitors in the
* quadgen start balanced.
.param low={vdd-0.7}
.param high={vdd-0.1}
vclkp clkp 0 pulse({low} {high} {per/2} {edge} {edge} {per/2-edge} {per} 42)
vclkn clkn 0 pulse({high} {low} {per/2} {edge} {edge} {per/2-edge} {per} 42)
vstartp srcp clkp pulse({(high-low)/2} 0 0 {edge/2} {edge/2} 1 2)
vstartn srcn clkn pulse({(low-high)/2} 0 0 {edge/2} {edge/2} 1 2)
rsp srcp drvp 100
rsn srcn drvn 100

* cml driver in place of vcobuf
xrd1 vdd outn 0 rppd w=1u l=2.6u b=0     ; about 800 ohm for 0.4 V at 500 uA
xrd2 vdd outp 0 rppd w=1u l=2.6u b=0
xmd1 outn drvp dtail 0 sg13_lv_nmos w=8u l=0.13u ng=4
xmd2 outp drvn dtail 0 sg13_lv_nmos w=8u l=0.13u ng=4
xmd3 dtail nb 0 0 sg13_lv_nmos w=40u l=0.5u ng=10     ; 10 units, 500 uA
cwd1 outp 0 10f                          ; wire estimate
cwd2 outn 0 10f                          ; wire estimate

xdut vddq 0 outp outn en nb ck0 ck90 ck180 ck270 quadgen

* clock spine, 250 fF a phase
cl0 ck0 0 250f
cl90 ck90 0 250f
cl180 ck180 0 250f
cl270 ck270 0 250f

* A noiseless nominal run would stay on the balanced operating point of the latch loop,
* so the first latch starts from a set state.
.ic v(xdut.ip)={vdd} v(xdut.in)={vdd-0.4}

.control
set num_threads=1
option method=trap
tran 1p 13.8n 0 2p

let tstop = 13.8n
let tend = time[length(time)-1]
if tend < tstop*0.999
  echo error: waveform ends at $&tend
  quit 1
end

meas tran vmean avg v(vddq) from=1n to=13n
let half = vmean/2
let period_nominal = 2/3.36g

* power, running and after the clock stops
meas tran irun avg i(vsupq) from=7.5n to=12n
meas tran istatic avg i(vsupq) from=13.2n to=13.8n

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
let start = 7.5n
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
if te > 12.3n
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
