.subckt quadgen_latch vdd vss dp dn ckp ckn qp qn
* loads
xrl1 vdd qn vss rppd w=2u l=5u b=0          ; about 700 ohm
xrl2 vdd qp vss rppd w=2u l=5u b=0

* sense pair
xm1 qn dp sense vss sg13_lv_nmos w=16u l=0.13u ng=8
xm2 qp dn sense vss sg13_lv_nmos w=16u l=0.13u ng=8

* hold pair
xm3 qn qp hold vss sg13_lv_nmos w=16u l=0.13u ng=8
xm4 qp qn hold vss sg13_lv_nmos w=16u l=0.13u ng=8

* clock pair, also the latch's current source
* No tail below it: at 1.14 V and 125 C a tail took 0.26 V and left the clock pair in triode, so
* the clock could not steer the current and the balanced state of the loop held.
xm5 sense ckp vss vss sg13_lv_nmos w=32u l=0.26u ng=16    ; four times the area of 16/0.13 um, halves its threshold and length spread
xm6 hold ckn vss vss sg13_lv_nmos w=32u l=0.26u ng=16
.ends

.subckt quadgen_pair vdd vss inp inn en enb outp outn
* ac coupling
xccp inn gatep cap_cmim w=11.5u l=11.5u                   ; about 200 fF against 50 fF of gate
xccn inp gaten cap_cmim w=11.5u l=11.5u

* self-biased first stage
* each first stage is held near its own switching point by its feedback resistor, which
* removes about half of its threshold offset from the edge time. The chain fed from inn
* gives the output in phase with inp.
xm1 stage1p gatep vss vss sg13_lv_nmos w=12u l=0.13u ng=4      ; area and drive set its share of the spacing error
xm2a stage1p gatep vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2      ; four instances, so four length draws average
xm2b stage1p gatep vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xm2c stage1p gatep vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xm2d stage1p gatep vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xm3 stage1n gaten vss vss sg13_lv_nmos w=12u l=0.13u ng=4
xm4a stage1n gaten vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xm4b stage1n gaten vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xm4c stage1n gaten vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xm4d stage1n gaten vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xrfp stage1p feedp vss rppd w=0.5u l=24u b=0             ; about 13 kohm, settles the coupling in about 1 ns
xrfn stage1n feedn vss rppd w=0.5u l=24u b=0
xm5 feedp en gatep vss sg13_lv_nmos w=0.5u l=0.13u
xm6 feedp enb gatep vdd sg13_lv_pmos w=0.5u l=0.13u
xm7 feedn en gaten vss sg13_lv_nmos w=0.5u l=0.13u
xm8 feedn enb gaten vdd sg13_lv_pmos w=0.5u l=0.13u

* disabled state
* the feedback is opened and the two chains are parked at opposite levels (outp low,
* outn high), so the coupling inverters do not fight the second stage
xm9 gatep en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm10 gaten enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* dummies, so both chains carry the same parking loads
xm11 gatep vss vss vss sg13_lv_nmos w=0.5u l=0.13u
xm12 gaten vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* second stage
xm13 stage2p stage1p vss vss sg13_lv_nmos w=18u l=0.13u ng=6
xm14 stage2p stage1p vdd vdd sg13_lv_pmos w=36u l=0.13u ng=12
xm15 stage2n stage1n vss vss sg13_lv_nmos w=18u l=0.13u ng=6
xm16 stage2n stage1n vdd vdd sg13_lv_pmos w=36u l=0.13u ng=12

* complementary coupling
* the falling edge of each second-stage node is pulled toward the rising edge of its
* complement, so the duty cycle follows the spacing of rising edges
xm17 stage2n stage2p vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xm18 stage2n stage2p vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
xm19 stage2p stage2n vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xm20 stage2p stage2n vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8

* drivers into 250 fF
xm21 outp stage2p vss vss sg13_lv_nmos w=30u l=0.13u ng=10
xm22 outp stage2p vdd vdd sg13_lv_pmos w=54u l=0.13u ng=18      ; p to n of 1.8 centres the duty at slow
xm23 outn stage2n vss vss sg13_lv_nmos w=30u l=0.13u ng=10
xm24 outn stage2n vdd vdd sg13_lv_pmos w=54u l=0.13u ng=18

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

* clock buffer
* two stages, because the vcobuf swing (about 0.3 V a side at slow) cannot switch a pair that is
* wide enough to drive the clock gates
xrj1 vdd prebufn vss rppd w=2u l=5u b=0             ; about 680 ohm, 0.5 V swing at typ
xrj2 vdd prebufp vss rppd w=2u l=5u b=0
xmj1 prebufn inp pretail vss sg13_lv_nmos w=12u l=0.13u ng=6      ; as the vcobuf pair, a light load on the vcobuf
xmj2 prebufp inn pretail vss sg13_lv_nmos w=12u l=0.13u ng=6
xmj3 pretail nbl vss vss sg13_lv_nmos w=64u l=0.5u ng=16       ; 16 units, 800 uA
cwj1 prebufp vss 5f
cwj2 prebufn vss 5f
xrk1 vdd bufn vss rppd w=2u l=1.5u b=0             ; about 230 ohm against about 300 fF a side
xrk2 vdd bufp vss rppd w=2u l=1.5u b=0
xmk1 bufn prebufp buftail vss sg13_lv_nmos w=32u l=0.13u ng=16    ; 48 um loaded the vcobuf until the latches stopped dividing
xmk2 bufp prebufn buftail vss sg13_lv_nmos w=32u l=0.13u ng=16
xmk3 buftail nbl vss vss sg13_lv_nmos w=160u l=0.5u ng=40      ; 40 units, 2 mA, the clock slope is about tail current over gate load
cwk1 bufp vss 10f
cwk2 bufn vss 10f

* clock coupling
* the clock is AC coupled and rebiased to the clock pair's own gate level
xcc1 bufp ckp cap_cmim w=34u l=34u                      ; about 1.7 pF against 240 fF of clock gates
xcc2 bufn ckn cap_cmim w=34u l=34u
xrc1 ckp clockbias vss rppd w=1u l=4.75u b=0            ; about 1.3 kohm, 2.2 ns with the coupling capacitor
xrc2 ckn clockbias vss rppd w=1u l=4.75u b=0

* clock bias
* half a clock device carries four units, so each latch draws 16 units with the clock balanced
* Four units charge the coupling capacitors' 2.3 pC after enable in about 15 ns, one took 60 ns.
xmr1 unitref nbl vss vss sg13_lv_nmos w=16u l=0.5u ng=4        ; four units of the bias block's own
xmr2 unitref unitref vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8
xmr3 clockbias unitref vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8
xmr4 clockbias clockbias vss vss sg13_lv_nmos w=16u l=0.26u ng=8
xmr5 clockbias enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* divide by 2
xlatchi vdd vss qn qp ckp ckn ip in quadgen_latch
xlatchq vdd vss ip in ckn ckp qp qn quadgen_latch

* wire estimates
cwi1 ip vss 5f
cwi2 in vss 5f
cwq1 qp vss 5f
cwq2 qn vss 5f

* converters and drivers
xpairi vdd vss ip in en enb ck0 ck180 quadgen_pair
xpairq vdd vss qp qn en enb ck90 ck270 quadgen_pair
.ends
