# coolina

coolina is a programmable-gain instrumentation amplifier IP on IHP SG13G2 for a differential piezo
vibration or acoustic-emission sensor, 100 Hz to 1 MHz. It is a current-feedback amplifier built
on npn13G2 super emitter-followers. Each bipolar runs at a fixed emitter and collector current,
hv pMOS devices fold the signal current, and rsil resistors set the gain as RL/RD, selectable as
1, 2, 5 or 10 by two pins. It runs from 3.0 to 3.6 V over -40 to 105 C and draws about 1.3 mW.

```
             +------------------- core -------------------+
 inp --------| Q1 --e1--[tap sw]--+ RD string +--[tap sw]--e2-- Q2 |-------- inn
             |  |                 a1         a2               |   |
             |  c1--KC1--x1--M1/M3 (copy)      M2/M4--x2--KC2--c2 |
             |               |                   |              |
             |              b1 ------- RL ------ b2             |
             +---------------|-------------------|--------------+
                   Q3--KC3--y1                 y2--KC4--Q4
                    |        |                   |        |
                 outbuf: source followers ---> outp      outn
                             cmfb: (outp+outn)/2 against avdd/2 -> F3B, F4B
 gain[1:0] -> gainctl -> sel[3:0] -> lvlshift x4 -> tap switches
 bias: resistor-set beta multiplier with start-up -> vbn vbp vbpw vcn1 vcn3 vcp
```

## Results

The core (Q1, Q5, Q2, M1 to M4, the gain string and RL) is drawn in KLayout from the kit's
PCells (`layout/core.py`, 154 x 161 um), passes the kit's DRC and matches its schematic in LVS
(`signoff run signoff/core.toml`). CI judges every row with the core extracted
(`signoff run signoff/coolina.toml`); the same configuration run with `-D view=schematic
-D core_layout=` gives the schematic figures, and is not in CI yet.

The schematic figures below come from `signoff sim signoff/coolina.toml BENCH --corner C
--samples 0` on this revision. `signoff/pending` lists every row that is not yet met or not yet
built, with its figures, and the CI run prints the extracted ones.

| row | limit | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| input noise at 1 kHz, gain 10 (nV/rtHz) | at most 20 | 14.3 | 11.2 | 20.5 | 18.2 |
| input noise at 100 Hz, gain 10 (nV/rtHz) | at most 60 | 40.1 | 30.0 | 58.7 | 53.2 |
| worst gain error at 10 kHz, four settings (dB) | at most 0.1 | 0.034 | 0.034 | 0.046 | 0.172 |
| -3 dB bandwidth, gain 10, 5 pF (MHz) | at least 2 | 3.36 | 3.25 | 2.38 | 3.56 |

Noise at slow_hot and the gain error at fast_hot miss their limits on this revision. Every
corner now has a true DC operating point, reached by Newton from hints of its corner, where
the first circuit found none at slow_cold.

## Use

Two commands on a fresh machine, from the project root:

| command | what it does |
|---|---|
| `make gains` | builds the logic and runs the whole amplifier with gainctl from a supply ramp through gains 1, 2, 5 and 10 at typical, printing the error of each gain |
| `make test` | draws the core, runs the pytest cases of the measurements and the logic, then `signoff run` on `signoff/coolina.toml` with the core extracted and on `signoff/core.toml` |

`.ci/run` installs what the tests need and runs `make test`.

## Tools

The project needs ngspice 45 with XSPICE d_cosim, Icarus Verilog, Python 3 with numpy and scipy,
and `signoff`, the project's sign-off tool. Only a run whose last line reads `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

## Layout of the sources

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block: core, cfia, outbuf, cmfb, bias, lvlshift; `amp.spice` and `coolina.spice` join them; `nodesets.py` writes the operating-point hints in `amp.spice` |
| `layout/` | `core.py`, the KLayout script that draws the core (`make layout`) |
| `rtl/` | `gainctl.sv`, the gain controller |
| `bench/` | ngspice testbenches, one a row of the specification, and the sensor fixture |
| `measure/` | Python measurements: SFDR, loop margin, gain errors, noise budget, system gain |
| `tests/` | pytest cases; inputs we wrote are in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes and the design review table |
