# bendiv datasheet

bendiv is a type-II, third-order charge-pump fractional-N PLL for IHP SG13G2 at 1.2 V. A 125 MHz
reference locks a complementary LC oscillator anywhere in 3.20 to 3.36 GHz, and a CML divide-by-2
gives four clock phases at 1.60 to 1.68 GHz, each into 250 fF of clock spine. The divider is a
pulse-swallow divider around an MCML 4/5 prescaler whose third flip-flop is powered down while it
divides by 4. A MASH 1-1-1 modulator clocked by the divider output sets the modulus every
reference cycle.

Control logic in SystemVerilog calibrates the loop by itself after enable: it waits for the bias,
searches the oscillator band by counting with vctrl held at vref, measures the loop gain at two hold
taps and trims the pump current, releases the loop and detects lock and its loss.

Every figure below comes from a named run of this project. Schematic means the hand-written
netlists with estimated wire loads; model means the behavioural loop fitted to transistor
simulations at the same corner. The prescaler is drawn, and its rows come from its extracted layout
(capacitance only) in `signoff sim` runs of the divider and count benches.
Jitter is an estimate from simulated sensitivities and device noise, with the reference taken as
noiseless.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.14 to 1.26 V |
| Temperature | -40 to 125 C |
| Corners simulated | typ_1p20V_25C (tt), slow_1p14V_125C (ss, passives wcs), fast_1p26V_m40C (ff, passives bcs) |
| Reference | 125 MHz CMOS |
| Output | four phases at 1.60 to 1.68 GHz, 250 fF each |
| Division | N.f = 25.6 to 26.88 in operation, nint 23 to 30 accepted, modulus 20 to 34 |

## Pins

The analog top (`top/bendiv.spice`):

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V and ground |
| ref | input | 125 MHz reference |
| en | input | enables the bias, the oscillator, the quadrature generator and the vctrl monitor |
| band3..band0 | input | oscillator band, band 0 lowest |
| n3..n0, a1..a0 | input | modulus M = 4n + a from the modulator, loaded at each reload |
| hold, hold_hi | input | tie vctrl to vref (0.35 V at 1.2 V), or with hold_hi to vref_hi (0.80 V) |
| icp3..icp0 | input | pump current 50 uA x (0.5 + 0.1 x code) |
| fdiv | output | divider output, clocks the modulator |
| refwin | output | reference delayed 2.4 to 4.0 ns, for the lock detector's phase window |
| vc_low, vc_high | output | vctrl below 0.30 V or above vdd - 0.30 V |
| vctrl | analog | control voltage, for test |
| ck0, ck90, ck180, ck270 | output | quadrature clocks |

The control logic (`rtl/bendiv_ctrl.sv`) drives the top's logic inputs and has a register port
on clk_ref (reg_addr[2:0], reg_wdata[15:0], reg_we, reg_rdata[15:0]) and the outputs lock and
cal_fail. Its ports and register map are in `doc/interfaces.rst`.

## Registers

| Address | Register | Fields |
|---|---|---|
| 0 | ctrl | enable, restart, band_override_en, band_override[3:0], loop_gain_cal_en |
| 1 | nint | integer part, 23 to 30 accepted |
| 2 | frac | 16-bit fraction; a write sends nint and frac to the modulator as one word |
| 3 | status (read only) | lock, searching, cal_fail, bad_write, band[3:0], icp_trim[3:0] |

A write out of range, to a reserved bit or address, or to status is refused and sets bad_write.

## Performance

Figures from `.ci/run` in a clean clone of commit 1ddb548, schematic unless marked.

