.include ../build/model/cosim.inc

* fraction word as levels of 0 and 1 V, one node a bit, for the modulator's bridges
.subckt modulator_word vss dnint4 dnint3 dnint2 dnint1 dnint0 dfrac15 dfrac14 dfrac13 dfrac12 dfrac11 dfrac10 dfrac9 dfrac8 dfrac7 dfrac6 dfrac5 dfrac4 dfrac3 dfrac2 dfrac1 dfrac0 integer_part=26 fraction=39322
vnint4 dnint4 vss {floor(integer_part/16) - 2*floor(integer_part/32)}
vnint3 dnint3 vss {floor(integer_part/8) - 2*floor(integer_part/16)}
vnint2 dnint2 vss {floor(integer_part/4) - 2*floor(integer_part/8)}
vnint1 dnint1 vss {floor(integer_part/2) - 2*floor(integer_part/4)}
vnint0 dnint0 vss {integer_part - 2*floor(integer_part/2)}
vfrac15 dfrac15 vss {floor(fraction/32768) - 2*floor(fraction/65536)}
vfrac14 dfrac14 vss {floor(fraction/16384) - 2*floor(fraction/32768)}
vfrac13 dfrac13 vss {floor(fraction/8192) - 2*floor(fraction/16384)}
vfrac12 dfrac12 vss {floor(fraction/4096) - 2*floor(fraction/8192)}
vfrac11 dfrac11 vss {floor(fraction/2048) - 2*floor(fraction/4096)}
vfrac10 dfrac10 vss {floor(fraction/1024) - 2*floor(fraction/2048)}
vfrac9 dfrac9 vss {floor(fraction/512) - 2*floor(fraction/1024)}
vfrac8 dfrac8 vss {floor(fraction/256) - 2*floor(fraction/512)}
vfrac7 dfrac7 vss {floor(fraction/128) - 2*floor(fraction/256)}
vfrac6 dfrac6 vss {floor(fraction/64) - 2*floor(fraction/128)}
vfrac5 dfrac5 vss {floor(fraction/32) - 2*floor(fraction/64)}
vfrac4 dfrac4 vss {floor(fraction/16) - 2*floor(fraction/32)}
vfrac3 dfrac3 vss {floor(fraction/8) - 2*floor(fraction/16)}
vfrac2 dfrac2 vss {floor(fraction/4) - 2*floor(fraction/8)}
vfrac1 dfrac1 vss {floor(fraction/2) - 2*floor(fraction/4)}
vfrac0 dfrac0 vss {fraction - 2*floor(fraction/2)}
.ends

* modulator alone, analog fdiv in, CMOS n and a out
.subckt mash111_cosim vdd vss fdiv rst n3 n2 n1 n0 a1 a0 integer_part=26 fraction=39322 tco=200p
xword vss dnint4 dnint3 dnint2 dnint1 dnint0 dfrac15 dfrac14 dfrac13 dfrac12 dfrac11 dfrac10 dfrac9 dfrac8 dfrac7 dfrac6 dfrac5 dfrac4 dfrac3 dfrac2 dfrac1 dfrac0
+ modulator_word integer_part={integer_part} fraction={fraction}
aword [dnint4 dnint3 dnint2 dnint1 dnint0 dfrac15 dfrac14 dfrac13 dfrac12 dfrac11 dfrac10
+ dfrac9 dfrac8 dfrac7 dfrac6 dfrac5 dfrac4 dfrac3 dfrac2 dfrac1 dfrac0]
+ [nint4 nint3 nint2 nint1 nint0 frac15 frac14 frac13 frac12 frac11 frac10
+ frac9 frac8 frac7 frac6 frac5 frac4 frac3 frac2 frac1 frac0] word_in
.model word_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
aclock [fdiv rst] [dfdiv drst] clock_in
.model clock_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
amash [drst dfdiv nint4 nint3 nint2 nint1 nint0 frac15 frac14 frac13 frac12 frac11 frac10
+ frac9 frac8 frac7 frac6 frac5 frac4 frac3 frac2 frac1 frac0] [qn2 qn1 qn0 qa1 qa0 qn3] mash111_lib
adelay_n3 qn3 dn3 clock_to_out
adelay_n2 qn2 dn2 clock_to_out
adelay_n1 qn1 dn1 clock_to_out
adelay_n0 qn0 dn0 clock_to_out
adelay_a1 qa1 da1 clock_to_out
adelay_a0 qa0 da0 clock_to_out
.model clock_to_out d_buffer(rise_delay={tco} fall_delay={tco})
aout [dn3 dn2 dn1 dn0 da1 da0] [n3 n2 n1 n0 a1 a0] cmos_out
.model cmos_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.ends

