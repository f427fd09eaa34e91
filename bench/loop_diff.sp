coolina differential outer loop margin, gain 1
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
* Between the y nodes (y1a, y2a) and the follower gates (y1b, y2b), driven in antiphase
Xdut inp inn outp outn sel0 sel1 sel2 sel3 dvdd avdd 0
+ x1 x1 x2 x2 d1 d1 d2 d2 d3 d3 d4 d4 y1a y1b y2a y2b ctl ctl amp_open
Vinj1 y1b y1a dc 0 ac {1-inject}
Vinj2 y2b y2a dc 0 ac {1-inject} 180
Iinj1 0 y1b dc 0 ac {inject}
Iinj2 0 y2b dc 0 ac {inject} 180

.control
set num_threads=1
alterparam tnow=$temp
reset
set wr_singlescale
set wr_vecnames
ac dec 20 1k 1g
let tv = -v(y1a,y2a)/v(y1b,y2b)
alterparam inject = 1
reset
ac dec 20 1k 1g
let ti = i(vinj1)/(1-i(vinj1))
let tv = ac1.tv
wrdata loop.dat tv ti
.endc
.end
