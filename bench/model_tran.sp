coolina model bench, one tone through the sensor, gain 10
@includes
.include @root/bench/fixture.spice

* SUPPLIES
Vdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* SENSOR AND LOADS
* As the sfdr bench, at the level and frequency of this run, with the phase that starts the
* sensor network at its AC steady state
Vsp sp 0 sin(0 @peak @frequency 0 0 @phase)
Vsn sn 0 sin(0 @peak @frequency 0 0 @antiphase)
Xsensor sp sn inp inn sensor
Xsel sel0 sel1 sel2 sel3 dvdd gainset gain=10
CLp outp 0 5p
CLn outn 0 5p

@dut

.options reltol=2e-5
.control
set num_threads=1
@prepare
set wr_singlescale
set wr_vecnames
* Twelve digits keep a step such as 6.67 ns uniform in wrdata's times outside signoff too
set numdgt=12
tran @step @stop 0 @step

* DC LEVELS
let avdd_v = v(avdd)[0]
let input_cm_v = (v(inp)[0] + v(inn)[0])/2
let output_cm_v = (v(outp)[0] + v(outn)[0])/2
echo "analysis setting input_cm_v output_cm_v avdd_v" > levels.txt
echo "tran - $&input_cm_v $&output_cm_v $&avdd_v" >> levels.txt

linearize v(outp) v(outn)
wrdata sfdr.dat v(outp,outn)
.endc
.end
