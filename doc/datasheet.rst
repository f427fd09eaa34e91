coolina datasheet
=================

coolina is a programmable-gain instrumentation amplifier for a differential piezo vibration or
acoustic-emission sensor, 100 Hz to 1 MHz, on IHP SG13G2. It is a current-feedback amplifier
built on npn13G2 super emitter-followers, whose emitter and collector currents are fixed, with
hv pMOS folding and rsil resistors that set the gain as RL/RD. Two pins select a gain of 1, 2, 5
or 10 through a small controller that switches the gain taps make-before-break and tells the
host when the new gain has settled. The outputs sit at avdd/2 through a resistive-sense
common-mode loop, and a resistor-set bias with start-up feeds every block.

Every figure below is labelled with the netlist that made it: extracted (the drawn core
extracted, the other blocks schematic), schematic, or model (the Verilog-A model fitted from
the transistors at the same corner). Each names the ``signoff run`` or ``make`` target that
made it. Corners are tt (typical, 3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C), slow_hot (ss,
3.0 V, 105 C) and fast_hot (ff, 3.6 V, 105 C), with the kit's worst or best resistors,
capacitors and HBTs at the slow and fast corners.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 68

   * - pin
     - direction
     - domain
     - range and use
   * - inp, inn
     - input
     - avdd
     - sensor inputs, common mode 1.65 V set outside (10 MOhm to 1.65 V per side in the
       benches); full scale is 0.8 V peak to peak differential divided by the gain
   * - outp, outn
     - output
     - avdd
     - differential output about avdd/2, full scale 0.8 V peak to peak differential, rated for
       5 pF on each pin
   * - gain[1:0]
     - input
     - dvdd
     - gain code 0, 1, 2, 3 for a gain of 1, 2, 5, 10; asynchronous to clk
   * - clk
     - input
     - dvdd
     - host control clock, up to 50 MHz
   * - rst_n
     - input
     - dvdd
     - asynchronous reset to gain 1, released on clk
   * - en
     - input
     - dvdd
     - high to run; low powers the amplifier down at once, with no clock; its rise is taken
       on clk
   * - ready
     - output
     - dvdd
     - high once the selected gain has settled; low after reset, during a gain change, while
       disabled and through the wake-up count
   * - avdd
     - supply
     -
     - 3.0 to 3.6 V
   * - dvdd
     - supply
     -
     - 1.08 to 1.32 V; may come up before or after avdd (see Start-up for the VCE of Q1
       and Q2 when it rises with a fast avdd ramp)
   * - vss
     - ground
     -
     - 0 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - range
   * - avdd
     - 3.0 to 3.6 V
   * - dvdd
     - 1.2 V +- 10 %
   * - temperature
     - -40 to 105 C
   * - source
     - 1 nF per side, biased at 1.65 V through 10 MOhm per side; noise is quoted with 100 Ohm
       per input
   * - load
     - 5 pF on each output
   * - clk
     - up to 50 MHz; the ready count is sized for 50 MHz, so a slower clock only lengthens it

Gain settings
-------------

The gain pins pass a two-flop synchroniser and a code is taken after two equal samples. The
controller then closes the new tap, holds both taps closed for exactly one clock so that Q1's
emitter is never left open, and opens the old tap. ready falls two clocks after the new code is
first sampled and rises ``SETTLE_CYCLES`` clocks (64, 1.28 us at 50 MHz) after the old tap
opens. Reset selects gain 1, and the avdd domain holds the gain-1 tap closed and the others open
while dvdd is absent, so the amplifier has an emitter path from the first microsecond of avdd.

.. list-table::
   :header-rows: 1

   * - gain[1:0]
     - gain
     - full-scale input, differential
   * - 0
     - 1
     - 800 mVpp
   * - 1
     - 2
     - 400 mVpp
   * - 2
     - 5
     - 160 mVpp
   * - 3
     - 10
     - 80 mVpp

Electrical characteristics
--------------------------

Min and max are taken over the four corners, and typ is tt. A row that runs over mismatch
samples gives the least, the median and the greatest of its 30 fixed-seed samples at tt
instead. The limit column is the specification's where the specification sets the row, and the
project's own bound otherwise.

.. include:: datasheet_tables.rst

Offset and beta mismatch
------------------------

The output offset in the table comes from the kit's mismatch cards, which vary the npn13G2
emitter area and the MOS devices but never beta. Beta mismatch sets a larger offset. The base
current of Q1 and Q2 flows in the 10 MOhm bias resistors, and the base-current cancellation
removes only the part that both followers share with the replica Q5. A beta mismatch of 5 %
between Q1 and Q2 leaves

    delta Ib = 0.05 x Ic / beta

