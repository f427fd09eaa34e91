import argparse
import concurrent.futures
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi"
BEGIN = "* BEGIN GENERATED HINTS"
END = "* END GENERATED HINTS"

# name, process, res/cap/hbt, vdd, dvdd, temp; the cold 3.6 V case serves the crossings,
# where the slow_cold hints stop Newton
CORNERS = [
    ("slow_cold", "ss", "wcs", 3.0, 1.08, -40),
    ("cold_3v6", "ss", "wcs", 3.6, 1.2, -40),
    ("tt", "tt", "typ", 3.3, 1.2, 27),
    ("slow_hot", "ss", "wcs", 3.0, 1.08, 105),
    ("fast_hot", "ff", "bcs", 3.6, 1.32, 105),
]

# amp_open's own nets and the inner nets of its blocks (the drawn core labels its own), but
# none inside a device's model or in the level shifters, whose latches follow the gain; the
# ports x1, x2, d1 to d4, y1, y2 and ctl appear in both halves
LOCAL = re.compile(r"^xdut\.xopen\.((?:(?:xcore|xcfia|xoutbuf|xcmfb|xbias)\.)?[a-z0-9_]+)$")
JOINED = {"x1", "x2", "d1", "d2", "d3", "d4", "y1", "y2", "ctl"}
# The power-down and wake-up nets sit at a rail or float on leakage outside the wake-up window.
# Hints there stopped Newton at slow_hot, gains 2 and 10.
UNHINTED = {"hpd", "hpdb", "valid", "xcfia.waking", "xcfia.wakingb", "xcfia.kf", "xcfia.kfd",
            "xcfia.kfs", "xcfia.kw", "xcfia.vrf", "xcfia.vrw", "xcfia.nbs", "xcmfb.vrs"}
TOP = {"inp", "inn", "outp", "outn"}


def with_hints(text, lines):
    """amp.spice's text with the lines between the two marker lines replaced."""
    start, stop = text.index(BEGIN), text.index(END) + len(END)
    return text[:start] + "\n".join([BEGIN, *lines, END]) + text[stop:]


def deck(corner, seed=None, amp=None):
    name, process, passive, vdd, dvdd, temp = corner
    res = "res_typ" if passive == "typ" else "res_" + passive
    lines = [
        "* operating-point hints at " + name,
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib {res}",
        f".lib {MODELS}/cornerCAP.lib cap_{passive}",
        f".lib {MODELS}/cornerHBT.lib hbt_{passive}",
        f".lib {MODELS}/cornerDIO.lib dio_{process}",
        ".option seed=1 method=gear reltol=1e-4 rshunt=1e10",
        f".temp {temp}",
        f".param vdd={vdd} dvdd={dvdd}",
    ]
    for block in ("core", "cfia", "outbuf", "cmfb", "bias", "lvlshift", "dvdd_detect"):
        lines.append(f".include {ROOT}/spice/{block}.spice")
    lines.append(f".include {amp or ROOT / 'spice' / 'amp.spice'}")
    lines += [
        f".include {ROOT}/bench/fixture.spice",
        "Vdd avdd 0 {vdd}",
        "Vdvdd dvdd 0 {dvdd}",
        "Vsp sp 0 0",
        "Vsn sn 0 0",
        "Xsensor sp sn inp inn sensor",
        "Xsel sel0 sel1 sel2 sel3 dvdd gainset gain=10",
        "CLp outp 0 5p",
        "CLn outn 0 5p",
        "Xdut inp inn outp outn sel0 sel1 sel2 sel3 0 dvdd avdd 0 amp",
    ]
    if seed:
        lines.append(f".include {seed}")
    lines += [
        ".control",
        "set num_threads=1",
        f"alterparam tnow={temp}",
        "reset",
        "op",
        "print all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def solve(corner, seed=None):
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder)
        (path / ".spiceinit").write_text(
            "".join(f"osdi '{OSDI}/{model}.osdi'\n" for model in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")))
        amp = None
        if seed:
            amp = path / "amp.spice"
            amp.write_text(with_hints((ROOT / "spice" / "amp.spice").read_text(), []))
        (path / "run.sp").write_text(deck(corner, seed, amp))
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    if "Transient op" in log or "could not be simulated" in log:
        return None
    values = {}
    for line in log.splitlines():
        match = re.match(r"^([a-z0-9_.]+) = ([-0-9.e+]+)$", line.strip())
        if not match:
            continue
        node, value = match.group(1), float(match.group(2))
        local = LOCAL.match(node)
        if node in TOP:
            values[node] = value
        elif local and local.group(1) not in UNHINTED:
            values[local.group(1)] = value
        elif node.startswith("xdut.") and node[5:] in JOINED:
            values[node[5:] + "a"] = value
            values[node[5:] + "b"] = value
    if not values:
        raise RuntimeError(f"{corner[0]}: nothing printed")
    return values


def expression(node, solutions):
    # nodes of the upper half follow avdd, the outputs follow avdd/2
    if node in ("outp", "outn"):
        reference, share = "vdd/2", 0.5
    elif solutions["tt"][node] > 1.65:
        reference, share = "vdd", 1.0
    else:
        reference, share = "", 0.0
    parts = []
    for name, _, _, vdd, _, _ in CORNERS:
        value = solutions[name][node] - share * vdd
        parts.append(f"{reference}{value:+.4f}" if reference else f"{value:.4f}")
    cold, cold_high, typ, slow_hot, fast_hot = parts
    return (f"{{tnow<-10 ? (vdd<3.3 ? {cold} : {cold_high}) : tnow<60 ? {typ} : "
            f"vdd<3.3 ? {slow_hot} : {fast_hot}}}")


def main():
    parser = argparse.ArgumentParser(
        prog="python3 spice/nodesets.py",
        description="Writes the operating-point hints of amp_open in spice/amp.spice from DC "
                    "solutions at the four corners and at -40 C, 3.6 V, run from the project "
                    "root. Each corner is solved with the hints already in spice/amp.spice, and "
                    "the new values replace the block between the two marker lines.")
    parser.add_argument("seeds", nargs="*", metavar="CORNER=FILE",
                        help="the .nodeset lines of a corner that a change has moved too far (a "
                             "supply-ramp state written by wrnodev serves), with the old hints left "
                             "out of its run, because ngspice keeps them beside the new ones")
    seeds = dict(argument.split("=", 1) for argument in parser.parse_args().seeds)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        results = pool.map(lambda corner: solve(corner, seeds.get(corner[0])), CORNERS)
        solutions = dict(zip((c[0] for c in CORNERS), results))
    missing = [name for name, values in solutions.items() if values is None]
    if missing:
        print("no DC solution at " + ", ".join(missing))
        return 1
    # the level shifters' outputs follow the gain setting
    nodes = sorted(set.intersection(*(set(s) for s in solutions.values())))
    nodes = [n for n in nodes if not n.startswith("hsel") and n not in ("avdd", "dvdd")]
    block = ["* Written by spice/nodesets.py from DC solutions at the four corners and at -40 C, 3.6 V; do not edit."]
    block += [f".nodeset v({node})={expression(node, solutions)}" for node in nodes]
    path = ROOT / "spice" / "amp.spice"
    path.write_text(with_hints(path.read_text(), block))
    print(f"{len(nodes)} hints written")


if __name__ == "__main__":
    sys.exit(main())
