.subckt refwindow vdd vss ref refwin
* Most of the delay is in rppd and cap_cmim sections between kit buffers. A chain of kit delay cells
* alone moved 2:1 from fast to slow, and the window must stay within 2.4 to 4 ns. rhigh came closer
* at the two corners but fell to 1.9 ns at ff and 125 C through its negative temperature coefficient.
xr1 ref c1 vss rppd w=0.5u l=23u b=0
xc1 c1 vss cap_cmim w=7.3u l=7.3u          ; each section settles well inside the 4 ns half period
xb1 r2 c1 vdd vss sg13g2_buf_1

xr2 r2 c2 vss rppd w=0.5u l=23u b=0
xc2 c2 vss cap_cmim w=7.3u l=7.3u
xb2 r3 c2 vdd vss sg13g2_buf_1

xr3 r3 c3 vss rppd w=0.5u l=23u b=0
xc3 c3 vss cap_cmim w=7.3u l=7.3u

* driver to the logic
xbo refwin c3 vdd vss sg13g2_buf_2
.ends