which is 0.8 nA at tt (beta 626 at 10 uA a side) and 1.8 nA at slow_hot (beta 245, Ic 9 uA), or
8 and 18 mV across 10 MOhm at the input, and 0.08 and 0.18 V at the output at a gain of 10. The
betas are the operating point of the headroom bench (schematic), and the 5 % is an assumption,
not a simulation. The DC must therefore be removed after the
amplifier (AC coupling or a digital high-pass ahead of the converter), which the sensor's band
allows, and the full-scale output swing is rated for the signal alone.

Rejection against frequency
---------------------------

The CMRR bench sweeps its three excitations from 100 Hz to 1 MHz in every run, and the rows read
the 10 kHz point of each sweep. The excitations are a differential input, the same input in
common mode, and avdd. CMRR is the differential gain over the common-mode gain, and PSRR the differential
gain over the gain from avdd, both at gain 10 to the differential output. Each sweep's operating
point is checked for a dead or false state. The table "CMRR and PSRR across the band" gives the
worst and the median of the 30 mismatch samples at four frequencies, and the plot below shows
both across the band.

Signal ranges
-------------

The range bench runs gains 10 and 1 at the four corners with the core extracted and without
mismatch (``make ranges``, outside CI). It writes ``doc/input_range.csv`` and
``doc/output_range.csv``, whose first lines name the revision, and
``doc/input_range_points.csv`` with the figures at every bias.

For the input common-mode range the bias of both inputs is swept from 1.65 V in steps of 25 mV,
down to 0.75 V and up to 0.6 V below avdd, and at each bias the differential input runs from one
end of full scale to the other. A bias is inside the range while the gain from one end to the
other stays within 0.1 dB of its value at 1.65 V and every row that reads the headroom bench
holds over the whole swing, with the figures as that bench takes them. The table "Input
common-mode range" gives both ends, interpolated between biases, and the bound missed first at
each. A bias at which ngspice finds no DC solution ends the range at the bias before it. The
range is that of the bias source. The pins sit above it by the residual base current across
10 MOhm, about 45 mV at tt.

For the output linear range the differential input is swept at a bias of 1.65 V until the
incremental gain falls 1 % below its value at zero input, on either side. The table "Output
linear range" gives both ends and the peak that the worst output offsets of the 30 mismatch
samples leave, to be set against the 0.4 V peak of full scale. The offsets come from gain 10 at
tt, the only setting and corner that the CMRR bench samples, and are applied to every corner and
to both gains. The beta mismatch of the section above comes on top.

Two results of ``make ranges`` (``doc/input_range.csv`` and ``doc/output_range.csv``) leave
little room. At slow_cold and gain 1 the input range is 1.32 to 1.71 V, so a bias of 1.65 V
keeps 59 mV of room upwards before the margin row is missed. At fast_hot and gain 10 the output
leaves linearity at 0.50 V, which keeps 0.44 V after the worst offset against the 0.4 V of full
scale.

Gain change and ready
---------------------

The 50 MHz gain-change bench runs the whole amplifier with the controller from a supply ramp
at slow_cold and slow_hot, steps the gain from 1 to 10 and back under a 100 kHz tone, and finds
where the output settles to 0.1 % of the settled tone. The rows ``ready_count``,
``gain_change_50mhz`` and ``gain_change_taps`` in the table give the time by which ready
follows the settling, the gain error over the period after ready rises and the time with every
tap open.

Power-down
----------

While ``en`` is low the amplifier is powered down. The controller raises pd at once, with no
clock, and drops ready. pd reaches the analog supply through a fifth level shifter of the
variant that holds its output low while dvdd is absent, so without dvdd the amplifier runs at
gain 1. In power-down every path from avdd is open:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - node or block
     - state in power-down
   * - bias
     - vbp and vbpw at avdd, vbn at vss, the start-up circuit off
   * - sources and sinks
     - off through their bias lines and local references; the replica's nb divider and the
       CMFB reference divider open
   * - stall protection
     - held in its running state, with its always-on devices cut
   * - y1, y2, outp, outn
     - held at vss through small switches
   * - tap switches
     - keep their code; a gain change while disabled is taken make-before-break as usual
   * - inp, inn
     - on the sensor's own bias; Q1, Q2 and the cancellation mirror draw no current
   * - level shifters
     - keep their states; one dvdd detector serves all five and draws most of the current
       that is left

