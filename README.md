# coolina

coolina is a programmable-gain instrumentation amplifier IP on IHP SG13G2 for a differential piezo
vibration or acoustic-emission sensor, 100 Hz to 1 MHz. It is a current-feedback amplifier built
on npn13G2 super emitter-followers. Each bipolar runs at a fixed emitter and collector current,
hv pMOS devices fold the signal current, and rsil resistors set the gain as RL/RD, selectable as
1, 2, 5 or 10 by two pins. It runs from 3.0 to 3.6 V over -40 to 105 C, draws about 1.40 mW, and under 1 uA with `en` low.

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
                             cmfb: (outp+outn)/2 against avdd/2 -> F3B, F4B; vcm -> KC3, KC4
 gain[1:0] -> gainctl -> sel[3:0] -> lvlshift x4 -> tap switches
 en --------> gainctl -> pd -------> lvlshift ---> power-down holds in every block
                         dvdd detector, one for the five level shifters
 bias: rppd-set bandgap current with start-up -> vbn vbp vbpw vcp
```

| pin | direction | domain | use |
|---|---|---|---|
| inp, inn | input | avdd | sensor inputs, biased at 1.65 V outside |
| outp, outn | output | avdd | differential output about avdd/2, 0.8 Vpp full scale, 5 pF |
| gain[1:0] | input | dvdd | gain 1, 2, 5 or 10 |
| clk | input | dvdd | control clock, up to 50 MHz |
| rst_n | input | dvdd | asynchronous reset to gain 1 |
| en | input | dvdd | high to run; low powers the amplifier down at once |
| ready | output | dvdd | the selected gain has settled and the amplifier is awake |
| avdd, dvdd, vss | supply | | 3.0 to 3.6 V, 1.08 to 1.32 V, ground |

## Results

The core (the four 10-emitter units of Q1 and of Q2 interdigitated around the replica Q5, M1
to M4, the gain string and RL) is drawn in KLayout from the kit's PCells (`layout/core.py`,
160.1 x 196.2 um, 31404 um2). It passes the kit's DRC and matches its schematic in LVS, and its
bandwidth row is met at every corner with the core extracted.

CI runs `signoff/coolina.toml` twice, with the core extracted and on the schematic
(`-D view=schematic -D core_layout= -D core_extracted=`), and `signoff/core.toml`; the other
blocks are schematic in both. In the clean-clone CI run at 177d807 `signoff/core.toml` gave
`SIGNOFF PASS`, and both views of `signoff/coolina.toml` gave `SIGNOFF OPEN`, because the
project's row of 72 dB SFDR at 300 kHz is not met and stands in `signoff/pending`. Every other
row is met. The figures below are the worst over the four corners (tt; ss, 3.0 V, -40 C; ss,
3.0 V, 105 C; ff, 3.6 V, 105 C) from that run. The datasheet (`doc/datasheet.rst`) gives min,
typ and max of every row from the same run.

| row | limit | extracted | schematic | where |
|---|---|---|---|---|
| input noise at 1 kHz, gain 10, 100 Ohm per input | at most 20 nV/rtHz | 17.62 nV/rtHz | 17.62 nV/rtHz | slow_hot |
| input noise at 100 Hz, gain 10 | at most 60 nV/rtHz | 43.2 nV/rtHz | 43.2 nV/rtHz | slow_hot |
| input noise at 1 kHz, gain 10, bench sensor, typical | at most 40 nV/rtHz | 35.4 nV/rtHz | 35.4 nV/rtHz | tt |
| input noise at 1 kHz, gain 10, bench sensor | at most 80 nV/rtHz | 57.7 nV/rtHz | 57.8 nV/rtHz | slow_hot |
| worst gain error at 10 kHz, four settings | at most 0.1 dB | 0.019 dB | 0.018 dB | slow_cold |
| -3 dB bandwidth, gain 10, 5 pF | at least 2 MHz | 2.65 MHz | 2.61 MHz | slow_hot |
| SFDR, 37.4 mVpp at 10 kHz, gain 10 | at least 72 dB | 92.2 dB | 92.1 dB | slow_hot |
| SFDR, 37.4 mVpp at 300 kHz, gain 10 (pending) | at least 72 dB | 64.7 dB | 64.4 dB | slow_hot |
| CMRR at 10 kHz, gain 10, 30 mismatch samples | at least 70 dB | 88.6 dB | 92.3 dB | tt sample 29; tt sample 25 |
| worst gain error, 30 mismatch samples | at most 0.1 dB | 0.055 dB | 0.092 dB | tt sample 28; tt sample 25 |
| supply power | at most 1.5 mW | 1.402 mW | 1.402 mW | tt |
| inner loop phase margin, gain 1 | at least 50 (project 60) deg | 63.1 deg | 64.8 deg | slow_hot |
| common-mode loop phase margin, gain 1 | at least 50 deg | 69.2 deg | 69.1 deg | slow_cold |
| differential loop phase margin, gain 1 | at least 50 (project 60) deg | 77.8 deg | 77.7 deg | fast_hot |
| output followers' pole over the differential crossing | at least 3 | 3.79 | 3.79 | fast_hot |
| master current after a 10 us ramp | 0.98 to 1.02 | 1.0001 | 1.0001 | fast_hot |
| highest npn13G2 VCE, settled, full scale | at most 1.3 V | 0.94 V | 0.94 V | slow_cold |
| highest npn13G2 VCE during start-up, three supply sequences | at most 1.3 V | 0.85 V | 0.85 V | slow_cold |
| highest npn13G2 VCE from a cold power-up | at most 1.3 V | 0.83 V | 0.83 V | slow_cold |
| avdd current in power-down, typical | at most 1 uA | 0.59 uA | 0.47 uA | tt |
| avdd current in power-down | at most 10 uA | 0.65 uA | 0.52 uA | fast_hot |
| wake-up from pd's fall to 0.1 dB at 100 kHz, gain 10 | at most 50 us | 7.0 us | 7.0 us | slow_cold |
| wake-up count of 20 us at 50 MHz over the wake-up | at least 0 | 13.0 us | 13.0 us | slow_cold |
| highest npn13G2 VCE through power-down entry and exit | at most 1.3 V | 0.84 V | 0.84 V | slow_cold |
| current of the shared dvdd detector | at most 1 uA | 0.31 uA | 0.31 uA | fast_hot |
| M1 to M4 idle over the full-scale peak | at least 1.2 | 1.46 | 1.46 | slow_cold |
| whole circuit with its logic, worst gain error | at most 0.1 dB | 0.022 dB | 0.022 dB | slow_hot; slow_cold |
| model against transistors, SFDR at 10 kHz | at most 3 dB apart | 0.44 dB | 0.42 dB | slow_cold |
| model against transistors, SFDR at 100 kHz | at most 3 dB apart | 0.18 dB | 0.18 dB | slow_cold |
| model against transistors, SFDR at 300 kHz | at most 3 dB apart | 0.13 dB | 0.13 dB | slow_cold |
| model against transistors, SFDR at 10 kHz, full scale | at most 3 dB apart | 0.23 dB | 0.23 dB | fast_hot |
| SFDR at 100 kHz, model (stretch) | at least 75 dB | 73.8 dB | 73.6 dB | slow_hot |
| 50 MHz gain change: ready after 0.1 % settling | ready later | 0.97 us later | 0.97 us later | slow_hot upward=1 |
| 50 MHz gain change: gain error after ready | at most 0.1 dB | 0.028 dB | 0.028 dB | slow_hot upward=1 |
| PSRR at 10 kHz, 30 mismatch samples | at least 70 dB | 91.9 dB | 95.2 dB | tt sample 29; tt sample 23 |
| output offset at gain 10, 30 mismatch samples | within 100 mV | -56.0 mV | 39.7 mV | tt sample 9; tt sample 6 |
| logic bench against its reference model: failures; reset test: unknowns | none | 0; 0 | 0; 0 | |
| gainctl after the stock flow: routing and antenna violations; worst slack, slow and fast, 5 % derate | none; at least 0 | 0; 0.099 ns | 0; 0.099 ns | fast hold |

Every op-based bench counts the analyses on a dead or false operating point, and none is
found at any corner or sample in either view. The base-current cancellation leaves at most
5.9 nA in a bias resistor (limit 10), the replica's VCE is within 0.068 V of Q1's (limit 0.1),
the output common mode is within 2.3 mV of avdd/2 without mismatch (limit 10, and -13.7 to 9.6 mV
over the 30 samples), and every current source, sink and cascode keeps 0.087 V or more
over its VDsat. Six planted faults are caught in CI: a gain tap wired to the wrong resistor
unit in the layout (LVS), M3's cascode drawn at a quarter of its width (the M3 to M1 copy row),
F3B and F4B drawn at a sixteenth of their gate area (the 100 Hz noise row), the output buffer
left at the sizes it had before Cy came down (the follower pole row) and the settling count
loaded one clock early and ready taken from the raw `en` (the logic bench, twice). That CI run
took 1809 s of wall time and 206 min of CPU on 8 cores, with `make ranges` running at low
priority beside it, against an aim of 30 minutes and about 150 CPU-minutes (see the design
notes, CI time with the power-down mode).

Power-down (`en` low) leaves 0.47 to 0.65 uA from avdd in the same run, most of it the shared
dvdd detector and the simulator's 10 GOhm shunt on every node, and the amplifier wakes to
within 0.1 dB of its gain in at most 7 us, with the inputs held within 2 mV of the sensor's
bias. The wake-up count of 1000 clocks (20 us at 50 MHz) leaves 13 us over the slowest wake-up.

The fitted model puts the SFDR at 37.4 mVpp below 72 dB above 144 kHz at tt, 158 kHz at
slow_cold, 120 kHz at slow_hot and 126 kHz at fast_hot (`make sfdr-sweep` at 80d30bb,
`doc/sfdr_sweep.csv`), and the transistors agree within 0.43 dB at every compared point. The
third harmonic there comes from the input followers' VBE, which follows Q1's collector current
as it charges the gates of M1 and M3, and no loop corrects it. The project's row of 72 dB at
300 kHz is therefore not met and stands in `signoff/pending` (64.4 dB at slow_hot).

### Corner crossings

`make crossings` at 80d56de ran nine benches at five crossings of the ranges outside CI, with
the core extracted, and `doc/crossings.rst` tables every figure. Every row was met at every
crossing. Only the 100 Hz noise stretch row missed at slow_hot_fast_rc (40.5 nV/rtHz against
40). The new crossing (ff, 3.0 V, -40 C, best-case passives) gives `folding_current` 1.42, where
the revision with rppd-set sinks gave 1.16.

## Use

These commands run on a fresh machine, from the project root:

| command | what it does |
|---|---|
| `make gains` | builds the logic, the Verilog-A model and the extracted core, and runs the whole amplifier with gainctl from a supply ramp through gains 1, 2, 5 and 10 at typical, printing the error of each gain |
| `make logic` | runs the self-checking testbench and the reset test of gainctl in Icarus, printing the failed checks and the unknown outputs |
| `make flow` | takes `rtl/gainctl.sv` through the stock OpenROAD flow on ihp-sg13g2 to a routed, filled layout in `build/flow`, and prints its routing and antenna violations and its worst slack over the slow and fast corners with a 5 % derate (the bench `flow`) |
| `make crossings` | runs each block's shortest benches at five crossings of the ranges, which CI does not run, and writes `doc/crossings.rst` |
| `make ranges` | sweeps the sensor's bias and the differential input at gains 1 and 10 at the four corners with the core extracted, outside CI, and writes the input common-mode and output linear ranges to `doc/input_range.csv`, `doc/input_range_points.csv` and `doc/output_range.csv` |
| `make sfdr-sweep` | fits the Verilog-A model at the four corners through the model bench (schematic), runs it from 100 Hz to 1 MHz at gain 10 at 37.4 mVpp and at full scale, and writes `doc/sfdr_sweep.csv`, the model bench's own transistor points in `doc/sfdr_sweep_transistors.csv`, and `doc/sfdr_sweep.png` |
| `make datasheet` | writes the datasheet's tables and plots from the runs that `make test` leaves in `build/signoff` and from the sweep |
| `make test` | draws the core, runs the pytest cases of the measurements and the logic, then `signoff run` on `signoff/coolina.toml` with the core extracted and on the schematic, and on `signoff/core.toml` |

`.ci/run` installs what the tests need, then runs `make gains` and `make test` on its clean
checkout. Every measurement in `measure/`, `tools/crossings.py`, `tools/logic.py`,
`doc/datasheet.py`, `tools/sfdr_sweep.py`, `tools/ranges.py` and `spice/nodesets.py` describes its inputs and figures under `--help`
(for example `python3 -m measure.gain --help`).

## Tools

The project needs ngspice 45 with XSPICE d_cosim, Icarus Verilog, OpenVAF (the Verilog-A
model), OpenROAD-flow-scripts with Yosys and OpenROAD (the flow of gainctl, from `$FLOW_HOME`),
Python 3 with numpy and scipy, and `signoff`, the project's sign-off tool. `make sfdr-sweep` and
`make datasheet` also need matplotlib. Only a run whose last line reads `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

