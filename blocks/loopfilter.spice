.subckt loopfilter vctrl vss
xr vctrl mid vss rppd w=1u l=84.8u b=0          ; 21.8 kohm
xc1a mid vss cap_cmim w=68.6u l=68.6u           ; c1 of 28.4 pf in four plates
xc1b mid vss cap_cmim w=68.6u l=68.6u
xc1c mid vss cap_cmim w=68.6u l=68.6u
xc1d mid vss cap_cmim w=68.6u l=68.6u
xc2 vctrl vss cap_cmim w=41u l=41u              ; 2.5 pf
.ends
