coolina common-mode rejection at 10 kHz, gain 10
.include ../spice/amp.spice
.include fixture.spice

* SUPPLIES
Vdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* SENSOR AND LOADS
* Differential first, then Vsn is turned in phase for common mode
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac 0.5 180
Xsensor sp sn inp inn sensor
Xsel sel0 sel1 sel2 sel3 dvdd gainset gain=10
CLp outp 0 5p
CLn outn 0 5p

Xdut inp inn outp outn sel0 sel1 sel2 sel3 dvdd avdd 0 amp


.control
set num_threads=1
alterparam tnow=$temp
reset
ac lin 1 10k 10k
let differential = mag(v(outp,outn)/v(inp,inn))
set differential = $&differential
echo "differential_gain = $&differential"
alter vsn acphase = 0
ac lin 1 10k 10k
let common = mag(v(outp,outn)/(0.5*(v(inp)+v(inn))))
let cmrr_db = db($differential/common)
echo "common_gain = $&common"
echo "cmrr_db = $&cmrr_db"
op
let offset_mv = 1000*(v(outp)-v(outn))
let input_offset_mv = 1000*(v(inp)-v(inn))
echo "offset_mv = $&offset_mv"
echo "input_offset_mv = $&input_offset_mv"
.endc
.end
