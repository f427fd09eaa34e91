import importlib.util
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "crossings/coolina.toml"
SPEC = importlib.util.spec_from_file_location("crossings", ROOT / "tools" / "crossings.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
ROWS = ("folding_current", "headroom_margin")


def abouts():
    _, specs = crossings.load_config(CONFIG)
    return {spec["name"]: spec["about"] for spec in specs if spec["name"] in ROWS}


def crossing_run(runs, name, folding, margin):
    """One crossing's folder as signoff sim leaves it, with the headroom bench's two rows."""
    about = abouts()
    spec = runs / name / "spec"
    spec.mkdir(parents=True)
    lines = [f"| {about['folding_current']} | at least 1.2 | {folding[0]:.5g} |  | {name} | "
             f"{folding[0]:.5g} | {folding[1]:.5g} | {'met' if folding[0] >= 1.2 else 'missed'} |",
             f"| {about['headroom_margin']} | at least 0.05 | {margin:.5g} | V | {name} | "
             f"{margin:.5g} | {margin:.5g} | met |"]
    (spec / "table.md").write_text(HEADER + "\n".join(lines) + "\n")
    values = ["row,where,value,unit,netlist"]
    values += [f"folding_current,{name},{value},,layout" for value in folding]
    values += [f"headroom_margin,{name},{margin},V,layout"]
    (spec / "values.csv").write_text("\n".join(values) + "\n")
    (runs / f"{name}.log").write_text(
        f"headroom {name}: m14_current_ratio={folding[0]}..{folding[1]}, margin_min_v={margin}, "
        f"f3_vsd_min_v=0.57308..0.5734\n"
        f"row folding_current, met: {folding[0]}\n"
        "Not a sign-off. Schematic of cfia, outbuf, cmfb, bias, lvlshift; runs in x\n")


def test_config_holds_every_crossing_of_the_makefile():
    config = tomllib.loads((ROOT / CONFIG).read_text())
    names = [corner["name"] for corner in config["corner"]]
    line = next(line for line in (ROOT / "Makefile").read_text().splitlines() if line.startswith("CROSSINGS :="))
    assert line.split(":=")[1].split() == names
    assert "fast_cold_3v0_fast_rc" in names


def test_new_crossing_is_tabled(tmp_path):
    crossing_run(tmp_path, "fast_cold_slow_rc", (1.31, 1.45), 0.21)
    crossing_run(tmp_path, "fast_cold_3v0_fast_rc", (1.163, 1.30), 0.117)
    text = crossings.document(CONFIG, tmp_path, ["fast_cold_slow_rc", "fast_cold_3v0_fast_rc"], "12 s")
    lines = text.splitlines()

    start = lines.index("   * - ``fast_cold_3v0_fast_rc``")
    assert [line.split("- ", 1)[1] for line in lines[start + 1:start + 7]] == ["ff", "3.0", "-40", "bcs", "bcs", "1.2"]

    start = lines.index("   * - ``folding_current``")
    assert lines[start + 4:start + 6] == ["     - 1.31 (1.31 to 1.45) met", "     - 1.163 (1.163 to 1.3) **missed**"]
    assert "``headroom.f3_vsd_min_v``" in text
    assert "The simulations took 12 s of CPU time." in text


def test_unknown_crossing_fails(tmp_path):
    crossing_run(tmp_path, "fast_cold_3v0_fast_rc", (1.2, 1.3), 0.1)
    with pytest.raises(crossings.CrossingError):
        crossings.document(CONFIG, tmp_path, ["fast_cold_3v0"], None)


def test_missing_run_fails(tmp_path):
    crossing_run(tmp_path, "fast_cold_slow_rc", (1.31, 1.45), 0.21)
    with pytest.raises(crossings.CrossingError):
        crossings.document(CONFIG, tmp_path, ["fast_cold_slow_rc", "fast_cold_3v0_fast_rc"], None)


def test_garbled_table_fails(tmp_path):
    crossing_run(tmp_path, "fast_cold_3v0_fast_rc", (1.2, 1.3), 0.1)
    table = tmp_path / "fast_cold_3v0_fast_rc" / "spec" / "table.md"
    table.write_text(table.read_text().replace("| at least 0.05 |", "|"))
    with pytest.raises(crossings.CrossingError):
        crossings.document(CONFIG, tmp_path, ["fast_cold_3v0_fast_rc"], None)
