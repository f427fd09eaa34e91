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
- KC3 and KC4 take their gate from the sensed output common mode (cmfb's vcm) through a pMOS
  follower, 0.15 V of rppd and an RC of 200 kOhm and 1.25 pF, not from a vss-referred voltage,
  because Q3's emitter follows the outputs.
- KC1 and KC2 take their gate from a pMOS follower on e1 (e2), in its own well, and 140 kOhm
  of rppd at 5 uA from a wide pMOS unit, so Q1 keeps 0.34 to 0.5 V of VCE whatever e1 does.
- The base-current replica Q5 is in the core; its sink, bootstrap and the 1:4:4 pMOS mirror with
  cascodes are in cfia, which gains the ports inp, inn, br, cr and er. Q5's base is the source
  of an nMOS follower (XMB) held one replica VGS below a node at avdd/2, so Q5 sits at Q1's
  levels and the follower passes Q5's base current to the mirror diode unchanged.
- F1 and F2 take their gate from a quarter-size copy in cfia fed by one nMOS unit, and the
  emitter sinks from a degenerated nMOS copy of their own, so vbp no longer enters cfia.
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
serves both through the parameter ``absent_high``, which swaps the sizes of two preset pull-ups
on the latch nodes, one strong (1/0.5 um) and one weak (0.3/100 um). Cross-coupled keepers settle
the latch on the strong side.

- The first cell held the latch with a weak hold device that fought a latch pMOS and drew 15.6
  to 23.3 uA while dvdd was absent. With the presets only the weak one draws current, 0.19 to
  0.44 uA a copy (lvlshift bench, four corners and two crossings).
- ``.if`` inside a listed cell is rewritten by signoff so that both branches are instanced,
  and ngspice then stops with "device already exists", so the cell keeps one topology.
- The detector's hysteresis device formed a positive-feedback loop, and its 4 um valid inverter
  gave Newton a node that ran to -42875 V inside the amplifier. Both are gone, and the cell
  alone reaches a DC solution by Newton at every corner. The presets release at 0.50 to 0.73 V
  of dvdd.
- The bench now loads each output with two 90/0.45 um taps, as in cfia.

Logic model at time zero
------------------------

The Icarus model of gainctl does not see a reset level held from t = 0, so sel stays 0000.
The start-up and system benches raise rst_n for the first nanosecond, while dvdd is still 0 V,
so that the model sees the falling edge. The model also stops answering when an operating point
is run before the transient in the same session, so the start-up bench takes its reference
from a second bias block on a steady supply within the same transient.

Ready and the settling count
----------------------------

The first gainctl set ready one clock after the old tap opened and did not look at the
synchroniser, so with the pins at 3 through reset it gave ready on gain 1, and after a pin
change it kept ready for three more edges on the old tap. ready is now a flop that is set only
when the sequencer is idle, gain_sync and gain_last both hold the active code and a down-counter
has run out. The counter is loaded with ``SETTLE_CYCLES`` - 1 by reset and on the edge that opens
the old tap. gain_meta is left out of the condition because it may be metastable.

.. list-table::
   :header-rows: 1

   * - event, from the edge before a pin change
     - clock edge
   * - first sample of the new code
     - 1
   * - ready falls
     - 3
   * - new tap closes
     - 4
   * - old tap opens, count loaded
     - 5
   * - ready rises
     - 5 + ``SETTLE_CYCLES``

When the two pins cross on different edges, ready falls one edge earlier. After reset, ready
rises ``SETTLE_CYCLES`` + 2 edges after the first edge with rst_n high. ``SETTLE_CYCLES`` is 128,
which is 2.56 us at 50 MHz. The logic bench (``make logic``) runs every case with counts of 128 and 5, and most of its
random cycles with 5.

Gain change on a 50 MHz clock
-----------------------------

The gain-change bench (``bench/gainstep.sp``) runs the amplifier with gainctl from a supply ramp
on a 50 MHz clock under a 100 kHz tone of 37.4 mVpp. One run steps the pins from gain 1 to 10
at 30 us, and another holds gain 10 from the release of reset and steps to gain 1 at 30 us
(``upward`` is 1 or 0). The settled tone, with its second and third harmonics, is fitted over
the last period of the run, and the output has settled once it stays within 0.1 % of the
fundamental's amplitude of that fit. The table gives the settling from the pin change and the
gain error over the period after ready rises, with the core extracted, from the clean-clone
CI run at 44ff5c0. ready rises
2.65 us after the pins in every run.

.. list-table::
   :header-rows: 1

   * - corner
     - 1 to 10
     - 10 to 1
     - gain error after ready
   * - slow_cold
     - 1.86 us
     - 1.92 us
     - 0.024 dB
   * - slow_hot
     - 1.37 us
     - 0.73 us
     - 0.030 dB

- Before the stall protection released its y pull-ups through an RC, the change from 1 to 10
  settled in 0.31 us at slow_cold and 1.05 us at slow_hot, and the change back, made at 55 us
  in the same run, in 0.44 and 0.67 us. The change at 30 us now comes while
  ``lift`` is still charging (1.9 V at 30 us and 2.6 V at 39 us at slow_cold, on the
  schematic, so the RC there is several times its 5 us at tt), so the pull-ups still conduct a little and the output drifts with them. The
  figure is therefore the settling of a gain change 20 us after power-up, which is the harder
  case. In use the sensor network holds the inputs for milliseconds after power-up.
- A count of 128 clocks leaves 0.74 us between settling and ready at slow_cold, so it stays.
- The first version kept the 50 MHz clock running for 80 us. It took 20 minutes at tt, because
  every clock edge is a breakpoint of the transient and its steps grow again from a tenth of a
  nanosecond each time. The clock now runs in bursts that hold the release of reset and each
  whole count. Both changes in one run took 14 min of CPU with the core extracted, which was
  the end of the CI run, so each change is now a run of its own (8 min each).
- With the reset burst cut to 1 us, ready is still counting from reset when the first change
  comes, so it never falls at that change. The measurement asks only that ready rises again
  after the change, which it cannot do without having been low.
- The tone's own distortion, about 75 dB below it at 100 kHz, was first taken as unsettled
  signal. The fit now holds the second and third harmonics.

Q3 and Q4 above 1.3 V during start-up
-------------------------------------

The start-up bench of the first circuit recorded 1.42 V across Q3 and Q4 at tt, about 1.5 us
after the end of the avdd ramp. KC3's gate follows avdd through its divider at once, while the
y nodes and the outputs take about 10 us to come up, because M3 is still off and S3 holds b1
near 0 V. Taking KC3's gate from the sensed output common mode through a pMOS follower kept
VCE at 0.72 V, and the dead state with the inputs at 0.46 V seen in that run was blamed on the
change. It came from the bench instead (see the stall protection below).

Operating point of the revised amplifier
----------------------------------------

Without hints, neither the first circuit nor the revised one reaches a DC solution at tt:
gmin and source stepping end in NaN or in a dead state with the outputs at 0 V, and a
transient from a supply ramp stops with "timestep too small" in the VBIC model of Q1 or Q5
while they saturate during the ramp. Newton does converge when it starts close to the working
state.

- ``spice/amp.spice`` carries one nodeset for every net of ``amp_open`` and of the blocks in
  it, each an expression that picks the value of the corner by ``tnow`` and ``vdd`` (upper nets
  are kept relative to avdd, the outputs to avdd/2). Every op-based bench sets ``tnow`` to
  ``$temp`` and resets before its analyses. ``spice/nodesets.py`` writes the block from DC
  solutions at the four corners, solved from the block already there.
- The level shifters' latch nets and outputs have no hint, because they follow the gain
  setting. The core's inner nets carry their schematic names in the layout, so their hints
  hold in the extracted view too.
- Hints on only amp_open's own nets were not enough: slow_hot, the mismatch samples and the
  headroom cases failed. With the inner nets hinted too, Newton, gmin or source stepping
  reach every corner and the CMRR samples tried.
- The transient fallback of ngspice is cut to 1 ns. Where it stops with "timestep too small"
  the run fails, but where it ends, ngspice reports "Transient op finished successfully" and
  the analysis goes on from an unsettled state, so the benches count such analyses (see Dead
  and false operating points below).
- The headroom cases at full scale are reached by a DC sweep of the input bias from zero, so
  each one is a continuation of the zero-input solution.
- ``rshunt`` (10 GOhm) is still needed for convergence. It draws about 0.3 nA from every node
  near 2.7 V, internal model nodes included, which is 1 to 2 nA on the nA-level nodes of the
  base-current mirror. The mirror then returns about 30 % too much in simulation, and the
  inputs sat 80 mV above 1.65 V at tt on the first revision (60 mV on this one). The mirror alone returns 4.00 times Q5's base current.

Benches from a supply ramp read a dead amplifier
------------------------------------------------

The power bench read 0.61 mW at tt on the revised circuit. While avdd is absent, Q1 and Q2
pull the inputs down through their junctions, so at the end of the ramp the inputs sat at
0.44 V and e1 at 0 V, and the 10 ms time constant of the sensor network kept them there for
the whole run. The power and system benches now start the sensor network at its settled
1.65 V with ``.ic``; power is then 1.31 mW and the system bench meets every gain at tt. The
recovery of the inputs after a real power-up is a property of the sensor network, and belongs
in the datasheet's start-up time.

Dead and false operating points
-------------------------------

Every op-based bench (gain, bandwidth, CMRR, the three loops, noise, the operating point under
SFDR and headroom) prints the input and output common modes of each analysis's own operating
point and its gain, and counts the analyses on a dead or false point in ``dead_analyses``. A
point is dead or false when the input common mode is more than 0.1 V from 1.65 V, the output
common mode more than 0.1 V from avdd/2, or the gain more than 20 % from its setting. An ac or
noise plot keeps no DC voltages, so the decks read the levels from PSP's op values of MRC1 and
MRC2 (drains on the inputs) and MF1 and MF2 (sources on the outputs), which belong to the
analysis's own solution.

- With the core extracted at slow_hot, settings 2 and 10 of the gain bench found no DC
  solution from the hints. ngspice reported "Transient op finished successfully" and the AC
  analyses ran with the inputs at 1.23 V, the outputs at 1.10 V and gains of 0.28 and 0.58 of
  their settings. In the same view the noise bench found no operating point at all, and both
  gain-10 cases of the headroom bench ended on a false state (output common mode 1.91 V, gains
  of 0.8 and 1.5). All three reached live points at slow_hot on the revision before the KC1
  gate generator and its three hints were removed. With the hints written again from the
  present circuit, all three are live at slow_hot with the core extracted.
- On the schematic at slow_hot the false state of the headroom bench was then the gain-10 case
  at -20 mV, with the output common mode at 1.93 V and a gain of 0.19.
- At fast_hot the inputs sat at 1.804 V in every bench, because 15.8 nA of base current was
  left in each 10 MOhm bias resistor. The 0.1 V bound is the residual row's 10 nA across the
  same resistor, so every operating-point row failed at fast_hot until the base-current
  cancellation was mended (see Replica VCE below). They now sit at 1.72 V.
- Every analysis of the 30 mismatch samples of the gain and CMRR benches at tt is live in both
  views. Sample 8 of the gain bench, which once found no operating point with the core
  extracted, now meets the gain row.

Headroom of sources, sinks and cascodes
---------------------------------------

The headroom bench prints VDS less the model's own VDsat (PSP's vdss) for every MOS current
source, sink and cascode of cfia, core, outbuf and cmfb and for the sources of the bias block,
at both ends of full scale at gains 1 and 10. The extracted core renumbers the fingers of M1
to M4, so their VDsat is read from copies outside the amplifier held at the same terminal
voltages by ideal sources. The bench also prints the zero-input current of M1 to M4 over the
largest change of any of them at full scale, scaled to 0.4 V of differential output.

