# Measurement code

The Python package `bendiv` holds the measurements that the benches and the loop model apply to
ngspice output. `bendiv/measure.py` reads waveforms and reduces them to figures,
`bendiv/spice.py` runs ngspice and reads the figures a deck prints, and `bendiv/quad.py` is the
post script of the quad bench. Every array is in SI units
(s, V, Hz). A function that is given a missing, empty, garbled, non-finite or too-short input
raises `MeasurementError` and never returns a number. `SpiceError` is a subclass of it.

## Waveforms

`read_wrdata(path, names, t_stop)` reads a file written by `wrdata`. The expected layout is the
one given by `set wr_singlescale` and `set wr_vecnames`, which is a header of names and then one
time column and one column per vector. Names are matched without regard to case, and a bare node
name `x` also finds `v(x)`. The paired layout that `wrdata` writes without `wr_singlescale` is
accepted with or without its header. Without a header it is recognised only when the even columns
repeat the time exactly and the column count is twice the number of names asked for. The names
are then taken in the order given. A single-scale file without a header is refused, because its
columns cannot be named.

The reader fails on a missing file or vector, a row with the wrong column count or a field that is
not a number, NaN or infinity, time that does not strictly increase, and a last time point below
`t_stop` by more than 1 ppm (a truncated run).

## Measurements

| Function | Result | Computation |
| --- | --- | --- |
| `crossings(t, v, level, edge)` | crossing times (s) | linear interpolation between the last sample on one side of `level` and the first on the other |
| `first_edges(edges, t_start, count)` | edge times (s) | the first `count` edges at or after `t_start` |
| `periods(edges)` | periods (s) | successive differences of the edge times |
| `cycles_between(fast, slow)` | counts | number of fast edges in each interval [slow_k, slow_k+1) |
| `average(t, v, t_start, t_stop)` | mean of v | trapezoidal integral over the window divided by its length, with the ends interpolated |
| `tone_amplitude(t, v, f, t0, n)` | peak amplitude (V) | A = 2 \|mean(v_k exp(-j 2 pi f (t_k - t0)))\| over exactly n periods |
| `ref_spur_dbc(V1, Kvco, f_ref)` | dBc | 20 log10(Kvco V1 / (2 f_ref)) |
| `step_mismatch_pct(ref, cand)` | % | 100 max\|dref - dcand\| / max\|dref\| |
| `integrated_jitter_s(f, L, f_lo, f_hi, f_c)` | s rms | sqrt(2 integral of 10^(L/10) df) / (2 pi f_c) |
| `quadrature_phases_deg(e0, e90, e180, e270, T)` | four spacings (deg) | circular mean of 360 (t_next - t) / T for each adjacent pair, in (-180, 180] |
| `quadrature_error_deg(...)` | deg | max\|spacing - 90\| |
| `quadrature_signed_error_deg(...)` | deg | the value of spacing - 90 with the largest magnitude, sign kept |
| `duty_pct(rise, fall)` | % | mean over complete cycles of 100 (fall - rise) / (next rise - rise) |
| `worst(values, target)` | value | the value with the largest \|value - target\| |

`crossings` gives no side to a sample that lies exactly on the level. A waveform that only
touches the level therefore has no crossing, and a run of samples on the level is crossed at its
first sample. By default at least one crossing is required. Pass `required=0` where an empty result
is a valid answer.

`cycles_between` requires the fast edges to cover the whole span of the slow edges, because a fast
record that starts late or stops early would undercount the first or last interval. A fast edge
that falls exactly on a slow edge opens the next interval, and a fast record whose first or last
edge falls exactly on the first or last slow edge covers the span.

`first_edges` counts an edge that lies exactly on `t_start`, and fails when fewer than `count`
edges follow.

`average` accepts a window that starts or ends exactly on the first or last sample and refuses one
that reaches past either end, or that is empty.

`tone_amplitude` resamples the waveform by linear interpolation onto a uniform grid of at least
256 points per period, and at least four times denser than the solver's own steps in the window.
A tone whose period fits a whole number of times in the window adds nothing to the result, so DC
and the harmonics of f drop out. A window that runs past either end of the waveform is refused.
With `remove_drift=True` an offset, a linear ramp and the tone are fitted together by least
squares. A ramp of height D left in the window otherwise reads as a tone of about D / (pi n).

`step_mismatch_pct` subtracts each array's first sample before comparing, so `dref` and `dcand` are
the deviations from the starting value. A constant offset between the two responses reads as 0 %.
The reference's deviation sets the scale, so the two arguments are not interchangeable.

`integrated_jitter_s` interpolates L(f) linearly against log f. Between two points the noise
density is then a power law, and each segment is integrated in closed form. The band must lie
inside the profile, since the profile is never extrapolated.

`quadrature_phases_deg` pairs each edge of one phase with the next edge of the following phase
(ck0 to ck90, ck90 to ck180, ck180 to ck270, ck270 to ck0). The spacings are wrapped into
(-180, 180], so I and Q swapped read as four spacings of -90 deg, an error of 180 deg and a signed
error of -180 deg. An edge set whose spacing wanders by more than about a quarter period is
refused. `quadrature_error_deg` is the figure that a row with a lone maximum can hold, because it
is never negative. `quadrature_signed_error_deg` tells a long worst spacing from a short one.

