"""Writes the noise files in tests/cases that tests/test_noise.py reads.

They copy the layout of ngspice's wrdata output of a noise run and of its ASCII raw file with
the noise of every device. Run it from anywhere, with an optional output folder, and commit
its output together with this script.
"""
import sys
from pathlib import Path

import numpy as np

FREQUENCY = np.logspace(3, 10, 15)

# device totals and some of their parts, V/sqrt(Hz); bias adds to 9e-24, pump to 16e-24
DEVICES = [
    ("onoise_n.xbias.xmp1.nsg13_lv_pmos", 3e-12),
    ("onoise_n.xbias.xmp1.nsg13_lv_pmos_flicker", 2e-12),
    ("onoise_n.xbias.xmp1.nsg13_lv_pmos_idid", 2.2e-12),
    ("onoise_n.xcp.xpub.nsg13_lv_pmos", 2.4e-12),
    ("onoise_n.xcp.xpub.nsg13_lv_pmos_idid", 2.4e-12),
    ("onoise_n.xcp.xr1.nr1", 3.2e-12),
    ("onoise_n.xcp.xr1.nr1_body thermal noise", 3.2e-12),
    ("onoise_spectrum", 5e-12),
]


def spectrum_lines(density):
    lines = [" frequency         onoise_spectrum  "]
    lines += [f" {f:.10e}  {d:.10e} " for f, d in zip(FREQUENCY, density)]
    return lines


def raw_text(points):
    names = ["frequency", "inoise_spectrum"] + [name for name, _ in DEVICES]
    lines = ["Title: noise cases", "Date: none", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\t{'frequency grid=3' if index == 0 else 'voltage-density'}"
              for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{10.0 ** (3 + 3 * point):.15e}")
        lines.append(f"\t{1e-3:.15e}")
        lines += [f"\t{value:.15e}" for _, value in DEVICES]
    return "\n".join(lines) + "\n"


def main(folder):
    folder = Path(folder)
    (folder / "noise_spectrum.txt").write_text(
        "\n".join(spectrum_lines(np.full(FREQUENCY.size, 2e-12))) + "\n")

    garbled = spectrum_lines(np.full(FREQUENCY.size, 2e-12))
    garbled[6] = " 3.1622776602e+05  2.00000-12 "
    (folder / "noise_spectrum_garbled.txt").write_text("\n".join(garbled) + "\n")

    whole = raw_text(3)
    (folder / "noise_devices_raw.txt").write_text(whole)
    (folder / "noise_devices_truncated_raw.txt").write_text(whole[:int(len(whole) * 0.8)])
    (folder / "noise_devices_garbled_raw.txt").write_text(
        whole.replace(f"\t{3.2e-12:.15e}", "\t3.2e-12x", 1))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parent)
