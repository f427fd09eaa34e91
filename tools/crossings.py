import argparse
import csv
import pathlib
import re
import subprocess
import sys
import textwrap
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
FIGURES = re.compile(r"^(\w+) (\w+): (\w+=\S+(?:, \w+=\S+)*)$")


class CrossingError(Exception):
    pass


# CONFIGURATION
def load_config(path):
    path = pathlib.Path(path)
    if not path.is_absolute():
        path = ROOT / path
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    corners = list(config.get("corner", []))
    specs = list(config.get("spec", []))
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_specs = load_config(name)
        corners = more_corners + corners
        specs = more_specs + specs
    return corners, specs


# SIGNOFF OUTPUT
def read_table(path, specs):
    """Rows of one run's spec/table.md, each matched to its row of the configuration by its words."""
    if not path.is_file():
        raise CrossingError(f"{path} is missing, so that run did not finish")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if len(cells) < 2 or cells[0] != TABLE_HEADER:
        raise CrossingError(f"{path} does not start with the header {' | '.join(TABLE_HEADER)}")

    rows = []
    unused = list(specs)
    for entry in cells[2:]:
        if len(entry) != len(TABLE_HEADER):
            raise CrossingError(f"{path} has a line of {len(entry)} cells: {' | '.join(entry)}")
        fields = dict(zip(TABLE_HEADER, entry))
        match = next((spec for spec in unused if spec.get("about") == fields["Row"]), None)
        if match is None:
            raise CrossingError(f"{path} has a row that no [[spec]] describes: {fields['Row']}")
        unused.remove(match)
        rows.append((match, fields))
    if not rows:
        raise CrossingError(f"{path} has no rows")
    return rows


def read_values(path):
    """Every value of one run's spec/values.csv, by row, at the precision that the bench printed."""
    if not path.is_file():
        raise CrossingError(f"{path} is missing, so that run did not finish")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "value"} <= set(reader.fieldnames):
            raise CrossingError(f"{path} has no row and value columns")
        values = {}
        for entry in reader:
            try:
                values.setdefault(entry["row"], []).append(float(entry["value"]))
            except ValueError:
                raise CrossingError(f"{path} has a value that is not a number: {entry['value']}")
    return values


def precise(fields, values):
    """The table's worst, least and greatest, each replaced by the value that it was rounded from."""
    fields = dict(fields)
    for key in ("Worst", "Least", "Greatest"):
        if fields[key] and values:
            shown = float(fields[key])
            fields[key] = f"{min(values, key=lambda value: abs(value - shown)):g}"
    return fields


def read_log(path):
    """Figures that each bench printed, and any other message of a bench, from a run's printout."""
    if not path.is_file():
        raise CrossingError(f"{path} is missing")
    figures, messages = {}, {}
    for line in path.read_text().splitlines():
        match = FIGURES.match(line)
        if match:
            bench = match.group(1)
            for item in match.group(3).split(", "):
                name, value = item.split("=", 1)
                figures[f"{bench}.{name}"] = value
        elif re.match(r"^\w+ \w+: ", line) and not line.startswith("row "):
            bench, message = line.split(": ", 1)
            messages[bench.split()[0]] = message.split("; see ")[0]
    return figures, messages


def schematic_blocks(path):
    match = re.search(r"Schematic of ([^;]+);", path.read_text())
    return ", ".join(sorted(match.group(1).split(", "))) if match else "none reported"


def commit():
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True).stdout.strip()

    head = git("rev-parse", "--short", "HEAD") or "unknown"
    sources = ["spice", "bench", "measure", "signoff", "crossings", "tools", "Makefile"]
    changed = git("status", "--porcelain", "--untracked-files=no", "--", *sources)
    return head + (" with uncommitted changes" if changed else "")


# DOCUMENT
def limit_of(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts)


def status_word(fields, spec):
    word = fields["Status"].split(" on the ")[0]
    if spec.get("stretch"):
        word += " (stretch)"
    return word


def marked(word):
    return word if word.startswith("met") else f"**{word}**"


def cell_text(fields, spec):
    """Worst value and status, or the spread as well where a crossing gave several values."""
    if not fields["Worst"]:
        return marked(status_word(fields, spec))
    text = fields["Worst"]
    if fields["Least"] != fields["Greatest"]:
        text += f" ({fields['Least']} to {fields['Greatest']})"
    return f"{text} {marked(status_word(fields, spec))}"


def literal_spaces(text):
    """Joins the words of each ``literal`` so that wrapping never splits one."""
    return re.sub(r"``[^`]+``", lambda match: match.group(0).replace(" ", "\0"), text)