- On the first revision FH1, FH2 and FH5, the 5 uA sources of the collector bootstraps, were
  in triode at every corner (-0.156 V at tt, -0.352 V at fast_hot). SH1 needed 1.23 V of VSG at
  tt because its bulk was on avdd, and FH1 had F1's 0.5 V of overdrive on top of 0.3 V of
  degeneration. They now come from the wide pMOS reference, and the followers' wells sit on
  their sources (see Replica VCE below).
- F1 was 0.053 V short of saturation at fast_hot, at the end of full scale at gain 1 (x1 at
  2.915 V, its source at 3.311 V, VDsat 0.449 V), and M2 at 76 uA kept 6 mV, with d2 held at
  3.214 V by vcp at 2.302 V. The cascode gate's 0.6 V drop was on rhigh, which loses about a
  quarter of its value at 105 C with bcs. F1 and F2 now run at half the overdrive (160/8 um on
  their own reference, see SFDR at fast_hot below), and the drop is 0.7 V on rppd. vcp is set
  by a copy of MC1 at one bias unit, and M1's idle current is nine of the same units (S1 less
  F1), so vcp follows M1's current over the corners.
- KC1 then left FH1 47 mV at slow_hot, gain 1, +0.2 V. KC1, KC2 and KC5 are twice as wide,
  which lowers their VGS, and the shift is 0.7 V.
- The least margin is now 0.266 V at tt (F1), 0.087 V at slow_cold (F3A), 0.095 V at slow_hot
  (FH1) and 0.125 V at fast_hot (F1), all with the core extracted.
- M1 to M4 idle at 40.6 uA (slow_cold) to 49.9 uA (fast_hot) against a full-scale peak of 20.4
  to 31.9 uA. The least ratio is 1.28 at slow_cold, where the peak is largest.

Master current
--------------

The beta multiplier on rppd gave 3.99 to 7.07 uA over the corners. rppd's own corner spread
uses most of a 4.5 to 5.6 uA window, so the rest must stay within about 2 %, which no MOS
beta multiplier does.

- The master current is now a VBE/R plus dVBE/R bandgap on rppd alone, which follows only
  rppd's sheet resistance: 4.52 to 5.56 uA at the four corners and the four crossings, with
  the block alone.
- With the two resistors equal, the loop gain is one while the npn13G2 are off, and a DC
  solution was found at 1.14 uA. The second resistor is 10 % smaller.
- A 10 kOhm shared return resistor made the start-up bench's operating point fail at
  slow_cold; it is 5 kOhm.
- The kit draws each npn13G2's emitter area on its own, so a single pair gave 2.9 % sigma of
  the unit current. Four devices a side give 1.8 %.
- The KC1 gate generator of the first circuit (XMP3, XKR1, XR1) stayed in the bias block
  after the bootstrap replaced it, drawing one bias unit and driving nothing. It is removed,
  with its three hints.

Core drawn
----------

- The wire-load capacitors of the core left the schematic once it was drawn, because LVS
  refuses ideal elements; the extracted view carries the wiring.
- Ring corners, a shared ring edge, latch-up spacing of the long pMOS fingers, an off-grid via
  on the npn emitter and two small metal pads each failed DRC once, and were mended in
  ``layout/core.py``.
- Magic's netlist gives the followers as the four-terminal npn13G2, whose self-heating
  network stalled the operating point of the extracted view, and keeps the shorted dummies.
  ``make extracted`` writes the netlist that is simulated: Magic's, with Q1, Q2 and Q5 as the
  schematic has them (five-terminal, self-heating off, thermal node on vss) and the dummies
  left out. It still matches the schematic in LVS.
- The string's inner nets are labelled in the layout with their schematic names, so the
  operating-point hints reach them in the extracted netlist too; a hint on a net that does not
  exist is a syntax error in ngspice.
- Via resistance is not extracted. Each tap leaves from the head of the unit before it, so every
  RD holds as many jumpers as units, and RL holds 19 jumpers for 20 units, about 0.006 dB.

Replica VCE and residual base current at fast_hot
-------------------------------------------------

At fast_hot (3.6 V, 105 C) the replica's VCE is 0.49 V from Q1's and 15.8 nA of base current
is left in a bias resistor. The mirror's input diodes put Q5's base about 2.6 V up, so the
top of Q5's bootstrap (its follower's current source on vbp with 0.3 V of degeneration) has
almost no room and Q5's collector falls toward its emitter.

