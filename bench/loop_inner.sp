coolina inner loop margin, gain 1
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
* Between KC1's drain (x1a) and the gates of M1 and M3 (x1b)
Xdut inp inn outp outn sel0 sel1 sel2 sel3 dvdd avdd 0
+ x1a x1b x2 x2 d1 d1 d2 d2 d3 d3 d4 d4 y1 y1 y2 y2 ctl ctl amp_open
Vinj x1b x1a dc 0 ac {1-inject}
Iinj 0 x1b dc 0 ac {inject}

.control
set num_threads=1
alterparam tnow=$temp
reset
set wr_singlescale
set wr_vecnames
ac dec 20 10k 2g
let tv = -v(x1a)/v(x1b)
alterparam inject = 1
reset
ac dec 20 10k 2g
let ti = i(vinj)/(1-i(vinj))
let tv = ac1.tv
wrdata loop.dat tv ti
.endc
.end