* oscillator, states on x and y for .ic
.subckt vco_model vtune x y f0=3.3e9 v0=0.6 k1=150e6 k2=0 k3=0 k4=0 k5=0
+ p0=0 q1=0 q2=0 q3=0 q4=0 q5=0 vc=0.6 vw=0.2 gain=0.05 tmax=0 cload=0
nosc vtune x y oscillator
.model oscillator bendiv_vco f0={f0} v0={v0} k1={k1} k2={k2} k3={k3} k4={k4} k5={k5}
+ p0={p0} q1={q1} q2={q2} q3={q3} q4={q4} q5={q5} vc={vc} vw={vw} gain={gain} tmax={tmax}
+ cload={cload}
.ends

* divider with its modulator
.subckt divider_model vdd vss x y rst fdiv n3 n2 n1 n0 a1 a0 integer_part=26 fraction=39322
+ fnom=3.3e9 tdiv=400p tedge=50p
xword vss dnint4 dnint3 dnint2 dnint1 dnint0 dfrac15 dfrac14 dfrac13 dfrac12 dfrac11 dfrac10 dfrac9 dfrac8 dfrac7 dfrac6 dfrac5 dfrac4 dfrac3 dfrac2 dfrac1 dfrac0
+ modulator_word integer_part={integer_part} fraction={fraction}
aword [dnint4 dnint3 dnint2 dnint1 dnint0 dfrac15 dfrac14 dfrac13 dfrac12 dfrac11 dfrac10
+ dfrac9 dfrac8 dfrac7 dfrac6 dfrac5 dfrac4 dfrac3 dfrac2 dfrac1 dfrac0]
+ [nint4 nint3 nint2 nint1 nint0 frac15 frac14 frac13 frac12 frac11 frac10
+ frac9 frac8 frac7 frac6 frac5 frac4 frac3 frac2 frac1 frac0] word_in
.model word_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
* The oscillator is rotated back by tdiv and the divider counts the rotated
* phase, so the delay costs no time step and holds exactly at fnom.
bdelayed delayed vss v = v(x, vss)*{cos(2*pi*fnom*tdiv)} + v(y, vss)*{sin(2*pi*fnom*tdiv)}
acompare [delayed] [clock] zero_crossing
.model zero_crossing adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
areset [rst] [drst] reset_in
.model reset_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
adivide [drst clock nint4 nint3 nint2 nint1 nint0 frac15 frac14 frac13 frac12 frac11 frac10
+ frac9 frac8 frac7 frac6 frac5 frac4 frac3 frac2 frac1 frac0] [dhold darm dn2 dn1 dn0 da1 da0 dn3] divider_lib
aout [dhold darm dn3 dn2 dn1 dn0 da1 da0] [hold arm n3 n2 n1 n0 a1 a0] cmos_out
.model cmos_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* fdiv rises with the rotated oscillator while armed, and the counter's own
* output, up within 60 ps, holds it for the rest of the high time
bfdiv fdiv vss v = max(v(arm, vss)*0.5*(1 + tanh(v(delayed, vss)/({pi*fnom*tedge/1.1}))), v(hold, vss))
.ends

