# LC oscillator, coil and buffer

The oscillator is a complementary cross-coupled LC stage with an nMOS tail mirrored from `nb_vco`. Its tank is the external coil model in parallel with a fixed cap_cmim, a 4-bit binary bank of cap_cmim switched by nMOS, and an AC-coupled MOS varactor. Two CML buffers (`vcobuf`) sit on the tank. One feeds the prescaler and one the quadrature generator, so modulus changes in the divider do not pull the tank. Every figure below is from the schematic with estimated wire loads.

## Tank

| Element | Value | Notes |
|---|---|---|
| Coil | 1.0 nH differential, 1.95 ohm series, 50 fF and 500 ohm to vss at each end | Q = 10.07 and 1.008 nH at 3.3 GHz (AC check, typ) |
| Fixed capacitor | cap_cmim 28.3 x 28.3 um across tp and tn, about 1.2 pF | sets the centre of the band table |
| Bank unit | 108 fF cap_cmim on each side, nMOS switch 36 um / 0.13 um between them | bits 0 to 3 use 1, 2, 4 and 8 units |
| Varactor | sg13_lv_nmos w=96u l=0.5u ng=48 rfmode=1 on each side, 1.5 pF coupling | gate biased at 0.78 vdd through 2 kohm from a 5 kohm divider, source and drain on vtune |
| Wire estimate | 20 fF from each tank node to vss | until the block is drawn |

The coil stays outside every drawn cell because the PDK has no inductor model. Decks place `coil` beside `vco` on tp and tn.

A set band bit switches its capacitors out, so band 0 is the lowest frequency. Each bit has its own inverter inside the block. When a switch is off, its inner nodes are pulled to vdd through 5 kohm from the bit line, which reverse-biases the junctions and keeps the switch off under the tank swing. When it is on, the same resistors hold the inner nodes at vss.

The varactor gate is AC-coupled because the tank common mode (0.67 to 0.85 V over corners) would put the varactor's steep region near the bottom of the tuning window. With the gate at 0.78 vdd and the channel at vtune, the capacitance falls as vtune rises, so Kvco is positive as the pump requires. The small-signal C-V step sits at a gate-to-channel voltage of about 0.35 V at all three corners.

## Core and currents

| Device | Size | Reason |
|---|---|---|
| pMOS pair | 240 um / 0.13 um, ng=120 | weak inversion, so that the stack fits 1.14 V with the tail in saturation |
| nMOS pair | 160 um / 0.2 um, ng=80 | at low gate voltage l = 0.2 um carries about twice the current per width of l = 0.13 um in this kit |
| Tail | 54 units (216 um / 0.5 um, ng=54) | the tail runs at 0.24 to 0.44 V drain voltage, so four extra units bring it to about 2.5 mA |

The oscillator draws 2.69 mA at typ (3.2 mW, slightly above its 3.0 mW line in the power budget). The tail follows `nb_vco`, so the current spreads with the bias.

## Buffer

`vcobuf` is one CML stage with 12 um / 0.13 um input devices, about 750 ohm rppd loads and a 10-unit tail (0.5 mA from `nb`). Its gates are AC-coupled (250 fF) and biased at 0.75 vdd through 20 kohm, because with the gates on the tank common mode the tail sat below 80 mV, in triode. The high-pass corner is near 30 MHz.

## Oscillator bench

`benches/osc.sp` places `vco`, `coil` and both buffers, each buffer output loaded with 25 fF (15 fF of latch input and 10 fF of wire, both estimates). A stand-in bias in the deck makes `nb_vco` and `nb_cml`, each from one unit device fed through about 14 kohm of rppd from vdd. The stand-in gives 50.7 uA at typ, 41.4 uA at slow and 62.8 uA at fast, and this spread sets the oscillator current at the corners. vtune is driven through 21 kohm onto 2.6 pF, and each band bit through 2 kohm.

For each band and each end of the window (vtune = 0.30 V and vdd - 0.30 V) one transient of 12 ns at a 5 ps step is run from a 0.1 V imbalance. Frequency is taken from eight periods of v(tp) - v(tn) after 8 ns, and amplitude from the same window. A run that ends early, finds fewer than nine rising crossings or settles below 0.15 V of amplitude withholds every figure that depends on it, and an error is printed instead.

| Figure | Meaning |
|---|---|
| f_low_ghz | band 0 at vtune = 0.30 V |
| f_high_ghz | band 15 at vtune = vdd - 0.30 V |
| overlap_min_pct | least overlap of two adjacent bands, as a share of the narrower band's span |
| kvco_min_mhz_per_v, kvco_max_mhz_per_v | least and largest band span divided by the window (vdd - 0.6 V) |
| swing_min_v | least differential peak amplitude over the 32 runs |
| i_vco_ma | largest oscillator supply current over the 32 runs |

The bench takes about 55 s of CPU a corner.

## Results

Bench osc, `signoff sim`, schematic, with the 2 kohm gate feed and 5 kohm bank pulls.

| Figure | typ_1p20V_25C | slow_1p14V_125C | fast_1p26V_m40C |
|---|---|---|---|
| f_low_ghz | 3.012 | 2.907 | 3.100 |
| f_high_ghz | 3.583 | 3.512 | 3.623 |
| overlap_min_pct | 56.8 | 61.3 | 51.0 |
| kvco_min_mhz_per_v | 135 | 153 | 105 |
| kvco_max_mhz_per_v | 155 | 199 | 117 |
| swing_min_v | 0.50 | 0.31 | 0.66 |
| i_vco_ma | 2.89 | 2.29 | 3.67 |

