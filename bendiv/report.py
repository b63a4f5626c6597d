import json
import re
import sys
from pathlib import Path


def folder_seconds(folder):
    """Wall time of one bench run, from the first file written in its folder to the last."""
    stamps = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    return max(stamps) - min(stamps) if stamps else 0.0


CPU_LINE = re.compile(r"^# cpu time of this bench's ngspice runs: (\d+) s in (\d+) runs$", re.M)


def command_cpu_seconds(folder):
    """ngspice CPU seconds that a command bench printed in its log, or None for a deck bench
    or a run that ended before printing them."""
    log = folder / "command.log"
    if not log.is_file():
        return None
    found = CPU_LINE.findall(log.read_text(errors="replace"))
    return float(found[-1][0]) if found else None


class ReportError(Exception):
    pass


def load(report_path):
    """A signoff run's report.json, refused when it can't be read or lacks its verdict or checks."""
    path = Path(report_path)
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise ReportError(f"{path}: cannot be read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    if not isinstance(report, dict):
        raise ReportError(f"{path}: not a report object")
    missing = [key for key in ("verdict", "checks", "figures") if key not in report]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)} in the report")
    return report


def main(report_path):
    report = load(report_path)
    spec_folder = Path(report_path).parent / "spec"
    print(f"verdict: {report['verdict']}")
    for name, check in report["checks"].items():
        print(f"check {name}: {check['status']}, {check['seconds']:.0f} s")

    print("bench runs, wall time from first to last file in each run folder, and the CPU time of "
          "a command bench's ngspice runs as it printed them (a deck bench is one ngspice run "
          "on one thread, so its wall time bounds its CPU time):")
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        seconds = [folder_seconds(run) for run in runs]
        cpu = [command_cpu_seconds(run) for run in runs]
        line = (f"  {bench.name}: {len(runs)} runs, longest {max(seconds, default=0):.0f} s, "
                f"sum {sum(seconds):.0f} s")
        if any(value is not None for value in cpu):
            unread = sum(value is None for value in cpu)
            line += f", ngspice CPU {sum(value or 0 for value in cpu):.0f} s"
            if unread:
                line += f" ({unread} runs printed none)"
        print(line)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m bendiv.report build/signoff/NAME/report.json")
    try:
        main(sys.argv[1])
    except ReportError as error:
        sys.exit(str(error))