- We tried the followers with their bulk on their own source, 130 kOhm of shift, and their
  current from the wide pMOS reference, which needs only about 0.2 V. At tt the replica then
  sits within 0.05 V of Q1, and at fast_hot within 0.16 V with 12.6 nA left, but at slow_hot
  the gain-1 cases of the headroom bench found no operating point. The change was not kept.
- The cause was the level of Q5's base, not the bootstrap alone. Q5's base sat two weak-inversion
  VSG below avdd, from 1.24 V at slow_cold to 2.58 V at fast_hot, so Q5's emitter was 0.47 V
  under e1 at one end and 0.78 V over it at the other, and the body effect of SH5 and KC5 moved
  its VCE by as much. Q1's own VCE also moved by 0.19 V over the gain-1 swing, 0.11 V of it from
  SH1's body effect and the rest from FH1 in triode.
- Q5's base now follows XMB, an nMOS follower one replica VGS below a divider at avdd/2, and
  the mirror's output cascodes take their gates from the same divider. The followers sit in
  their own wells, and FH1, FH2 and FH5 are wide units. With the core extracted the replica is
  within 0.045 V of Q1 at tt, 0.072 V at slow_cold, 0.080 V at slow_hot and 0.049 V at
  fast_hot, the residual base current is 4.8 to 6.8 nA, and the inputs sit at 1.70 to 1.72 V.
- Without cascodes on the mirror's outputs, the start-up bench's operating point at zero avdd
  no longer converged at slow_cold.

SFDR at fast_hot
----------------

The sfdr bench gave 65.7 dB at fast_hot, with HD3 largest, against 94 dB at tt. The
differential emitter voltage e1 - e2 already carried HD3 at -69 dBc while the inputs were
clean, so Q1's current moved with the signal: F1 was in triode (x1 sits high at 3.6 V and
105 C, where M1's VSG is small), which took the impedance and the loop gain from x1. Lowering
vcp by 0.15 V changed nothing.

- F1 from the wide pMOS reference without degeneration gave 93.9 dB, but its flicker noise
  raised the noise at slow_hot to 21.5 nV/rtHz at 1 kHz, over the limit.
- F1 and F2 are now 160/8 um with the 15 kOhm degeneration, fed from a quarter-size copy of
  the same density on one nMOS unit. They need about 0.6 V and the bench gives 94.0 dB at
  fast_hot.

Noise margin at slow_hot
------------------------

The noise at slow_hot was 19.5 nV/rtHz at 1 kHz against 18 for a 10 % margin. The emitter
sinks S1 to S4 led the budget at 5.0 nV/rtHz each. They now carry 0.2 V of rppd degeneration,
about a third of their noise, from a degenerated copy of their own on the wide pMOS reference.
e1 keeps 0.5 V at its lowest (slow_cold, gain 1). The noise bench gives 17.1 nV/rtHz at 1 kHz
and 45.6 nV/rtHz at 100 Hz at slow_hot, and 12.5 and 33.5 nV/rtHz at tt.

Stall protection
----------------

On the revised circuit the start-up bench read 1.56 to 1.79 V, which had been put down to Q3
and Q4. The waveforms showed Q1 and Q2 instead, and an amplifier that never started. With avdd
at 0 V the unpowered amplifier pulls the inputs from 1.65 V to 0.33 to 0.51 V, so the bench's
operating point began there, and the sensor's 10 ms network keeps them below the input range
for milliseconds. A cold power-up, with the network at 0 V, does the same.

- Q1 and Q2 are off, F1 lifts x1 and x2 to avdd, and M1 to M4 stop. S1 pulls e1 to 0 V, the
  bootstrap holds g1 near 1.9 V, and c1, with no current to pull it down, floats to KC1's
  threshold below g1. Q1 saw 1.16 to 1.33 V for as long as the inputs stayed low, and 1.56 to
  1.79 V just after the ramp, when the sinks pull e1 down faster than c1 can follow.
- With M3 off, S3 pulls b1 to vss through Q3, while KC3's gate sits at 0.8 avdd and c3 follows
  y1. Q3 saw 1.19 to 1.40 V.

The fix is a stall detector in cfia. Two pMOS on x1 and x2, in parallel, pull ``running`` up
against a long nMOS once M1 and M2 pass about half their working current. Until then
``stalled`` is high, a long nMOS sinks a few uA from c1 and c2 so that KC1 and KC2 keep
conducting, and a pMOS pulls each y node to avdd. The outputs, and with them b1 and b2, then
start high and fall onto c3 and c4 as the loops take over. The y pull-ups let go through an RC
(see Release of the y pull-ups below). The detector adds 1.7 uA at tt
(power bench, 1.294 to 1.299 mW). At tt the gain error moves by 0.014 mdB, the output
common-mode error by 6 uV and the residual base current by 0.3 pA, the common-mode loop gains
0.005 degrees, and the noise is unchanged.

The start-up bench, core extracted, gives the highest VCE of each case below. No tap is open
after any ramp, and the master current is within 0.01 % of the reference in every case. The
schematic core at slow_cold gives the same to 1 mV.

.. list-table::
   :header-rows: 1

   * - corner
     - 10 us ramp, dvdd late
     - dvdd first
     - 1 ms ramp
   * - tt
     - 0.71 V
     - 0.71 V
     - 0.71 V
   * - slow_cold
     - 0.82 V
     - 0.71 V
     - 0.73 V
   * - slow_hot
     - 0.56 V
     - 0.72 V
     - 0.70 V
   * - fast_hot
     - 0.55 V
     - 0.72 V
     - 0.71 V

- Pulling vcn3 to vss while stalled did not work. Released at the moment M1 turned on, vcn3
  recovered in 0.2 us through its divider while the y nodes still waited for the bias, and Q3
  reached 1.38 V at tt.
- The sense devices were first in series. At gain 10 and full scale, M2 runs near a quarter
  of its current, the pair let ``running`` fall, and the headroom bench's DC sweep landed on a
  stalled state with the outputs at 2.15 V. In parallel, the strong side holds ``running`` up.
- With a weaker sink on ``running`` (about a third of the working current) the detector let
  go while the bias was still coming up, and Q3 reached 1.40 V at tt in the first case of the
  start-up bench.
- Shorting the 0.45 V bootstrap shift while stalled was tried, but the cold recovery then
  stopped with "timestep too small" in Q1 at the release, so it was not kept. The same stop
  came with 4/2 um sense devices against a 54 um sink, so the release is near what the solver
  takes, and the recovery bench must be watched after any change here.
- The operating point of the start-up bench with avdd at 0 V and the sensor biased did not
  converge once the detector was added, and with every supply at 0 V the HBT model gives NaN at
  slow_cold. The bench now starts avdd at 0.2 V, steps the sensor's bias and level up together
  in the first microsecond, and gives Newton 1000 iterations.
- The bench runs three cases in one transient (10 us ramp with dvdd late, dvdd first, 1 ms
  ramp), because the logic model cannot be run again in a second analysis. The unpowered
  amplifier pulls the inputs to 0.2 to 0.4 V between cases, so cases 2 and 3 start stalled.
- A tap counts as open while its switch's VGS is under the switch's own threshold from its
  operating point, so the count carries the corner and the body effect of e1.

Recovery from a cold power-up
-----------------------------

The recovery bench starts every supply and the sensor network at 0 V, with a 1 kHz tone of
2 mV differential at gain 10, and runs 100 ms at a 5 us maximum step. The core is extracted
in these figures. Each comes from ``signoff sim signoff/coolina.toml recovery --corner X
--samples 0`` after ``make layout extracted``, and a run takes about 4 min of CPU.

.. list-table::
   :header-rows: 1

   * - corner
     - inputs within 10 mV
     - gain within 0.1 dB
     - final gain
     - highest VCE
   * - tt
     - 50.9 ms
     - from 9 ms
     - 19.984 dB
     - 0.77 V (Q1)
   * - slow_cold
     - 50.8 ms
     - from 10 ms
     - 19.981 dB
     - 0.82 V (Q4)
   * - slow_hot
     - 50.3 ms
     - from 8 ms
     - 19.985 dB
     - 0.77 V (Q1)
   * - fast_hot
     - 51.3 ms
     - from 8 ms
     - 19.985 dB
     - 0.79 V (Q1)

