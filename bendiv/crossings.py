import argparse
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "sweeps/crossings.toml"
PRESCALER_CONFIG = "sweeps/prescaler_crossings.toml"


@dataclass(frozen=True)
class Crossing:
    name: str
    label: str
    corner: str
    at: tuple = ()

    def arguments(self):
        return ["--corner", self.corner, *[item for pair in self.at for item in ("--at", pair)]]


# temperature and supply from --at on a locked corner, so the passives follow its process;
# the passives against the transistors come from corners added in sweeps/crossings.toml
CROSSINGS = (
    Crossing("ss_wcs_1p14V_m40C", "slow and cold", "slow_1p14V_125C", ("temp=-40",)),
    Crossing("ff_bcs_1p14V_125C", "fast and hot, low supply", "fast_1p26V_m40C",
             ("vdd=1.14", "temp=125")),
    Crossing("ss_bcs_1p14V_125C", "slow devices, fast passives", "slow_fast_rc_1p14V_125C"),
    Crossing("ff_wcs_1p26V_m40C", "fast devices, slow passives", "fast_slow_rc_1p26V_m40C"),
)
LOCKED = (
    Crossing("typ_1p20V_25C", "typical", "typ_1p20V_25C"),
    Crossing("slow_1p14V_125C", "slow", "slow_1p14V_125C"),
    Crossing("fast_1p26V_m40C", "fast", "fast_1p26V_m40C"),
)

# shortest bench of each block first, the loop last
BENCHES = ("bias", "refwindow", "vcmon", "tracking", "quad", "osc", "count", "pump", "divider", "loop")

FIGURES = re.compile(r"^(\w+) ([^:]+): (\w+=.*)$")
ROW = re.compile(r"^row (\w+), (.*)$")


def command(bench, case, jobs, folder):
    config = PRESCALER_CONFIG if bench == "count" else CONFIG
    # quad's rows are mismatch rows, so --samples 0 leaves them out and runs the nominal deck
    samples = ["--samples", "0"] if bench == "quad" else []
    return ["signoff", "sim", config, bench, *case.arguments(), *samples, "-j", str(jobs),
            "--out", str(folder)]


def run_one(bench, case, jobs, folder):
    out = folder / f"{bench}_{case.name}"
    log = folder / f"{bench}_{case.name}.log"
    arguments = command(bench, case, jobs, out)
    environment = dict(os.environ, BENDIV_SPICE_RUNS=str(jobs))
    start = time.monotonic()
    with log.open("w") as stream:
        stream.write(" ".join(arguments) + "\n")
        stream.flush()
        result = subprocess.run(arguments, cwd=ROOT, env=environment, stdout=stream,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    seconds = time.monotonic() - start
    with log.open("a") as stream:
        stream.write(f"exit {result.returncode}, {seconds:.0f} s\n")
    return read_log(log)


def read_log(log):
    figures, rows, exit_code, seconds = "", [], None, None
    for line in log.read_text().splitlines():
        if match := FIGURES.match(line):
            figures = match.group(3)
        elif match := ROW.match(line):
            rows.append(f"{match.group(1)} {match.group(2)}")
        elif match := re.match(r"^exit (-?\d+), (\d+) s$", line):
            exit_code, seconds = int(match.group(1)), int(match.group(2))
    missed = any(" missed" in row or " failed" in row for row in rows)
    if exit_code is None:
        status = "not finished"
    elif not figures or (exit_code != 0 and not missed):
        status = f"error (exit {exit_code})"
    elif missed:
        status = "row missed"
    else:
        status = "ran"
    return {"status": status, "seconds": seconds, "rows": rows, "figures": figures}


def summary(folder, benches, cases):
    lines = ["| Bench | Case | Status | Wall s | Rows | Figures |", "|---|---|---|---|---|---|"]
    for bench in benches:
        for case in cases:
            log = folder / f"{bench}_{case.name}.log"
            if not log.is_file():
                lines.append(f"| {bench} | {case.name} | not run | | | |")
                continue
            result = read_log(log)
            lines.append(f"| {bench} | {case.name} | {result['status']} | "
                         f"{result['seconds'] if result['seconds'] is not None else ''} | "
                         f"{'; '.join(result['rows'])} | {result['figures']} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bendiv.crossings")
    parser.add_argument("--bench", action="append", choices=BENCHES,
                        help="these benches only, in the given order")
    parser.add_argument("--case", action="append",
                        choices=[case.name for case in CROSSINGS + LOCKED])
    parser.add_argument("--locked", action="store_true",
                        help="the locked corners too, as a reference for the same run")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="cores for each signoff sim")
    parser.add_argument("--folder", default=str(ROOT / "build" / "crossings"))
    parser.add_argument("--summary-only", action="store_true")
    arguments = parser.parse_args(argv)

    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    benches = arguments.bench or list(BENCHES)
    every = CROSSINGS + (LOCKED if arguments.locked else ())
    cases = [case for case in every if not arguments.case or case.name in arguments.case]
    if arguments.case:
        cases += [case for case in LOCKED if case.name in arguments.case and case not in cases]

    failures = 0
    if not arguments.summary_only:
        for bench in benches:
            for case in cases:
                result = run_one(bench, case, arguments.jobs, folder)
                print(f"{bench} {case.name}: {result['status']}, {result['seconds']} s")
                failures += result["status"] != "ran"
    text = summary(folder, benches, cases)
    (folder / "summary.md").write_text(text)
    print(text, end="")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
