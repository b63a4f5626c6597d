# bendiv datasheet

bendiv is a type-II, third-order charge-pump fractional-N PLL for IHP SG13G2 at 1.2 V. A 125 MHz
reference locks a complementary LC oscillator anywhere in 3.20 to 3.36 GHz, and a CML divide-by-2
gives four clock phases at 1.60 to 1.68 GHz, each into 250 fF of clock spine. The divider is a
pulse-swallow divider around an MCML 4/5 prescaler whose third flip-flop is powered down while it
divides by 4. A MASH 1-1-1 modulator clocked by the divider output sets the modulus every
reference cycle.

Every figure below comes from a named run of this project. Schematic means the hand-written
netlists with estimated wire loads; model means the behavioural loop fitted to transistor
simulations at the same corner. No block is drawn yet, so no figure is from an extracted layout.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.14 to 1.26 V |
| Temperature | -40 to 125 C |
| Corners simulated | typ_1p20V_25C (tt), slow_1p14V_125C (ss, passives wcs), fast_1p26V_m40C (ff, passives bcs) |
| Reference | 125 MHz CMOS |
| Output | four phases at 1.60 to 1.68 GHz, 250 fF each |
| Division | N.f = 25.6 to 26.88, modulus 22 to 30, counters accept 21 to 31 |

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V and ground |
| ref | input | 125 MHz reference |
| en | input | enables the bias and the quadrature generator |
| band3..band0 | input | oscillator band, band 0 lowest |
| n2..n0, a1..a0 | input | modulus M = 4n + a from the modulator, sampled at each fdiv rising edge |
| hold, hold_hi | input | tie vctrl to 0.35 V, or with hold_hi to 0.80 V, for band search and gain measurement |
| icp3..icp0 | input | pump current 50 uA x (0.5 + 0.1 x code) |
| fdiv | output | divider output, clocks the modulator |
| vctrl | analog | control voltage, for test |
| ck0, ck90, ck180, ck270 | output | quadrature clocks |

## Performance

RESULTS_TABLE

## Power

POWER_TABLE

## Not yet covered

The loop's bandwidth, phase margin and jitter need the model bench and noise budget, which are not
built yet. The logic (register block, sequencer, band search, lock detector) and its flow, the
prescaler's layout, and the planted faults are listed in `signoff/pending` with their reasons. The
reference is taken as noiseless wherever noise is discussed.
