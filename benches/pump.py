import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bendiv.measure import MeasurementError, crossings, read_wrdata, ref_spur_dbc, tone_amplitude  # noqa: E402
from bendiv import tuning  # noqa: E402
from bendiv.blockfit import fit_from_table  # noqa: E402
from bendiv.decks import F_TARGET, Corner  # noqa: E402
from bendiv.spice import print_cpu_time, run  # noqa: E402

F_REF = 125e6
PERIOD = 1.0 / F_REF
N_FRAC = 26.6
EDGE = 50e-12
FIRST_EDGE = 1e-9

# filter plates and the varactor estimate, for the charge balance only
C1 = 28.4e-12
C2 = 2.53e-12
C_VARACTOR = 0.7e-12

# the vctrl monitor's outer levels and mid-window, as fractions of vdd
OUTER_LEVELS = (0.17, 0.50, 0.83)

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BENCH_CELLS = ("sg13g2_inv_1", "sg13g2_inv_2")


class Bench:
    def __init__(self):
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.folder.mkdir(parents=True, exist_ok=True)
        self.defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", self.netlist.read_text(), re.I | re.M))
        self.defined = {name.lower() for name in self.defined}
        for cell in ("bias", "pfd", "chargepump", "loopfilter"):
            if cell not in self.defined:
                raise MeasurementError(f"{self.netlist} holds no subcircuit {cell}")
        self.extra = self.folder / "bench_cells.spice"
        self.extra.write_text(self._bench_cells())
        self.count = 0

    def _bench_cells(self):
        text = STDCELLS.read_text()
        blocks = []
        wanted = list(BENCH_CELLS)

        # the buffers are not in this bench's cell list, so take the schematic when there is one
        self.buffer = "vcobuf" in self.defined
        if not self.buffer and (ROOT / "blocks/vcobuf.spice").is_file():
            blocks.append((ROOT / "blocks/vcobuf.spice").read_text())
            self.buffer = True
        for name in wanted:
            if name in self.defined:
                continue
            match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends.*?$", text, re.I | re.M | re.S)
            if match is None:
                raise MeasurementError(f"{STDCELLS} has no {name}")
            blocks.append(match.group(0))
        return "\n\n".join(blocks) + "\n"

    def deck(self, title, body, control):
        self.count += 1
        name = f"run{self.count:02d}"
        text = "\n".join([
            title,
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {self.extra}",
            "vsupply vdd 0 {vdd}",
            body,
            ".control",
            "set num_threads=1",
            "option method=trap",
            "set wr_singlescale",
            "set wr_vecnames",
            control.replace("OUT", f"{name}.txt"),
            ".endc",
            ".end",
            ""])
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        log = run(path.name, self.folder, log_name=f"{name}.log")
        return self.folder / f"{name}.txt", log

    # oscillator gain, fitted as the loop and model benches fit it

    def oscillator(self):
        corner = Corner(os.environ.get("SIGNOFF_CORNER", "corner"), self.vdd, self.header,
                        self._oscillator_netlist(), self.folder)
        # the bench reads neither the varactor's load nor the held-out band, so neither is run
        table = tuning.band_table(corner, F_TARGET, workers=2, load=False, held_out=False)
        return fit_from_table(table, self.vdd, F_TARGET)

    def _oscillator_netlist(self):
        # the oscillator deck loads the tank with the whole divider and quadrature path
        text = self.netlist.read_text()
        missing = [cell for cell in ("prescaler", "cml2cmos", "quadgen") if cell not in self.defined]
        for cell in missing:
            text += "\n" + (ROOT / "blocks" / f"{cell}.spice").read_text()
        if missing:
            print(f"# schematics of {', '.join(missing)} taken from blocks/, outside the bench's cells")
        path = self.folder / "oscillator_cells.spice"
        path.write_text(text)
        return path

    # pump current

    @staticmethod
    def held_pumps(code, v_window):
        bits = " ".join("vdd" if (code >> index) & 1 else "0" for index in (3, 2, 1, 0))
        return "\n".join([
            "xbias vdd 0 vdd nb_cml pb_cp nb_cp nb_vco bias",
            "* one pump held in up, one in down",
            f"xup vdd 0 vdd 0 0 vdd 0 outup 0 0 {bits} pb_cp nb_cp chargepump",
            f"xdn vdd 0 0 vdd vdd 0 0 outdn 0 0 {bits} pb_cp nb_cp chargepump",
            "vup window outup 0",
            "vdn window outdn 0",
            f"vwindow window 0 {v_window:.4f}",
        ])

    def pump_current(self, code, v_lock):
        body = self.held_pumps(code, v_lock)
        low, high = 0.3, self.vdd - 0.3
        control = "\n".join([
            f"dc vwindow {low:.3f} {high:.3f} 0.01",
            "let iup = -i(vup)",
            "let idn = i(vdn)",
            "wrdata OUT iup idn",
        ])
        data, _ = self.deck(f"pump bench, pump current at code {code}", body, control)
        table = np.loadtxt(data, skiprows=1)
        if table.ndim != 2 or table.shape[0] < 10:
            raise MeasurementError(f"{data}: sweep is incomplete")
        vctrl, up, down = table[:, 0], table[:, 1], table[:, 2]
        if abs(vctrl[-1] - high) > 0.006:
            raise MeasurementError(f"{data}: sweep stops at {vctrl[-1]:.3f} V")
        mismatch = np.max(np.abs(up - down) / (0.5 * (up + down))) * 100.0
        return float(np.interp(v_lock, vctrl, up)), float(mismatch)

    def outer_share(self, code):
        # up and down at the monitor's outer levels, as a share of their value at mid-window
        body = self.held_pumps(code, self.vdd / 2)
        levels = [fraction * self.vdd for fraction in OUTER_LEVELS]
        step = levels[1] - levels[0]
        # the stop lies half a step past the last level, so rounding cannot drop that point
        control = "\n".join([
            f"dc vwindow {levels[0]:.5f} {levels[2] + step / 2:.5f} {step:.5f}",
            "let iup = -i(vup)",
            "let idn = i(vdn)",
            "wrdata OUT iup idn",
        ])
        data, _ = self.deck(f"pump bench, pump current at the outer levels, code {code}", body, control)
        table = np.loadtxt(data, skiprows=1, ndmin=2)
        if table.shape[0] != 3 or np.max(np.abs(table[:, 0] - levels)) > 1e-4:
            raise MeasurementError(f"{data}: expected points at {', '.join(f'{v:.4f}' for v in levels)} V")
        up, down = table[:, 1], table[:, 2]
        if min(up[1], down[1]) <= 0.0:
            raise MeasurementError(f"{data}: no pump current at mid-window")
        return {
            "up_share_low_pct": 100.0 * up[0] / up[1],
            "down_share_low_pct": 100.0 * down[0] / down[1],
            "up_share_high_pct": 100.0 * up[2] / up[1],
            "down_share_high_pct": 100.0 * down[2] / down[1],
        }

    # detector and pump in lock

    def lock_deck(self, code, v_lock, delay, cycles, offsets=None):
        bits = " ".join("vdd" if (code >> index) & 1 else "0" for index in (3, 2, 1, 0))
        # stop just short of an edge, since a breakpoint on the last step can stall the solver
        stop = FIRST_EDGE + cycles * PERIOD - 0.05e-9
        high = PERIOD / 2 - EDGE
        if offsets is None:
            div = f"vdivset divset 0 pulse(0 {{vdd}} {FIRST_EDGE + delay:.5g} {EDGE:.3g} {EDGE:.3g} {high:.5g} {PERIOD:.5g})"
        else:
            points = ["0 0"]
            for index, offset in enumerate(offsets):
                start = FIRST_EDGE + delay + index * PERIOD + offset
                points += [f"{start:.6g} 0", f"{start + EDGE:.6g} {{vdd}}",
                           f"{start + EDGE + high:.6g} {{vdd}}", f"{start + 2 * EDGE + high:.6g} 0"]
            div = "vdivset divset 0 pwl(" + " ".join(points) + ")"
        body = "\n".join([
            "* reference and divider through kit inverters",
            f"vrefset refset 0 pulse(0 {{vdd}} {FIRST_EDGE:.4g} {EDGE:.3g} {EDGE:.3g} {high:.5g} {PERIOD:.5g})",
            div,
            "xref1 refb refset vdd 0 sg13g2_inv_1",
            "xref2 ref refb vdd 0 sg13g2_inv_2",
            "xdiv1 divb divset vdd 0 sg13g2_inv_1",
            "xdiv2 div divb vdd 0 sg13g2_inv_2",
            "",
            "xbias vdd 0 vdd nb_cml pb_cp nb_cp nb_vco bias",
            "* tails on the bias lines, 80 units on nb_cml and 50 on nb_vco",
            "xtcml vdd nb_cml 0 0 sg13_lv_nmos w=320u l=0.5u ng=80",
            "xtvco vdd nb_vco 0 0 sg13_lv_nmos w=200u l=0.5u ng=50",
            "",
            "xpfd vdd 0 ref div up upb dn dnb pfd",
            f"xcp vdd 0 up upb dn dnb ref vctrl 0 0 {bits} pb_cp nb_cp chargepump",
            "xlf vctrl 0 loopfilter",
            "* varactor load on vtune, estimate",
            f"cvar vctrl 0 {C_VARACTOR:.3g}",
            f".ic v(vctrl)={v_lock:.4f} v(xlf.mid)={v_lock:.4f}",
        ])
        control = f"tran 20p {stop:.6g} 0 20p\nwrdata OUT v(vctrl) v(xlf.mid) v(up) v(dn) v(ref) v(xcp.gate)"
        data, _ = self.deck(f"pump bench, detector and pump at {delay * 1e9:.3f} ns", body, control)
        return read_wrdata(data, ["v(vctrl)", "v(xlf.mid)", "v(up)", "v(dn)", "v(ref)", "v(xcp.gate)"], t_stop=stop), stop

    def charge_per_cycle(self, wave, first, last):
        # filter charge at the same quiet phase of two cycles, just before the reference edge
        time = wave["time"]
        moments = [FIRST_EDGE - 0.1e-9 + cycle * PERIOD for cycle in (first, last)]
        vctrl = np.interp(moments, time, wave["v(vctrl)"])
        middle = np.interp(moments, time, wave["v(xlf.mid)"])
        charge = C1 * middle + (C2 + C_VARACTOR) * vctrl
        return (charge[1] - charge[0]) / (last - first)

    def balance(self, code, v_lock, cycles):
        # net charge falls by Icp for each second of divider delay, so a secant lands in one step
        first = self.lock_deck(code, v_lock, 1.1e-9, 5)[0]
        points = [(1.1e-9, self.charge_per_cycle(first, 2, 5))]
        second = 1.4e-9
        points.append((second, self.charge_per_cycle(self.lock_deck(code, v_lock, second, 5)[0], 2, 5)))
        for attempt in range(3):
            (d0, q0), (d1, q1) = points[-2], points[-1]
            if q1 == q0:
                raise MeasurementError("net charge does not move with the divider delay")
            delay = d1 - q1 * (d1 - d0) / (q1 - q0)
            if not 0.0 < delay < PERIOD / 2:
                raise MeasurementError(f"balance search left the half period ({delay * 1e9:.3f} ns)")
            wave, _ = self.lock_deck(code, v_lock, delay, cycles)
            charge = self.charge_per_cycle(wave, 2, int(cycles))
            if abs(charge) < 2e-15:
                return first, delay, wave
            points.append((delay, charge))
        raise MeasurementError(f"net charge still {points[-1][1] * 1e15:.2f} fC a cycle after {len(points)} runs")

    def pulse_widths(self, time, signal, start):
        level = self.vdd / 2
        rises = crossings(time, signal, level, "rise")
        falls = crossings(time, signal, level, "fall")
        widths = []
        for rise in rises[rises > start]:
            later = falls[falls > rise]
            if later.size:
                widths.append(later[0] - rise)
        return np.array(widths)


