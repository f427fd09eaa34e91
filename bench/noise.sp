coolina input noise, gain 10
.include ../spice/amp.spice
.include fixture.spice

* SUPPLIES
Vdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* SOURCE AND LOADS
* Vsp alone drives the differential input, so noise is referred to v(inp,inn)
Vsp sp 0 dc 0 ac 1
Vsn sn 0 0
Xsource sp sn inp inn source100
Xsel sel0 sel1 sel2 sel3 dvdd gainset gain=10
CLp outp 0 5p
CLn outn 0 5p

Xdut inp inn outp outn sel0 sel1 sel2 sel3 0 dvdd avdd 0 amp

.control
set num_threads=1
alterparam tnow=$temp
reset
set wr_singlescale
set wr_vecnames
noise v(outp,outn) vsp dec 10 50 2meg 1

* DC LEVELS
* A noise plot holds no DC voltages, so the levels of the analysis's own operating point are
* read from PSP's op values. MRC1 and MRC2 drain into the inputs, and MF1 and MF2 have
* their sources on the outputs.
let avdd_v = @vdd[dc]
let input_p = avdd_v - @n.xdut.xopen.xcfia.xmrc1.nsg13_hv_pmos[vsb] - @n.xdut.xopen.xcfia.xmrc1.nsg13_hv_pmos[vds]
let input_n = avdd_v - @n.xdut.xopen.xcfia.xmrc2.nsg13_hv_pmos[vsb] - @n.xdut.xopen.xcfia.xmrc2.nsg13_hv_pmos[vds]
let input_cm_v = (input_p + input_n)/2
let output_cm_v = (@n.xdut.xopen.xoutbuf.xmf1.nsg13_hv_nmos[vsb] + @n.xdut.xopen.xoutbuf.xmf2.nsg13_hv_nmos[vsb])/2
echo "input_cm_v = $&input_cm_v"
echo "output_cm_v = $&output_cm_v"
echo "analysis setting input_cm_v output_cm_v avdd_v" > levels.txt
echo "noise 10 $&input_cm_v $&output_cm_v $&avdd_v" >> levels.txt

setplot noise1
wrdata noise.dat all

* BENCH SENSOR
* The same network with the 100 Ohm sources shorted and 1 nF in place of the 1 mF, so
* the sensor's own bias resistors and its reactance feed the inputs
alter r.xsource.rsp = 1m
alter r.xsource.rsn = 1m
alter c.xsource.cp = 1n
alter c.xsource.cn = 1n
noise v(outp,outn) vsp dec 10 50 2meg 1
setplot noise3
wrdata noise_sensor.dat all
.endc
.end
