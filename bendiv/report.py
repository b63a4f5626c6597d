import json
import re
import sys
from pathlib import Path

ELAPSED = re.compile(r"Total elapsed time \(seconds\) =\s*([0-9.eE+-]+)")


def simulator_seconds(folder):
    total = 0.0
    for log in folder.rglob("*.log"):
        total += sum(float(value) for value in ELAPSED.findall(log.read_text(errors="replace")))
    return total


def main(report_path):
    report = json.loads(Path(report_path).read_text())
    spec_folder = Path(report_path).parent / "spec"
    print(f"verdict: {report['verdict']}")
    for name, check in report["checks"].items():
        print(f"check {name}: {check['status']}, {check['seconds']:.0f} s")

    # ngspice's own elapsed time, summed over every run of each bench and corner
    print("bench cpu (ngspice elapsed, summed over runs):")
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            print(f"  {bench.name} {run.name}: {simulator_seconds(run):.0f} s")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m bendiv.report build/signoff/NAME/report.json")
    main(sys.argv[1])