The first circuit, before the bootstrap sources moved to the wide pMOS reference and with
KC3's gate still on its avdd divider, gave 1.43 V at tt, 1.20 V at slow_cold, 1.27 V at
slow_hot and 1.33 V at fast_hot, each in Q1. The stall protection did not cover this case.

- Q1 reaches 1.43 V at tt just after the ramp. e1 rises to 0.9 V during the ramp and the
  sinks then pull it to 0 V, while vbp, still settling, drives 9.7 uA instead of 5 uA through
  FH1. g1 sits 0.9 V above h1, and c1 follows g1 down over about 3 us.
- Near 5.3 ms, with the inputs at 0.8 V, M1 and M2 conduct again while S1 and S2 are still out
  of saturation. The stall is released, but the outputs follow the inputs at about 0.83 V and
  Q3 sees 1.35 V until the inputs pass about 0.9 V.
- A sink on ``running`` of three quarters of the sense current, with 12 uA sinks on c1 and c2,
  stopped the recovery run with "timestep too small" at the release, and was not kept.

KC3's gate now follows the sensed output common mode (a pMOS follower on cmfb's vcm, in its
own well, 0.15 V of rppd and an RC of 200 kOhm and 1.25 pF), so c3 comes down with the
outputs and Q3 keeps its working VCE while they recover. The bias block's 0.8 avdd divider is
gone. The recovery bench, core extracted, then gave 1.03 V at tt, 0.86 V at slow_hot and 0.89 V
at fast_hot at a 25 us maximum step, and the settled VCE of Q1 to Q5 lies between 0.27 and 0.94 V over full scale at
the four corners.

- Without the 0.15 V the follower put Q3's collector at the output common mode at fast_hot,
  and Q3 kept 0.17 V of VCE at the end of full scale at gain 1.
- The common-mode loop has a notch near 4 MHz, well above its crossing, which was there
  before. With the follower in, its phase turned by more than 45 degrees between two points of
  20 a decade, and the bench's measurement refused it, with the RC or without. The bench now
  takes 50 points a decade.

Step collapse at slow_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~

At slow_cold the recovery transient stopped with "timestep too small" near 5.7 ms, in Q1 with
the core extracted and in Q3 on the schematic. These did not help, each with the 25 us
maximum step unless named:

1. a 10 us maximum step
2. itl4=100
3. looser chgtol and abstol
4. method=trap, KLU, or pivrel=1e-2 (stops at 5.72, 5.81 and 5.73 ms)

The waveforms saved up to the stop show no event in the stall protection, because
``running`` is still at 0 V and ``stalled`` at avdd. The stop falls where the inner loops
close. With the inputs near 0.84 V, Q2 and then Q1 draw more than F2 and F1 supply, and x2
(at 5.74 ms) and x1 (at 5.84 ms) drop about 0.2 V within a few us until M2 and M1 conduct,
while S1 and S2 are still in triode. A 25 us step lands across the drop, and Newton
then fails at every shorter step down to 3e-17 s, although the waveforms are smooth up to
the stop. With 2 us steps the solver follows each drop at steps down to 9 ns, and 5 us
steps pass as well. We take it as a
failure of the solver, not of the circuit.

- The bench now holds the step to 5 us. At 2 us every figure of the table was the same and a
  run took 7.4 min of CPU at tt, against about 4 min at 5 us and 35 s at 25 us.
- trtol=1 at 25 us steps also passed slow_cold (1.053 V on the schematic, 109 s), but stopped
  at fast_hot near 5.86 ms, so it was not kept.
- With the 40-emitter followers the same stop came at 5.16 ms with 5 us steps, in Q1A. Steps
  of 3 us and of 2 us both passed slow_cold with the same figures (0.830 V), in 191 s and
  277 s of CPU, so the bench now holds 3 us.

Release of the y pull-ups
~~~~~~~~~~~~~~~~~~~~~~~~~

The first stall detector drove XSY1 and XSY2 from ``running`` directly, and the release was
abrupt. At slow_cold near 7.40 ms, as ``running`` rose through XSY1's threshold, y1 and the
outputs fell, x1 fell 12 mV and ``running`` snapped to avdd. For about 60 us after that,
``running`` toggled between 1.0 and 2.9 V every 1.5 to 3 us, and the outputs swung between 1.0
and 1.77 V. Q3 and Q4 saw their highest VCE of the run there (1.05 V on the schematic).

The waveforms (12 ms at slow_cold, schematic, 2 us steps) show the loop. The outputs fell from
1.4 to 1.0 V within 1.5 us, and b1 and b2 with them. vs, the gate line that S3 and S4 share
with S1 and S2, dipped 34 mV at the same moment, so S1 and S2 sank less and M1 and M2 needed
less current. x1 rose 90 mV, ``running`` fell back through XSY1's threshold, the y nodes were
pulled up again and vs recovered. The release was as fast as the loops it disturbed.

XSY1 and XSY2 now take their gate, ``lift``, from ``running`` through 2.5 MOhm of rhigh, with
2 pF of cap_cmim to vss, so the pull-ups let go over about 5 us. A 1/1 um nMOS on ``stalled``
clears ``lift``, so a stall still pulls the y nodes up at once, and the capacitor holds
``lift`` low through the supply ramp. The sense devices, XSC1 and XSC2 and ``running`` itself
are unchanged, so the stall engages after the ramp as fast as before. The RC carries no
current in normal operation. While ``stalled`` is high it draws up to 0.3 uA from
``running``, which adds a little hysteresis to XSTN's threshold.

In 20 ms runs from a cold power-up (schematic, 2 us steps), ``running`` and ``lift`` cross
1.5 V once after the supply ramp at every corner. The table gives the time at which ``lift``
crosses 1.5 V, the 10 to 90 % fall of y1 and the largest dip of ``running`` on its way up. At
slow_cold vs now moves by 8 mV.

.. list-table::
   :header-rows: 1

   * - corner
     - release
     - y1 fall
     - dip of ``running``
   * - tt
     - 6.50 ms
     - 24 us
     - 0.07 V
   * - slow_cold
     - 7.38 ms
     - 32 us
     - 0.10 V
   * - slow_hot
     - 4.63 ms
     - 58 us
     - 0.02 V
   * - fast_hot
     - 5.63 ms
     - 24 us
     - 0.04 V

The recovery bench, core extracted, now gives 0.77, 0.82, 0.77 and 0.79 V at tt, slow_cold,
slow_hot and fast_hot (table above), and the schematic gives the same to 1 mV. The start-up
bench meets its rows with the highest VCE at 0.55 to 0.82 V (table in Stall protection).
Headroom, noise, gain, bandwidth and SFDR still meet their rows at slow_hot and fast_hot on
the schematic, and power is the same to 0.1 uW at tt and fast_hot.

These changes to cfia were tried first, each on a 12 ms run at slow_cold (schematic, 2 us
steps), and were not kept:

- A 1 pF cap_cmim on ``running`` removed the toggling, but after the ramp the stall engaged
  a few us late and Q1 reached 1.53 V at 12.6 us.
- A 0.5/160 um pMOS from avdd to ``running``, gated by ``stalled``, as hysteresis. The
  toggling stayed and moved to 7.17 ms.
- XSY1 and XSY2 driven from an inverter on ``stalled`` (a 0.5/20 um pair). The toggling moved
  to XSTN's threshold near 0.7 V, and Q3 reached 1.19 V.
- The inverter and the hysteresis together. The transient stopped at the release (6.90 ms)
  even at 2 us steps.

Corner crossings
----------------

The locked corners move process, supply and temperature together. ``make crossings`` runs the
benches lvlshift, headroom, gain, loop_inner, loop_cm, loop_diff, bw, noise and startup once at
each of four crossings, with the core extracted. The crossings are held in
``crossings/coolina.toml`` so that CI does not run them. The results are tabled, failures too,
on the generated Corner crossings page.

.. list-table::
   :header-rows: 1

   * - crossing
     - MOS
     - avdd (V)
     - temperature (C)
     - res and cap
     - hbt
   * - ``slow_cold_3v6``
     - ss
     - 3.6
     - -40
     - wcs
     - wcs
   * - ``fast_hot_3v0``
     - ff
     - 3.0
     - 105
     - bcs
     - bcs
   * - ``slow_hot_fast_rc``
     - ss
     - 3.0
     - 105
     - bcs
     - wcs
   * - ``fast_cold_slow_rc``
     - ff
     - 3.6
     - -40
     - wcs
     - bcs

