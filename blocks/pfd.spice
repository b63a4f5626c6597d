.subckt pfd vdd vss ref div up upb dn dnb
xtie high vdd vss sg13g2_tiehi

* detector flops
xfup qup ref high rstb vdd vss sg13g2_dfrbpq_1
xfdn qdn div high rstb vdd vss sg13g2_dfrbpq_1

* reset, about 150 ps behind the and
* the kit flops need this delay, or the pump sees slivers near zero phase
xand both qup qdn vdd vss sg13g2_and2_1
xdly late both vdd vss sg13g2_dlygate4sd1_1
xrst rstb late vdd vss sg13g2_inv_1

* switch drivers
xiu1 qupb qup vdd vss sg13g2_inv_1
xiu2 up qupb vdd vss sg13g2_inv_2
xiu3 upb qup vdd vss sg13g2_inv_2
xid1 qdnb qdn vdd vss sg13g2_inv_1
xid2 dn qdnb vdd vss sg13g2_inv_2
xid3 dnb qdn vdd vss sg13g2_inv_2
.ends
