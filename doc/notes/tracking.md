# Tracking path

The tracking path holds vctrl near the middle of the pump's window while the die moves through its temperature range after calibration. A second varactor on the tank (in `vco`) has its source and drain on `vtv`, which an nMOS source follower in `vco` takes from `vtrk`. The `tracking` block integrates vctrl against a middle reference into 20 pF on `vtrk`, so that vctrl above the reference raises `vtrk` and `vtv`, which lowers the varactor's capacitance and raises the frequency, and the main loop then brings vctrl back down. The integrator sees only the follower's gate, because the thin-oxide varactor's own gate current (up to 7.7 nA) is several times what the transconductor can sink. With trk_hold high, `vtrk` is switched to the reference (vdd/2). Every bench without the block drives `vtrk` with a source at vdd/2.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | |
| en | input | enables the reference, the bias and the comparators |
| vctrl | input | loop filter node |
| hold | input | high holds `vtrk` at the ladder's middle tap |
| vtrk | output | integrator node, 20 pF to vss, drives the oscillator's `vtrk` input (a follower's gate) |
| trk_end | output | CMOS level, high while `vtrk` is below 0.2 vdd or above 0.8 vdd |

## Tracking varactor (in vco)

| Device | Size | Reason |
|---|---|---|
| Varactor | sg13_lv_nmos w=96u l=0.5u ng=48 rfmode=1 on each side, 1.5 pF coupling, 2 kohm gate feed | the main varactor's size; a quarter of it reached only -22 and +6 MHz from vdd/2 at typ, and one and a half times it slowed the tank's settling at slow (design failures) |
| Follower | nMOS 32 um / 0.5 um (8 fingers) from `vtrk` onto `vtv`, 50 uA from one `nb_vco` unit, 1 pF cap_cmim on `vtv` | carries the varactor's gate current; its current density is that of the main gate bias's nMOS diode, so its drop takes the place of the diode that the tracking gate bias no longer has |
| Gate bias | pMOS follower (40 um / 0.5 um) at 150 uA with its gate on vss | with the follower's drop below `vtrk`, this puts the varactor's steep region on vdd/2; at 50 uA the gate settled too slowly for the osc bench's 300 ppm check |
| Fixed capacitor | cap_cmim 26.6 um, was 28.3 um | keeps the band table in place with the added varactor |

## Block sizes

| Part | Size | Reason |
|---|---|---|
| Reference ladder | ten rhigh units of about 60 kohm (0.5 um x 21.6 um), taps at 0.2, 0.5 and 0.8 vdd | about 2 uA, and a hold settling time in microseconds |
| Current reference | 1.6 Mohm of rhigh into a 2 um / 1 um nMOS diode, about 0.5 uA | the unit that every tail divides |
| Tail | the reference divided by 8 twice: eight 2 um / 1 um nMOS units in series under the reference diode's own size into one 1 um / 2 um pMOS diode, then eight of those pMOS units in series into a 2 um / 4 um thick-oxide nMOS diode (sg13_hv_nmos) and its copy, about 7 nA | every copy is between equal units, so the ratio holds over corners. The thick-oxide diode keeps about 0.35 V at 125 C |
| Transconductor | nMOS pair 4 um / 2 um in weak inversion, 1:11 output mirrors: each diode one 1 um / 8 um unit, each output eleven units in series. The source side is thin-oxide pMOS, the sink side's diode and output are thick-oxide nMOS | the pair gives about 10 times the target, the mirrors divide it to about 10 nA/V at typ. A one-unit diode runs at the highest density the ratio allows, so it keeps at least 0.16 V (pMOS) and 0.39 V (nMOS) at 125 C, and the long units hold the null's offset to about 3 mV rms |
| Integrator | four cap_cmim 57.7 um plates, 20 pF, about 13300 um2 | tracking bandwidth of tens of Hz with 10 nA/V |
| Hold switch | nMOS 4 um / 0.5 um | a pMOS switch beside it would leak 0.22 to 0.30 nA into `vtrk` at 125 C. The nMOS has 0.57 V of gate drive at vdd/2 and 1.14 V |
| Hold divider | two 15 kohm rppd (0.5 um x 28.5 um) between a 12 um pMOS and a 4 um nMOS switch, on the middle tap while hold is high | the ladder alone leaves about 150 kohm behind the tap; with the divider `vtrk` settles from 0 V in about 1 us. It draws about 40 uA, in hold only |
| Comparators | 5-transistor stages with 20 nA tails, nMOS pair at 0.8 vdd, pMOS pair at 0.2 vdd, each followed by a common-source stage on a 20 nA load | each stage's output swings only to its tail on one side |