dvdd is 1.2 V at each of them. Where only the passives are crossed, the npn13G2 stays with the
MOS process, because it is an active device.

The first run of the target, on the circuit before the replica and bootstrap changes above,
took about 30 minutes of CPU time and found these faults:

- At slow_cold_3v6 and fast_cold_slow_rc, Newton, gmin and source stepping failed from the
  hints in the gain, bw and headroom benches, and bw read 1.37 MHz from the state that the
  1 ns transient left. The hints were solved at one cold corner, at 3.0 V, and at 3.6 V they put
  inp and inn 0.58 V high, b1 and b2 0.30 V low and er 0.59 V low. ``nodesets.py`` now also
  solves -40 C at 3.6 V, and the hints pick that solution when cold above 3.3 V.
- The replica's VCE missed at every crossing (0.27 V at fast_hot_3v0), the residual base
  current reached 10.0004 nA and the output common mode 14.5 mV at fast_hot_3v0, for the
  reasons under Replica VCE above.
- The start-up VCE reached 1.94 V at slow_cold_3v6, in Q1 and Q2 of a stalled amplifier (see
  Stall protection).

On this revision (generated page, from ``make crossings`` at 8122e4f, 883 s of CPU time) every
row is met at every crossing. The only miss is the 100 Hz noise stretch row at
slow_hot_fast_rc (41.7 nV/rtHz against 40). The replica is within 0.080 V of Q1, the residual
base current is at most 6.4 nA, the output common mode within 5.6 mV, the least headroom
margin 0.067 V (slow_hot_fast_rc) and the start-up VCE at most 0.87 V.

Layout of the gain controller
-----------------------------

``flow/run.py`` takes ``rtl/gainctl.sv`` through the stock OpenROAD flow on ihp-sg13g2 and then
reads the final layout in OpenROAD. The routing check and the antenna check are counted
together as ``violations``, and the worst setup and hold slack at the slow and at the fast
Liberty corner, one corner to a session, with derates of 0.95 early and 1.05 late, give
``slack_ns``. Parasitics are the flow's own extraction.

- The core is 100.8 x 102.1 um inside a 20.2 um margin, because the power ring needs a core of
  100 um or more. The block itself is tens of cells, so placement density is set to 0.5.
- Tracks on Metal1 to Metal5 are laid at 0.48 um in x and 0.42 um in y, on the cells' pin grid,
  with a global routing adjustment of 0.3.
- Clock tree leaves take at most 8 sinks, because Liberty's fanout limit of 8 also binds the
  tree.
- Only fill cells are placed in the gaps. The kit's decap cells break rule M1.b.
- gain and rst_n are bounded to 10 ns of wire delay and left out of the hold check, because
  both are taken by two-stage synchronisers. sel and ready have a 4 ns output budget.

The run at 8c1ef71 gave no violations and a least slack of 0.090 ns, the hold slack at the
fast corner (the flow repairs hold to 0.1 ns without derate). On two cores it took 1 min 45 s
of wall time and 126 s of CPU time. A copy with an 8-bit settling counter added (95 cells
against 56) also met both rows, in 2 min 2 s.

Behavioural model
-----------------

``model/coolina.va`` is the amplifier for records too long for the transistors. It is
differential, with ports inp, inn, outp, outn, avdd and vss, and draws no input current. The
input-referred noise is added to the input, the gain setting scales it, and one loop with a
cubic in its forward path follows:

- target = G(setting) (v(inp,inn) + en), with G one of gain_1 to gain_10
- y = loop_gain / (1 + s/(2 pi loop_pole)) (target - f), where f = y + cubic y^3
- v(outp,outn) = f / (1 + s/(2 pi output_pole)), about avdd/2
- en^2 = noise_white^2 (1 + noise_corner/f)

The loop corrects its own cubic by 1/(1 + T) at the third harmonic, so HD3 rises 20 dB a
decade above the loop's pole. The transistors do the same: their third harmonic at 37.4 mVpp
was 98.1 dB below the fundamental at 10 kHz, 78.8 dB at 100 kHz and 62.0 dB at 1 MHz (tt,
schematic, bench/model_tran.sp run by hand), 19.3 and 16.8 dB a decade, where a static cubic
on the output would stay flat. The outer loop's sensitivity falls by 19.9 and 18.4 dB over
the same decades and the inner loop's by 19.7 and 19.7 dB, so the model uses the outer loop.

The model bench (``python3 -m measure.model``) fits every parameter at the corner it runs:

- loop_gain and loop_pole: one pole fitted in log amplitude and phase to the outer loop's T up
  to 300 kHz, from bench/loop_diff.sp at gain 10.
- output_pole: the closed-loop magnitude at gain 10 from 1 kHz to 10 MHz (bench/model_ac.sp),
  less the model's own loop.
- gain_1 to gain_10: the closed-loop gain at 1 kHz of each setting, less the model's loop error.
- noise_white and noise_corner: a least-squares fit of white plus 1/f power to the noise
  bench's input noise from 50 Hz to 20 kHz, after the 100 Ohm sources' own noise is removed.
  The fit is within 15 % in power at every point.
- cubic: the fundamental and third harmonic at 10 kHz and 1.5 and 2 times the SFDR level
  (56.1 and 74.8 mVpp). Their ratio, less the loop's and the output pole's shaping, is fitted
  as a cubic plus a fifth-order part, and the cubic is kept.

The model then runs the sfdr bench's stimulus at 10 kHz and at 100 kHz, and the transistors
run bench/sfdr.sp itself. Note that at 10 kHz the spur that sets SFDR is the first bin, the
start-up drift of the sensor's 10 ms network, not HD3, for the model and the transistors
alike. The project's row on the HD3 difference therefore checks the cubic, which the SFDR
row alone would not catch (a cubic twice too large moves the model's SFDR by under 2 dB at
tt). The bench takes 88 s of CPU time at tt and about 100 s at slow_hot and fast_hot, on one core.

The fitted figures, schematic, from ``signoff sim signoff/coolina.toml model --schematic``:

========================  ==========  ==========  ==========  ==========
figure                    tt          slow_hot    fast_hot    slow_cold
========================  ==========  ==========  ==========  ==========
loop_gain (dB)            59.71       55.56       60.79       57.94
loop_pole (kHz)           4.01        4.10        3.59        5.02
output_pole (MHz)         6.90        5.42        6.18        7.50
gain_10                   9.9925      10.000      9.9921      9.9911
noise_white (nV/rtHz)     8.24        11.39       9.86        6.72
noise_corner (Hz)         1419        1379        1400        1400
cubic (1/V^2)             -0.169      -0.124      -0.151      -0.255
HD3, transistors (dB)     98.08       96.80       99.35       93.61
HD3, model (dB)           98.68       97.48       99.78       95.19
SFDR, transistors (dB)    94.03       93.91       93.99       93.61
SFDR, model (dB)          94.13       94.13       94.13       94.13
SFDR at 100 kHz, model    78.71       77.56       79.82       75.25
========================  ==========  ==========  ==========  ==========

At slow_cold the fifth-order part is largest (-1.08 1/V^4), and the model's HD3 is 1.6 dB
below the transistors'. The model leaves out that fifth-order part (about -0.3 1/V^4 at the
other corners, 0.4 to 0.7 dB of HD3 at 37.4 mVpp), HD2 and every common-mode and supply path, the input current and
impedance, slew and clipping, the second loop, and the noise of the gain string's setting,
because en is fitted at gain 10 only.

The planted fault ``tests/faults/f3b_short.patch`` draws F3B and F4B at 8/0.5 um, the same
W/L at a sixteenth of the gate area. On the patched copy the noise bench gave 66.4 nV/rtHz at
100 Hz at tt and 87.0 at slow_hot (limit 60), and 19.7 and 26.0 nV/rtHz at 1 kHz. The model
bench at tt fitted a noise corner of 6675 Hz instead of 1419 Hz and a white part of 7.46
instead of 8.24 nV/rtHz. The short devices' lower output resistance on the y nodes also took
the outer loop from 59.7 to 49.7 dB with its pole from 4.0 to 12.7 kHz, and the cubic moved
from -0.169 to -0.213 1/V^2.