`duty_pct` requires exactly one falling edge between consecutive rising edges. Rising and falling
edges given in swapped order return 100 minus the duty.

## Quadrature bench

benches/quad.sp runs the transient and writes `quad.txt` into its run folder with `wrdata`
(single scale, with names). It contains ck0, ck90, ck180 and ck270, the vcobuf output pair that
clocks the quadgen (qp, qn), the quadgen supply v(vddq) and its current i(vsupq).
`python3 -m bendiv.quad` is the bench's post script. It reads `$SIGNOFF_DIR/quad.txt`, or the file
named as its argument, and calls `bendiv.quad.measure`, which applies the functions above as
follows.

1. The file must reach 17 ns.
2. The clock level is half the mean of v(vddq). Every rising and falling crossing of the four
   clocks and every rising zero crossing of qp - qn is found over the whole run.
3. divided_cycles counts ck0 cycles back from the last ck0 rise. A cycle counts while the input
   rises exactly twice in it and each of the four clocks rises exactly once, and the count stops
   at the first cycle that fails. It is 0 when ck0 rises fewer than twice, or when the input rises
   more than twice after the last ck0 rise, so outputs that stop while the input runs on do not
   count the cycles before they stopped. start_ns is the ck0 rise that opens the counted cycles.
4. p_quad_mw is the mean of v(vddq) times -i(vsupq) from 12 to 17 ns.
5. Only when the counted cycles begin at or before 12 ns are the phases measured. The window opens
   on the first ck0 rising edge at or after 12 ns and holds six ck0 cycles, each clock
   contributing its first seven rising edges from the window start. Every ck0 cycle of the window
   must hold exactly two input rises.
6. The period is the window length over six. The spacings use the seven ck0 edges and the first
   six of each other clock, so every adjacent pair gives six spacings.
7. The duty cycle of each clock is taken over its six complete cycles.

| Figure | Value |
| --- | --- |
| divided_cycles | the count of step 3 |
| p_quad_mw | the mean power of step 4 |
| start_ns | the ck0 rise of step 3, only with the phases |
| phase_error_deg | `quadrature_error_deg` of the four clocks |
| phase_error_signed_deg | `quadrature_signed_error_deg` of the four clocks |
| duty_pct | `worst` of the four duty cycles against 50 % |
| f_out_ghz | one over the window's period |

The spacings and duty cycles are also printed on two lines without an equals sign (spacings_deg,
duties_pct). Outputs that do not divide from 12 ns on give divided_cycles and p_quad_mw alone, a
note on standard error and exit status 0, so the rows that need a phase or duty figure find none
and fail. Any `MeasurementError` (a truncated or garbled file, a missing vector) is printed on
standard error and the script exits with 1 and prints no figure. Without an argument or
`SIGNOFF_DIR` it exits with 2.

## Running ngspice

`spice.run(deck, cwd, log_name, expect)` runs `ngspice -D num_threads=1 -b deck` in `cwd` with
`OMP_NUM_THREADS=1`, and returns the combined standard output and error. A relative deck path is
taken inside `cwd`. There is no time-out. The environment is passed on, so `SPICE_USERINIT_DIR`
from signoff still selects the kit's `.spiceinit`. The run raises `SpiceError` when ngspice exits
non-zero or when the log contains any of these messages:

| Message | Seen on |
| --- | --- |
| `Error`, `ERROR`, `error:` | failed meas, missing include, unknown subcircuit |
| `Timestep too small`, `doAnalyses:`, `simulation(s) aborted` | stopped transient |
| `Simulation interrupted`, `no simulations run` | netlist errors |
| `no such vector`, `no such variable`, `is not available` | vectors that do not exist |
| `failed!` | failed meas |
| `can't find model`, `could not find`, `unknown subckt`, `not a valid` | missing model, ignored instance line |
| `iteration limit reached` | operating point not found |

Note that ngspice exits with 0 after a failed meas or a missing vector inside `.control`, so the log
must be read in every case. The names in `expect` must each appear in the printed figures.

`spice.meas_values(log)` collects every line of the form `name = number`. The name is an
identifier, so node prints such as `v(out) = 1.2` are ignored. The number must be a plain decimal
or exponent literal, optionally followed by the `from=`, `to=`, `at=`, `targ=` and `trig=` fields
that meas appends. A line with an identifier, an equals sign and anything else (an empty value, a
unit, NaN, infinity or a complex pair) raises. A name may be printed again, as when meas echoes its
result and the deck prints it once more, but the values must agree within 1e-4.

## Tests

`tests/test_measure.py`, `tests/test_quad.py` and `tests/test_spice.py` feed each function a
signal with a known answer. The wrdata files in `tests/cases/` are written by
`tests/cases/make_cases.py` in the layout and number format of ngspice's `wrdata`, and a test
checks that the script still reproduces them. `tests/test_spice.py` runs small RC and failing
decks through the installed ngspice.

