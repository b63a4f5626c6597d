refwindow bench: delay from the buffered reference to refwin
.param per=8n
.param edge=100p

vsup vdd 0 {vdd}
vgnd vss 0 0

* reference through 50 ohm and the top's kit buffer
vref src 0 pulse(0 {vdd} 1n {edge} {edge} {per/2-edge} {per})
rref src ref 50
xbref ref_b ref vdd vss sg13g2_buf_4

* the other loads of the buffered reference, detector clock and pump gate
xpfd q1 ref_b vdd vdd vdd vss sg13g2_dfrbpq_1
cwr ref_b vss 20f                               ; wire estimate

xdut vdd vss ref_b refwin refwindow

* lock detector's clock input
xld q2 refwin vdd vdd vdd vss sg13g2_dfrbpq_1
cww refwin vss 15f                              ; wire estimate, run to the logic

.control
set num_threads=1
tran 2p 26n
let vhalf = v(vdd)[0]/2
meas tran rise1 trig v(ref_b) val=$&vhalf rise=2 targ v(refwin) val=$&vhalf rise=2
meas tran fall1 trig v(ref_b) val=$&vhalf fall=2 targ v(refwin) val=$&vhalf fall=2
let refwin_rise_ns = rise1*1e9
let refwin_fall_ns = fall1*1e9
echo "refwin_rise_ns = $&refwin_rise_ns"
echo "refwin_fall_ns = $&refwin_fall_ns"
.endc
.end
