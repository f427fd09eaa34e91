coolina input recovery after a cold power-up, gain 10
.include ../spice/amp.spice
.include fixture.spice

* SUPPLIES
* avdd starts at 0.2 V, under every threshold, because with all of it at 0 V the HBT model
* gives NaN at slow_cold
Vdd avdd 0 pwl(0 0.2 10u {vdd})
Vdvdd dvdd 0 pwl(0 0 10u 0 20u {dvdd})
Xsel sel0 sel1 sel2 sel3 dvdd gainset gain=10

* SENSOR AND LOADS
* The network starts at 0 V and its bias comes up with avdd, so the inputs charge through
* 10 MOhm and 1 nF. The 1 kHz tone of 2 mV differential shows the gain.
Vbias bias 0 pwl(0 0 10u 1.65)
Vsp sp 0 sin(0 1m 1k)
Vsn sn 0 sin(0 1m 1k 0 0 180)
Xsensor sp sn inp inn bias sensor_fed
CLp outp 0 5p
CLn outn 0 5p

Xdut inp inn outp outn sel0 sel1 sel2 sel3 0 dvdd avdd 0 amp

* The operating point at t = 0 is far from the hints in amp.spice. Without the tighter
* charge and current tolerances the time step collapses in Q5 as the inputs enter their
* range.
.options itl1=1000 chgtol=1e-16 abstol=1e-13

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn)
save v(xdut.xopen.c1) v(xdut.xopen.e1) v(xdut.xopen.c2) v(xdut.xopen.e2)
save v(xdut.xopen.xcfia.c3) v(xdut.xopen.b1) v(xdut.xopen.xcfia.c4) v(xdut.xopen.b2)
* Steps of 3 us at most. With 5 us or more, a step at slow_cold crosses the moment near
* 5.2 ms where x2 and then x1 drop 0.3 V within a few us as M2 and M1 turn on, and Newton
* then fails at every shorter step. The supply ramp and the release of the stall protection
* take their own shorter steps through the truncation error.
tran 1u 100m 0 3u

* VCE OF EVERY NPN13G2
let vce_q1 = v(xdut.xopen.c1) - v(xdut.xopen.e1)
let vce_q2 = v(xdut.xopen.c2) - v(xdut.xopen.e2)
let vce_q3 = v(xdut.xopen.xcfia.c3) - v(xdut.xopen.b1)
let vce_q4 = v(xdut.xopen.xcfia.c4) - v(xdut.xopen.b2)
meas tran vce_q1_max max vce_q1
meas tran vce_q2_max max vce_q2
meas tran vce_q3_max max vce_q3
meas tran vce_q4_max max vce_q4
let vce_max_v = max(max(vce_q1_max, vce_q2_max), max(vce_q3_max, vce_q4_max))

* INPUTS SETTLED
* The settled value is the mean over the last period, 10 time constants in. The tone
* moves each input by 1 mV.
meas tran inp_end avg v(inp) from=99m to=100m
meas tran inn_end avg v(inn) from=99m to=100m
let inp_low = inp_end - 10m
let inn_low = inn_end - 10m
meas tran inp_in when v(inp)=$&inp_low cross=last
meas tran inn_in when v(inn)=$&inn_low cross=last
let inputs_settled_ms = 1000*max(inp_in, inn_in)

* GAIN
* The gain of each 1 ms period against that of the last one. The gain is right from the
* first period after which every period stays within 0.1 dB.
let output = v(outp) - v(outn)
let input = v(inp) - v(inn)
meas tran gain_end_out pp output from=99m to=100m
meas tran gain_end_in pp input from=99m to=100m
let gain_end = gain_end_out/gain_end_in
let period = 99
let gain_right_ms = 100
while period ge 1
  let early = period*1m
  let late = early + 1m
  meas tran period_out pp output from=$&early to=$&late
  meas tran period_in pp input from=$&early to=$&late
  let error_db = abs(20*log10(period_out/period_in/gain_end))
  if error_db gt 0.1
    break
  end
  let gain_right_ms = period
  let period = period - 1
end
let gain_end_db = 20*log10(gain_end)

echo "vce_max_v = $&vce_max_v"
echo "inputs_settled_ms = $&inputs_settled_ms"
echo "gain_right_ms = $&gain_right_ms"
echo "gain_end_db = $&gain_end_db"
echo "inp_end_v = $&inp_end"
.endc
.end
