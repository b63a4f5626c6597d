.subckt prescaler_latch vdd vss topp topn dp dn ckp ckn qp qn tail
* loads
xrl1 topp qp vss rppd w=0.5u l=2.4u b=0            ; 1.32 kohm, 0.4 V at 300 uA; short for a fast output with drawn wires
xrl2 topn qn vss rppd w=0.5u l=2.4u b=0

* track and hold pairs
xm1 qn dp st vss sg13_lv_nmos w=8u l=0.13u ng=4    ; wide for gm/id near 10, gain about 2
xm2 qp dn st vss sg13_lv_nmos w=8u l=0.13u ng=4
xm3 qn qp sh vss sg13_lv_nmos w=6u l=0.13u ng=3
xm4 qp qn sh vss sg13_lv_nmos w=6u l=0.13u ng=3

* clock pair
xm5 st ckp tail vss sg13_lv_nmos w=4u l=0.13u ng=2
xm6 sh ckn tail vss sg13_lv_nmos w=4u l=0.13u ng=2

.ends

.subckt prescaler vdd vss inp inn mc mcb outp outn nb
* ff1 master with the embedded nor
xrl1 vdd m1p vss rppd w=0.5u l=2.4u b=0
xrl2 vdd m1n vss rppd w=0.5u l=2.4u b=0
xm1a m1p q2p s1 vss sg13_lv_nmos w=8u l=0.13u ng=4
xm1b m1p q3p s1 vss sg13_lv_nmos w=8u l=0.13u ng=4
xm1c m1n q2n s1c vss sg13_lv_nmos w=8u l=0.13u ng=4
xm1d s1c q3n s1 vss sg13_lv_nmos w=8u l=0.13u ng=4   ; series device, no wider so ff3 wakes fast
xm1e s1c mcb s1 vss sg13_lv_nmos w=8u l=0.13u ng=4   ; or with mcb beside the q3n device
xm1f m1n m1p s1h vss sg13_lv_nmos w=6u l=0.13u ng=3
xm1g m1p m1n s1h vss sg13_lv_nmos w=6u l=0.13u ng=3
xm1h s1 inn t1m vss sg13_lv_nmos w=4u l=0.13u ng=2
xm1i s1h inp t1m vss sg13_lv_nmos w=4u l=0.13u ng=2

* ff1 slave, the output
xs1 vdd vss vdd vdd m1p m1n inp inn outp outn t1s prescaler_latch

* ff2
xm2 vdd vss vdd vdd outp outn inn inp m2p m2n t2m prescaler_latch
xs2 vdd vss vdd vdd m2p m2n inp inn q2p q2n t2s prescaler_latch

* ff3
xm3 vdd vss vdd vdd q2p q2n inn inp m3p m3n t3m prescaler_latch
xs3 vdd vss l3 l3 m3p m3n inp inn q3p q3n t3s prescaler_latch

* tails
xt1m t1m nb w1m vss sg13_lv_nmos w=32.4u l=0.5u ng=6   ; 8.1 units, about 300 uA; 6 units left the drawn ring too slow at slow
xt1s t1s nb w1s vss sg13_lv_nmos w=32.4u l=0.5u ng=6
xt2m t2m nb w2m vss sg13_lv_nmos w=32.4u l=0.5u ng=6
xt2s t2s nb w2s vss sg13_lv_nmos w=32.4u l=0.5u ng=6
xt3m t3m nb w3m vss sg13_lv_nmos w=32.4u l=0.5u ng=6
xt3s t3s nb w3s vss sg13_lv_nmos w=32.4u l=0.5u ng=6

* series switches
* Each latch has its own switch, because a shared source node lets the master's current reach the parked
* slave outputs of ff3.
xw1m w1m vdd vss vss sg13_lv_nmos w=6u l=0.13u ng=3   ; held on, matches xw3m
xw1s w1s vdd vss vss sg13_lv_nmos w=6u l=0.13u ng=3
xw2m w2m vdd vss vss sg13_lv_nmos w=6u l=0.13u ng=3
xw2s w2s vdd vss vss sg13_lv_nmos w=6u l=0.13u ng=3
xw3m w3m mc vss vss sg13_lv_nmos w=6u l=0.13u ng=3    ; ff3 power-down
xw3s w3s mc vss vss sg13_lv_nmos w=6u l=0.13u ng=3

* ff3 output park
* While ff3 is off both its slave loads are cut from vdd and q3p is pulled to vss, which takes q3n down
* with it through the slave pairs. The q3p device in ff1 then stays off with no standing current, and
* the mcb device beside q3n carries ff1's right branch until q3n recovers.
xp3 l3 mcb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4   ; load header, wide so its drop is small against the swing
xn3 q3p mcb vss vss sg13_lv_nmos w=1u l=0.13u
.ends
