coolina SFDR at the top of the band, 37.4 mVpp at 300 kHz and full scale at 100 kHz, gain 10
.include ../spice/amp.spice
.include fixture.spice
.param peak=9.35m freq=300k

* SUPPLIES
Vdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* SENSOR AND LOADS
* Antiphase sides, peak per side. The phase starts the sensor network (1 nF, 10 MOhm) at
* its AC steady state, because the operating point then holds the coupling capacitors
* exactly where the steady state has them at t = 0.
.param phase={-57.29577951308232*atan(1/(6.283185307179586*freq*10m))}  ; degrees, 10 ms network
Vsp sp 0 sin(0 {peak} {freq} 0 0 {phase})
Vsn sn 0 sin(0 {peak} {freq} 0 0 {180+phase})
Xsensor sp sn inp inn sensor
Xsel sel0 sel1 sel2 sel3 dvdd gainset gain=10
CLp outp 0 5p
CLn outn 0 5p

Xdut inp inn outp outn sel0 sel1 sel2 sel3 0 dvdd avdd 0 amp

.options reltol=2e-5
.control
set num_threads=1
alterparam tnow=$temp
reset
set wr_singlescale
set wr_vecnames
echo "analysis setting input_cm_v output_cm_v avdd_v" > levels.txt

* TONE AT 300 KHZ
* One period settles the amplifier and two are analysed, at 500 steps a period. Runs of
* five periods at 1000 steps gave the same HD3 within 0.01 dB.
tran 6.6666666666667e-9 10e-6 0 6.6666666666667e-9
let input_cm_v = (v(inp)[0] + v(inn)[0])/2
let output_cm_v = (v(outp)[0] + v(outn)[0])/2
let avdd_v = v(avdd)[0]
echo "sfdr_300k - $&input_cm_v $&output_cm_v $&avdd_v" >> levels.txt
linearize v(outp) v(outn)
wrdata sfdr_300k.dat v(outp,outn)

* FULL SCALE AT 100 KHZ
* 80 mVpp, the full-scale input at gain 10
alterparam peak=20m
alterparam freq=100k
reset
tran 20n 30u 0 20n
let input_cm_v = (v(inp)[0] + v(inn)[0])/2
let output_cm_v = (v(outp)[0] + v(outn)[0])/2
let avdd_v = v(avdd)[0]
echo "fs_100k - $&input_cm_v $&output_cm_v $&avdd_v" >> levels.txt
linearize v(outp) v(outn)
wrdata sfdr_fs_100k.dat v(outp,outn)
.endc
.end
