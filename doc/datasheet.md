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

Figures from `signoff run` in a clean clone of commit 258eae4. Schematic unless marked.

| Parameter | Condition | Min | Max | Limit | Run |
|---|---|---|---|---|---|
| Lowest band edge | band 0, vctrl 0.30 V, three corners | 2.907 GHz | 3.100 GHz | at most 3.20 GHz | osc |
| Highest band edge | band 15, vctrl vdd - 0.30 V | 3.512 GHz | 3.623 GHz | at least 3.36 GHz | osc |
| Band overlap | adjacent bands | 51.0 % | | at least 25 % | osc |
| Kvco, band average | over bands and corners | 105 MHz/V | 199 MHz/V | | osc |
| Kvco at the lock voltage | 3.325 GHz | 198 MHz/V | 204 MHz/V | | loop |
| Prescaler miscounts | 3.20, 3.36, 4.0 GHz, modulator at 0.6 | 0 | 0 | 0 at slow | divider |
| Prescaler current, /4 over /5 | 3.36 GHz | 68.2 % | 69.6 % | at most 72 % | divider |
| Reference spur | in lock, trim from the measured Kvco | -85.3 dBc | -74.1 dBc | at most -42 dBc | pump |
| Quadrature error | 1.68 GHz, slow, 20 mismatch samples | 0.49 deg | 3.71 deg | at most 2.0 deg, missed | quad |
| Duty cycle | 1.68 GHz, slow, 20 mismatch samples | 50.64 % | 51.24 % | 48 to 52 % | quad |
| Lock on transistors | ten cycles from the model's settled state | 10 cycles | 10 cycles | at least 10 | loop (model, then transistors) |
| Model against transistors | vctrl response to a 1 ns reference step | 10.5 % | 18.9 % | at most 20 % | loop |
| Closed-loop -3 dB bandwidth | fraction 0.6, trim set from Kvco at lock | 1.24 MHz | 1.49 MHz | 1.0 to 2.5 MHz | model |
| Phase margin | fraction 0.6 | 57.7 deg | 58.0 deg | at least 50 deg | model |
| Integrated jitter | | | | at most 2.0 ps | noise budget not built yet |

## Power

Whole loop on transistors, mean over the ten cycles of the loop bench: 16.5 mW at
typ_1p20V_25C (limit 50 mW), 14.1 mW at slow_1p14V_125C and 19.9 mW at fast_1p26V_m40C. The logic
is not included, because only the modulator exists and it runs as a Verilator model.

Block currents at typ_1p20V_25C from the block benches (schematic):

| Block | Current or power | Run |
|---|---|---|
| vco | 2.89 mA | osc |
| vcobuf | about 0.5 mA each, two instances | osc |
| prescaler | 1.32 mA in /5, 0.91 mA in /4 | divider |
| bias | 0.27 mA | pump notes |
| chargepump | 0.13 mA | pump notes |
| quadgen | about 9.9 mW with four 250 fF loads | quad |

## Not yet covered

The jitter row needs the noise budget, which is not built yet, and bandwidth and phase margin are
computed at fraction 0.6 only. The logic (register block, sequencer, band search, lock detector) and its flow, the
prescaler's layout, and the planted faults are listed in `signoff/pending` with their reasons. The
reference is taken as noiseless wherever noise is discussed.