The rise of en passes a two-flop synchroniser. pd falls on its edge, the bias restarts
through its start-up circuit, and ready rises exactly ``WAKE_CYCLES`` (1000) clocks later,
20 us at 50 MHz. The count is in clocks, so at a slower clock ready comes later and the margin
grows. The power-down bench drives pd from a source with no clock and gives, at each corner,
the avdd current in power-down (rows ``powerdown_current_typical`` and ``powerdown_current``),
the wake-up from pd's fall until every period of a 100 kHz tone at gain 10 keeps its gain
within 0.1 dB (row ``wake_up``), the wake-up count's margin over that time (row
``wake_count``) and the highest VCE of any npn13G2 on entry and exit (row ``powerdown_vce``).
The current includes about 0.15 uA that the simulator's 10 GOhm shunt on every node draws.

For the first few microseconds after pd falls, fast replicas bring F1's gate and the wide pMOS
bias line back ahead of the emitter sinks, and the stall protection and y1, y2 stay held, so
the sinks never draw their current from the sensor through the followers' bases and the input
common mode moves by a few millivolts at most (figure ``input_dip_mv`` of the power-down bench).
The base currents of Q1 and Q2 and their cancellation return together, so the gain is right
within the wake-up time. The input offset of the beta mismatch (see Offset and beta
mismatch) is absent in power-down and re-settles through the sensor network with its 10 ms
time constant after the wake-up, so the output's DC moves for some tens of milliseconds.

A reset with en high throughout leaves pd low and the amplifier running at gain 1. If en is low
at any time during a reset, ready comes ``WAKE_CYCLES`` clocks after the release at the
earliest.

Start-up
--------

The bias starts from a 10 us avdd ramp at every corner (row ``startup``). After a cold power-up
the inputs must charge through the sensor network, whose time constant is 10 ms, so the gain is
right within 0.1 dB only after several milliseconds (row ``startup_time``) and the inputs are
within 10 mV of their final level after about five time constants. ready after reset rises
``SETTLE_CYCLES`` + 2 clocks after the first clock edge with rst_n high; it does not wait for the
sensor network, whose recovery the host must allow for after power-up.

With the start-up bench's three sequences (a 10 us avdd ramp with dvdd 40 us after it, dvdd
before avdd, and a 1 ms avdd ramp) and the recovery bench's cold power-up (a 10 us avdd ramp
with dvdd just after it), no npn13G2 sees more than 1.3 V of VCE (rows ``startup_vce`` and
``recovery_vce``) at the four corners. With dvdd rising together with avdd, avdd ramps of 3 to
7 us take Q1 and Q2 above 1.3 V of VCE at ff, 3.6 V and -40 C (MOS ff with the kit's best
resistors, capacitors and HBTs, at gain 1, with the bench sensor charged to 1.65 V). No bench
or crossing runs that sequence, or those models at -40 C and 3.6 V.

Plots
-----

.. figure:: datasheet_gain.png

   Differential gain against frequency for the four settings.

.. figure:: datasheet_noise.png

   Input-referred noise density at gain 10 over the four corners, 100 Ohm per input.

.. figure:: datasheet_noise_sensor.png

   Input-referred noise density at gain 10 over the four corners with the bench sensor as the
   source (1 nF a side, biased through 10 MOhm). At low frequencies the base-current noise of
   the input followers and of the cancellation mirror, carried by the sensor's reactance, sets
   it. The 10 MOhm resistors alone give 9.2 nV/rtHz at 1 kHz.

.. figure:: datasheet_sfdr.png

   SFDR across the band at gain 10, at 37.4 mVpp and at full scale (80 mVpp). The lines are the
   Verilog-A model fitted at each corner, and the markers are the model bench's own transistor
   runs at the same corner (schematic, ``make sfdr-sweep`` at 80d30bb), none of which the
   model was fitted from. Above about
   100 kHz at 37.4 mVpp the SFDR is set by the third harmonic of the input followers' VBE,
   which the loops do not correct, and the project's 72 dB at 300 kHz is not met (row
   ``sfdr_300k``, listed in ``signoff/pending``).

.. figure:: datasheet_rejection.png

   CMRR and PSRR at gain 10 against frequency over the 30 mismatch samples at tt, the worst
   sample at each frequency (solid) and the median (dashed). The dotted line is the bound of the
   CMRR and PSRR rows at 10 kHz.

.. figure:: core_layout.png

   The drawn core: the four units of Q1 and of Q2 interdigitated around the replica Q5, M1 to
   M4 in a common-centroid array with shielded drain tracks, the gain string and RL, with
   dummies and guard rings.
