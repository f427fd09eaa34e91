coolina common-mode loop margin, gain 1
.include ../spice/amp.spice
.include fixture.spice
.param inject=0

* SUPPLIES
Vdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* SENSOR AND LOADS
Vsp sp 0 0
Vsn sn 0 0
Xsensor sp sn inp inn sensor
Xsel sel0 sel1 sel2 sel3 dvdd gainset gain=1
CLp outp 0 5p
CLn outn 0 5p

* LOOP BREAK
* Between the CMFB diode (ctla) and the gates of F3B and F4B (ctlb)
Xdut inp inn outp outn sel0 sel1 sel2 sel3 dvdd avdd 0
+ x1 x1 x2 x2 d1 d1 d2 d2 d3 d3 d4 d4 y1 y1 y2 y2 ctla ctlb amp_open
Vinj ctlb ctla dc 0 ac {1-inject}
Iinj 0 ctlb dc 0 ac {inject}

.control
set num_threads=1
alterparam tnow=$temp
reset
set wr_singlescale
set wr_vecnames
ac dec 20 1k 1g
let tv = -v(ctla)/v(ctlb)
alterparam inject = 1
reset
ac dec 20 1k 1g
let ti = i(vinj)/(1-i(vinj))
let tv = ac1.tv
wrdata loop.dat tv ti
.endc
.end
