import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "gainctl_cosim.cir"
RTL = ROOT / "rtl" / "gainctl.sv"
PERIOD = 20e-9
LEVEL = 0.6
SIGNALS = ["clk", "rst_n", "sel0", "sel1", "sel2", "sel3", "ready", "en", "pd"]


def read_waves(path):
    rows = [[float(x) for x in line.split()] for line in path.read_text().splitlines() if line.strip()]
    time = [row[0] for row in rows]
    return time, {name: [row[2 * k + 1] for row in rows] for k, name in enumerate(SIGNALS)}


def crossings(time, wave, direction):
    found = []
    for k in range(1, len(wave)):
        low, high = wave[k - 1], wave[k]
        rising = low <= LEVEL < high
        falling = high <= LEVEL < low
        if (direction == "rise" and rising) or (direction == "fall" and falling):
            found.append(time[k - 1] + (LEVEL - low) * (time[k] - time[k - 1]) / (high - low))
    return found


def test_gainctl_cosim(tmp_path):
    for tool in ("make", "iverilog", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed"
    settle = int(re.search(r"parameter int SETTLE_CYCLES = (\d+)", RTL.read_text()).group(1))
    default_wake = int(re.search(r"parameter int WAKE_CYCLES = (\d+)", RTL.read_text()).group(1))
    gap = int(re.search(r"gap=(\d+)", CASE.read_text()).group(1))
    assert gap > settle + 10, f"the case's gap of {gap} clocks does not cover a count of {settle}"
    wake = int(re.search(r"wake=(\d+)", CASE.read_text()).group(1))
    assert 0 < wake < default_wake
    subprocess.run(["make", "rtl"], cwd=ROOT, check=True)
    netlist = (ROOT / "spice" / "coolina.spice").read_text()
    compiled = ROOT / re.search(r'sim_args=\["\$ROOT/([^"]+)"\]', netlist).group(1)
    assert compiled.is_file(), f"{compiled} was not built"

    # The run compiles its own design with the case's short wake count, because the default
    # count would keep the clock running four times as long. ngspice lowers the case of a
    # path in sim_args, so the design is named relative to the run folder, as the sign-off
    # tool does.
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "gainctl", "-P", f"gainctl.WAKE_CYCLES={wake}",
                    "-o", str(tmp_path / "gainctl.vvp"), str(RTL)], check=True)
    netlist = re.sub(r'sim_args=\["[^"]+"\]', 'sim_args=["./gainctl.vvp"]', netlist)
    (tmp_path / "coolina.spice").write_text(netlist)
    shutil.copy(CASE, tmp_path)

    # ngspice only warns on a missing .vvp, then either runs with sel at 0 or hangs
    run = subprocess.run(["ngspice", "-b", CASE.name], cwd=tmp_path, stdin=subprocess.DEVNULL,
                         capture_output=True, text=True, timeout=600)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    for message in ("unable to open", "cannot open", "mismatched", "failed", "error"):
        assert message not in log.lower(), log
    time, waves = read_waves(tmp_path / "gainctl_cosim.txt")

    rise = {name: crossings(time, waves[name], "rise") for name in SIGNALS}
    fall = {name: crossings(time, waves[name], "fall") for name in SIGNALS}
    reset_time = fall["rst_n"][0]
    taps = [f"sel{k}" for k in range(4)]

    # TAP COUNT
    start = rise["sel0"][0] + 1e-9
    closed = [sum(waves[tap][k] > LEVEL for tap in taps) for k in range(len(time)) if time[k] > start]
    assert min(closed) == 1 and max(closed) == 2

    # MAKE BEFORE BREAK
    closings = sorted((t, tap) for tap in taps for t in rise[tap] if start < t < reset_time)
    openings = sorted((t, tap) for tap in taps for t in fall[tap] if t < reset_time)
    assert [tap for _, tap in closings] == ["sel1", "sel2", "sel3", "sel2", "sel1", "sel0", "sel3"]
    # ready falls one clock before the new tap closes, or two when the bits cross different
    # edges, and rises the settling count after the old tap opens
    for t, tap in closings:
        opened, old = next((u, other) for u, other in openings if u > t)
        assert old != tap
        assert abs(opened - t - PERIOD) < 0.02 * PERIOD
        fell = max(u for u in fall["ready"] if u < t)
        assert 0.98 * PERIOD < t - fell < 2.02 * PERIOD
        ready_again = next(u for u in rise["ready"] if u > fell)
        assert abs(ready_again - opened - settle * PERIOD) < 0.02 * PERIOD

    # READY AFTER RESET
    release = next(u for u in rise["clk"] if u > rise["rst_n"][0])
    assert abs(rise["ready"][0] - release - (settle + 1) * PERIOD) < 0.1 * PERIOD

    # POWER-DOWN
    # en falls between clock edges and rises 10 clocks later
    en_fall = fall["en"][0]
    en_rise = rise["en"][0]
    assert len(fall["en"]) == 1 and 9.9 * PERIOD < en_rise - en_fall < 10.1 * PERIOD
    assert rise["pd"] and fall["pd"], "pd never moved"
    assert abs(rise["pd"][0] - en_fall) < 2e-9
    assert next(u for u in fall["ready"] if u > en_fall - 1e-9) - en_fall < 2e-9
    # pd falls on the second clock after en rises, after the synchroniser, and ready rises
    # the wake count later
    sync_edge = [u for u in rise["clk"] if u > en_rise][1]
    assert len(rise["pd"]) == 1 and len(fall["pd"]) == 1
    assert 0 < fall["pd"][0] - sync_edge < 0.1 * PERIOD
    ready_again = next(u for u in rise["ready"] if u > en_fall)
    assert abs(ready_again - fall["pd"][0] - wake * PERIOD) < 0.02 * PERIOD
    awake = [waves["pd"][k] for k in range(len(time)) if time[k] > reset_time - 1e-9 or
             (time[k] > rise["rst_n"][0] and (time[k] < en_fall or time[k] > fall["pd"][0] + 1e-9))]
    assert max(awake) < 0.1, "pd high outside the power-down"

    # RESET WITH THE CLOCK STOPPED
    assert rise["clk"][-1] < reset_time - 5 * PERIOD
    assert next(u for u in rise["sel0"] if u > reset_time) - reset_time < 2e-9
    assert next(u for u in fall["sel3"] if u > reset_time) - reset_time < 2e-9
    assert next(u for u in fall["ready"] if u > reset_time) - reset_time < 2e-9
    assert waves["sel0"][-1] > LEVEL
    assert all(waves[tap][-1] < 0.1 for tap in taps[1:])
    assert waves["pd"][-1] < 0.1
