import os
import re
import sys
from pathlib import Path

from bendiv import count, spice
from bendiv.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
COUNT_DECK = ROOT / "benches" / "count.sp"

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
PRE_LAYOUT = re.compile(r"(?i)(?<![\w.])pre_layout\s*=\s*\S+")
INCLUDE = re.compile(r"(?i)^(\.include\s+)(['\"]?)([^'\"\s]+)\2\s*$")


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def model_name(fields):
    # the subcircuit is the last field ahead of the first parameter
    named = []
    for field in fields:
        if "=" in field:
            break
        named.append(field)
    return named[-1].lower() if len(named) > 2 else ""


def full_device_capacitance(text):
    """The netlist with pre_layout=1 on every transistor, and the count of transistors.
    Every pre_layout in the netlist is counted as a substitution, so one that sits on another
    device, or twice on one transistor, makes the counts differ."""
    edited = []
    transistors = substitutions = 0
    for line in logical_lines(text):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            edited.append(line)
            continue
        line, found = PRE_LAYOUT.subn("pre_layout=1", line)
        if fields[0][0] in "xX" and model_name(fields) in MOS_MODELS:
            transistors += 1
            if not found:
                line, found = line.rstrip() + " pre_layout=1", 1
        substitutions += found
        edited.append(line)

    if transistors == 0:
        raise MeasurementError("the netlist holds no transistor")
    if substitutions != transistors:
        raise MeasurementError(f"pre_layout was set {substitutions} times on {transistors} transistors")
    return "\n".join(edited) + "\n", transistors


def count_body():
    # the count bench without its title, its project files named by their absolute paths
    lines = COUNT_DECK.read_text().splitlines()[1:]
    body = []
    for line in lines:
        match = INCLUDE.match(line)
        if match and not Path(match.group(3)).is_absolute():
            line = f"{match.group(1)}{ROOT / match.group(3)}"
        body.append(line)
    return "\n".join(body) + "\n"


def environment():
    try:
        return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as missing:
        raise MeasurementError(f"environment variable {missing} is not set") from None


def main():
    header, netlist, folder = environment()
    text, transistors = full_device_capacitance(netlist.read_text())
    (folder / "cells_prelayout.spice").write_text(text)

    deck = folder / "count_prelayout.sp"
    deck.write_text("count bench with pre_layout=1 on every extracted transistor\n"
                    f".include {header}\n"
                    ".include cells_prelayout.spice\n"
                    + count_body())
    (folder / count.WAVEFORM_FILE).unlink(missing_ok=True)
    spice.run(deck.name, folder, log_name="count_prelayout.log")

    figures = count.measure(folder / count.WAVEFORM_FILE)
    print(f"transistors = {transistors}")
    print("\n".join(count.report(figures)))
    spice.print_cpu_time()


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"count_prelayout bench failed: {error}", file=sys.stderr)
        sys.exit(1)
