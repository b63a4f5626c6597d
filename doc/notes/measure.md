# Measurement code

The Python package `bendiv` holds the measurements that the benches and the loop model apply to
ngspice output. `bendiv/measure.py` reads waveforms and reduces them to figures, and
`bendiv/spice.py` runs ngspice and reads the figures a deck prints. Every array is in SI units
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
| `periods(edges)` | periods (s) | successive differences of the edge times |
| `cycles_between(fast, slow)` | counts | number of fast edges in each interval [slow_k, slow_k+1) |
| `tone_amplitude(t, v, f, t0, n)` | peak amplitude (V) | A = 2 \|mean(v_k exp(-j 2 pi f (t_k - t0)))\| over exactly n periods |
| `ref_spur_dbc(V1, Kvco, f_ref)` | dBc | 20 log10(Kvco V1 / (2 f_ref)) |
| `step_mismatch_pct(ref, cand)` | % | 100 max\|dref - dcand\| / max\|dref\| |
| `integrated_jitter_s(f, L, f_lo, f_hi, f_c)` | s rms | sqrt(2 integral of 10^(L/10) df) / (2 pi f_c) |
| `quadrature_phases_deg(e0, e90, e180, e270, T)` | four spacings (deg) | circular mean of 360 (t_next - t) / T for each adjacent pair, in (-180, 180] |
| `quadrature_error_deg(...)` | deg | max\|spacing - 90\| |
| `duty_pct(rise, fall)` | % | mean over complete cycles of 100 (fall - rise) / (next rise - rise) |
| `worst(values, target)` | value | the value with the largest \|value - target\| |

`crossings` gives no side to a sample that lies exactly on the level. A waveform that only
touches the level therefore has no crossing, and a run of samples on the level is crossed at its
first sample. By default at least one crossing is required. Pass `required=0` where an empty result
is a valid answer.

`cycles_between` requires the fast edges to cover the whole span of the slow edges, because a fast
record that starts late or stops early would undercount the first or last interval.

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
(-180, 180], so I and Q swapped read as four spacings of -90 deg and an error of 180 deg. An edge
set whose spacing wanders by more than about a quarter period is refused.

`duty_pct` requires exactly one falling edge between consecutive rising edges. Rising and falling
edges given in swapped order return 100 minus the duty.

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

`tests/test_measure.py` and `tests/test_spice.py` feed each function a signal with a known answer.
The wrdata files in `tests/cases/` are written by `tests/cases/make_cases.py` in the layout and
number format of ngspice's `wrdata`, and a test checks that the script still reproduces them.
`tests/test_spice.py` runs small RC and failing decks through the installed ngspice.

`python3 -m pytest -q tests/test_measure.py tests/test_spice.py` was run in the project root and
gave 76 passed. This code has no bench and no corner figures of its own.

## Design notes

| Failure | Cause | Fix |
| --- | --- | --- |
| Meas results refused by the first strict parser | meas appends `from=`, `to=`, `at=`, `targ=` or `trig=` fields to its own result line | the trailing fields are accepted and the first number is taken |
| `Timestep too small` not found by a line-start match | without `set norefvalue` the progress counter rewrites one line with carriage returns, and the message follows it on the same line | each line is split at carriage returns and searched anywhere |
| A failed meas gave a log with exit code 0 and the line `x = ` from a later echo | ngspice reports a failed meas and a missing variable as errors but still exits with 0 | the log is always scanned, and a figure line without a number raises |
| A stiff diode deck took 27 s to reach `Timestep too small` | the solver crawled through millions of points first | the test uses a capacitor charged by a current of k v^2, which blows up at 1 ns and stops in milliseconds |