* oscillator and divider together
.subckt vco_divider_model vdd vss vtune rst fdiv n3 n2 n1 n0 a1 a0 x y
+ f0=3.3e9 v0=0.6 k1=150e6 k2=0 k3=0 k4=0 k5=0
+ p0=0 q1=0 q2=0 q3=0 q4=0 q5=0 vc=0.6 vw=0.2 tmax=0 integer_part=26 fraction=39322 tdiv=400p
xosc vtune x y vco_model f0={f0} v0={v0} k1={k1} k2={k2} k3={k3} k4={k4} k5={k5}
+ p0={p0} q1={q1} q2={q2} q3={q3} q4={q4} q5={q5} vc={vc} vw={vw} tmax={tmax}
xdiv vdd vss x y rst fdiv n3 n2 n1 n0 a1 a0 divider_model integer_part={integer_part} fraction={fraction}
+ fnom={f0} tdiv={tdiv}
.ends

* oscillator at a quarter of its frequency and a divider counting quarter cycles
.subckt vco_divider_quarter vdd vss vtune rst fdiv n3 n2 n1 n0 a1 a0 x y
+ f0=3.3e9 v0=0.6 k1=150e6 k2=0 k3=0 k4=0 k5=0
+ p0=0 q1=0 q2=0 q3=0 q4=0 q5=0 vc=0.6 vw=0.2 tmax=0 integer_part=26 fraction=39322 tdiv=400p cload=0
nosc vtune x y quarter_oscillator
.model quarter_oscillator bendiv_vco f0={f0} v0={v0} k1={k1} k2={k2} k3={k3} k4={k4} k5={k5}
+ p0={p0} q1={q1} q2={q2} q3={q3} q4={q4} q5={q5} vc={vc} vw={vw} division=4 tmax={tmax}
+ cload={cload}

xword vss dnint4 dnint3 dnint2 dnint1 dnint0 dfrac15 dfrac14 dfrac13 dfrac12 dfrac11 dfrac10 dfrac9 dfrac8 dfrac7 dfrac6 dfrac5 dfrac4 dfrac3 dfrac2 dfrac1 dfrac0
+ modulator_word integer_part={integer_part} fraction={fraction}
aword [dnint4 dnint3 dnint2 dnint1 dnint0 dfrac15 dfrac14 dfrac13 dfrac12 dfrac11 dfrac10
+ dfrac9 dfrac8 dfrac7 dfrac6 dfrac5 dfrac4 dfrac3 dfrac2 dfrac1 dfrac0]
+ [nint4 nint3 nint2 nint1 nint0 frac15 frac14 frac13 frac12 frac11 frac10
+ frac9 frac8 frac7 frac6 frac5 frac4 frac3 frac2 frac1 frac0] word_in
.model word_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)

* Both states are rotated back by tdiv. One quarter-rate cycle spans four
* oscillator periods, so the angle is taken at f0/4.
bdelayed_x delayed_x vss v = v(x, vss)*{cos(pi*f0*tdiv/2)} + v(y, vss)*{sin(pi*f0*tdiv/2)}
bdelayed_y delayed_y vss v = v(y, vss)*{cos(pi*f0*tdiv/2)} - v(x, vss)*{sin(pi*f0*tdiv/2)}
acompare [delayed_x delayed_y] [sign_x sign_y] zero_crossing
.model zero_crossing adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
areset [rst] [drst] reset_in
.model reset_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
adivide [drst sign_x sign_y nint4 nint3 nint2 nint1 nint0 frac15 frac14 frac13 frac12 frac11 frac10
+ frac9 frac8 frac7 frac6 frac5 frac4 frac3 frac2 frac1 frac0]
+ [dhold darm dselect1 dselect0 dn2 dn1 dn0 da1 da0 dn3] divider_quarter_lib
aout [dhold darm dselect1 dselect0 dn3 dn2 dn1 dn0 da1 da0]
+ [hold arm select1 select0 n3 n2 n1 n0 a1 a0] cmos_out
.model cmos_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* fdiv rises with whichever of x, y, -x and -y (rotated) crosses at the
* reload, 50 ps from 10 to 90 %, and the counter's output holds it high.
* A brace expression in a B-source is pasted in as text, not as a value,
* so the width is kept in parentheses.
bfdiv fdiv vss v = max(v(arm, vss)*0.5*(1 + tanh((1 - 2*v(select1, vss)/{vdd})
+ *((1 - v(select0, vss)/{vdd})*v(delayed_x, vss) + v(select0, vss)/{vdd}*v(delayed_y, vss))
+ /({pi*f0*50p/4.4}))), v(hold, vss))

