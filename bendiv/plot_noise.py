import sys
from pathlib import Path

import matplotlib
import numpy as np

from bendiv.measure import MeasurementError

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

PLOTS = Path(__file__).resolve().parent.parent / "doc" / "plots"


def read_budget(path):
    """Run label, source names and the one-sided densities from the CSV that the budget writes."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as exc:
        raise MeasurementError(f"{path}: cannot be read ({exc.strerror})") from None
    if len(lines) < 5 or not lines[0].startswith("# ") or not lines[2].startswith("frequency_hz,"):
        raise MeasurementError(f"{path}: not a noise budget")
    names = lines[2].split(",")[1:]
    try:
        table = np.array([[float(value) for value in line.split(",")] for line in lines[3:]])
    except ValueError:
        raise MeasurementError(f"{path}: a value is not a number") from None
    if table.ndim != 2 or table.shape[1] != len(names) + 1:
        raise MeasurementError(f"{path}: rows do not match the header")
    return lines[0][2:], lines[1][2:], names, table


def plot(csv_path, output):
    label, jitter, names, table = read_budget(csv_path)
    shares = dict(item.split("=") for item in jitter.split("jitter_ps ")[1].split())
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    frequency = table[:, 0]
    for index, name in enumerate(names, start=1):
        level = 10 * np.log10(table[:, index] / 2)
        style = {"color": "black", "linewidth": 1.6} if name == "total" else {"linewidth": 0.9}
        axis.semilogx(frequency, level, label=f"{name} ({shares[name]} ps)", **style)
    axis.set_xlabel("offset from the carrier (Hz)")
    axis.set_ylabel("L(f) at the oscillator (dBc/Hz)")
    axis.set_ylim(-170, -80)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")
    axis.set_title(f"estimate from simulated sensitivities and device noise\n{label}", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(folders):
    PLOTS.mkdir(parents=True, exist_ok=True)
    for folder in map(Path, folders):
        label, *_ = read_budget(folder / "phase_noise.csv")
        corner = label.split(" at ", 1)[1].split(",", 1)[0]
        plot(folder / "phase_noise.csv", PLOTS / f"phase_noise_{corner}.png")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: python3 -m bendiv.plot_noise RUN_FOLDER...")
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        sys.exit(f"plot failed: {error}")
