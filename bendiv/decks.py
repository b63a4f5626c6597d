import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bendiv import measure, spice
from bendiv.measure import MeasurementError

F_REF = 125e6
T_REF = 1.0 / F_REF
INTEGER_PART = 26
FRACTION_WORD = 39322                     # round(0.6 * 65536)
F_TARGET = F_REF * (INTEGER_PART + FRACTION_WORD / 65536.0)

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "top" / "bendiv.spice"
BEHAVIOURAL = ROOT / "model" / "behav.inc"
PUMP_MODEL = ROOT / "model" / "pump.inc"
MODEL_BUILD = ROOT / "build" / "model"

PREROLL_PULSES = 48                       # modulator clocks before the loop runs, past its start-up
PREROLL_PERIOD = 200e-12

# The behavioural divider reloads first on the third crossing after reset. Released at once, its
# first fdiv edge came before any reference edge could sit at the settled phase, and the offset
# gate behind the stand-in edge pulled the model's vctrl 7 mV down before the ten cycles.
RESET_RELEASE = 1.2e-9


@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        try:
            return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                       Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                       Path(os.environ["SIGNOFF_DIR"]))
        except KeyError as missing:
            raise MeasurementError(f"environment variable {missing} is not set") from None


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def control_sources(vdd, band, icp_code):
    # The tracking path stays held at its centre in every run here. Its bandwidth is tens of
    # hertz, so over the loop bench's ten cycles it could not move, and holding it keeps its
    # starting point out of the comparison with the model.
    levels = {"en": 1, "hold": 0, "hold_hi": 0, "trk_hold": 1}
    levels.update(zip(("band3", "band2", "band1", "band0"), bits(band, 4)))
    levels.update(zip(("icp3", "icp2", "icp1", "icp0"), bits(icp_code, 4)))
    return "\n".join(f"v{name} {name} 0 {vdd * level:.4f}" for name, level in levels.items())


def reference_driver(source):
    # a bench driver on its own supply, so the IP's power leaves it out
    return "\n".join([
        f"rrefsrc {source} refin 50",
        "xrefdrv1 refmid refin vbench 0 sg13g2_inv_2",
        "xrefdrv2 ref refmid vbench 0 sg13g2_inv_4",
    ])


def pwl_clock(edges, vdd, edge_time=30e-12):
    points = ["0 0"]
    for edge in edges:
        for t, level in ((edge - edge_time / 2, 0.0), (edge + edge_time / 2, vdd),
                         (edge + T_REF / 2 - edge_time / 2, vdd),
                         (edge + T_REF / 2 + edge_time / 2, 0.0)):
            points.append(f"{t:.6e} {level:.4f}")
    return "vrefsrc refsrc 0 pwl(" + " ".join(points) + ")"


def top_text():
    return TOP.read_text()


TOP_PORTS = ("vdd 0 ref en band3 band2 band1 band0 n3 n2 n1 n0 a1 a0 hold hold_hi "
             "icp3 icp2 icp1 icp0 trk_hold fdiv refwin vc_low vc_high vc_low_outer vc_high_outer "
             "trk_end vctrl ck0 ck90 ck180 ck270")

def top_wires(nodes):
    """The top's wire estimates on the given nodes, so that a block deck loads them as the
    whole loop does."""
    lines = []
    for line in top_text().splitlines():
        fields = line.split(";")[0].split()
        if len(fields) == 4 and fields[0].lower().startswith("cw_") and fields[1] in nodes:
            lines.append(f"c{fields[0]} {fields[1]} 0 {fields[3]}")
    missing = set(nodes) - {line.split()[1] for line in lines}
    if missing:
        raise MeasurementError(f"the top has no wire estimate on {', '.join(sorted(missing))}")
    return "\n".join(lines)


def divider_ic(vdd, prefix):
    # the prescaler and quadrature rings have a balanced DC solution, so each gets a start state
    # and divides from the first cycle of a short run; the quad bench holds the quadgen's own start
    return (f".ic v({prefix}xpre.q2p)={vdd - 0.1:.3f} v({prefix}xpre.q2n)={vdd - 0.4:.3f} "
            f"v({prefix}xquad.ip)={vdd:.3f} v({prefix}xquad.in)={vdd - 0.4:.3f}")


# At ss and -40 C an operating point fails with the counters in it, because their TSPC stages
# have nodes that only leakage holds while the clock stands still, and with the bias block alone
# on nb_vco in the pump's fit. A 1 Tohm shunt on every node (at most 1.3 pA) lets both converge,
# so every deck carries it.
NODE_SHUNT = ".option rshunt=1e12"

# clock spines, one for each phase
SPINES = "\n".join(f"cspine{phase} ck{phase} 0 250f" for phase in (0, 90, 180, 270))


KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
INSTANCE_CELL = re.compile(r"^x\S*\s[^;\n]*?\s(sg13g2_\w+)\b", re.IGNORECASE | re.MULTILINE)


