# bendiv

bendiv is a fractional-N PLL with a quadrature phase generator, built as hard IP for the PHY of a
wide stacked-memory interface on IHP SG13G2 at 1.2 V. A 125 MHz reference locks an LC oscillator
anywhere in 3.20 to 3.36 GHz, and a CML divide-by-2 turns it into four phases at 1.60 to 1.68 GHz,
each driving 250 fF of clock spine. The feedback divider is a pulse-swallow divider around an MCML
4/5 prescaler with automatic power-down: the prescaler's third flip-flop loses its tail current
while it divides by 4. A MASH 1-1-1 modulator clocked by the divider output sets M = 4N + A
(22 to 30) every reference cycle.

```
 ref 125 MHz --> pfd --up/dn--> chargepump --> loopfilter --vctrl--> vco + coil --> vcobuf --> quadgen --> ck0 ck90 ck180 ck270
                  ^                 ^ hold, icp_trim                   ^ band           |
                  |                 |                                  |                +--> vcobuf --> prescaler (/4 or /5)
                  |            logic: mash111 (band and icp_trim preset)                                  |        ^ mc, mcb
                  |                 ^ n, a                                                                v        |
                  +-----------------+---------------------------------------- fdiv <-- counters <-- cml2cmos
```

Every analog block is a hand-written SPICE subcircuit in `blocks/`, and the whole loop is
`top/bendiv.spice`. The modulator is SystemVerilog in `rtl/`. The behavioural loop model
(Verilog-A oscillator compiled by OpenVAF, XSPICE detector, pump and dividers, the modulator through
d_cosim and Verilator) is in `model/`, and the Python measurements and the loop bench are in
`bendiv/`. Design notes for each block are in `doc/notes/`, the block interfaces in
`doc/interfaces.rst` and the design review in `doc/design_review.rst`.

## Results

RESULTS_TABLE

## Setting up and testing

Two commands set up and test a fresh clone:

```
make setup
make check
```

`make setup` checks the tools that come with the machine (ngspice 45, OpenVAF, Verilator, Icarus,
the IHP SG13G2 PDK under `PDK_ROOT`) and installs the Python packages the project imports (numpy,
pytest). `make check` builds the behavioural models from source, runs the pytest suite and then
`signoff run signoff/bendiv.toml`, and prints `signoff/pending` and the simulator time of every
bench. `.ci/run` runs exactly these two commands.

`signoff` is a required tool. It runs the project's benches at the three locked corners, holds each
figure to the locked limits in `signoff/bendiv.limits.toml` and prints a verdict as its last line.
Only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, the one list of what is not met or not built yet.

While designing, one bench runs at one corner with `make sim-BENCH CORNER=typ_1p20V_25C`, where
BENCH is osc, divider, pump, quad or loop.
