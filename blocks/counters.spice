.subckt counters_tspc vdd vss d clk qb wout=1
* precharge stage
xp1 s1 d vdd vdd sg13_lv_pmos w=1u l=0.13u
xp2 x clk s1 vdd sg13_lv_pmos w=1u l=0.13u
xn1 x d vss vss sg13_lv_nmos w=0.5u l=0.13u

* evaluate stage
xp3 y clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xn2 y x s2 vss sg13_lv_nmos w=1u l=0.13u
xn3 s2 clk vss vss sg13_lv_nmos w=1u l=0.13u

* output stage, dynamic while clk is low
xp4 qb y vdd vdd sg13_lv_pmos w={1.5u*wout} l=0.13u
xn4 qb clk s3 vss sg13_lv_nmos w={1u*wout} l=0.13u
xn5 s3 y vss vss sg13_lv_nmos w={1u*wout} l=0.13u
.ends

.subckt counters_inv vdd vss a y
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends

.subckt counters_nor vdd vss a b y
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u
xpa m a vdd vdd sg13_lv_pmos w=2u l=0.13u
xpb y b m vdd sg13_lv_pmos w=2u l=0.13u
.ends

.subckt counters_nor3 vdd vss a b c y
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u
xnc y c vss vss sg13_lv_nmos w=0.5u l=0.13u
xpa m1 a vdd vdd sg13_lv_pmos w=3u l=0.13u
xpb m2 b m1 vdd sg13_lv_pmos w=3u l=0.13u
xpc y c m2 vdd sg13_lv_pmos w=3u l=0.13u
.ends

.subckt counters_mux vdd vss a0 a1 s sb y
xn1 y s a1 vss sg13_lv_nmos w=0.5u l=0.13u
xp1 y sb a1 vdd sg13_lv_pmos w=1u l=0.13u
xn0 y sb a0 vss sg13_lv_nmos w=0.5u l=0.13u
xp0 y s a0 vdd sg13_lv_pmos w=1u l=0.13u
.ends

.subckt counters_bit vdd vss d clk q qs
* flip-flop with static outputs of both senses
* The transmission gates downstream must not load the dynamic node, so both outputs are buffered.
xf vdd vss d clk qb counters_tspc
xi1 vdd vss qb q counters_inv
xi2 vdd vss q qs counters_inv
.ends

.subckt counters vdd vss clk n3 n2 n1 n0 a1 a0 mc mcb fdiv
* reload when the program count is 1 or 0
xtc vdd vss p3 p2 p1 tc counters_nor3
xtcb vdd vss tc tcb counters_inv

* program counter, counting down
xz vdd vss p1 p0 z10 counters_nor
xzb vdd vss z10 z10b counters_inv
xz2 vdd vss p2 z10b z210 counters_nor
xz2b vdd vss z210 z210b counters_inv
xd1 vdd vss p1b p1 p0 p0b p1x counters_mux
xd2 vdd vss p2 p2b z10 z10b p2x counters_mux
xd3 vdd vss p3 p3b z210 z210b p3x counters_mux
xm0 vdd vss p0b n0 tc tcb d0 counters_mux
xm1 vdd vss p1x n1 tc tcb d1 counters_mux
xm2 vdd vss p2x n2 tc tcb d2 counters_mux
xm6 vdd vss p3x n3 tc tcb d3 counters_mux
xf0 vdd vss d0 clk p0 p0b counters_bit
xf1 vdd vss d1 clk p1 p1b counters_bit
xf2 vdd vss d2 clk p2 p2b counters_bit
xf6 vdd vss d3 clk p3 p3b counters_bit

* swallow counter, counting down to 0 and holding there
xs1a vdd vss s1b s0b s1x counters_nor
xs0a vdd vss s1b s0 s0x counters_nor
xm3 vdd vss s0x a0 tc tcb e0 counters_mux
xm4 vdd vss s1x a1 tc tcb e1 counters_mux
xf3 vdd vss e0 clk s0 s0b counters_bit
xf4 vdd vss e1 clk s1 s1b counters_bit

* modulus control
* mc for the cycle after the reload comes from a, which is already stable, so mc rises one
* flip-flop delay after the reload edge. mcb is made from mc so that the pair can never sit at
* mc = mcb = 0, which stops the prescaler with q3p at vdd and so never clocks the counters again.
xan vdd vss a1 a0 anzb counters_nor
xanb vdd vss anzb anz counters_inv
xm5 vdd vss s1 anz tc tcb g counters_mux
xf5 vdd vss g clk mcx counters_tspc wout=2
xbm1 mc mcx vss vss sg13_lv_nmos w=3u l=0.13u        ; about 25 fF of ff3 switches and the mcb inverter
xbm2 mc mcx vdd vdd sg13_lv_pmos w=6u l=0.13u
xbb1 mcb mc vss vss sg13_lv_nmos w=3u l=0.13u        ; about 25 fF of load switch, park and or devices
xbb2 mcb mc vdd vdd sg13_lv_pmos w=6u l=0.13u

* output, high for the reload and while the program counts down to 4
xh1 vdd vss p2b z10 h1 counters_nor
xh2 vdd vss tc h1 p3 hb counters_nor3
xf7 vdd vss hb clk fdivb counters_tspc
xbf1 fdivx fdivb vss vss sg13_lv_nmos w=0.5u l=0.13u
xbf2 fdivx fdivb vdd vdd sg13_lv_pmos w=1u l=0.13u
xbf3 fdiv fdivx vss vss sg13_lv_nmos w=1u l=0.13u
xbf4 fdiv fdivx vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends
