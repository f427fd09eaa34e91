coolina start-up from three supply sequences in one run, clock stopped
.include ../spice/amp.spice
.include ../spice/coolina.spice
.include fixture.spice

* SUPPLIES
* The three cases follow each other in one transient, because the logic model cannot be
* run again in a second analysis. Both supplies are off for 80 us between cases.
*   case 1, 0 to 210 us: avdd ramps in 10 us, dvdd comes up at 50 to 60 us
*   case 2, 300 to 530 us: dvdd first at 300 to 310 us, avdd ramps at 320 to 330 us
*   case 3, 620 to 1820 us: avdd ramps in 1 ms, dvdd comes up at 1670 to 1680 us
* rst_n is held low from each power-up until 100 us after the avdd ramp. It starts high
* for 1 ns, because the logic model misses a reset level held from t = 0, and falls again
* at the start of cases 2 and 3.
Vdd avdd 0 pwl(0 0.2 10u {vdd} 210u {vdd} 220u 0 320u 0 330u {vdd} 530u {vdd} 540u 0
+ 620u 0 1620u {vdd})
Vdvdd dvdd 0 pwl(0 0 50u 0 60u {dvdd} 210u {dvdd} 220u 0 300u 0 310u {dvdd} 530u {dvdd}
+ 540u 0 1670u 0 1680u {dvdd})
Vrst rst_n 0 pwl(0 {dvdd} 1n {dvdd} 2n 0 110u 0 110.01u {dvdd} 300u {dvdd} 300.01u 0
+ 430u 0 430.01u {dvdd} 620u {dvdd} 620.01u 0 1720u 0 1720.01u {dvdd})
Vclk clk 0 0
Ven en 0 {dvdd}
Vgain0 gain0 0 0
Vgain1 gain1 0 0

* SENSOR AND LOADS
* The bias starts at 0 V with the supplies, for a plain operating point. The bias and the
* sensor's own level then step to 1.65 V together in 1 us, which charges the network
* through its 1 nF at once, so case 1 starts with the inputs in range. The unpowered
* amplifier pulls them to 0.2 to 0.4 V between cases, so cases 2 and 3 start with the
* inputs below their range, as after a cold power-up.
Vbias bias 0 pwl(0 0 1u 1.65)
Vsp sp 0 pwl(0 0 1u 1.65)
Vsn sn 0 pwl(0 0 1u 1.65)
Xsensor sp sn inp inn bias sensor_fed
CLp outp 0 5p
CLn outn 0 5p
Cready ready 0 10f

Xdut inp inn outp outn gain0 gain1 clk rst_n en ready dvdd avdd 0 coolina

* The operating point at t = 0 is far from the hints in amp.spice, so Newton is given more
* than its default 100 iterations. avdd starts at 0.2 V, under every threshold, because
* with all of it at 0 V the HBT model gives NaN at slow_cold.
.options itl1=1000

* WORKING STATE
* A second bias block on a steady supply starts from its operating point and gives the
* master current to compare with. The logic model cannot be reset for a second analysis
* in the same run, so both share one transient. The bias lines only drive gates, so the
* block alone has the operating point that it has in the amplifier.
Vddref avddref 0 {vdd}
Xbiasref vbnref vbpref vbpwref vcpref 0 pdbref avddref 0 bias

.control
set num_threads=1
* Each tap switch's threshold comes from its own operating point, so that it carries
* the corner and the body effect of e1 or e2.
save v(avdd) v(dvdd) v(inp) v(inn)
save v(xdut.xamp.xopen.xbias.nsrc) v(xbiasref.nsrc)
save v(xdut.xamp.xopen.c1) v(xdut.xamp.xopen.e1) v(xdut.xamp.xopen.c2) v(xdut.xamp.xopen.e2)
save v(xdut.xamp.xopen.xcfia.c3) v(xdut.xamp.xopen.b1) v(xdut.xamp.xopen.xcfia.c4) v(xdut.xamp.xopen.b2)
save v(xdut.xamp.xopen.hsel0) v(xdut.xamp.xopen.hsel1) v(xdut.xamp.xopen.hsel2) v(xdut.xamp.xopen.hsel3)
save @n.xdut.xamp.xopen.xcfia.xsw1p.nsg13_hv_nmos[vth] @n.xdut.xamp.xopen.xcfia.xsw2p.nsg13_hv_nmos[vth]
save @n.xdut.xamp.xopen.xcfia.xsw5p.nsg13_hv_nmos[vth] @n.xdut.xamp.xopen.xcfia.xsw10p.nsg13_hv_nmos[vth]
save @n.xdut.xamp.xopen.xcfia.xsw1n.nsg13_hv_nmos[vth] @n.xdut.xamp.xopen.xcfia.xsw2n.nsg13_hv_nmos[vth]
save @n.xdut.xamp.xopen.xcfia.xsw5n.nsg13_hv_nmos[vth] @n.xdut.xamp.xopen.xcfia.xsw10n.nsg13_hv_nmos[vth]
tran 50n 1820u 0 250n

