gainctl co-simulation with a stub amp at 50 MHz
.param dvdd=1.2 per=20n

* STUB AMP
.subckt amp inp inn outp outn sel0 sel1 sel2 sel3 dvdd avdd vss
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
.ends amp

.include coolina.spice

* SUPPLIES AND INPUTS
Vdvdd dvdd 0 {dvdd}
Vavdd avdd 0 3.3
Vinp inp 0 1.65
Vinn inn 0 1.65

* CLOCK
* 80 cycles with rising edges at (k + 0.5) per, then stopped low
Vclk clk_source 0 PULSE(0 {dvdd} {per/2} 1n 1n {per/2-1n} {per} 80)
Rclk clk_source clk 50

* RESET
* Released at 2 per, asserted again at 85.25 per with the clock stopped
Vrst rst_source 0 PWL(0 0 {2*per} 0 {2*per+1n} {dvdd} {85.25*per} {dvdd} {85.25*per+1n} 0)
Rrst rst_source rst_n 50

* GAIN CODES
* 0 1 2 3 2 1 0, then 3 with gain1 leading gain0 across a clock edge
Vgain0 gain0_source 0 PWL(0 0 {10.25*per} 0 {10.25*per+1n} {dvdd} {20.25*per} {dvdd} {20.25*per+1n} 0
+ {30.25*per} 0 {30.25*per+1n} {dvdd} {40.25*per} {dvdd} {40.25*per+1n} 0
+ {50.25*per} 0 {50.25*per+1n} {dvdd} {60.25*per} {dvdd} {60.25*per+1n} 0
+ {70.95*per} 0 {70.95*per+1n} {dvdd})
Rgain0 gain0_source gain0 50
Vgain1 gain1_source 0 PWL(0 0 {20.25*per} 0 {20.25*per+1n} {dvdd} {50.25*per} {dvdd} {50.25*per+1n} 0
+ {70.25*per} 0 {70.25*per+1n} {dvdd})
Rgain1 gain1_source gain1 50

Xdut inp inn outp outn gain0 gain1 clk rst_n ready dvdd avdd 0 coolina

.tran {per/100} {90*per}

.control
set num_threads=1
run
wrdata gainctl_cosim.txt v(clk) v(rst_n) v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3) v(ready)
.endc

.end