The least overlap is always between bands 14 and 15, because the bank step grows as the cube of frequency while the varactor's reach grows less, since the amplitude rises with frequency and flattens the varactor curve.

The band table and the corner crossings below were measured with the earlier 20 kohm gate feed and are kept as that design's record.

Band table at typ_1p20V_25C (bench osc), in GHz:

| Band | 0.30 V | 0.90 V | Band | 0.30 V | 0.90 V |
|---|---|---|---|---|---|
| 0 | 3.012 | 3.089 | 8 | 3.240 | 3.319 |
| 1 | 3.038 | 3.116 | 9 | 3.272 | 3.352 |
| 2 | 3.065 | 3.143 | 10 | 3.305 | 3.385 |
| 3 | 3.092 | 3.171 | 11 | 3.339 | 3.419 |
| 4 | 3.121 | 3.199 | 12 | 3.374 | 3.454 |
| 5 | 3.149 | 3.229 | 13 | 3.410 | 3.490 |
| 6 | 3.179 | 3.258 | 14 | 3.447 | 3.527 |
| 7 | 3.209 | 3.289 | 15 | 3.485 | 3.565 |

## Corner crossings

The same deck was run once outside signoff, with plain ngspice and the kit's corner libraries, at the crossings that the specification's ranges allow. Resistors and capacitors were switched together.

| Case | MOS | Passives | vdd | Temp | f_low_ghz | f_high_ghz | overlap_min_pct | Kvco MHz/V | swing_min_v | i_vco_ma |
|---|---|---|---|---|---|---|---|---|---|---|
| slow and cold | ss | wcs | 1.14 | -40 | 2.914 | 3.530 | 61.1 | 152 to 201 | 0.30 | 1.92 |
| fast and hot, low supply | ff | bcs | 1.14 | 125 | 3.092 | 3.592 | 43.3 | 109 to 115 | 0.54 | 3.03 |
| slow devices, fast passives | ss | bcs | 1.14 | 125 | 3.144 | 3.702 | 55.2 | 147 to 157 | 0.48 | 2.47 |
| fast devices, slow passives | ff | wcs | 1.26 | -40 | 2.890 | 3.428 | 45.9 | 105 to 108 | 0.52 | 2.93 |

Every band oscillated in every case and the three rows hold. The band edges have the least margin with the passives opposite to the transistors: 3.144 GHz against 3.20 GHz at the bottom (ss with bcs) and 3.428 GHz against 3.36 GHz at the top (ff with wcs).

## Buffer at 4.0 GHz

A check deck in build/vco drove one `vcobuf` from a 4.0 GHz differential sine (0.25 V on each side around 0.7 V) through 100 ohm, with 25 fF on each output. The single-ended output swing was 0.37 V at typ_1p20V_25C, 0.33 V at slow_1p14V_125C and 0.42 V at fast_1p26V_m40C, with the output at 4.000 GHz. This is not the divider bench, which holds the prescaler's speed row.

In the oscillator bench at slow_1p14V_125C the buffer's output swing is 0.29 V in band 0 (tank amplitude 0.32 V) and 0.36 V in band 15. Band 0 lies below 3.20 GHz at that corner and is not used in lock.

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| No band oscillated in the first cut, and the supply current was 0.79 mA | pairs of 20 um and 40 um at l = 0.13 um needed about 0.6 V of gate drive each, so the tail sat at 33 mV | pairs widened into weak inversion, nMOS pair at l = 0.2 um, tail raised to 54 units |
| Buffer tails at 65 to 80 mV | buffer gates on the tank common mode | gates AC-coupled and biased at 0.75 vdd |
| Band 0 decayed at slow_1p14V_125C (0.04 V amplitude) | bank switches of 12 um a unit left the MSB branch with an estimated 20 ohm on and a Q near 4 | switches three times wider, bank range reduced to what the corners need |
| Frequency still drifting 0.2 % after 60 ns in the loop bench, so the ten transistor cycles did not follow a tuning curve fitted from 14 ns runs | the varactor gates sat on 20 kohm feeds and the bank's off nodes on 20 kohm pulls, and the tank swing shifts their mean through the nonlinear capacitance, which then settled with 40 to 50 ns | gate feed 2 kohm from a 5 kohm divider, bank pulls 5 kohm; the frequency now settles within 1e-4 in about 30 ns |
| Overlap of 27 % between bands 14 and 15 at fast_1p26V_m40C | large amplitude at fast flattens the varactor curve, and its step sat above the middle of the window | varactor 80 to 96 um with 1.5 pF coupling, bank unit 130 to 108 fF, varactor gate bias 0.82 to 0.78 vdd |

## Open points

- The figures use the stand-in bias. They must be run again once the bias block lands, because the tail current and so the amplitude and Kvco follow `nb_vco`.
- Kvco spans 93 to 201 MHz/V over corners and crossings. The loop's gain calibration has to absorb this.
- Wire loads are estimates (20 fF a tank node, 10 fF a buffer output) until layout.
