import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import gainstep  # noqa: E402
from measure.ngspice_data import write  # noqa: E402
import printed  # noqa: E402

FREQUENCY = 100e3
STEP = 10e-9
DVDD = 1.2


def record(path, settle_tau=100e-9, ready_delay=2.6e-6, ready_falls=True, swapped=False):
    """Gain 1 to 10 at 10 us and back at 40 us, an exponential settling after each change."""
    time = np.arange(int(round(70e-6 / STEP)) + 1) * STEP
    tone = 0.0187 * np.sin(2 * np.pi * FREQUENCY * time)
    changes = [(10e-6, 10.0), (40e-6, 1.0)]
    gain = np.ones_like(time)
    ready = np.full_like(time, DVDD)
    code = np.zeros_like(time)
    for start, nominal in changes:
        after = time >= start
        previous = gain[np.searchsorted(time, start) - 1]
        gain[after] = nominal + (previous - nominal) * np.exp(-(time[after] - start) / settle_tau)
        code[after] = DVDD if nominal == 10 else 0
        low = (time >= start + 60e-9) & (time < start + ready_delay)
        if ready_falls:
            ready[low] = 0
    output = gain * tone
    if swapped:
        output = tone
    write(path, "time", time, {"v(inp,inn)": tone, "v(outp,outn)": output, "v(ready)": ready,
                               "v(gain0)": code, "v(gain1)": code})
    return path


def run(capsys, path):
    return printed.figures(capsys, gainstep.main, "--freq", "100e3", "--periods", "1", str(path))[0]


def test_settling_of_known_time_constant(tmp_path, capsys):
    # From gain 1 to 10 the error is 0.9 of the new tone times exp(-t/tau), so its envelope
    # meets 0.1 % at tau ln(900). The residual also carries the tone's phase, so the last
    # stray point can come a little earlier than the envelope's crossing.
    figures = run(capsys, record(tmp_path / "gainstep.dat"))
    envelope = 0.1 * np.log(900)
    assert envelope - 0.15 < figures["settle_us_1"] <= envelope + 0.01
    assert abs(figures["ready_us_1"] - 2.6) < 0.02
    assert figures["ready_margin_us"] > 1.5
    assert abs(figures["ready_gain_err_db"]) < 0.01


def test_ready_before_settling_gives_a_negative_margin(tmp_path, capsys):
    figures = run(capsys, record(tmp_path / "gainstep.dat", settle_tau=1e-6, ready_delay=2e-6))
    assert figures["ready_margin_us"] < 0
    assert figures["ready_gain_err_db"] > 0.1


def test_ready_that_never_falls_fails(tmp_path, capsys):
    assert "ready does not rise" in printed.fails(
        capsys, gainstep.main, "--freq", "100e3", "--periods", "1",
        str(record(tmp_path / "gainstep.dat", ready_falls=False)))


def test_missing_record_fails(tmp_path, capsys):
    assert printed.fails(capsys, gainstep.main, "--freq", "100e3", "--periods", "1",
                         str(tmp_path / "none.dat"))