``make sfdr-sweep`` ran the fitted model from 100 Hz to 1 MHz at tt and slow_cold, the
transistors' lowest SFDR in the sfdr bench, with the records settled for ten of the sensor's
time constants below 20 kHz (``doc/sfdr_sweep.csv``). SFDR is HD3 at every point and falls
below 72 dB at 221 kHz at tt and at 146 kHz at slow_cold, so the upper part of the band, up to
1 MHz (62.0 and 58.3 dB), is below 72 dB in the model.

Time of the CI run
------------------

A clean-clone run of ``.ci/run`` at 79faa1d, with other simulations sharing the machine, took
2172 s of wall time and 176 min of CPU, against an aim of 30 min and about 150 CPU-min. The
spec check of the extracted view alone took 1278 s. Its longest runs were the system bench
(12 to 13 min a corner), the gain-change bench (10 to 11 min a corner) and the headroom bench at
slow_hot (6 min), and the three sign-off runs went one after another.

- The system bench kept its 1 MHz clock running for 980 us, and every edge costs the transient
  a run of short steps. The clock now runs in 10 us bursts around the release of reset and each
  change, which take the code through the synchroniser and the overlap. At tt the bursts took
  a run from 6.1 to 3.4 min of CPU with the same gains to 0.1 mdB. The maximum step is now
  200 ns, which was run at slow_hot (worst gain error 0.022 dB). Each gain is now fitted over
  one period of the tone instead of two, so the run ends at 580 us instead of 980 us
  (0.021 dB at slow_cold with the core extracted, 3.6 min of CPU).
- The gain-change bench needs the whole count of 128 clocks at 50 MHz after each change, so
  its bursts cannot be shorter. Its maximum step is now 20 ns, and its rows come first in the
  project's list so that its runs start early.
- The three sign-off runs now go together (``make test`` starts them as three jobs), so that
  the short benches of one fill the cores while the long transients of another finish. The
  flow and the logic bench therefore work in their own run folders.

With these changes the clean-clone runs took 1689 s of wall time and 168 min of CPU at ba4df00,
2066 s and 197 min at 05ff6fe, and 1986 s and 222 min at 44ff5c0, where each gain change of the
bench became a run of its own. Other simulations shared the machine during parts of the first
two. Running the views together puts 16 jobs on 8 cores, which raises the CPU time that each
job reports. The end of every run is the extracted view's gain-change runs, which start last
because signoff takes the rows in order and the locked rows come first. The whole run is still
over the 30 min aimed at.

Input followers for the bench sensor
------------------------------------

With the bench sensor as the source (1 nF a side, 10 MOhm to 1.65 V) the input noise at 1 kHz
and gain 10 was 92.8 nV/rtHz at tt and 195.6 at slow_hot, because the base current of Q1 and Q2
has flicker noise that flows through the sensor's 159 kOhm. Q1 and Q2 are now four
10-emitter units a side at 10 uA in all, and Q5 is one 10-emitter unit at 2.5 uA, so it keeps
Q1's current density and the 1:4:4 mirror stays. F1 and F2 halve to 80/8 um with 30 kOhm,
S5 to half a bias unit, and the bootstrap's rppd (RH1, RH2, RH5) from 140 to 120 kOhm, which
takes up the lower VBE of the larger followers.

The noise bench now runs a second ``.noise`` with the sensor as the source (the 100 Ohm
sources shorted and 1 nF in place of the 1 mF) and prints the totals at 1 and 10 kHz.

=====================================  ======  =========  ========  ========
schematic, CI run at deb80b9           tt      slow_cold  slow_hot  fast_hot
=====================================  ======  =========  ========  ========
bench sensor, 1 kHz (nV/rtHz)          35.4    32.4       57.8      34.9
100 Ohm, 1 kHz (nV/rtHz)               13.3    11.0       17.6      15.6
100 Ohm, 100 Hz (nV/rtHz)              33.6    28.2       43.2      38.7
=====================================  ======  =========  ========  ========

With the sensor the largest sources at tt are now the mirror outputs MR1 and MR2 (13.5
nV/rtHz each, the shot noise of the returned base current), then each follower unit (9.2
each). The 100 Ohm noise at 1 kHz rises from 17.05 to 17.6 nV/rtHz at slow_hot, because the
followers' shot noise grows as their current halves, and stays under the project's 18.

- Other follower sizes, each on a copy of the schematic (sensor noise at 1 kHz, tt and
  slow_hot, Q5 unchanged): the units of Q1 and Q2 at one emitter 61.9 and 125.5 nV/rtHz, at
  four emitters 41.4 and 74.3, one 10-emitter unit a side 42.9 and 78.6. With Q1, Q2 and Q5 at twice the
  current the mirror returns twice the base current and the figures were 46.2 and 90.3.
- A planted fault for the new rows could not sit in the core, because the extracted view
  simulates the drawn core, and the layout script does not draw units under four emitters.
  The fault for this revision keeps the output buffer at its old sizes instead (see the outer
  loop below).

Sinks that track rsil
---------------------

M1 to M4 idled at 1.163 times the full-scale peak at (ff, 3.0 V, -40 C, bcs), because RL is
smallest there while the sinks carried a current set by rppd. Each sink is now two devices:
an idle part of 9 bias units degenerated by rsil against its reference's rppd, which carries
M1's 45 uA scaled by rppd over rsil, and a follower part degenerated in rppd like its
reference, which carries Q1's 10 uA or Q3's 20 uA whatever rsil does. The follower parts' gate
comes from a second reference, a copy of the first, so it carries nothing of its own and could
be merged with it.

- The first cut degenerated the whole of each sink in rsil. Q3's current then followed rsil
  too, and the output common mode sat 53 mV above avdd/2 at slow_hot, because F3A and F3B
  could no longer match Q3. Splitting each sink into the two parts fixed it.
- With the split, the output common mode error at fast_hot rose from 6.6 to 9.4 mV
  (headroom bench), because Q3 now takes half its current from vbp and half from vbn, and F3B
  had to carry 4.07 uA where the error pair balances at 4.39 uA. F3B and F4B went from 32 to
  30 um (0.75 of the CMFB diode), and the error became 0.3 to 1.8 mV over the corners.
- ``folding_current`` is now 1.42 at (ff, 3.0 V, -40 C, bcs) and 1.46 to 1.69 at the four
  corners, where it was 1.16 and 1.26 to 1.82.
- The renamed sink nets left hints for nets that no longer exist, and ngspice stopped with a
  .nodeset syntax error. The old values were copied to the new nets and ``spice/nodesets.py``
  rewrote every hint.

The r3_cmc warnings "V(i1,c) voltage is greater than specified by vmax" come from the gain
string and RL at slow_cold and at the cold crossing, at the start of each gain-1 sweep of the
headroom bench. The card leaves vmax at its default of 9.9e9 V (``showmod``), so the
warnings mark Newton iterates that are far from any solution, not a voltage that the circuit
reaches. The hints are written at gain 10, and at gain 1 Newton starts from the gain-10
string voltages and diverges before it converges (once through dynamic gmin stepping). The
converged sweeps give a gain of 0.9986 and live levels.

Outer loop for the top of the band
----------------------------------

Cy is now 1.2 pF (28.3 um square) instead of 3.75 pF, so the differential loop at gain 1
crosses 2.35 to 2.47 times higher (``loop_diff``, schematic). The last row has the output buffer
described below, from the CI run at deb80b9 and ``make crossings`` at 80d56de.

=========================  ======  =========  ========  ========  =====================
crossing (MHz)             tt      slow_cold  slow_hot  fast_hot  ff, 3.0 V, -40 C, bcs
=========================  ======  =========  ========  ========  =====================
Cy 3.75 pF                 3.84    3.93       2.45      3.89
Cy 1.2 pF                  9.44    9.81       6.19      9.32      14.4
Cy 1.2 pF, final buffer    9.26    9.64       6.04      9.15      14.2
=========================  ======  =========  ========  ========  =====================