* The step would otherwise cross the 50 ps edge in one or two points and
* move the interpolated edge by up to 1 ps. The capacitor's charge brings
* the truncation check to bear on fdiv and costs no current from outside.
cpace fdiv vss 200f
.ends

* oscillator and divider at a quarter of the rate, with the modulator on its own clock
.subckt vco_divider_quarter_ext vdd vss vtune rst clock_mod fdiv n3 n2 n1 n0 a1 a0 x y
+ f0=3.3e9 v0=0.6 k1=150e6 k2=0 k3=0 k4=0 k5=0
+ p0=0 q1=0 q2=0 q3=0 q4=0 q5=0 vc=0.6 vw=0.2 tmax=0 integer_part=26 fraction=39322 tdiv=400p cload=0
+ tco=200p
nosc vtune x y quarter_oscillator
.model quarter_oscillator bendiv_vco f0={f0} v0={v0} k1={k1} k2={k2} k3={k3} k4={k4} k5={k5}
+ p0={p0} q1={q1} q2={q2} q3={q3} q4={q4} q5={q5} vc={vc} vw={vw} division=4 tmax={tmax}
+ cload={cload}
xword vss dnint4 dnint3 dnint2 dnint1 dnint0 dfrac15 dfrac14 dfrac13 dfrac12 dfrac11 dfrac10 dfrac9 dfrac8 dfrac7 dfrac6 dfrac5 dfrac4 dfrac3 dfrac2 dfrac1 dfrac0
+ modulator_word integer_part={integer_part} fraction={fraction}
aword [dnint4 dnint3 dnint2 dnint1 dnint0 dfrac15 dfrac14 dfrac13 dfrac12 dfrac11 dfrac10
+ dfrac9 dfrac8 dfrac7 dfrac6 dfrac5 dfrac4 dfrac3 dfrac2 dfrac1 dfrac0]
+ [nint4 nint3 nint2 nint1 nint0 frac15 frac14 frac13 frac12 frac11 frac10
+ frac9 frac8 frac7 frac6 frac5 frac4 frac3 frac2 frac1 frac0] word_in
.model word_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
bdelayed_x delayed_x vss v = v(x, vss)*{cos(pi*f0*tdiv/2)} + v(y, vss)*{sin(pi*f0*tdiv/2)}
bdelayed_y delayed_y vss v = v(y, vss)*{cos(pi*f0*tdiv/2)} - v(x, vss)*{sin(pi*f0*tdiv/2)}
acompare [delayed_x delayed_y] [sign_x sign_y] zero_crossing
.model zero_crossing adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
alevels [rst clock_mod] [drst dclock_mod] level_in
.model level_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
adivide [drst sign_x sign_y dclock_mod nint4 nint3 nint2 nint1 nint0 frac15 frac14 frac13 frac12
+ frac11 frac10 frac9 frac8 frac7 frac6 frac5 frac4 frac3 frac2 frac1 frac0]
+ [dhold darm dselect1 dselect0 dqn2 dqn1 dqn0 dqa1 dqa0 dqn3] divider_quarter_ext_lib
adelay_n3 dqn3 dn3 clock_to_out
adelay_n2 dqn2 dn2 clock_to_out
adelay_n1 dqn1 dn1 clock_to_out
adelay_n0 dqn0 dn0 clock_to_out
adelay_a1 dqa1 da1 clock_to_out
adelay_a0 dqa0 da0 clock_to_out
.model clock_to_out d_buffer(rise_delay={tco} fall_delay={tco})
aout [dhold darm dselect1 dselect0 dn3 dn2 dn1 dn0 da1 da0]
+ [hold arm select1 select0 n3 n2 n1 n0 a1 a0] cmos_out
.model cmos_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
bfdiv fdiv vss v = max(v(arm, vss)*0.5*(1 + tanh((1 - 2*v(select1, vss)/{vdd})
+ *((1 - v(select0, vss)/{vdd})*v(delayed_x, vss) + v(select0, vss)/{vdd}*v(delayed_y, vss))
+ /({pi*f0*50p/4.4}))), v(hold, vss))
cpace fdiv vss 200f
.ends