## Layout of the sources

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block: core, cfia, outbuf, cmfb, bias, lvlshift, dvdd_detect; `amp.spice` and `coolina.spice` join them; `nodesets.py` writes the operating-point hints in `amp.spice` |
| `layout/` | `core.py`, the KLayout script that draws the core (`make layout`) |
| `rtl/` | `gainctl.sv`, the gain controller |
| `tb/` | the self-checking testbench and the reset test of gainctl |
| `model/` | `coolina.va`, the Verilog-A model |
| `flow/` | the stock OpenROAD flow's configuration, constraints and report script for gainctl (`make flow`) |
| `bench/` | ngspice testbenches, one a row of the specification, and the sensor fixture |
| `measure/` | Python measurements: SFDR, loop margin, gain errors, noise budget, system gain, gain-change settling, dead or false operating points, and the model bench that fits the Verilog-A model |
| `tests/` | pytest cases; inputs we wrote are in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the datasheet (`datasheet.rst`, whose tables and plots `datasheet.py` writes), design notes, the design review table, the crossings page and the SFDR sweep |
| `crossings/` | the configuration that adds the crossings to the locked corners |
| `tools/` | `crossings.py`, which writes the crossings page from the runs; `sfdr_sweep.py`, which runs the fitted model across the band; `ranges.py` and its configuration `ranges.toml`, which write the signal ranges; `logic.py`, which runs the logic's benches |
