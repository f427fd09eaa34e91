coolina start-up from a 10 us supply ramp, dvdd late, clock stopped
.include ../spice/amp.spice
.include ../spice/coolina.spice
.include fixture.spice

* SUPPLIES
* avdd ramps in 10 us. dvdd stays at 0 V until 50 us, and rst_n is held low until
* 110 us, 100 us after the ramp. The clock never runs.
Vdd avdd 0 pwl(0 0 10u {vdd})
Vdvdd dvdd 0 pwl(0 0 50u 0 60u {dvdd})
* rst_n starts high for 1 ns, because the logic model misses a reset level held from t = 0
Vrst rst_n 0 pwl(0 {dvdd} 1n {dvdd} 2n 0 110u 0 110.01u {dvdd})
Vclk clk 0 0
Vgain0 gain0 0 0
Vgain1 gain1 0 0

* SENSOR AND LOADS
Vsp sp 0 0
Vsn sn 0 0
Xsensor sp sn inp inn sensor
CLp outp 0 5p
CLn outn 0 5p
Cready ready 0 10f

Xdut inp inn outp outn gain0 gain1 clk rst_n ready dvdd avdd 0 coolina

* WORKING STATE
* A second bias block on a steady supply starts from its operating point and gives the
* master current to compare with. The logic model cannot be reset for a second analysis
* in the same run, so both share one transient. The bias lines only drive gates, so the
* block alone has the operating point that it has in the amplifier.
Vddref avddref 0 {vdd}
Xbiasref vbnref vbpref vbpwref vcn3ref vcpref avddref 0 bias

.control
set num_threads=1
tran 20n 210u 0 100n

* MASTER CURRENT
meas tran iref_ramp find v(xdut.xamp.xopen.xbias.nsrc) at=210u
meas tran iref_steady find v(xbiasref.nsrc) at=210u

* HIGHEST VCE OF EVERY NPN13G2
let vce_q1 = v(xdut.xamp.xopen.c1) - v(xdut.xamp.xopen.e1)
let vce_q2 = v(xdut.xamp.xopen.c2) - v(xdut.xamp.xopen.e2)
let vce_q3 = v(xdut.xamp.xopen.xcfia.c3) - v(xdut.xamp.xopen.b1)
let vce_q4 = v(xdut.xamp.xopen.xcfia.c4) - v(xdut.xamp.xopen.b2)
meas tran vce_q1_max max vce_q1
meas tran vce_q2_max max vce_q2
meas tran vce_q3_max max vce_q3
meas tran vce_q4_max max vce_q4

* TAPS AND INPUTS
* With every tap open, Q1 would pull its emitter current from the sensor and
* the inputs would fall by tens of mV a microsecond.
let open_taps = (v(xdut.xamp.xopen.hsel0) lt 1.5) & (v(xdut.xamp.xopen.hsel1) lt 1.5) & (v(xdut.xamp.xopen.hsel2) lt 1.5) & (v(xdut.xamp.xopen.hsel3) lt 1.5)
let above_ramp = time gt 10u
let open_after_ramp = open_taps * above_ramp
meas tran all_open_us integ open_after_ramp from=10u to=210u
meas tran inp_min min v(inp)
meas tran inn_min min v(inn)
meas tran tap1_end find v(xdut.xamp.xopen.hsel0) at=210u

* FIGURES
let iref_ratio = iref_ramp/iref_steady
let input_drop_mv = 1000*(1.65 - min(inp_min, inn_min))
let all_open_time_us = 1e6*all_open_us
echo "iref_ratio = $&iref_ratio"
let vce_max_v = max(max(vce_q1_max, vce_q2_max), max(vce_q3_max, vce_q4_max))
echo "vce_max_v = $&vce_max_v"
echo "vce_q1_max_v = $&vce_q1_max"
echo "vce_q2_max_v = $&vce_q2_max"
echo "vce_q3_max_v = $&vce_q3_max"
echo "vce_q4_max_v = $&vce_q4_max"
echo "all_taps_open_us = $&all_open_time_us"
echo "input_drop_mv = $&input_drop_mv"
echo "tap1_gate_v = $&tap1_end"
.endc
.end
