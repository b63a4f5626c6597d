# Loop bench

The loop bench (`python3 -m bendiv.loop`, bench `loop` in `signoff/bendiv.toml`) closes the whole
loop at one corner. It measures what the behavioural model needs on transistors at that corner,
settles the model from preset codes and voltages with a phase error, and then runs ten reference
cycles on the corner's whole transistor deck (`top/bendiv.spice`) and ten on the model, both
started in lock from the model's settled state, with the same reference phase step. Benches share
no results, so every figure below comes from runs made inside the bench at its own corner.

## Steps

| Step | Circuit | What it gives |
|---|---|---|
| Band search | bias, vco, coil, both vcobuf, prescaler in divide-by-4, cml2cmos, quadgen into 250 fF spines | the band, by the logic's binary search from band 8 with vctrl at vref = 0.35 V |
| Tuning fit | the same | frequency at vdd - 0.30 V, then at three voltages 80 mV apart around the estimated lock voltage, fitted by a quadratic |
| Gain trim | none | icp_trim code from Kvco at the lock voltage, for Icp x Kvco near 50 uA x 150 MHz/V |
| Pump fit | bias, pfd, chargepump, kit drivers, vctrl held at the lock voltage | charge per reference cycle against t(div) - t(ref) at seven phases, fitted by a line (Icp and the offset charge) |
| Transistor probe | whole loop, reference following fdiv | the first fdiv edges and the delay of the reference driver |
| Settling run | model (behavioural oscillator, divider, modulator, detector and pump, kit loop filter) | vctrl and the reference phase in lock |
| Ten cycles | model, and whole loop on transistors | vctrl before each reference edge, every divider period, supply power |

The settling run starts at the fitted lock voltage with the reference 0.5 ns behind its expected
lock phase, runs 4 us and must end settled: no cycle without exactly one fdiv edge in the last
microsecond, vctrl drifting less than 2 mV between its first and last quarter, and the mean phase
moving less than 50 ps between its halves.

## Starting in lock

The transistor oscillator needs about 10 ns to reach its amplitude, and the counters start from
whatever state the operating point leaves. The bench therefore runs the transistor loop once with
the reference following fdiv, so that the detector sees almost no error, and records where the
fdiv edges fall. The ten-cycle run then repeats the same start with the reference placed at the
settled phase on each of those edges, and from the third fdiv edge after the modulator's pre-roll
the reference runs on its own 8 ns grid. From cycle 2 on, the reference is delayed by 1 ns.

The modulator holds M = 26 for several cycles after reset, which would be a frequency step at the
start of the ten cycles. Its clock therefore gets 48 pulses before the loop runs, and fdiv is let
through only from its first falling edge after that pre-roll, so that no clock is cut short. Both
loops enter the ten cycles after the same number of modulator clocks, so the modulus sequence is
the same in both, and the bench checks that.

## Figures

| Figure | Meaning |
|---|---|
| lock_cycles | transistor cycles in which exactly one fdiv edge lies within half a period of the reference edge and the divider period holds exactly the modulus that the counters loaded, counted in oscillator periods; 0 when the settling run did not settle or when vctrl did not fall after the delayed reference |
| power_mw | mean supply power of the whole loop on transistors over the ten cycles, the bench's reference driver excluded (it has its own supply) |
| step_mismatch_pct | largest difference between model and transistors of the vctrl change from the first sample, as a share of the model's largest change, vctrl being read 1 ns before each reference edge as its mean over three oscillator periods |

Each figure also prints the band, the lock voltage, Kvco at lock, the trim code, the fitted pump
current and offset current, and the settling run's state.

## Results

From `signoff run` in a clean clone of commit 258eae4. Model means the behavioural loop fitted
at the corner, transistors means the whole loop's schematic.

