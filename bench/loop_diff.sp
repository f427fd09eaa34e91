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
Xdut inp inn outp outn sel0 sel1 sel2 sel3 0 dvdd avdd 0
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
echo "analysis setting input_cm_v output_cm_v avdd_v" > levels.txt
ac dec 20 1k 1g
let tv = -v(y1a,y2a)/v(y1b,y2b)

* DC LEVELS
* An ac plot holds no DC voltages, so the levels of the analysis's own operating point are
* read from PSP's op values. MRC1 and MRC2 drain into the inputs, and MF1 and MF2 have
* their sources on the outputs.
let avdd_v = @vdd[dc]
let input_p = avdd_v - @n.xdut.xcfia.xmrc1.nsg13_hv_pmos[vsb] - @n.xdut.xcfia.xmrc1.nsg13_hv_pmos[vds]
let input_n = avdd_v - @n.xdut.xcfia.xmrc2.nsg13_hv_pmos[vsb] - @n.xdut.xcfia.xmrc2.nsg13_hv_pmos[vds]
let input_cm_v = (input_p + input_n)/2
let output_cm_v = (@n.xdut.xoutbuf.xmf1.nsg13_hv_nmos[vsb] + @n.xdut.xoutbuf.xmf2.nsg13_hv_nmos[vsb])/2
echo "input_cm_v = $&input_cm_v"
echo "output_cm_v = $&output_cm_v"
echo "tv - $&input_cm_v $&output_cm_v $&avdd_v" >> levels.txt

alterparam inject = 1
reset
ac dec 20 1k 1g

* DC LEVELS
let avdd_v = @vdd[dc]
let input_p = avdd_v - @n.xdut.xcfia.xmrc1.nsg13_hv_pmos[vsb] - @n.xdut.xcfia.xmrc1.nsg13_hv_pmos[vds]
let input_n = avdd_v - @n.xdut.xcfia.xmrc2.nsg13_hv_pmos[vsb] - @n.xdut.xcfia.xmrc2.nsg13_hv_pmos[vds]
let input_cm_v = (input_p + input_n)/2
let output_cm_v = (@n.xdut.xoutbuf.xmf1.nsg13_hv_nmos[vsb] + @n.xdut.xoutbuf.xmf2.nsg13_hv_nmos[vsb])/2
echo "input_cm_v = $&input_cm_v"
echo "output_cm_v = $&output_cm_v"
echo "ti - $&input_cm_v $&output_cm_v $&avdd_v" >> levels.txt

let ti = i(vinj1)/(1-i(vinj1))
let tv = ac1.tv
wrdata loop.dat tv ti

* OUTPUT FOLLOWER POLE
* The source followers' -3 dB point with their 5 pF loads, over the loop's crossing
let tloop = (tv*ti - 1)/(tv + ti + 2)
let tloop_mag = mag(tloop)
meas ac loop_crossing_hz when tloop_mag=1 fall=1
setplot ac1
let follower_mag = mag(v(outp,outn)/v(y1b,y2b))
let follower_edge = follower_mag[0]/sqrt(2)
meas ac follower_pole_hz when follower_mag=$&follower_edge fall=1
let follower_pole_mhz = follower_pole_hz/1e6
let follower_pole_ratio = follower_pole_hz/ac2.loop_crossing_hz
echo "follower_pole_mhz = $&follower_pole_mhz"
echo "follower_pole_ratio = $&follower_pole_ratio"
.endc
.end
