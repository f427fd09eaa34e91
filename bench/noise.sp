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

Xdut inp inn outp outn sel0 sel1 sel2 sel3 dvdd avdd 0 amp

.control
set num_threads=1
alterparam tnow=$temp
reset
set wr_singlescale
set wr_vecnames
noise v(outp,outn) vsp dec 10 50 20k 1
setplot noise1
wrdata noise.dat all
.endc
.end