The tail rises with temperature (7.0 nA at typ, 7.5 at slow, 8.3 at fast, 10.9 at tt and 125 C, 16.4 at ff, 1.26 V and 125 C, from operating points of the block alone in plain ngspice), so the transconductance spans 6.2 nA/V (ss, 1.14 V, -40 C) to 17.6 nA/V (ff, 1.26 V, 125 C) over every crossing, inside the 5 to 20 nA/V row.

## Bench

`benches/tracking.sp` (bench tracking) measures the transconductance from operating points with vctrl 20 mV either side of the middle tap and `vtrk` forced to vdd/2, the tracking current from two more with vctrl at vdd - 0.30 V (i_raise_na, into `vtrk`) and at 0.30 V (i_lower_na, out of `vtrk`), the hold error with `vtrk` left to the block and vctrl at 0.30 V and vdd - 0.30 V, the hold's settling, the trips from a DC sweep of `vtrk`, and the block's supply current. The force path is a switch that a source holds closed in every DC analysis and opens at 100 ns in a transient. For the settling, `vtrk` is forced to 0 V for the first 100 ns of a 10 us transient with trk_hold high and the oscillator's supply off, and the time from release to within 2 mV of the held value is read. The reach is read on a light deck (bias, `vco`, coil and one buffer with 25 fF loads) in band 8 with vtune at vdd/2, from three transients of 44 ns at a 5 ps step with `vtrk` at vdd/2 and at each trip. A 0.1 ns current kick starts the tank. Frequency is read over sixteen periods from 36 ns and checked against sixteen from 28 ns (within 1 MHz). The two tracking-current points run with abstol at 1e-15 A, because with the pair fully steered one branch carries femtoamperes, and at the default an operating point at ss, 1.14 V, -40 C settled on a false 111 uA.

Both tracking currents must be positive, so the current's null lies inside the pump's window. Their rows hold at the three corners and, because leakage grows fastest there, at tt, 1.20 V, 125 C and at ff, 125 C, 1.26 and 1.14 V.