The inner loop keeps 64.7 to 66.3 degrees, the differential loop 77.7 to 81.6 and the
common-mode loop 69.1 to 74.5, which crosses at 1.6 to 2.3 MHz with one crossing. The
bandwidth at gain 10 is 2.61 MHz at slow_hot (was 2.23).

The output followers' -3 dB frequency with 5 pF fell to 2.3 times the crossing at (ff, 3.0 V,
-40 C, bcs) and 2.8 at tt. MS1 and MS2 went from 7 to 10 bias units (50 uA) and MF1 and MF2
from 200 to 300 um, nearer weak inversion. The ratio is now 3.3 there and 3.8 to 4.8 at the
corners (row ``follower_pole``), and the differential margin rose by 4 degrees. Supply power
at tt rose from 1.355 to 1.405 mW. The planted fault ``tests/faults/outbuf_old_sizes.patch``
puts the buffer back at 200/1 um on 7 sink units, and on a patched copy the ratio fell to 2.64
to 3.35 over the corners, under 3 at three of them.

SFDR at the top of the band
---------------------------

The new bench ``sfdr_top`` runs 37.4 mVpp at 300 kHz and full scale at 100 kHz, gain 10, from
the sensor network's steady state. With Cy at 1.2 pF it gave 65.8 dB at tt, 66.5 at slow_cold,
64.4 at slow_hot and 64.7 at fast_hot (schematic), always HD3, where the plan expected 72 dB or
more. With Cy back at 3.75 pF the tt figure was 66.2 dB, so the outer loop no longer sets it.

We probed one 300 kHz run at tt. The input pair is clean (HD3 -137.6 dBc), while v(e1,e2) and
the tap voltages carry HD3 at -67.9 dBc and the output at -65.8 dBc. One unit of Q1 carries
62 nA of signal collector current with HD3 at -44.6 dBc. The inner loop holds Q1's collector
current only as well as x1's capacitance allows, because F1 less Q1's collector current is what
charges x1 (M1's and M3's gates, about 770 um2). x1 swings 75 mV with HD3 at -55 dBc, which is
M1's own VGS against its current, so the collector current carries 3 omega Cx1 times that
harmonic, and VBE follows it through 1/gm of Q1. At 10 uA gm is half of what it was at 20 uA,
which accounts for the 5 dB lost against the revision with 20 uA followers (-73.1 dBc in
v(e1,e2)). No loop senses VBE, so neither the outer loop nor Cy corrects it.

Three attempts were recorded (``signoff sim ... sfdr_top``, schematic, on copies of the tree):

1. Cy at 1.2 pF with the bootstrap's rppd at 140 or 120 kOhm: 65.8 to 66.0 dB at tt,
   64.4 at slow_hot.
2. M1 to M4 at 192/1 um, half the gate area on x1: 72.8 dB at tt and 70.9 at slow_hot, but the
   inner loop's margin fell to 46.6 to 48.6 degrees and fast_hot rang (gain error 12 dB, SFDR
   49.9 dB), because x1 is the inner loop's dominant node.
3. Q1 and Q2 at 20 uA, with Q5, F1, F2 and the follower sinks doubled: 70.3 dB at tt and 68.2
   at slow_hot, but the sensor noise at 1 kHz rose to 46.2 nV/rtHz at tt and 90.3 at slow_hot,
   over both noise rows. The cancellation mirror then returns twice the base current, and its
   shot noise with Q5's flicker noise rises with it.

The row ``sfdr_300k`` therefore stays in ``signoff/pending`` with 64.4 dB at slow_hot. A fix
needs x1 compensated by something other than the gate capacitance of M1 and M3, or a buffer
between Q1's collector and x1, and is left for a later revision of the core. The full-scale
SFDR at 100 kHz, printed without a row, is 58.6 to 60.1 dB, and the model's stretch row at
100 kHz misses at slow_hot and fast_hot (73.6 and 74.0 dB against 75).

- The 10 kHz bench started the sensor network from a sine at zero phase, which leaves each
  coupling capacitor about 15 uV off its steady state. The 10 ms tail then set the SFDR with a
  bin at -94 dB. Each source now starts at the phase -atan(1/(2 pi f 10 ms)), so that the true
  operating point is the network's steady state at t = 0, and the tail bin fell to -133 dB.
  The measure prints the order of the largest spur, and a row holds it at 2 or more.
- numparam has no ``pi``, so the phase constants are written out.
- wrdata wrote 9 digits at 300 kHz, and the measure refused the time step as not uniform.
  The model's tone deck sets ``numdgt=12``.

Model across the band
---------------------

A transistor run at 1 kHz and full scale (tt) gave 89.4 dB, about 12 dB under what the
fitted cubic gave at that level. The gain resistors are not the cause: with ideal resistors for
RD, RL or both, HD3 moved by 0.2 dB at most. Three currents at b1 and b2 carry HD3 of similar
size on the previous circuit at tt, the M3 to M4 copy of the input side (-98 dB against the
signal), the sinks S3 and S4 (-102 dB) and Q3's emitter current (-98 dB), and together they
give -89.9 dB across RL. They sit on the feedback side, which the loop does not correct.

The model now has a cubic and a fifth-order term on the feedback side beside the in-loop cubic
and fifth-order term, all acting on V(out). They are fitted by least squares over the complex
HD3 of four runs (10 kHz and 1 kHz, each at 56.1 and 74.8 mVpp), and compared with separate
runs: 10 kHz at 37.4 mVpp (the sfdr bench itself), 10 kHz and 1 kHz at full scale, and 100 and
300 kHz at 37.4 mVpp. The card from the in-loop cubic alone gave 100.3 dB at 1 kHz full scale,
where the new one gives 89.35 dB against the transistors' 89.36.

- The first fit took the cubic of the loop's own state, which the loop predistorts, so HD3 grew
  with the level faster than fitted and the model was 8.8 dB off at 10 kHz full scale. The
  terms are now taken of V(out).
- With one 1 kHz fit level the fifth-order part was extrapolated, and 1 kHz full scale was
  2.77 dB off at fast_hot, where HD3 rises 8.3 dB from 56.1 to 74.8 mVpp. Two 1 kHz levels
  bring it to 0.43 dB.

CI time with the bench sensor and the top of the band
-----------------------------------------------------

The first clean-clone run of this revision (at 34db6b9) took 1897 s of wall time and 211 min
of CPU, over the 30 min aimed at, with ``make gains`` now run before ``make test`` and the
new ``sfdr_top`` bench. The clock of the gain-change and system benches ran in bursts through
a gate (a B source multiplying the clock by a window), but the pulse source behind it kept
its edges between the bursts, and every edge is a breakpoint that restarts the time step. Each
burst is now a pulse source with its own count of pulses, in series with the others, so
nothing switches between bursts. Both gain changes and the system bench at slow_cold then took
270 s of CPU together (``signoff sim ... gainstep system --corner slow_cold --schematic``).
Before, one gain change took about 341 s with three other runs sharing the machine and the
system bench about 3.6 min, so the three took about 890 s. The gain errors are the same to
0.01 mdB and the settling and ready times are unchanged.

The clean-clone run at deb80b9 then took 1318 s of wall time and 147 min of CPU on 8 cores
(``.ci/run`` under ``/usr/bin/time``, empty HOME, CI=true). The CPU time of each bench below is
that run's CPU time shared in proportion to the wall time of each bench's runs, which all
overlap, so it is an estimate. Both views are counted. A second clean-clone run at 7fe77c6,
which changed only documents and the datasheet's plots, took 1531 s and 168 min, so the same
run varies by about 15 % on this machine.

===============  ====  =========
bench            runs  CPU (min)
===============  ====  =========
gainstep         8     39.8
system           9     24.1
startup          8     21.5
recovery         8     17.2
model            8     11.7
headroom         8     7.7
gain             68    6.3
cmrr             68    4.8
flow             2     2.9
sfdr_top         8     2.5
sfdr             8     1.6
bw               12    2.4
noise            8     1.0
power            2     1.0
loops            24    1.7
lvlshift, logic  10    0.7
===============  ====  =========