| Figure | typ_1p20V_25C | slow_1p14V_125C | fast_1p26V_m40C |
|---|---|---|---|
| band | 10 | 12 | 7 |
| lock voltage (V) | 0.442 | 0.537 | 0.491 |
| Kvco at lock (MHz/V) | 198 | 204 | 204 |
| icp_trim code | 3 | 2 | 2 |
| fitted Icp (uA) | 39.0 | 28.4 | 42.4 |
| fitted offset current over 1 ns (uA) | 40.5 | 46.2 | 30.8 |
| pump fit misfit (fC) | 0.63 | 0.41 | 0.39 |
| settled vctrl (V) | 0.439 | 0.534 | 0.487 |
| settled phase t(ref) - t(fdiv) (ns) | -1.05 | -1.63 | -0.73 |
| vctrl drift in the last microsecond (mV) | -1.08 | -0.73 | -1.28 |
| lock_cycles | 10 | 10 | 10 |
| power_mw | 16.5 | 14.1 | 19.9 |
| step_mismatch_pct | 16.0 | 10.5 | 18.9 |
| wall time of the bench (s) | 620 | 539 | 713 |

Every divider period in the ten cycles held the modulus that was loaded (27, 26, 28, 26, 26, 27,
26, 28, 26, 26 at every corner, the same on the model and on transistors), and vctrl fell after
the delayed reference on both.

The transistor response is 10 to 19 % smaller than the model's. Part of it is start-up: when the
oscillator starts, the varactors' channel charge lifts vctrl by about 50 mV, which then relaxes
through the filter while the ten cycles run. The pump is fitted with vctrl held by a source, so
charge sharing at the pump output in the real filter is not in the fit either. Neither was
separated by a run.

## Model bench

The same script runs as the model bench (`python3 -m bendiv.loop model`). It repeats the band
search, the tuning fit and the pump fit, and fits the loop filter's R, C1 and C2 to the filter's
own impedance in an AC run at the corner (within 2 %). Bandwidth and phase margin come from the
open loop G = Icp Kvco Z / (N s), with Icp the fitted charge slope, Kvco the local slope at the lock
voltage and N = 26.6.

| Figure | typ_1p20V_25C | slow_1p14V_125C | fast_1p26V_m40C |
|---|---|---|---|
| R (kOhm) | 21.85 | 24.52 | 19.49 |
| C1 (pF) | 28.29 | 31.12 | 25.46 |
| C2 (pF) | 2.534 | 2.787 | 2.281 |
| crossover (MHz) | 0.923 | 0.773 | 0.948 |
| bandwidth_mhz | 1.476 | 1.239 | 1.493 |
| phase_margin_deg | 57.99 | 57.96 | 57.65 |

These figures are from the same `signoff run` (bench model). The noise budget,
lock from reset and the fractional-spur sweep are not built yet.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| Settling run on transistor pump and detector took 10 minutes for 1.2 us and had not settled | about 150 PSP devices evaluated at every step of a 3.3 GHz oscillator, and the filter zero's 0.6 us time constant | the settling run uses the model's detector and pump, fitted to the transistors at the corner, and the oscillator runs at a quarter of its rate |
| No fdiv edge in the whole-loop deck | the netlist used was older than the counters' fix for mc = mcb = 0 | rerun from the current netlist |
| Prescaler and quadrature divider stuck at their balanced DC solution | symmetric rings | the decks set an initial state on one latch of each |
| ngspice crashed with two Verilator libraries in one run | both libraries loaded into one process | the model's divider and modulator share one library |
| Model against transistors at 28 % and 42 % at slow and fast | vctrl was read at one instant, on a ripple of about 15 mV peak to peak at the oscillator frequency | vctrl is read as its mean over three oscillator periods |
| vctrl fell 0.35 V before the ten cycles | the first fdiv edge had no reference edge before it, so the detector held dn for 7 ns | such an edge gets a reference edge 50 ps behind it |
| The ten cycles started with a modulus step | the modulator holds M = 26 for several cycles after reset | pre-roll of the modulator's clock |
