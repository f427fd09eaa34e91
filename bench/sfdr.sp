coolina SFDR, 37.4 mVpp at 10 kHz, gain 10
.include ../spice/amp.spice
.include fixture.spice

* SUPPLIES
Vdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* SENSOR AND LOADS
* 9.35 mV peak per side in antiphase, 18.7 mV peak and 37.4 mVpp differential. The phase
* starts the sensor network (1 nF, 10 MOhm) at its AC steady state, because the operating
* point then holds the coupling capacitors exactly where the steady state has them at
* t = 0. From a zero phase the network's 10 ms tail set the SFDR at -94 dB.
.param phase={-57.29577951308232*atan(1/(6.283185307179586*10k*10m))}  ; degrees
Vsp sp 0 sin(0 9.35m 10k 0 0 {phase})
Vsn sn 0 sin(0 9.35m 10k 0 0 {180+phase})
Xsensor sp sn inp inn sensor
Xsel sel0 sel1 sel2 sel3 dvdd gainset gain=10
CLp outp 0 5p
CLn outn 0 5p

Xdut inp inn outp outn sel0 sel1 sel2 sel3 0 dvdd avdd 0 amp

* Tighter reltol for the harmonics. Below 2e-5, or with tighter abstol and vntol,
* the operating point fails.
.options reltol=2e-5
.control
set num_threads=1
alterparam tnow=$temp
reset
set wr_singlescale
set wr_vecnames
* One period settles the amplifier and two are analysed, at 500 steps a period. Four
* periods at 1000 steps gave the same HD3 within 0.01 dB.
tran 200n 300u 0 200n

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
