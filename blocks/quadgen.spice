.subckt quadgen_latch vdd vss dp dn ckp ckn qp qn nbl
* loads
xrl1 vdd qn vss rppd w=2u l=5u b=0          ; about 700 ohm, 0.44 V swing at typ and 0.32 V at slow
xrl2 vdd qp vss rppd w=2u l=5u b=0

* sense pair
xm1 qn dp sense vss sg13_lv_nmos w=16u l=0.13u ng=8
xm2 qp dn sense vss sg13_lv_nmos w=16u l=0.13u ng=8

* hold pair
xm3 qn qp hold vss sg13_lv_nmos w=16u l=0.13u ng=8
xm4 qp qn hold vss sg13_lv_nmos w=16u l=0.13u ng=8

* clock steering
xm5 sense ckp tail vss sg13_lv_nmos w=16u l=0.13u ng=8     ; wide for low drop, the on side runs near triode
xm6 hold ckn tail vss sg13_lv_nmos w=16u l=0.13u ng=8

* tail
xm7 tail nbl vss vss sg13_lv_nmos w=64u l=0.5u ng=16       ; 16 units, 800 uA
.ends

.subckt quadgen_converter vdd vss inp inn conv nbl
xm1 mirror inn common vss sg13_lv_nmos w=12u l=0.13u ng=4  ; wide pair for offset
xm2 conv inp common vss sg13_lv_nmos w=12u l=0.13u ng=4
xm3 mirror mirror vdd vdd sg13_lv_pmos w=12u l=0.2u ng=4   ; long for matching
xm4 conv mirror vdd vdd sg13_lv_pmos w=12u l=0.2u ng=4
xm5 common nbl vss vss sg13_lv_nmos w=32u l=0.5u ng=8      ; 8 units, 400 uA
.ends

.subckt quadgen_pair vdd vss inp inn en enb outp outn nbl
* converters
xconvp vdd vss inp inn convp nbl quadgen_converter
xconvn vdd vss inn inp convn nbl quadgen_converter

* first stage, footed so that en low can park it
xm1 stage1p convp foot1p vss sg13_lv_nmos w=2.5u l=0.13u
xm2 stage1p convp vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
xm3 stage1n convn foot1n vss sg13_lv_nmos w=2.5u l=0.13u
xm4 stage1n convn vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
xm17 foot1p en vss vss sg13_lv_nmos w=5u l=0.13u ng=2      ; twice the inverter so the fall stays fast
xm18 foot1n en vss vss sg13_lv_nmos w=5u l=0.13u ng=2

* disabled state
* The two chains are parked at opposite levels (ck0 low, ck180 high) because parking both
* at the same level makes the coupling inverters fight the second stage.
xm19 convp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm20 stage1p enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xm21 stage1n en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* dummies, so both chains carry the same parking loads
xm22 convn vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm23 stage1n vss vss vss sg13_lv_nmos w=0.5u l=0.13u
xm24 stage1p vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* second stage
xm5 stage2p stage1p vss vss sg13_lv_nmos w=10u l=0.13u ng=4
xm6 stage2p stage1p vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8
xm7 stage2n stage1n vss vss sg13_lv_nmos w=10u l=0.13u ng=4
xm8 stage2n stage1n vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8

* complementary coupling
* Weak inverters tie each second-stage node to its complement. This pulls the falling edge of
* an output toward the rising edge of its complement and removes most of the converter's
* rise and fall asymmetry from the duty cycle.
xm9 stage2n stage2p vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xm10 stage2n stage2p vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xm11 stage2p stage2n vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xm12 stage2p stage2n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4

* drivers into 250 fF
xm13 outp stage2p vss vss sg13_lv_nmos w=24u l=0.13u ng=10
xm14 outp stage2p vdd vdd sg13_lv_pmos w=72u l=0.13u ng=24     ; p to n of 3 centres the duty over corners
xm15 outn stage2n vss vss sg13_lv_nmos w=24u l=0.13u ng=10
xm16 outn stage2n vdd vdd sg13_lv_pmos w=72u l=0.13u ng=24

* wire estimates
cw1 stage1p vss 2f
cw2 stage1n vss 2f
cw3 stage2p vss 5f
cw4 stage2n vss 5f
.ends

.subckt quadgen vdd vss inp inn en nb ck0 ck90 ck180 ck270
* enable
xm1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xm2 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xm3 nb en nbl vss sg13_lv_nmos w=1u l=0.13u
xm4 nbl enb vss vss sg13_lv_nmos w=1u l=0.13u
xcf nbl vss cap_cmim w=10u l=10u                         ; holds the tail gates against drain kickback

* clock level shift
* The clock is AC coupled and rebiased below the data level because at the input
* common mode the off side of the clock pair would still conduct.
xcc1 inp ckp cap_cmim w=17u l=17u                        ; about 430 fF against 60 fF of clock gates
xcc2 inn ckn cap_cmim w=17u l=17u
xrc1 ckp clockbias vss rppd w=0.5u l=4.75u b=0           ; about 2.6 kohm, 1.1 ns with the coupling capacitor
xrc2 ckn clockbias vss rppd w=0.5u l=4.75u b=0
xrb1 vdd clockbias vss rppd w=0.5u l=30u b=0             ; sets the clock gates near 0.87 V at typ
xrb2 clockbias biasdiode vss rppd w=0.5u l=40u b=0
xm5 biasdiode biasdiode biasfoot vss sg13_lv_nmos w=2u l=0.5u
xm6 biasfoot en vss vss sg13_lv_nmos w=2u l=0.13u

* divide by 2
xlatchi vdd vss qn qp ckp ckn ip in nbl quadgen_latch
xlatchq vdd vss ip in ckn ckp qp qn nbl quadgen_latch

* wire estimates
cwi1 ip vss 5f
cwi2 in vss 5f
cwq1 qp vss 5f
cwq2 qn vss 5f

* converters and drivers
xpairi vdd vss ip in en enb ck0 ck180 nbl quadgen_pair
xpairq vdd vss qp qn en enb ck90 ck270 nbl quadgen_pair
.ends