The quad files carry straight-line clock edges whose breakpoints are written, so every crossing
is found exactly. The clocks run at 1.68 GHz from 0.5 ns unless noted, the input from 0.35 ns to
the end, and the supply current steps from 12 mA to 9 mA at 11.9 ns, so only the later one reaches
p_quad_mw (10.26 mW at 1.14 V).

| File | Content | Expected |
| --- | --- | --- |
| quad.txt | skews 0, +1, +3, 0 deg, duty cycles 50.4, 48.7, 50.9, 50.2 % | spacings 91, 92, 87, 90 deg, phase_error_deg 3, signed -3, duty_pct 48.7, f_out_ghz 1.68, p_quad_mw 10.26, divided_cycles 27 from 0.5 ns |
| quad_late.txt | skews 0, +3, +2, +1 deg, duty cycles 51.6, 49.5, 50.3, 50.8 % | spacings 93, 89, 89, 89 deg, phase_error_deg 3, signed +3, duty_pct 51.6 |
| quad_swapped.txt | quad.txt with ck0 and ck90, ck180 and ck270 exchanged | spacings -91, -90, -87, -92 deg, phase_error_deg 182, signed -182 |
| quad_static.txt | ck0 and ck90 low, ck180 and ck270 high, the input running | divided_cycles 0, no phase or duty |
| quad_stops.txt | clocks stop at 14 ns | divided_cycles 0 |
| quad_late_start.txt | clocks from 13.0 ns | divided_cycles 6, no phase |
| quad_glitch.txt | quad.txt with a second ck90 pulse in the cycle from 8.83 ns | divided_cycles 12 from 9.43 ns, phase_error_deg 3 |
| quad_truncated.txt | quad.txt cut at 14 ns | fails, before t_stop |
| quad_missing.txt | quad.txt without ck270 | fails, no vector |

The tests call `measure` on these files, and also run `python3 -m bendiv.quad` as signoff does,
with the file as argument and through `SIGNOFF_DIR`, reading its output with `meas_values`. An
input clock at three cycles per output cycle must count no divided cycle. The boundary cases below guard rejection
branches that a slip would otherwise leave passing.

| Case | Slip it catches |
| --- | --- |
| `cycles_between` with a fast edge on an inner slow edge | interval taken closed at its end instead of its start |
| `cycles_between` with the fast record ending on the last slow edge, or just short of it | coverage compared with or without equality, or with a tolerance |
| `first_edges` with an edge on `t_start` | the start taken as open |
| `average` with a window ending on the last sample, and one a part in 1e9 past it | a window check with slack |
| `tone_amplitude` with a window 0.1 % past either end | a window slack of a few percent |
| ends_early.txt, ending at 99.9 % of its stop time | a stop-time tolerance of 10 % |
| header_short.txt, a name missing from the header | no header length check |
| not_time.txt, a steadily rising ramp in the first column under its own name | no check of the scale's name |

Each of these slips, and a few in `bendiv/quad.py` (period doubled, rising edges for falling, duty
as 100 minus itself, division check dropped, signed and unsigned figures exchanged, and in the
count: the check after the last ck0 rise, the input count or the phase count dropped, the count
taken forward from the start, its first edge off by one, the power window from 0 ns), was applied
once to the tree and reverted, and each made at least one test fail.
Before these cases were added, the interval side, the stop-time tolerance, the header length, the
scale name, the tone window slack and a coverage tolerance could each be slipped without a failing
test.

`python3 -m pytest -q tests/test_measure.py tests/test_quad.py tests/test_spice.py` was run in the
project root on this branch and gave 107 passed.

## Design notes

| Failure | Cause | Fix |
| --- | --- | --- |
| Meas results refused by the first strict parser | meas appends `from=`, `to=`, `at=`, `targ=` or `trig=` fields to its own result line | the trailing fields are accepted and the first number is taken |
| `Timestep too small` not found by a line-start match | without `set norefvalue` the progress counter rewrites one line with carriage returns, and the message follows it on the same line | each line is split at carriage returns and searched anywhere |
| A failed meas gave a log with exit code 0 and the line `x = ` from a later echo | ngspice reports a failed meas and a missing variable as errors but still exits with 0 | the log is always scanned, and a figure line without a number raises |
| With a signed phase_error_deg, `signoff sim` of the 20-sample set counted 6 samples outside 2.0 deg, leaving 8 samples below -2.0 deg out | the row has a lone maximum | phase_error_deg is the magnitude, and the sign goes to phase_error_signed_deg, which has no row |
| The first window-end case for `cycles_between` read the same with the interval closed at either end | it had a fast edge on every slow edge, so each interval gained one edge and lost one | an edge on the inner slow edge only |
| A stiff diode deck took 27 s to reach `Timestep too small` | the solver crawled through millions of points first | the test uses a capacitor charged by a current of k v^2, which blows up at 1 ns and stops in milliseconds |
