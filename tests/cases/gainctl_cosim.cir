gainctl co-simulation with a stub amp at 50 MHz
.param dvdd=1.2 per=20n gap=150 wake=20 run={8*gap+wake+22}
* The test compiles the design with this short wake count. run is the clock's length in periods.

* STUB AMP
.subckt amp inp inn outp outn sel0 sel1 sel2 sel3 pd dvdd avdd vss
Rp inp outp 1k
Rn inn outn 1k
Rs0 sel0 vss 1Meg
Rs1 sel1 vss 1Meg
Rs2 sel2 vss 1Meg
Rs3 sel3 vss 1Meg
Cs0 sel0 vss 100f
Cs1 sel1 vss 100f
Cs2 sel2 vss 100f
Cs3 sel3 vss 100f
Rpd pd vss 1Meg
Cpd pd vss 100f
.ends amp

.include coolina.spice

* SUPPLIES AND INPUTS
Vdvdd dvdd 0 {dvdd}
Vavdd avdd 0 3.3
Vinp inp 0 1.65
Vinn inn 0 1.65

* CLOCK
* Rising edges at (k + 0.5) per, stopped low after run periods
Vclk clk_source 0 PULSE(0 {dvdd} {per/2} 1n 1n {per/2-1n} {per} {run})
Rclk clk_source clk 50

* RESET
* Released at 2 per, asserted again 5.25 per after the clock stops
Vrst rst_source 0 PWL(0 0 {2*per} 0 {2*per+1n} {dvdd} {(run+5.25)*per} {dvdd} {(run+5.25)*per+1n} 0)
Rrst rst_source rst_n 50

* ENABLE
* Low from 8 gaps and 0.3 per for 10 per, then high through the wake count
Ven en_source 0 PWL(0 {dvdd} {(8*gap+0.3)*per} {dvdd} {(8*gap+0.3)*per+1n} 0
+ {(8*gap+10.3)*per} 0 {(8*gap+10.3)*per+1n} {dvdd})
Ren en_source en 50

* GAIN CODES
* 0 1 2 3 2 1 0 one gap apart, each gap longer than the settling count, then 3 with gain1
* leading gain0 across a clock edge
Vgain0 gain0_source 0 PWL(0 0 {(gap+0.25)*per} 0 {(gap+0.25)*per+1n} {dvdd}
+ {(2*gap+0.25)*per} {dvdd} {(2*gap+0.25)*per+1n} 0
+ {(3*gap+0.25)*per} 0 {(3*gap+0.25)*per+1n} {dvdd}
+ {(4*gap+0.25)*per} {dvdd} {(4*gap+0.25)*per+1n} 0
+ {(5*gap+0.25)*per} 0 {(5*gap+0.25)*per+1n} {dvdd}
+ {(6*gap+0.25)*per} {dvdd} {(6*gap+0.25)*per+1n} 0
+ {(7*gap+0.95)*per} 0 {(7*gap+0.95)*per+1n} {dvdd})
Rgain0 gain0_source gain0 50
Vgain1 gain1_source 0 PWL(0 0 {(2*gap+0.25)*per} 0 {(2*gap+0.25)*per+1n} {dvdd}
+ {(5*gap+0.25)*per} {dvdd} {(5*gap+0.25)*per+1n} 0
+ {(7*gap+0.25)*per} 0 {(7*gap+0.25)*per+1n} {dvdd})
Rgain1 gain1_source gain1 50

Xdut inp inn outp outn gain0 gain1 clk rst_n en ready dvdd avdd 0 coolina

.tran {per/100} {(run+10)*per}

.control
set num_threads=1
run
wrdata gainctl_cosim.txt v(clk) v(rst_n) v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3) v(ready) v(en) v(xdut.pd)
.endc

.end
