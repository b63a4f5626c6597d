bias bench: start-up from a supply ramp and from enable, and the currents that the blocks copy
.param ramp=2u

* supply ramps with en high, en is dropped at 6 us and raised again at 8 us
vsup vdd 0 pwl(0 0 {ramp} {vdd})
vgnd vss 0 0
ven en 0 pwl(0 0 {ramp} {vdd} 6u {vdd} 6.02u 0 8u 0 8.02u {vdd})

xdut vdd vss en nb_cml pb_cp nb_cp nb_vco bias

* one unit of each line, drains held at half supply; the sources read the nMOS units' current
* as negative
xucml dcml nb_cml vss vss sg13_lv_nmos w=4u l=0.5u
vucml dcml 0 {vdd/2}
xuvco dvco nb_vco vss vss sg13_lv_nmos w=4u l=0.5u
vuvco dvco 0 {vdd/2}
xuncp dncp nb_cp vss vss sg13_lv_nmos w=2u l=1u
vuncp dncp 0 {vdd/2}
xupcp dpcp pb_cp vdd vdd sg13_lv_pmos w=12u l=2u ng=2
vupcp dpcp 0 {vdd/2}

* gate wiring of the blocks fed from each line
ccml nb_cml vss 100f
cvco nb_vco vss 50f
cncp nb_cp vss 50f
cpcp pb_cp vdd 50f

.control
set num_threads=1
option method=gear
tran 5n 12u 0 20n

* currents after the supply ramp and after the enable
meas tran i_cml_ramp avg i(vucml) from=5u to=6u
meas tran i_vco_ramp avg i(vuvco) from=5u to=6u
meas tran i_ncp_ramp avg i(vuncp) from=5u to=6u
meas tran i_pcp_ramp avg i(vupcp) from=5u to=6u
meas tran i_cml_off avg i(vucml) from=7.5u to=8u
meas tran i_cml_en avg i(vucml) from=11u to=12u
meas tran i_vco_en avg i(vuvco) from=11u to=12u
meas tran v_src_en avg v(xdut.src) from=11u to=12u

* the line is started when it reaches 90 % of its final current
let i_cml_start = 0.9*i_cml_en
meas tran t_start_ramp when i(vucml)=$&i_cml_start cross=1
meas tran t_start_en when i(vucml)=$&i_cml_start cross=last

let cml_ua = -i_cml_ramp*1e6
let vco_ua = -i_vco_ramp*1e6
let ncp_ua = -i_ncp_ramp*1e6
let pcp_ua = i_pcp_ramp*1e6
let cml_off_ua = -i_cml_off*1e6
let cml_en_ua = -i_cml_en*1e6
let vco_en_ua = -i_vco_en*1e6
let src_mv = v_src_en*1e3
let start_ramp_us = t_start_ramp*1e6
let start_en_us = (t_start_en - 8u)*1e6
echo "i_cml_ua = $&cml_ua"
echo "i_vco_ua = $&vco_ua"
echo "i_ncp_ua = $&ncp_ua"
echo "i_pcp_ua = $&pcp_ua"
echo "i_cml_off_ua = $&cml_off_ua"
echo "i_cml_en_ua = $&cml_en_ua"
echo "i_vco_en_ua = $&vco_en_ua"
echo "v_src_mv = $&src_mv"
echo "start_ramp_us = $&start_ramp_us"
echo "start_en_us = $&start_en_us"
.endc
.end