| Parameter | Condition | Min | Max | Limit | Run |
|---|---|---|---|---|---|
| Lowest band edge | band 0, vctrl 0.30 V, three corners | 2.920 GHz | 3.115 GHz | at most 3.20 GHz | osc |
| Highest band edge | band 15, vctrl vdd - 0.30 V | 3.515 GHz | 3.637 GHz | at least 3.36 GHz | osc |
| Band overlap | adjacent bands | 45.2 % | | at least 25 % | osc |
| Kvco at the lock voltage | fraction 0.6 | 200 MHz/V | 312 MHz/V | | model |
| Supply pushing | lock band region | -171 MHz/V | -81 MHz/V | | osc (oscillator notes) |
| Prescaler current, /4 over /5 | 3.36 GHz, extracted | 68.1 % | 69.1 % | at most 72 % | divider (CI run of f896c85) |
| Prescaler miscounts | 3.20, 3.36, 4.0 GHz, modulator at 0.6, extracted, three corners | 0 | 0 | 0 | divider (CI run of f896c85) |
| Prescaler count | 2.9 to 4.0 GHz with a divide-by-4 park, extracted, three corners | 0 | 0 | 0 | count (CI run of f896c85) |
| Prescaler speed margin | slow, extracted, last three count windows raised | counts at 4.2 GHz | 10 of 143 wrong at 4.4 GHz | | count deck (divider notes) |
| Prescaler area | drawn, 63.3 by 56.8 um, 236 fF of wiring | 3595 um2 | | | signoff/prescaler.toml (CI run of f896c85) |
| Reference spur | in lock, trim from the logic's gain measurement | -79.5 dBc | -69.1 dBc | at most -42 dBc | pump |
| Quadrature error | 1.68 GHz, slow, 20 mismatch samples | 0.78 deg | 5.02 deg | at most 2.0 deg, missed | quad |
| Duty cycle | 1.68 GHz, slow, 20 mismatch samples | 50.83 % | 51.88 % | 48 to 52 % | quad |
| Lock on transistors | ten cycles from the model's settled state | 10 cycles | 10 cycles | at least 10 | loop (model, then transistors) |
| Model against transistors | vctrl and phase response to a 1 ns reference advance | 7.7 % | 28.9 % | at most 20 %, missed at fast | loop |
| Closed-loop -3 dB bandwidth | eleven targets across 3.20 to 3.36 GHz and fraction 0.6 | 1.12 MHz | 1.70 MHz | 1.0 to 2.5 MHz | model |
| Phase margin | same targets | 52.8 deg | 55.0 deg | at least 50 deg | model |
| Integrated jitter | 10 kHz to 62.5 MHz, fraction 0.6 | 0.71 ps | 1.20 ps | at most 2.0 ps | model estimate |
| Lock time from reset | band search and gain measurement | 84.9 us | 86.2 us | at most 20 us (stretch), missed | model (CI run of f896c85) |
| Fractional spur | eight fractions 250 kHz to 2 MHz from 26 and 26.5, largest reading in a 1.9 kHz bin, three corners | -76.3 dBc | -73.2 dBc | at most -45 dBc (stretch) | model (typ in `signoff sim` of 5d5a22c, slow and fast on the fits of the CI run of f896c85) |
| Reference window delay | refwin after the buffered reference | 2.44 ns | 3.93 ns | 2.4 to 4.0 ns (project) | refwindow |
| vctrl monitor threshold error | from 0.30 V and vdd - 0.30 V | 12.6 mV | 28.3 mV | at most 40 mV (project) | vcmon |

The jitter by source at the worst corner (slow_1p14V_125C) is 1.05 ps from the pump, 0.45 ps from
the filter resistor, 0.30 ps from the modulator's quantisation, 0.15 ps from the oscillator, 0.13
ps from the bias and 0.12 ps from the reference and divider edges (model estimate). Plots of phase
noise by source are in `doc/plots/`.

## Power

Whole loop on transistors with the extracted prescaler, mean over the ten cycles of the loop bench:
16.9 mW at typ_1p20V_25C (limit 50 mW), 13.7 mW at slow_1p14V_125C and 21.1 mW at fast_1p26V_m40C
(clean-clone CI run of f896c85). The logic is
not included, because it has not been through the flow, so no power report exists for it yet.

## Not yet covered

The logic's flow, the quadrature generator's
redesign and the open findings of the design review are listed in `signoff/pending` with their
reasons.