The system run counts the ``make gains`` run at tt. The drawn blocks that come next each add a
configuration with one AC or start-up row, which costs a few CPU-minutes, but each drawn block
also slows every transient of the extracted view, and gainstep, system, startup and recovery
already take 70 % of the CPU. Those four are the benches to shorten first, by a steady-state
start where the row allows it.

Power-down
----------

The controller takes a pin ``en``. Its fall raises pd at once, through the asynchronous clear
of a two-flop synchroniser, and its rise lowers pd on the synchroniser's edge and loads a
wake-up count of ``WAKE_CYCLES``. pd reaches avdd through a fifth level shifter of the variant
that holds its output low without dvdd. The five shifters now share one dvdd detector, which
saves four detector currents (0.31 uA each at tt) and lets pd and the taps follow dvdd
together. In power-down every bias line is held (vbp and vbpw at avdd, vbn at vss, each local
reference of cfia at its off level), the replica's nb divider and the CMFB reference divider are
opened at their foot, the stall protection is held at running with XSRN and XSTP cut, and y1, y2
and the outputs are held at vss. The figures below are from ``signoff sim signoff/coolina.toml
powerdown`` at 5c6dd83, schematic and with the core extracted, and those of the earlier
versions from the same bench on the schematic at a355446.

- The first holds left x1 and x2 free. x1 drifted to vss, M1 and M3 turned on, and M3 lifted b1
  to 3.27 V while the output sat at vss, a reverse VBE of 3.27 V on Q3. x1 and x2 are now held
  at avdd by small pMOS switches.
- vbpw was first left at its diode's level. Its seven pMOS gates then leaked 0.3 to 0.5 uA more
  at tt, and the current was still drifting at the end of the run, so vbpw is held at avdd.
- A 4 um inverter for the shared detector's output gave Newton a node that ran away, so the
  detector keeps the 0.3 um devices that each shifter had.
- On every wake-up the inputs fell by 82 to 114 mV and recovered only with the sensor
  network's 10 ms. The emitter sinks' references come from vbp and draw current about 1.5 us
  after pd falls, while vf and vbpw need 4 to 5 us to slew their gate area at 5 uA. Until F1
  had its current and KC1 its gate, S1 drew its current from the sensor through Q1's base. The
  stall protection also read a stall, pulled y1 and y2 up, and its lift RC set most of the
  wake-up time (9.5 to 16.5 us). Holding the stall protection at running alone left 85 mV,
  and bringing vbpw back with vf left slow drove e1 to 2.33 V and Q1 to 1.2 V of VCE. A
  wake-up window now switches a fast replica of each diode, eight times its W/L, onto vf and
  vbpw, and holds the stall protection at running and y1, y2 at vss, until a small capacitor
  discharged from vbn lets go 4 to 7 us after pd falls. The window first released the y nodes
  with pd, and Q4 then saw 1.16 V as F3A lifted them ahead of the sinks. The inputs now move by
  0.8 to 1.7 mV and the wake-up takes 4.5 to 7 us.
- With the core extracted, the wake-up transient stopped at tt with a time step too small at
  outp as the window closed. The bench runs at a reltol of 5e-5, which carries it.
- The current in power-down is 0.33 to 0.52 uA on the schematic and 0.45 to 0.65 uA with the
  core extracted. The simulator's 10 GOhm shunt on every node draws part of it (a DC point in
  power-down at tt gave 0.450 uA with it and 0.298 uA without, before the wake-up window), and
  the extracted core has more nodes. The shared detector draws 0.18 to 0.31 uA.
- The first controller handed pd over to the synchroniser through its first, metastable flop
  and could pulse pd. pd now follows en alone from reset until the synchronised en is first
  high. A reset with en high throughout leaves pd low and ready ``SETTLE_CYCLES`` after the
  release, as before. If en was low at any time since rst_n fell, which a flop clocked by the
  fall of rst_n records, ready comes ``WAKE_CYCLES`` after the release at the earliest.
- With en tied to the dvdd node in the benches, the logic saw en rise during reset on the dvdd
  ramp and waited the whole wake-up count, which the gain-change bench's 220 edges cannot hold.
  The benches drive en from a constant source.
- ``WAKE_CYCLES`` is 1000 (20 us at 50 MHz) against at most 7 us of wake-up at the four corners.
  The row ``wake_count`` holds that margin at every corner and in both views.

- With the switches in, the gain bench found no operating point at slow_hot on the schematic,
  first at gains 2 and 10 and, after each change of the hints, at another gain (Newton, gmin
  and source stepping and the 1 ns transient all failed, the last one in Q5). Hints on the
  power-down and wake-up nets, which sit at a rail or float on leakage outside the wake-up
  window, made it worse, so ``spice/nodesets.py`` leaves them out. The gain bench now runs at
  a gmin of 10 pS, a tenth of what the 10 GOhm rshunt puts on every node, and every gain
  converges at every corner and in the 30 samples at tt, in both views (``signoff sim
  signoff/coolina.toml gain`` at 76b0045). The same run also sampled the slow corners, which
  CI does not: 5 of 30 samples at slow_cold and 4 at slow_hot gave no figure on the schematic,
  8 of them from an inverted output at one gain, and 1 at slow_hot with the core extracted, so
  the operating points of mismatch samples away from tt are not yet robust.

CI time with the power-down mode
--------------------------------

The power-down bench costs about 30 s of CPU a corner on the schematic and 50 s with the core
extracted. The settling count came down from 128 to 64 clocks, because the gain changes now
settle to 0.1 % within 0.4 us at the slow corners (0.2 to 0.4 us in ``signoff sim ... gainstep
--corner slow_cold,slow_hot --schematic`` at 46a86a3), which leaves ready 0.98 to 1.17 us
after the settling. The gain-change bench then holds 106 clock edges after the change instead of
170, 16 around the release of reset instead of 50, and ends at 51 us instead of 55 us (the
measurement needs two tone periods after the change). A run at slow_cold took 72 s of CPU
against 107 s before.

The clean-clone run at 177d807 took 1809 s of wall time and 206 min of CPU on 8 cores
(``.ci/run`` under ``/usr/bin/time``, empty HOME, CI=true), with ``make ranges`` running at
low priority beside it, against 1318 s and 147 min at deb80b9. The run at 76b0045, before the
CMRR bench read its single points from the sweeps (three operating points fewer a run), took
1929 s and 226 min. The CPU time of each bench below is shared out as before, from the wall
time of its runs in the 177d807 run. The flow and the logic benches are left out, and the
last row holds sfdr, sfdr_top, noise, power, the loops, lvlshift and the faults' reruns.

===============  ====  =========  ===================
bench            runs  CPU (min)  at deb80b9 (min)
===============  ====  =========  ===================
recovery         8     35.6       17.2
model            8     23.3       11.7
cmrr             68    22.0       4.8
gain             68    21.3       6.3
startup          8     20.0       21.5
system           9     17.7       24.1
headroom         8     16.9       7.7
gainstep         8     16.8       39.8
powerdown        8     6.5
bw               12    5.4        2.4
others, faults   82    21.0       -
===============  ====  =========  ===================

The gain changes now cost less than half, but the operating-point benches cost two to four
times as much. Their logs show dynamic gmin stepping in every analysis at tt and slow_hot and
in some samples, where Newton from the hints converged before the power-down and wake-up
devices were added, and the recovery bench's cold power-up runs through the wake-up window's
nodes as well. The run is at its 30-minute aim and over its CPU budget. Hints that converge
Newton again at every corner, and a shorter recovery run, are the next steps before more
blocks are drawn.

Start-up with dvdd rising together with avdd
--------------------------------------------

A run outside the project's benches, not kept, took Q1 and Q2 above 1.3 V of VCE for some
nanoseconds in the case that the datasheet's Start-up section states (avdd and dvdd ramped
together from 0 V in 3 to 7 us, gain 1). The gain-1 tap is closed through the ramp, so the
folding pMOS lift e1 through it before the emitter sinks start. When the stall protection lets
go and the sinks start, e1 falls within a fraction of a microsecond while KC1 holds c1 up a
little longer, and Q1 and Q2 see the difference. The case is open. Holding the gain taps open
until the sinks have started is a candidate fix; it has not been tried.