def kit_cells(corner, body):
    """Kit standard cells that the deck's own lines call and the netlist does not define."""
    defined = {name.lower() for name in SUBCKT.findall(corner.netlist.read_text())}
    wanted = {name.lower() for name in INSTANCE_CELL.findall(body)} - defined
    if not wanted:
        return ""
    library = KIT_CELLS.read_text()
    found = []
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends.*?$", library,
                             re.IGNORECASE | re.MULTILINE | re.DOTALL):
        if match.group(1).lower() in wanted:
            found.append(match.group(0))
            wanted.discard(match.group(1).lower())
    if wanted:
        raise MeasurementError(f"kit cells not found in {KIT_CELLS}: {', '.join(sorted(wanted))}")
    return "\n".join(found)


WRDATA_SETTINGS = ("set wr_singlescale", "set wr_vecnames")


def deck_text(corner, title, body, control):
    """A deck on the corner's header and netlist, with the kit cells that its body calls."""
    return "\n".join([title,
                      f".include {corner.header}",
                      f".include {corner.netlist}",
                      kit_cells(corner, body),
                      NODE_SHUNT,
                      "vdd vdd 0 {vdd}",
                      "vbench vbench 0 {vdd}",
                      body,
                      ".control",
                      *control,
                      ".endc",
                      ".end"]) + "\n"


def write_deck(corner, name, body, analysis, saves, osdi=()):
    data = corner.folder / f"{name}.txt"
    control = [*[f"pre_osdi {path}" for path in osdi],
               *WRDATA_SETTINGS,
               "option method=trap",
               analysis,
               f"wrdata {data.name} {' '.join(saves)}"]
    deck = corner.folder / f"{name}.sp"
    deck.write_text(deck_text(corner, f"bendiv loop bench, {name}", body, control))
    return deck, data


def simulate(corner, name, body, t_stop, max_step, saves, t_start=0.0, osdi=()):
    analysis = f"tran {max_step / 4:.4e} {t_stop:.6e} {t_start:.6e} {max_step:.4e}"
    deck, data = write_deck(corner, name, body, analysis, saves, osdi)
    spice.run(deck.name, corner.folder, log_name=f"{name}.log")
    return measure.read_wrdata(data, saves, t_stop=t_stop * (1 - 1e-6))


def model_files(corner):
    osdi = [MODEL_BUILD / "vco.osdi"]
    for path in (MODEL_BUILD / "cosim.inc", MODEL_BUILD / "divider_top.so",
                 MODEL_BUILD / "mash111_top.so", MODEL_BUILD / "divider_quarter_top.so",
                 MODEL_BUILD / "divider_quarter_ext_top.so",
                 BEHAVIOURAL, PUMP_MODEL, *osdi):
        if not path.is_file():
            raise MeasurementError(f"{path} is missing: run 'make model' first")
    return osdi


def in_parallel(jobs, workers=2):
    return spice.in_parallel(jobs, workers)


def integral(y, x):
    return float(np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2)


def modulator(vdd, separate=True):
    """The modulator's clock: PREROLL_PULSES pulses first, so that the loop enters the ten
    cycles past the modulator's start-up (it holds M = 26 for several cycles), then fdiv, let
    through from the first falling edge of fdiv after the pre-roll so no clock is split."""
    points = ["0 0"]
    for index in range(PREROLL_PULSES):
        start = 100e-12 + index * PREROLL_PERIOD
        points += [f"{start:.4e} 0", f"{start + 20e-12:.4e} {vdd:.3f}",
                   f"{start + PREROLL_PERIOD / 2:.4e} {vdd:.3f}",
                   f"{start + PREROLL_PERIOD / 2 + 20e-12:.4e} 0"]
    done = 100e-12 + PREROLL_PULSES * PREROLL_PERIOD
    lines = [
        f"vrst rst 0 pwl(0 {vdd:.3f} {RESET_RELEASE:.4e} {vdd:.3f} {RESET_RELEASE + 20e-12:.4e} 0)",
        "vpreroll preroll 0 pwl(" + " ".join(points) + ")",
        f"vprerolled prerolled 0 pwl(0 0 {done:.4e} 0 {done + 20e-12:.4e} {vdd:.3f})",
        "aclockin [fdiv preroll prerolled] [dfdiv dpreroll dprerolled] clock_in",
        ".model clock_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
        "afdivfall dfdiv dfdivb clock_not",
        ".model clock_not d_inverter(rise_delay=1p fall_delay=1p)",
        "aenable dprerolled dfdivb null null denable denableb enable_flop",
        ".model enable_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p "
        "fall_delay=1p)",
        "apass [dfdiv denable] dpass clock_and",
        ".model clock_and d_and(rise_delay=1p fall_delay=1p)",
        "amerge [dpreroll dpass] dmashclk clock_or",
        ".model clock_or d_or(rise_delay=1p fall_delay=1p)",
        "aclockout [dmashclk denable] [mashclk mash_enable] clock_out",
        ".model clock_out dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)",
    ]
    if separate:
        lines.append(f"xmash vdd 0 mashclk rst n3 n2 n1 n0 a1 a0 mash111_cosim "
                     f"integer_part={INTEGER_PART} fraction={FRACTION_WORD}")
    return "\n".join(lines)