def list_table(header, body, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + body:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def document(config, runs, crossings, cpu):
    corners, specs = load_config(config)
    settings = {corner["name"]: corner for corner in corners}
    unknown = [name for name in crossings if name not in settings]
    if unknown:
        raise CrossingError(f"{config} has no corner {', '.join(unknown)}")

    tables, logs = {}, {}
    for name in crossings:
        values = read_values(runs / name / "spec" / "values.csv")
        tables[name] = [(spec, precise(fields, values.get(spec["name"], [])))
                        for spec, fields in read_table(runs / name / "spec" / "table.md", specs)]
        logs[name] = read_log(runs / f"{name}.log")
    benches = sorted({spec["figure"].split(".")[0] for rows in tables.values() for spec, _ in rows})
    rowed = {spec["figure"] for spec in specs}

    # CROSSINGS
    title = "Corner crossings"
    intro = (
        f"This page is generated by ``tools/crossings.py`` from ``make crossings`` at commit "
        f"{commit()}. It holds the benches {', '.join(benches)} at the crossings of the "
        f"supply, temperature and process ranges, which CI does not run. Each crossing is one "
        f"``signoff sim {config} ... --corner NAME --samples 0`` run, so the mismatch rows "
        f"are left out. The core is extracted. The runs report these blocks as schematic: "
        f"{schematic_blocks(runs / f'{crossings[0]}.log')}.")
    lines = [
        ".. Generated by tools/crossings.py (make crossings); edit the generator, not this file.",
        "",
        title,
        "=" * len(title),
        "",
        *[line.replace("\0", " ") for line in textwrap.wrap(literal_spaces(intro), 100, break_on_hyphens=False)],
        "",
    ]
    if cpu:
        lines += [f"The simulations took {cpu} of CPU time.", ""]
    body = []
    for name in crossings:
        corner = settings[name]
        passives = corner.get("res", "typical")
        if corner.get("cap", passives) != passives:
            passives += f", cap {corner['cap']}"
        body.append([f"``{name}``", corner.get("process", "tt"), f"{corner['vdd']:.1f}",
                     f"{corner['temp']:g}", passives, corner.get("hbt", "typical"),
                     f"{corner.get('params', {}).get('dvdd', 1.2):g}"])
    lines += list_table(["crossing", "MOS", "avdd (V)", "temperature (C)", "res and cap", "hbt", "dvdd (V)"],
                        body, [24, 8, 10, 14, 12, 8, 10])

    # ROWS
    lines += ["Rows", "----", "",
              "Each cell gives the worst value at that crossing, the spread where the bench gave "
              "several, and the status that signoff gave the row.", ""]
    order = []
    for name in crossings:
        for spec, _ in tables[name]:
            if spec["name"] not in order:
                order.append(spec["name"])
    body = []
    for row in order:
        spec = next(spec for spec in specs if spec["name"] == row)
        cells = []
        for name in crossings:
            if "corners" in spec and name not in spec["corners"]:
                cells.append("held at " + ", ".join(spec["corners"]) + " only")
                continue
            found = [fields for entry, fields in tables[name] if entry["name"] == row]
            cells.append(cell_text(found[0], spec) if found else "not run")
        body.append([f"``{row}``", f"``{spec['figure']}``", limit_of(spec), spec.get("unit", "")] + cells)
    lines += list_table(["row", "figure", "limit", "unit"] + [f"``{name}``" for name in crossings],
                        body, [16, 20, 12, 6] + [14] * len(crossings))

    # OTHER FIGURES
    lines += ["Other figures", "-------------", "",
              "These figures have no row. A range is the least and greatest of the bench's cases.", ""]
    printed = []
    for name in crossings:
        for figure in logs[name][0]:
            if figure not in rowed and figure not in printed and figure.split(".")[0] in benches:
                printed.append(figure)
    body = [[f"``{figure}``"] + [logs[name][0].get(figure, "not printed").replace("..", " to ")
                                 for name in crossings] for figure in sorted(printed)]
    lines += list_table(["figure"] + [f"``{name}``" for name in crossings], body, [24] + [16] * len(crossings))

    messages = [(name, bench, text) for name in crossings for bench, text in logs[name][1].items()]
    if messages:
        lines += ["Messages", "--------", ""]
        lines += [f"- ``{bench}`` at ``{name}``: {text}" for name, bench, text in messages]
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 tools/crossings.py",
        description="Writes the crossings page from the signoff sim runs that make crossings "
                    "leaves. Every row and status is taken from the tables that signoff wrote, "
                    "so nothing is judged here.")
    parser.add_argument("config", help="the configuration that adds the crossings (crossings/coolina.toml)")
    parser.add_argument("runs", type=pathlib.Path,
                        help="folder with a run folder a crossing (NAME/spec/table.md), its printout "
                             "(NAME.log) and, where the target timed the runs, cpu.txt")
    parser.add_argument("crossings", nargs="+", metavar="NAME", help="the crossings, in the page's order")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc" / "crossings.rst",
                        help="the page to write (default: doc/crossings.rst)")
    arguments = parser.parse_args(argv)

    cpu_file = arguments.runs / "cpu.txt"
    cpu = None
    if cpu_file.is_file():
        seconds = sum(float(value) for value in cpu_file.read_text().split()[-2:])
        cpu = f"{seconds:.0f} s"
    try:
        text = document(arguments.config, arguments.runs, arguments.crossings, cpu)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    arguments.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
