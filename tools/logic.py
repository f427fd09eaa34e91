import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

FIGURE = re.compile(r"^(cycles|checks|failures|unknowns) = (\d+)$")


def run(compiled):
    folder = Path(os.environ.get("SIGNOFF_DIR") or Path(compiled).parent)
    log = folder / Path(compiled).with_suffix(".log").name
    result = subprocess.run(["vvp", "-n", compiled], stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"{compiled}: vvp exited with {result.returncode}, see {log}")
    if "$finish called" not in result.stdout:
        sys.exit(f"{compiled}: the bench did not reach its end, see {log}")

    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            if match.group(1) in figures:
                sys.exit(f"{compiled}: {match.group(1)} printed twice")
            figures[match.group(1)] = int(match.group(2))
        elif line.startswith(("FAIL", "UNKNOWN")):
            print(f"{Path(compiled).stem}: {line}")
    if "failures" not in figures:
        sys.exit(f"{compiled}: no failures figure, see {log}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 tools/logic.py",
        description="Runs each compiled Icarus bench of the logic under vvp and prints the sums of "
                    "the cycles, checks, failures and unknowns that they report, with every FAIL "
                    "and UNKNOWN line. A bench that exits non-zero, stops before $finish or "
                    "prints no failures figure stops the run with an error. Each log is written "
                    "to $SIGNOFF_DIR, or beside its bench.")
    parser.add_argument("benches", nargs="+", metavar="COMPILED.vvp", help="compiled benches (make logic-bench)")
    args = parser.parse_args(argv)

    totals = {}
    for compiled in args.benches:
        for name, value in run(compiled).items():
            totals[name] = totals.get(name, 0) + value
    if "unknowns" not in totals:
        sys.exit("no run printed unknowns")
    for name in ("cycles", "checks", "failures", "unknowns"):
        print(f"{name} = {totals.get(name, 0)}")


if __name__ == "__main__":
    main()