def mash111_phase(fraction, count, bits=16):
    # divider edge offsets in oscillator periods, from the modulator's accumulated error
    modulus = 1 << bits
    word = round(fraction * modulus)
    acc = [0, 0, 0]
    carry_history = [[0, 0], [0, 0]]
    phase, total = [], 0.0
    for _ in range(count):
        acc[0] += word
        c1, acc[0] = divmod(acc[0], modulus)
        acc[1] += acc[0]
        c2, acc[1] = divmod(acc[1], modulus)
        acc[2] += acc[1]
        c3, acc[2] = divmod(acc[2], modulus)
        second = c2 - carry_history[0][0]
        third = c3 - 2 * carry_history[1][0] + carry_history[1][1]
        carry_history[0][0] = c2
        carry_history[1][1] = carry_history[1][0]
        carry_history[1][0] = c3
        total += c1 + second + third - word / modulus
        phase.append(total)
    phase = np.array(phase)
    return phase - 0.5 * (phase.max() + phase.min())


def wander(count, peak=2.3):
    # the modulator's own sequence at the bench fraction, scaled to the design bound
    phase = mash111_phase(N_FRAC - math.floor(N_FRAC), 512)
    phase *= peak / np.max(np.abs(phase))
    earliest = int(np.argmin(phase))
    first = min(max(earliest - count // 2, 0), phase.size - count)
    return phase[first:first + count]


def down_pulse_share(bench, code, v_lock, delay, reset):
    # modulator wander of the divider edge, the stretch holding its earliest edges
    count = 16
    offsets = wander(count) / F_TARGET
    wave, _ = bench.lock_deck(code, v_lock, delay, count, offsets)
    widths = bench.pulse_widths(wave["time"], wave["v(dn)"], FIRST_EDGE + PERIOD)
    if widths.size < count - 3:
        raise MeasurementError(f"{widths.size} down pulses in {count} wandering cycles")
    return float(np.mean(widths > reset + 50e-12))


def main(wander_run=False):
    bench = Bench()
    figures = {}

    fit = bench.oscillator()
    band, v_lock, gain, code = fit.band, fit.v_lock, fit.kvco, fit.icp_code
    figures["band"] = band
    figures["vctrl_lock_v"] = v_lock
    figures["kvco_mhz_per_v"] = gain / 1e6
    figures["icp_code"] = code
    icp, mismatch = bench.pump_current(code, v_lock)
    figures["icp_ua"] = icp * 1e6
    figures["updown_mismatch_pct"] = mismatch
    shares = bench.outer_share(code)
    figures.update(shares)
    figures["outer_share_pct"] = min(shares.values())

    settle, cycles = 2, 8
    first, delay, wave = bench.balance(code, v_lock, settle + cycles + 0.5)
    gates = bench.pulse_widths(first["time"], first["v(xcp.gate)"], PERIOD)
    if gates.size < 2:
        raise MeasurementError("offset gate never pulsed")
    figures["offset_gate_ns"] = float(np.median(gates)) * 1e9

    time, vctrl = wave["time"], wave["v(vctrl)"]
    start = FIRST_EDGE - 0.1e-9 + settle * PERIOD
    inside = (time >= start) & (time <= start + cycles * PERIOD)
    trend = np.polyval(np.polyfit(time[inside], vctrl[inside], 1), time[inside])
    ripple = vctrl[inside] - trend
    figures["ripple_mv"] = (ripple.max() - ripple.min()) * 1e3
    tone = tone_amplitude(time, vctrl, F_REF, start, cycles, remove_drift=True)
    figures["ripple_tone_mv"] = tone * 1e3
    figures["ref_spur_dbc"] = ref_spur_dbc(tone, gain, F_REF)
    resets = bench.pulse_widths(time, wave["v(dn)"], start)
    if resets.size < cycles - 1:
        raise MeasurementError(f"{resets.size} down pulses in {cycles} cycles")
    reset = float(np.median(resets))
    figures["reset_pulse_ps"] = reset * 1e12

    # The wander run feeds no row, so it runs only when asked for (make pump-wander).
    if wander_run:
        figures["down_pulse_share"] = down_pulse_share(bench, code, v_lock, delay, reset)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print_cpu_time()


if __name__ == "__main__":
    if sys.argv[1:] not in ([], ["--wander"]):
        sys.exit("usage: python3 benches/pump.py [--wander]")
    try:
        main(wander_run=sys.argv[1:] == ["--wander"])
    except (MeasurementError, OSError, KeyError, ValueError) as error:
        # ngspice lines in the message could read as figures, so their equals signs are dropped
        print("pump bench failed: " + str(error).replace("=", ":"), file=sys.stderr)
        sys.exit(1)
