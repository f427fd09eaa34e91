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

Every figure below is from the schematic (no block is drawn yet), at the typical corner
(tt, 3.3 V, 27 C), from `signoff run signoff/coolina.toml` on this revision. The same run covers
slow_cold, slow_hot and fast_hot, and `signoff/pending` lists every row that is not yet met or
not yet built, with its figures at the other corners.

| row | limit | schematic, tt | bench |
|---|---|---|---|
| input noise at 1 kHz, gain 10 | at most 20 nV/rtHz | 14.0 nV/rtHz | noise |
| input noise at 100 Hz, gain 10 | at most 60 nV/rtHz | 38.8 nV/rtHz | noise |
| worst gain error at 10 kHz, four settings | at most 0.1 dB | 0.035 dB | gain |
| -3 dB bandwidth, gain 10, 5 pF | at least 2 MHz | 2.76 MHz | bw |
| SFDR, 37.4 mVpp at 10 kHz, gain 10 | at least 72 dB | 94.0 dB | sfdr |
| supply power | at most 1.5 mW | 1.27 mW | power |
| inner loop phase margin, gain 1 | at least 50 deg | 75 deg | loop_inner |
| common-mode loop phase margin, gain 1 | at least 50 deg | 80 deg | loop_cm |
| differential loop phase margin, gain 1 | at least 50 deg | 84 deg | loop_diff |
| master current after a 10 us ramp | 0.98 to 1.02 of working value | 1.000 (every corner) | startup |
| highest npn13G2 VCE, settled, full scale | at most 1.3 V | 0.85 V | headroom |
| whole circuit with its logic, worst gain error | at most 0.1 dB | 0.035 dB (0.045 dB worst corner) | system |

CMRR is run over 30 fixed-seed mismatch samples at typical. The samples whose operating point
converges give 93 dB or more against 70 dB, but 6 samples do not converge, so the row is open.
At slow_cold no AC operating point converges yet, although the whole circuit starts and meets
its gain there from a supply ramp. These rows, the start-up VCE of Q3 and Q4, and the parts not
built yet are listed in `signoff/pending` with their reasons.

## Use

Two commands on a fresh machine, from the project root:

| command | what it does |
|---|---|
| `make gains` | builds the logic and runs the whole amplifier with gainctl from a supply ramp through gains 1, 2, 5 and 10 at typical, printing the error of each gain |
| `make test` | runs the pytest cases of the measurements and the logic, then `signoff run` on `signoff/coolina.toml` |

`.ci/run` installs what the tests need and runs `make test`.

## Tools

The project needs ngspice 45 with XSPICE d_cosim, Icarus Verilog, Python 3 with numpy and scipy,
and `signoff`, the project's sign-off tool. Only a run whose last line reads `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

## Layout of the sources

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block: core, cfia, outbuf, cmfb, bias, lvlshift; `amp.spice` and `coolina.spice` join them |
| `rtl/` | `gainctl.sv`, the gain controller |
| `bench/` | ngspice testbenches, one a row of the specification, and the sensor fixture |
| `measure/` | Python measurements: SFDR, loop margin, gain errors, noise budget, system gain |
| `tests/` | pytest cases; inputs we wrote are in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes and the design review table |
