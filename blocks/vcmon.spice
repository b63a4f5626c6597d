.subckt vcmon vdd vss vctrl en vc_low vc_high
* enable
xenp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u

* reference ladder, taps at 0.242, 0.258, 0.742 and 0.758 of vdd
xhdr ltop enb vdd vdd sg13_lv_pmos w=4u l=0.13u            ; about 1 mv drop at 3 ua
xra ltop hih vss rhigh w=0.5u l=29.68u b=0                  ; 96.8 kohm
xrb hih hil vss rhigh w=0.5u l=1.87u b=0                    ; 6.4 kohm, hysteresis of 0.016 vdd
xrc hil loh vss rhigh w=0.5u l=59.47u b=0                   ; 193.6 kohm
xrd loh lol vss rhigh w=0.5u l=1.87u b=0
xre lol vss vss rhigh w=0.5u l=29.68u b=0

* bias, about 3 ua a line
xbp pbias pbias vdd vdd sg13_lv_pmos w=1u l=2u
xbr pbias bsw vss rhigh w=0.5u l=61.5u b=0                  ; 200 kohm, one gate drop so the current holds over corners
xbs bsw en vss vss sg13_lv_nmos w=1u l=0.13u
xbm nbias pbias vdd vdd sg13_lv_pmos w=1u l=2u
xbn nbias nbias vss vss sg13_lv_nmos w=1u l=2u
xbpoff pbias en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xbnoff nbias enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* low comparator, pmos pair because 0.30 v is below an nmos threshold
* vctrl sits on the diode side of the mirror, so its device sees little drain swing
xlt ltail pbias vdd vdd sg13_lv_pmos w=1u l=2u
xl1 ld vctrl ltail vdd sg13_lv_pmos w=2u l=0.5u
xl2 lo refl ltail vdd sg13_lv_pmos w=2u l=0.5u
xl3 ld ld vss vss sg13_lv_nmos w=0.5u l=0.5u
xl4 lo ld vss vss sg13_lv_nmos w=0.5u l=0.5u
xl5 lg lo vss vss sg13_lv_nmos w=1u l=0.5u                 ; twice the mirror, sinks the whole tail at balance
xl6 lg pbias vdd vdd sg13_lv_pmos w=1u l=2u
xloff lg enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* high comparator, nmos pair
xht htail nbias vss vss sg13_lv_nmos w=1u l=2u
xh1 hd vctrl htail vss sg13_lv_nmos w=2u l=0.5u
xh2 ho refh htail vss sg13_lv_nmos w=2u l=0.5u
xh3 hd hd vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xh4 ho hd vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xh5 hg ho vdd vdd sg13_lv_pmos w=1u l=0.5u
xh6 hg nbias vss vss sg13_lv_nmos w=1u l=2u
xhoff hg en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* low decision, below = lc high
xli1p lb lg vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xli1n lb lg vss vss sg13_lv_nmos w=0.5u l=0.13u
xli2p lc lb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xli2n lc lb vss vss sg13_lv_nmos w=0.5u l=0.13u

* high decision, above = hb high
xhi1p hb hg vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xhi1n hb hg vss vss sg13_lv_nmos w=0.5u l=0.13u
xhi2p hc hb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xhi2n hc hb vss vss sg13_lv_nmos w=0.5u l=0.13u

* hysteresis, each decision moves its own reference past the trip point
xsl1 loh lc refl vss sg13_lv_nmos w=0.5u l=0.13u
xsl2 lol lb refl vss sg13_lv_nmos w=0.5u l=0.13u
xsh1 hil hc refh vdd sg13_lv_pmos w=0.5u l=0.13u
xsh2 hih hb refh vdd sg13_lv_pmos w=0.5u l=0.13u

* output release
* the second stages settle after their loads, so both outputs would pulse for a few ns at enable.
* a slow ramp from a small copy of the bias holds the outputs off for about 100 ns; disable is immediate
xrdc ready pbias vdd vdd sg13_lv_pmos w=0.5u l=4u
xrdr ready enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xrdcap ready vss cap_cmim w=8u l=8u                           ; 95 ff
xrd1p readyb ready vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrd1n readyb ready vss vss sg13_lv_nmos w=0.5u l=0.13u

* outputs, held low while disabled
xol1 on1 lb vdd vdd sg13_lv_pmos w=1u l=0.13u
xol2 vc_low readyb on1 vdd sg13_lv_pmos w=1u l=0.13u
xol3 vc_low lb vss vss sg13_lv_nmos w=0.5u l=0.13u
xol4 vc_low readyb vss vss sg13_lv_nmos w=0.5u l=0.13u
xoh1 on2 hc vdd vdd sg13_lv_pmos w=1u l=0.13u
xoh2 vc_high readyb on2 vdd sg13_lv_pmos w=1u l=0.13u
xoh3 vc_high hc vss vss sg13_lv_nmos w=0.5u l=0.13u
xoh4 vc_high readyb vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends
