#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
# Under signoff each run works in its own folder, so that the two views can run together
WORK_DIR = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
RESULTS_DIR = WORK_DIR / "results" / "ihp-sg13g2" / "gainctl" / "base"
REPORT_DIR = WORK_DIR / "figures"
CORNERS = ("slow", "fast")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log_name, env):
    log_path = WORK_DIR / log_name
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=WORK_DIR, env=env, stdout=log,
                                stderr=subprocess.STDOUT, text=True)
    text = log_path.read_text()
    if result.returncode != 0:
        sys.stderr.write("".join(text.splitlines(keepends=True)[-30:]))
        fail(f"{' '.join(command[:2])} exited with {result.returncode}, see {log_path}")
    return text


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def figure(found, name):
    if name not in found:
        fail(f"no figure {name}")
    value = found[name]
    # OpenSTA gives an unconstrained check an infinite slack
    if not math.isfinite(value) or abs(value) > 1e20:
        fail(f"{name} is {value}, so nothing was timed")
    return value


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        fail("FLOW_HOME is not set")

    # A fresh work folder, so that no earlier result is read
    shutil.rmtree(WORK_DIR, ignore_errors=True)
    REPORT_DIR.mkdir(parents=True)

    # Yosys's abc hangs with a long TMPDIR
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=os.environ.get("NUM_CORES", "2"))

    # Under make -j the parent's job server reaches the flow's make through MAKEFLAGS, and
    # the flow's own rules are not safe to run in parallel
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        env.pop(name, None)
    make = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
            f"WORK_HOME={WORK_DIR}"]

    # STOCK FLOW
    run(make, "make.log", env)
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (RESULTS_DIR / name).is_file():
            fail(f"the flow left no {name}")

    libraries = {}
    for line in run(make + [f"print-{corner.upper()}_LIB_FILES" for corner in CORNERS],
                    "libraries.log", env).splitlines():
        name, _, files = line.partition(": ")
        if name.endswith("_LIB_FILES") and files.strip():
            libraries[name[:-len("_LIB_FILES")].lower()] = files.strip()

    # FIGURES
    env.update(RESULTS_DIR=str(RESULTS_DIR), REPORT_DIR=str(REPORT_DIR),
               SDC_FILE=str(FLOW_DIR / "constraint.sdc"))
    openroad = ["openroad", "-no_init", "-exit", str(FLOW_DIR / "report.tcl")]
    found = figures(run(openroad, "checks.log", env))
    for corner in CORNERS:
        if corner not in libraries:
            fail(f"the flow names no Liberty for the {corner} corner")
        corner_env = dict(env, CORNER=corner, LIB_FILES=libraries[corner])
        found.update(figures(run(openroad, f"timing_{corner}.log", corner_env)))

    violations = figure(found, "drc_markers") + figure(found, "antenna_nets")
    slacks = {}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            name = f"{check}_slack_{corner}_ns"
            slacks[name] = figure(found, name)

    for name, value in slacks.items():
        print(f"{name} = {value:.4f}")
    print(f"violations = {int(violations)}")
    print(f"slack_ns = {min(slacks.values()):.4f}")


if __name__ == "__main__":
    main()
