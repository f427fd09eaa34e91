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
 bias: rppd-set bandgap current with start-up -> vbn vbp vbpw vcn3 vcp
```

## Results

The core (Q1, Q5, Q2, M1 to M4, the gain string and RL) is drawn in KLayout from the kit's
PCells (`layout/core.py`, 154 x 161 um). It passes the kit's DRC and matches its schematic in
LVS, and its bandwidth row is met at every corner with the core extracted
(`signoff run signoff/core.toml`: 3.34 tt, 3.46 slow_cold, 2.27 slow_hot, 3.25 fast_hot MHz).

CI runs `signoff/coolina.toml` twice, with the core extracted and on the schematic
(`-D view=schematic -D core_layout= -D core_extracted=`). The figures below are the worst over
the four corners (tt; ss, 3.0 V, -40 C; ss, 3.0 V, 105 C; ff, 3.6 V, 105 C) from
`signoff run signoff/coolina.toml` in the clean-clone CI run of 99e5bd3 (same circuit as this
revision), with the core extracted; the other blocks are schematic. `signoff/pending` lists every row that is not yet met or not yet
built.

| row | limit | worst, core extracted | where |
|---|---|---|---|
| input noise at 1 kHz, gain 10 | at most 20 nV/rtHz | 19.49 nV/rtHz | slow_hot |
| input noise at 100 Hz, gain 10 | at most 60 nV/rtHz | 54.1 nV/rtHz | slow_hot |
| worst gain error at 10 kHz, four settings | at most 0.1 dB | 0.063 dB | fast_hot |
| -3 dB bandwidth, gain 10, 5 pF | at least 2 MHz | 2.27 MHz | slow_hot |
| SFDR, 37.4 mVpp at 10 kHz, gain 10 | at least 72 dB | **65.7 dB** (94.0 at tt) | fast_hot |
| CMRR at 10 kHz, gain 10, 30 mismatch samples | at least 70 dB | 89.9 dB | tt, sample 5 |
| supply power | at most 1.5 mW | 1.31 mW | tt |
| phase margins at gain 1: inner, common-mode, differential | at least 50 deg | 71.9, 78.8, 83.0 deg | |
| master current after a 10 us ramp | 0.98 to 1.02 | 1.0004 | fast_hot |
| highest npn13G2 VCE, settled, full scale | at most 1.3 V | 0.75 V | tt |
| highest npn13G2 VCE during start-up, three supply sequences | at most 1.3 V | 1.17 V | slow_cold |
| highest npn13G2 VCE from a cold power-up | at most 1.3 V | **1.43 V** | tt |
| whole circuit with its logic, worst gain error | at most 0.1 dB | 0.079 dB | fast_hot |

The two start-up rows come from `signoff sim` runs of the start-up and recovery benches on
this revision, with the core extracted.

Over 30 mismatch samples at tt, 29 meet the gain row and one finds no operating point. The
base-current cancellation leaves at most 15.8 nA in a bias resistor (limit 10), the replica's
VCE is up to 0.49 V from Q1's (limit 0.1), and the output common mode is up to 16 mV from
avdd/2 (limit 10), each at fast_hot. Two planted faults are caught in CI: a gain tap wired to
the wrong resistor unit in the layout (LVS) and M3's cascode drawn at a quarter of its width
(the M3 to M1 copy row).

### Corner crossings

`make crossings CROSSINGS_OUT=/tmp/cross/make2` at d28922b ran nine benches at the four
crossings of the ranges outside CI, with the core extracted, and `doc/crossings.rst` tables
every figure. The replica's VCE (0.27 V), the output common mode (14.5 mV), the residual base
current (10.0004 nA, limit 10) and the start-up VCE (1.94 V) miss there, and at the two cold
3.6 V crossings the operating-point hints fail, so the gain and headroom rows are not measured.

## Use

Three commands on a fresh machine, from the project root:

| command | what it does |
|---|---|
| `make gains` | builds the logic and runs the whole amplifier with gainctl from a supply ramp through gains 1, 2, 5 and 10 at typical, printing the error of each gain |
| `make crossings` | runs each block's shortest benches at the four crossings of the ranges, which CI does not run, and writes `doc/crossings.rst` |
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
| `measure/` | Python measurements: SFDR, loop margin, gain errors, noise budget, system gain, dead or false operating points |
| `tests/` | pytest cases; inputs we wrote are in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, the design review table and the crossings page |
| `crossings/` | the configuration that adds the crossings to the locked corners |
| `tools/` | `crossings.py`, which writes the crossings page from the runs |
