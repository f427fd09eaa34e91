import os

import numpy as np

from measure.ngspice_data import MeasureError

INPUT_CM = 1.65
INPUT_CM_LIMIT = 0.1
OUTPUT_CM_LIMIT = 0.1  # from avdd/2
GAIN_LIMIT = 0.2  # relative to the setting

# A deck writes the header once, then a line for every analysis with the DC common modes of
# that analysis's own operating point. The setting is the nominal gain, or - for an analysis
# that measures no gain (a loop probe).
#     echo "analysis setting input_cm_v output_cm_v avdd_v" > levels.txt
#     echo "g10 10 $&input_cm_v $&output_cm_v $&avdd_v" >> levels.txt
HEADER = ["analysis", "setting", "input_cm_v", "output_cm_v", "avdd_v"]


def read_levels(path):
    """Return {analysis: (setting or None, input_cm_v, output_cm_v, avdd_v)} in file order."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle.read().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None
    if not lines or lines[0] != HEADER:
        raise MeasureError(f"{path}: the first line must name {' '.join(HEADER)}")
    if len(lines) < 2:
        raise MeasureError(f"{path}: holds no analysis")

    levels = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, the header names {len(HEADER)}")
        name = fields[0]
        if name in levels:
            raise MeasureError(f"{path}:{number}: analysis {name} appears twice")
        try:
            setting = None if fields[1] == "-" else float(fields[1])
            values = [float(field) for field in fields[2:]]
        except ValueError:
            raise MeasureError(f"{path}:{number}: {' '.join(fields[1:])} are not all numbers") from None
        if not np.all(np.isfinite(values)) or (setting is not None and setting <= 0):
            raise MeasureError(f"{path}:{number}: a level is not finite or the setting is not positive")
        levels[name] = (setting, *values)
    return levels


def faults(setting, input_cm, output_cm, avdd, gain=None):
    """Reasons for which one analysis's point is dead or false, empty when it is live."""
    found = []
    if abs(input_cm - INPUT_CM) > INPUT_CM_LIMIT:
        found.append(f"input common mode {input_cm:.3f} V")
    if abs(output_cm - avdd / 2) > OUTPUT_CM_LIMIT:
        found.append(f"output common mode {output_cm:.3f} V with avdd at {avdd:.2f} V")
    if setting is not None and abs(gain / setting - 1) > GAIN_LIMIT:
        found.append(f"gain {gain:.4g} at setting {setting:g}")
    return found


def dead_analyses(levels, gains):
    """gains holds the measured gain magnitude of every analysis that has a setting."""
    missing = set(gains) - set(levels)
    if missing:
        raise MeasureError(f"levels.txt has no line for {', '.join(sorted(missing))}")
    reasons = {}
    for name, (setting, input_cm, output_cm, avdd) in levels.items():
        if setting is not None and name not in gains:
            raise MeasureError(f"analysis {name} has a setting but no measured gain")
        found = faults(setting, input_cm, output_cm, avdd, gains.get(name))
        if found:
            reasons[name] = found
    return len(reasons), reasons


def run_folder(data_file):
    # Outside signoff the levels are read beside the data file
    return os.environ.get("SIGNOFF_DIR") or os.path.dirname(os.path.abspath(data_file))


def level_figures(folder, gains):
    """dead_analyses of the run in folder, with a # line for every dead analysis."""
    count, reasons = dead_analyses(read_levels(os.path.join(folder, "levels.txt")), gains)
    for analysis, found in reasons.items():
        print(f"# dead {analysis}: {', '.join(found)}")
    return {"dead_analyses": count}


def write_levels(path, rows):
    """rows of (analysis, setting or None, input, output, avdd)."""
    with open(path, "w") as handle:
        handle.write(" ".join(HEADER) + "\n")
        for name, setting, *values in rows:
            handle.write(" ".join([name, "-" if setting is None else f"{setting:g}"]
                                  + [f"{value:g}" for value in values]) + "\n")