Bench tracking, `signoff sim signoff/bendiv.toml tracking -j 4`, schematic, commit 9c0d08f (the last three columns are the hot rows' cases):

| Figure | typ_1p20V_25C | slow_1p14V_125C | fast_1p26V_m40C | tt, 1.20 V, 125 C | ff, 1.26 V, 125 C | ff, 1.14 V, 125 C |
|---|---|---|---|---|---|---|
| gm_na_per_v | 9.90 | 8.10 | 14.5 | 11.7 | 17.6 | 15.7 |
| i_raise_na | 0.647 | 0.791 | 0.761 | 1.11 | 1.61 | 1.45 |
| i_lower_na | 0.644 | 0.633 | 0.753 | 0.929 | 1.42 | 1.26 |
| hold_error_mv | 0.29 | 0.28 | 0.29 | 0.08 | 0.86 | 0.87 |
| hold_settle_us | 0.94 | 1.23 | 0.72 | 0.99 | 0.78 | 0.79 |
| trip_low_v | 0.243 | 0.233 | 0.253 | 0.247 | 0.263 | 0.241 |
| trip_high_v | 0.955 | 0.903 | 1.005 | 0.953 | 1.003 | 0.907 |
| i_tracking_ua | 2.61 | 2.47 | 3.25 | 3.33 | 4.78 | 4.32 |
| reach_low_mhz | 52.4 | 55.8 | 45.5 | 53.4 | 47.6 | 47.6 |
| reach_high_mhz | 38.8 | 42.4 | 32.3 | 31.4 | 25.5 | 29.9 |

Each run takes about 75 s of one core. The reach rows hold at the three corners only; at ff and 125 C the upward reach is 25.5 MHz. The hold divider adds about 40 uA while trk_hold is high, which the current row (hold low) does not include, and without it `vtrk` took 9.7 us to settle at typ (fa56dd0).

The upward reach at fast (32.3 MHz against the 30 MHz row) is the least margin. It fell from 41.0 MHz when the follower took the place of the gate bias's diode and the 67 mV lift went, because the follower's body effect moves the curve up in `vtrk`.

The drift margin in the model bench takes `vtrk`'s reach at 0.30 V and 0.88 V, the bounds of the trip rows, rather than the measured trips, so it holds for any block that meets those rows.

### Tracking current over supply and temperature

Operating points of the block alone in plain ngspice at 9c0d08f, hold low, passives following the transistors. The currents are read with `vtrk` at vdd/2, and the null is the vctrl at which the block's current is zero, less the middle tap (the current at the tap over gm), with `vtrk` at three levels:

| Case | gm (nA/V) | i_raise_na | i_lower_na | Null (mV), `vtrk` at 0.30 V / vdd/2 / vdd - 0.35 V |
|---|---|---|---|---|
| tt, 1.20 V, 25 C | 9.9 | 0.647 | 0.644 | +0.2 / +0.3 / +0.4 |
| tt, 1.14 V, 125 C | 11.0 | 1.045 | 0.871 | -12.9 / -9.4 / -7.1 |
| tt, 1.26 V, 125 C | 12.4 | 1.168 | 0.986 | -12.4 / -8.6 / -6.1 |
| ss, 1.14 V, -40 C | 6.2 | 0.326 | 0.320 | 0.0 / 0.0 / 0.0 |
| ss, 1.14 V, 125 C | 8.1 | 0.791 | 0.633 | -15.4 / -12.0 / -9.4 |
| ss, 1.26 V, 125 C | 9.2 | 0.886 | 0.721 | -14.7 / -11.0 / -8.1 |
| ff, 1.14 V, 125 C | 15.7 | 1.446 | 1.258 | -11.1 / -6.6 / -4.6 |
| ff, 1.26 V, -40 C | 14.5 | 0.760 | 0.753 | +0.1 / +0.3 / +0.5 |
| ff, 1.26 V, 125 C | 17.6 | 1.614 | 1.417 | -10.8 / -6.1 / -3.6 |

The other cases at -40 C (tt at both supplies, ss at 1.26 V, ff at 1.14 V) put the null within 0.4 mV of the tap, and the same sweep at 25 and 85 C lies between these. At 125 C the block drives 0.06 to 0.19 nA into `vtrk` at the tap, so the null sits up to 15.4 mV below it, about 3 % of the pump's window. With the kit's mismatch libraries (seeds 1 to 20) the null is 0.1 mV mean and 3.2 mV rms at typ, -11.8 mV mean and 3.8 mV rms at ss, 1.14 V, 125 C (worst -19.3 mV), and -6.1 and 3.3 mV at ff, 1.26 V, 125 C. Every sample keeps both currents above 0.46 nA. The mismatch also spreads gm, 7.5 to 14.0 nA/V at typ and 14.5 to 22.2 nA/V at ff, 1.26 V, 125 C, which no row holds.

In a 1.2 ms transient of the block with `vtrk` on its own 20 pF, vctrl at the middle tap and hold released at 2 us, `vtrk` moves by +1.8 mV at ff, 1.26 V, 125 C (+6.0 mV at tt, 1.20 V and +5.4 mV at ss, 1.14 V, both at 125 C), and trk_end stays low. With vctrl at 0.96 V it rises from 0.630 to 0.737 V.

### Current into vtrk

The oscillator's follower draws at most 0.15 nA from `vtrk`, its own gate current, at ff, 1.26 V, 125 C with `vtrk` at 0.25 V (light deck in plain ngspice at fa56dd0), against at least 0.63 nA that the block sinks at the three corners. With the varactor itself on `vtrk` it was up to 7.7 nA (design failures).

## Design failures

| Failing case | Cause | Fix |
|---|---|---|
| Quarter-size varactor on vgate reached -22 and +6 MHz at typ | its curve is flat above about 0.5 V, so vdd/2 sits on the upper knee | main varactor's size on a gate lifted about 0.2 V |
| osc settle check above 300 ppm in bands 10 to 15 at typ (354 ppm) | the tracking gate recovered slowly from the tank's rectified charge at 50 uA | follower at 150 uA (259 ppm at typ) |
| trk_end rose at vtrk = 0.68 V in place of 0.96 V | the 5-transistor stage's low level only reaches its tail, near the inverter's threshold | common-source stage on a 20 nA load after each comparator |
| Transconductance 4.4 to 54 nA/V over the corners, outside 5 to 20 at slow and fast | the tail (0.15 um / 80 um) and the output mirrors (l = 6 um against diodes of l = 2 um) copied between unlike lengths in weak inversion, where a threshold difference moves the ratio exponentially: the tail alone spread 2.7 times | tail divided in stacks of equal units, output mirrors of equal fingers at 1:16 (9.9 to 15.8 nA/V) |
| osc at slow_1p14V_125C: bands 0 to 5 at 0.30 V settle by 370 to 400 ppm, amplitude 0.26 V; at fast_1p26V_m40C band 15 at 0.30 V settles by 321 ppm | both gate biases still recover by 1 to 3 mV between 20 and 28 ns while the amplitude settles, on two steep varactor slopes | osc bench reads 8 ns later (201 ppm at slow, 101 ppm at fast), see the oscillator note |
| Gate current of the thin-oxide tracking varactor up to 7.7 nA into `vtrk` (ff, 27 C, `vtrk` at 0.25 V), against 0.6 to 0.7 nA that the transconductor can sink | the varactor's source and drain were the integrator node, and at the low end of its reach the gate sits 0.6 V above them | nMOS follower from `vtrk` onto the varactor's source and drain, with the gate bias's diode removed so the curve stays on vdd/2; at most 0.15 nA remains |
| `vtrk` would take 18 to 26 us to settle from 0 V in hold (hand estimate of the design review, T2) | about 150 kohm behind the ladder's middle tap into 20 pF | two 15 kohm rppd switched onto the tap while hold is high, wider hold switches: 0.78 to 1.42 us |
| Hold error 3.4 to 3.7 mV with the first hold divider | 4 um pMOS and 2 um nMOS switches dropped unequal voltages at 40 uA | 12 um pMOS and 4 um nMOS switches, 0.29 mV |
| The hold-settling transient stopped at 56 ps at fast (timestep too small at the tracking varactor's gate) | the bench's initial condition on tp and tn with the oscillator's supply off | tank started by a 0.1 ns current kick, `vtrk` released by a switched force path |
| A tracking varactor one and a half times the main one (more reach down: 58 to 80 MHz at ss and 125 C in bands 0, 8, 15) failed the osc bench's settling check at slow (370 to 450 ppm at 0.30 V against 300) | the larger varactor slows the tank's settling after start: in a 64 ns light-deck run of band 0 at 0.30 V at ss and 125 C (plain ngspice, frequency over 6 ns windows ending at 28 and 36 ns) it moved 853 ppm, against 520 ppm at the main one's size; a 300 uA gate follower gave 693 ppm and 62 tail units 834 ppm | kept at the main one's size |
| At 125 C with tt or ff transistors the path lowered `vtrk` across the whole pump window (i_raise_na -1.04 nA at tt, 1.20 V and -5.09 nA at ff, 1.26 V), so in lock `vtrk` fell to trk_end in about 0.9 ms and the search reran | the thin-oxide nMOS diodes of the sink mirror and the tail ran at a sixteenth of a finger's density and sat at 8 to 56 mV at 125 C, so their copies carried up to 7.5 and 4.3 times their share; a pMOS hold switch added 0.22 to 0.30 nA into `vtrk` | one-unit diodes with 1:11 outputs of eleven units in series, thick-oxide nMOS for the sink mirror and the tail's last diode, the hold switch's nMOS alone: at least 0.32 nA each way at every crossing |
