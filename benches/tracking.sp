tracking bench, transconductance, tracking current, hold, end-of-reach trips and current, then the oscillator's reach at the trips
.csparam vdd_level={vdd}

* tracking block on its own supply
vtsup tvdd 0 {vdd}
ven en 0 {vdd}
vhold hold 0 0
vctl vctrl 0 {vdd/2}
vtrkm vtrk vsense 0
sforce vsense vforce force 0 swforce
.model swforce sw vt=0.5 vh=0.1 ron=1 roff=1e13
* closed in every dc analysis and in transients until 100 ns
vgforce force 0 dc 1 pwl(0 1 100n 1 110n 0)
vforce vforce 0 {vdd/2}
xtrk tvdd 0 en vctrl hold vtrk trk_end tracking
ctrk trk_end 0 5f                                  ; kit buffer input, estimate

* light oscillator, tank with bias and one buffer, band 8 and vtune at vdd/2
vosc vdd 0 {vdd}
vtune vtune 0 {vdd/2}
vreach vtrko 0 {vdd/2}
vb3 band3 0 {vdd}
vb2 band2 0 0
vb1 band1 0 0
vb0 band0 0 0
xbias vdd 0 en nb_cml pb_cp nb_cp nb_vco bias
xvco vdd 0 tp tn vtune vtrko band3 band2 band1 band0 nb_vco vco
xcoil tp tn 0 coil
xbufd vdd 0 tp tn divp divn nb_cml vcobuf
cdp divp 0 25f
cdn divn 0 25f

* a 0.1 ns kick starts the tank, as an initial condition on tp and tn would also bind the hold run
ikick tn tp pulse(0 1m 0 10p 10p 100p 1)

.control
set num_threads=1
let vdd_now = vdd_level

* results live in the constant plot, so they outlast each analysis
let v_mid = vector(2)*0
let i_supply_ua = vector(2)*0
let i_vtrk = vector(2)*0
let i_window = vector(2)*0
let hold_mv = vector(2)*0
let trips = vector(2) - 1
let hold_settle_us = vector(1) - 1

* transconductance, current from the block into vtrk, vtrk held at vdd/2 by the force source, vctrl 20 mv either side of the block's middle tap
op
let v_mid[0] = v(xtrk.vmid)
let i_supply_ua[0] = -i(vtsup)*1e6
destroy
alter vctl dc = v_mid[0] + 0.02
op
let i_vtrk[0] = i(vtrkm)
destroy
alter vctl dc = v_mid[0] - 0.02
op
let i_vtrk[1] = i(vtrkm)
destroy
let gm_na_per_v = (i_vtrk[0] - i_vtrk[1])/0.04*1e9

* tracking current, vtrk still forced to vdd/2, vctrl at either end of the pump's window
* A tight abstol keeps nodes that carry femtoamperes in these runs from settling on a false solution.
option abstol=1e-15
alter vctl dc = vdd_now - 0.3
op
let i_window[0] = i(vtrkm)*1e9
destroy
alter vctl dc = 0.3
op
let i_window[1] = -i(vtrkm)*1e9
destroy
option abstol=1e-12
let i_raise_na = i_window[0]
let i_lower_na = i_window[1]

* hold, vtrk left to the block with vctrl at either end of the pump's window
alter vhold dc = vdd_now
alter vgforce dc = 0
alter vctl dc = 0.3
op
let hold_mv[0] = abs(v(vtrk) - vdd_now/2)*1e3
destroy
alter vctl dc = vdd_now - 0.3
op
let hold_mv[1] = abs(v(vtrk) - vdd_now/2)*1e3
destroy
let hold_error_mv = vecmax(hold_mv)

* hold settling, vtrk forced to 0 v for 100 ns and then left to the hold with the oscillator's
* supply off, to within 2 mv of where it holds at 10 us
alter vosc dc = 0
alter vctl dc = v_mid[0]
alter vgforce dc = 1
alter vforce dc = 0
tran 5n 10u
let held = v(vtrk)
let settled = held[length(held) - 1] - 0.002
let t_hold = -1
meas tran t_hold when v(vtrk)=$&settled cross=1 td=110n > /dev/null
let hold_settle_us[0] = (t_hold - 110e-9)*1e6
destroy
alter vosc dc = vdd_now
alter vhold dc = 0
alter vforce dc = vdd_now/2

* trips, vtrk swept through the forced node
dc vforce 0 $&vdd_now 2m
let half = vdd_now/2
meas dc trip_fall when v(trk_end)=$&half fall=1 > /dev/null
meas dc trip_rise when v(trk_end)=$&half rise=1 > /dev/null
let trips[0] = trip_fall
let trips[1] = trip_rise
destroy

let i_tracking_ua = i_supply_ua[0]
echo gm_na_per_v = $&gm_na_per_v
echo i_raise_na = $&i_raise_na
echo i_lower_na = $&i_lower_na
echo hold_error_mv = $&hold_error_mv
if hold_settle_us > 0
  echo hold_settle_us = $&hold_settle_us
end
echo i_tracking_ua = $&i_tracking_ua
let trip_low_v = trips[0]
let trip_high_v = trips[1]
if trip_low_v > 0
  echo trip_low_v = $&trip_low_v
end
if trip_high_v > 0
  echo trip_high_v = $&trip_high_v
end

* reach, oscillator at vtrk = vdd/2 and at both trips
option method=trap noinit
let level = vector(3)
let level[0] = vdd_now/2
let level[1] = trip_low_v
let level[2] = trip_high_v
let f_mhz = vector(3)*0
let good = vector(3)*0
let f_early_mhz = vector(3)*0
foreach slot 0 1 2
  alter vreach dc = level[$slot]
  tran 5p 44n 0 5p
  let vd = v(tp) - v(tn)
  let t_end = time[length(time) - 1]
  let t_early = -1
  let t_early_last = -1
  let t_first = -1
  let t_last = -1
  meas tran t_early when vd=0 rise=1 td=28n > /dev/null
  meas tran t_early_last when vd=0 rise=17 td=28n > /dev/null
  meas tran t_first when vd=0 rise=1 td=36n > /dev/null
  meas tran t_last when vd=0 rise=17 td=36n > /dev/null
  if t_end > 43.99n
    if t_early_last > t_early
      if t_early > 0
        if t_last > t_first
          if t_first > t_early_last
            let f_mhz[$slot] = 16/(t_last - t_first)/1e6
            let f_early = 16/(t_early_last - t_early)/1e6
            let f_early_mhz[$slot] = f_early
            if abs(f_mhz[$slot] - f_early) < 1
              let good[$slot] = 1
            end
          end
        end
      end
    end
  end
  let f_now = f_mhz[$slot]
  let level_now = level[$slot]
  let good_now = good[$slot]
  let early_now = f_early_mhz[$slot]
  echo vtrk $&level_now f_mhz $&f_now f_early_mhz $&early_now good $&good_now
  destroy
end

* The reach needs both trips and three settled frequencies, or it is withheld.
if trip_low_v > 0
  if trip_high_v > 0
    if vecmin(good) > 0
      let reach_low_mhz = f_mhz[0] - f_mhz[1]
      let reach_high_mhz = f_mhz[2] - f_mhz[0]
      let reach_min_mhz = reach_low_mhz
      if reach_high_mhz < reach_min_mhz
        let reach_min_mhz = reach_high_mhz
      end
      echo reach_low_mhz = $&reach_low_mhz
      echo reach_high_mhz = $&reach_high_mhz
      echo reach_min_mhz = $&reach_min_mhz
    else
      echo error: the oscillator did not settle at every level
    end
  end
end
.endc
.end
