Design notes
============

These notes keep each failure met while the first transistor circuit was brought up, with its
cause and the fix. Figures are schematic, typical corner, from ``signoff sim`` runs of the bench
named.

Where the netlist differs from the plan
---------------------------------------

- The core has four more ports, d1 to d4, the drains of M1 to M4. Their cascodes stay in cfia
  as planned, and the gain bench reads the M1 and M3 currents there.
- ``amp`` is ``amp_open`` with each loop break joined. ``amp_open`` brings out both sides of
  x1, x2, d1 to d4, y1, y2 and ctl for the loop and gain benches.
- F3 and F4 are each split into a fixed part on the wide pMOS reference (16 uA) and a part on
  the CMFB output (4 uA), so the common-mode loop trims only the smaller current.
- KC3 and KC4 take their gate from a divider at 0.8 avdd, not from a vss-referred voltage,
  because Q3's emitter follows the output common mode at avdd/2. KC1 and KC2 are referred to
  vss as planned.
- Every npn13G2 is the five-terminal model with its thermal node on vss, and the follower
  dummies are left out of the schematic (see below).

Gain fell with the gain setting
-------------------------------

The first cut gave 0.018, -0.048, -0.089 and -0.104 dB at gains 1, 2, 5 and 10 (gain bench).
The emitter sinks S1 to S4 had W/L of 130/4 um and about 0.55 MOhm of output resistance. A sink
on b1 takes a current that follows the output, which shunts RL and lowers the gain by
RL/(2 ro). The sink on e1 raises it by RD/(2 ro). At gain 1 the two cancel, at gain 10 the b-node
term is ten times larger.

- We made every sink and every device mirrored from vbn 16 um long, at the same W/L, so ro is
  about 2.5 MOhm and Vov is unchanged. The errors became -0.004, -0.023, -0.036 and -0.041 dB.
- A cascode on the b-node sinks would do better, but it leaves too little headroom on e1 and b1
  at slow_cold, and the two sinks must keep equal ro for the cancellation at gain 1.

Noise at 1 kHz just above the limit
-----------------------------------

With plain current sources the noise bench gave 20.2 nV/rtHz at 1 kHz and 66 nV/rtHz at 100 Hz.
The budget named F1 and F2 (7.0 nV/rtHz each), M1 to M4 (5.9 each) and F3A, F4A (5.1 each) as the
largest, mostly flicker noise.

- F1 and F2 got 0.3 V of rppd degeneration, copied in the pMOS bias unit so the mirror ratio
  holds.
- M1 to M4 got 0.1 V of rppd degeneration, which also lowers their VT mismatch in the copy. The
  pMOS cascode gate moved 0.1 V down to keep 0.5 V across M1 to M4.
- F3A and F4A went from 2 to 6 um long at the same W/L.

The bench then gave 14.0 nV/rtHz at 1 kHz and 38.8 nV/rtHz at 100 Hz.

Operating point of mismatch samples
-----------------------------------

Many CMRR samples ended with an output that did not respond to the input. ngspice had failed to
find the operating point and had silently used a transient one, in which the 10 ms time constant
of the sensor model leaves the inputs near 0 V. Several causes were found.

- A temporary level shifter made of a bare latch had no defined state to start from. The real
  cell, with its dvdd detector, converges.
- The level shifter first kept the unused hold device at m = 1e-6. Under the mismatch models that
  made ngspice crash. Both holds are now real devices, and the parameter stretches the losing one
  to 20 um.
- npn13G2 dummies with every terminal on vss left internal nodes of the model undefined. The
  dummies are left out of the schematic. Drawn dummies with shorted terminals are dropped by LVS.
- With self-heating on, the kit's thermal node gives NaN at zero current, so a run from a supply
  ramp starts from a false state with the inputs at 0.46 V. Self-heating is off in every
  npn13G2, which changes the junction by under 0.1 K at 20 uA.
- A 10 GOhm rshunt on every node helps the remaining samples.
- Where Newton, gmin and source stepping all fail, ngspice now finds the operating point by a
  transient that ramps the supplies in 10 us and runs 50 ms, five time constants of the
  sensor model. The inputs then settle instead of staying near 0 V.

Some mismatch samples still fail (6 of 30 for CMRR, 13 of 30 for the gain over mismatch), and
at slow_cold no AC operating point converges at all, with ngspice stopping in Q1's model. The
whole circuit does start from a supply ramp at slow_cold and meets its gain there, so the
circuit works and the solution method is at fault. These rows stay open until every sample and
corner converges.

Gain-1 level shifter
--------------------

The gain-1 copy must close its tap while dvdd is absent, the others must open theirs. One cell
serves both through the parameter ``absent_high``, which picks which of two hold devices wins.
Setting the unused one's m to 0 leaves its internal nodes floating, and ``.if`` inside a listed
cell is rewritten by signoff so that both branches are instanced.

Logic model at time zero
------------------------

The Icarus model of gainctl does not see a reset level held from t = 0, so sel stays 0000.
The start-up and system benches raise rst_n for the first nanosecond, while dvdd is still 0 V,
so that the model sees the falling edge. The model also stops answering when an operating point
is run before the transient in the same session, so the start-up bench takes its reference
from a second bias block on a steady supply within the same transient.

Q3 and Q4 above 1.3 V during start-up
-------------------------------------

The start-up bench records 1.42 V across Q3 and Q4 at tt, about 1.5 us after the end of the
avdd ramp, and above 1.3 V for about 4 us. KC3's gate follows avdd through its divider at once,
while the y nodes and the outputs take about 10 us to come up, because M3 is still off and S3
holds b1 near 0 V. Once the loops settle, VCE is 0.55 V.

- We tried taking KC3's gate from the sensed output common mode through a pMOS follower. It
  kept VCE at 0.72 V, but the amplifier then settled in a dead state with the inputs pulled to
  0.46 V, so the change was not kept.
- The row ``startup_vce`` stays open. A fix needs a start-up path for the y nodes or a clamp on
  KC3's gate while the outputs are low.
