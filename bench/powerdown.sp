coolina power-down current and wake-up, 37.4 mVpp at 100 kHz, gain 10
.include ../spice/amp.spice
.include fixture.spice

* SUPPLIES
Vdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* SENSOR AND LOADS
* The phase starts the sensor network at its AC steady state, as in the SFDR bench
.param phase={-57.29577951308232*atan(1/(6.283185307179586*100k*10m))}  ; degrees
Vsp sp 0 sin(0 9.35m 100k 0 0 {phase})
Vsn sn 0 sin(0 9.35m 100k 0 0 {180+phase})
Xsensor sp sn inp inn sensor
Xsel sel0 sel1 sel2 sel3 dvdd gainset gain=10
CLp outp 0 5p
CLn outn 0 5p

* POWER-DOWN PIN
* pd rises at 20 us, after one period that settles the amplifier and one that gives its gain,
* and falls at 50 us, which leaves two whole periods of current after the entry has settled.
* The run ends 80 us after the fall, so that a wake-up of up to 50 us is followed by a window
* and two more periods of settled gain. The current includes what signoff's 10 GOhm rshunt
* draws at every node, about 0.15 uA at tt (a DC point in power-down gave 0.450 uA with it
* and 0.298 uA without it).
Vpd pddrive 0 pwl(0 0 20u 0 20.01u {dvdd} 50u {dvdd} 50.01u 0)
Rpd pddrive pd 3k

Xdut inp inn outp outn sel0 sel1 sel2 sel3 pd dvdd avdd 0 amp

* With the core extracted, the time step collapsed at outp at tt as the wake-up window closed,
* 5 us after pd fell. A tighter reltol carries the run through it.
.options reltol=5e-5

.control
set num_threads=1
alterparam tnow=$temp
reset
save v(avdd) v(inp) v(inn) v(outp) v(outn) v(pd) i(vdd)
save v(xdut.xopen.c1) v(xdut.xopen.e1) v(xdut.xopen.c2) v(xdut.xopen.e2)
save v(xdut.xopen.cr) v(xdut.xopen.er)
save v(xdut.xopen.xcfia.c3) v(xdut.xopen.b1) v(xdut.xopen.xcfia.c4) v(xdut.xopen.b2)
save v(xdut.xopen.xbias.nsrc)
tran 10n 130u 0 50n

* DC LEVELS
* The first point of the transient is its operating point
let avdd_v = v(avdd)[0]
let input_cm_v = (v(inp)[0] + v(inn)[0])/2
let output_cm_v = (v(outp)[0] + v(outn)[0])/2
echo "input_cm_v = $&input_cm_v"
echo "output_cm_v = $&output_cm_v"
echo "analysis setting input_cm_v output_cm_v avdd_v" > levels.txt
echo "tran 10 $&input_cm_v $&output_cm_v $&avdd_v" >> levels.txt

* VCE OF EVERY NPN13G2
* The units of Q1 and of Q2 share their nets
let vce_q1 = v(xdut.xopen.c1) - v(xdut.xopen.e1)
let vce_q2 = v(xdut.xopen.c2) - v(xdut.xopen.e2)
let vce_q3 = v(xdut.xopen.xcfia.c3) - v(xdut.xopen.b1)
let vce_q4 = v(xdut.xopen.xcfia.c4) - v(xdut.xopen.b2)
let vce_q5 = v(xdut.xopen.cr) - v(xdut.xopen.er)
meas tran vce_q1_max max vce_q1
meas tran vce_q2_max max vce_q2
meas tran vce_q3_max max vce_q3
meas tran vce_q4_max max vce_q4
meas tran vce_q5_max max vce_q5
let vce_max_v = max(max(max(vce_q1_max, vce_q2_max), max(vce_q3_max, vce_q4_max)), vce_q5_max)
echo "vce_max_v = $&vce_max_v"

* BIAS AND INPUTS AFTER THE WAKE-UP
* The master current must come back through the start-up circuit. Any current that the
* amplifier draws from the inputs while the bias restarts moves the input common mode, which
* then recovers only with the sensor network's 10 ms.
meas tran master_before find v(xdut.xopen.xbias.nsrc) at=19u
meas tran master_after find v(xdut.xopen.xbias.nsrc) at=130u
let master_ratio = master_after/master_before
echo "master_ratio = $&master_ratio"
let input_cm = (v(inp) + v(inn))/2
meas tran input_cm_before find input_cm at=19u
meas tran input_cm_low min input_cm from=50u to=130u
let input_dip_mv = 1000*(input_cm_before - input_cm_low)
echo "input_dip_mv = $&input_dip_mv"

set wr_singlescale
set wr_vecnames
let avdd_a = -i(vdd)
linearize v(inp) v(inn) v(outp) v(outn) v(pd) avdd_a
wrdata powerdown.dat v(inp,inn) v(outp,outn) v(pd) avdd_a
.endc
.end
