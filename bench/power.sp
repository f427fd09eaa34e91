coolina supply power after start-up
.include ../spice/amp.spice
.include fixture.spice

* SUPPLIES
Vdd avdd 0 pwl(0 0 10u {vdd})
Vdvdd dvdd 0 pwl(0 0 20u 0 30u {dvdd})

* SENSOR AND LOADS
Vsp sp 0 0
Vsn sn 0 0
Xsensor sp sn inp inn sensor
* The sensor network starts at its settled 1.65 V. From a cold start its 10 ms time
* constant would hold the inputs low for the whole run, because Q1 and Q2 pull them down
* while avdd is absent.
.ic v(inp)=1.65 v(inn)=1.65
Xsel sel0 sel1 sel2 sel3 dvdd gainset gain=10
CLp outp 0 5p
CLn outn 0 5p

Xdut inp inn outp outn sel0 sel1 sel2 sel3 0 dvdd avdd 0 amp

* Without the tighter charge and current tolerances the time step collapses in an
* npn13G2 while the level shifters switch over at the end of the dvdd ramp.
.options chgtol=1e-16 abstol=1e-13
.control
set num_threads=1
alterparam tnow=$temp
reset
tran 50n 100u
let supply_w = -(v(avdd)*i(vdd) + v(dvdd)*i(vdvdd))
let avdd_a = -i(vdd)
let dvdd_a = -i(vdvdd)
meas tran power_w avg supply_w from=80u to=100u
meas tran avdd_current avg avdd_a from=80u to=100u
meas tran dvdd_current avg dvdd_a from=80u to=100u
let p_mw = 1000*power_w
let avdd_ua = 1e6*avdd_current
let dvdd_ua = 1e6*dvdd_current
echo "p_mw = $&p_mw"
echo "avdd_ua = $&avdd_ua"
echo "dvdd_ua = $&dvdd_ua"
.endc
.end