* VCE OF EVERY NPN13G2
let vce_q1 = v(xdut.xamp.xopen.c1) - v(xdut.xamp.xopen.e1)
let vce_q2 = v(xdut.xamp.xopen.c2) - v(xdut.xamp.xopen.e2)
let vce_q3 = v(xdut.xamp.xopen.xcfia.c3) - v(xdut.xamp.xopen.b1)
let vce_q4 = v(xdut.xamp.xopen.xcfia.c4) - v(xdut.xamp.xopen.b2)
let vce_inputs = vce_q1 * (vce_q1 gt vce_q2) + vce_q2 * (vce_q1 le vce_q2)
let vce_outputs = vce_q3 * (vce_q3 gt vce_q4) + vce_q4 * (vce_q3 le vce_q4)
let vce_all = vce_inputs * (vce_inputs gt vce_outputs) + vce_outputs * (vce_inputs le vce_outputs)

* OPEN TAPS
* A switch is open while its VGS, hsel against e1 or e2, is under its threshold. With every
* tap open on one side, Q1 or Q2 loses its emitter path and pulls its emitter current
* from the sensor.
let vgs_1p = v(xdut.xamp.xopen.hsel0) - v(xdut.xamp.xopen.e1)
let vgs_2p = v(xdut.xamp.xopen.hsel1) - v(xdut.xamp.xopen.e1)
let vgs_5p = v(xdut.xamp.xopen.hsel2) - v(xdut.xamp.xopen.e1)
let vgs_10p = v(xdut.xamp.xopen.hsel3) - v(xdut.xamp.xopen.e1)
let vgs_1n = v(xdut.xamp.xopen.hsel0) - v(xdut.xamp.xopen.e2)
let vgs_2n = v(xdut.xamp.xopen.hsel1) - v(xdut.xamp.xopen.e2)
let vgs_5n = v(xdut.xamp.xopen.hsel2) - v(xdut.xamp.xopen.e2)
let vgs_10n = v(xdut.xamp.xopen.hsel3) - v(xdut.xamp.xopen.e2)
let open_p = (vgs_1p lt @n.xdut.xamp.xopen.xcfia.xsw1p.nsg13_hv_nmos[vth]) & (vgs_2p lt @n.xdut.xamp.xopen.xcfia.xsw2p.nsg13_hv_nmos[vth]) & (vgs_5p lt @n.xdut.xamp.xopen.xcfia.xsw5p.nsg13_hv_nmos[vth]) & (vgs_10p lt @n.xdut.xamp.xopen.xcfia.xsw10p.nsg13_hv_nmos[vth])
let open_n = (vgs_1n lt @n.xdut.xamp.xopen.xcfia.xsw1n.nsg13_hv_nmos[vth]) & (vgs_2n lt @n.xdut.xamp.xopen.xcfia.xsw2n.nsg13_hv_nmos[vth]) & (vgs_5n lt @n.xdut.xamp.xopen.xcfia.xsw5n.nsg13_hv_nmos[vth]) & (vgs_10n lt @n.xdut.xamp.xopen.xcfia.xsw10n.nsg13_hv_nmos[vth])
let all_open = open_p | open_n
let vgs_tap1 = vgs_1p * (vgs_1p lt vgs_1n) + vgs_1n * (vgs_1p ge vgs_1n)
let input_low = v(inp) * (v(inp) lt v(inn)) + v(inn) * (v(inp) ge v(inn))
let master = v(xdut.xamp.xopen.xbias.nsrc)

* FIGURES OF EACH CASE
* Every figure is printed once a case. The open-tap time is counted from the end of the
* avdd ramp to the end of the case.
let case_start = vector(3)
let case_start[0] = 0
let case_start[1] = 300u
let case_start[2] = 620u
let ramp_end = vector(3)
let ramp_end[0] = 10u
let ramp_end[1] = 330u
let ramp_end[2] = 1620u
let case_end = vector(3)
let case_end[0] = 210u
let case_end[1] = 530u
let case_end[2] = 1820u
let case = 0
while case < 3
  let start = case_start[case]
  let settled = ramp_end[case]
  let stop = case_end[case]
  meas tran vce_max max vce_all from=$&start to=$&stop
  meas tran vce_inputs_max max vce_inputs from=$&start to=$&stop
  meas tran vce_outputs_max max vce_outputs from=$&start to=$&stop
  meas tran open_time integ all_open from=$&settled to=$&stop
  meas tran tap1_vgs_min min vgs_tap1 from=$&settled to=$&stop
  let sensed = start + 2u
  meas tran input_min min input_low from=$&sensed to=$&stop
  meas tran iref_ramp find master at=$&stop
  meas tran iref_steady find v(xbiasref.nsrc) at=$&stop
  let number = case + 1
  let iref_ratio = iref_ramp/iref_steady
  let all_taps_open_us = 1e6*open_time
  let input_drop_mv = 1000*(1.65 - input_min)
  echo "case = $&number"
  echo "iref_ratio = $&iref_ratio"
  echo "vce_max_v = $&vce_max"
  echo "vce_inputs_max_v = $&vce_inputs_max"
  echo "vce_outputs_max_v = $&vce_outputs_max"
  echo "all_taps_open_us = $&all_taps_open_us"
  echo "tap1_vgs_min_v = $&tap1_vgs_min"
  echo "input_drop_mv = $&input_drop_mv"
  let case = case + 1
end
.endc
.end
