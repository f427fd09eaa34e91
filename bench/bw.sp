coolina bandwidth at gain 10
.include ../spice/cfia.spice
.include ../spice/outbuf.spice
.include ../spice/cmfb.spice
.include ../spice/bias.spice
.include ../spice/lvlshift.spice
.include ../spice/amp.spice
.include fixture.spice

* SUPPLIES
Vdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* SENSOR AND LOADS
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
ac dec 50 1k 200meg
let gain_db = db(v(outp,outn)/v(inp,inn))
meas ac ref_db find gain_db at=10k
let edge_db = ref_db - 3
meas ac f3db when gain_db=edge_db fall=1
let peak = vecmax(gain_db) - ref_db
let f3db_mhz = f3db/1e6
echo "f3db_mhz = $&f3db_mhz"
echo "peaking_db = $&peak"
.endc
.end
