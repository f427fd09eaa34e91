coolina SFDR, 37.4 mVpp at 10 kHz, gain 10
.include ../spice/amp.spice
.include fixture.spice

* SUPPLIES
Vdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* SENSOR AND LOADS
* 9.35 mV peak per side in antiphase, 18.7 mV peak and 37.4 mVpp differential
Vsp sp 0 sin(0 9.35m 10k)
Vsn sn 0 sin(0 9.35m 10k 0 0 180)
Xsensor sp sn inp inn sensor
Xsel sel0 sel1 sel2 sel3 dvdd gainset gain=10
CLp outp 0 5p
CLn outn 0 5p

Xdut inp inn outp outn sel0 sel1 sel2 sel3 dvdd avdd 0 amp

* Tighter reltol for the harmonics. Below 2e-5, or with tighter abstol and vntol,
* the operating point fails.
.options reltol=2e-5
.control
set num_threads=1
alterparam tnow=$temp
reset
set wr_singlescale
set wr_vecnames
tran 100n 500u 0 100n

* DC LEVELS
* The first point of the transient is its operating point
let avdd_v = v(avdd)[0]
let input_cm_v = (v(inp)[0] + v(inn)[0])/2
let output_cm_v = (v(outp)[0] + v(outn)[0])/2
echo "input_cm_v = $&input_cm_v"
echo "output_cm_v = $&output_cm_v"
echo "analysis setting input_cm_v output_cm_v avdd_v" > levels.txt
echo "tran - $&input_cm_v $&output_cm_v $&avdd_v" >> levels.txt

linearize v(outp) v(outn)
wrdata sfdr.dat v(outp,outn)
.endc
.end
