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
Xdut inp inn outp outn sel0 sel1 sel2 sel3 0 dvdd avdd 0
+ x1a x1b x2 x2 d1 d1 d2 d2 d3 d3 d4 d4 y1 y1 y2 y2 ctl ctl amp_open
Vinj x1b x1a dc 0 ac {1-inject}
Iinj 0 x1b dc 0 ac {inject}

.control
set num_threads=1
alterparam tnow=$temp
reset
set wr_singlescale
set wr_vecnames
echo "analysis setting input_cm_v output_cm_v avdd_v" > levels.txt
ac dec 20 10k 2g
let tv = -v(x1a)/v(x1b)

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
ac dec 20 10k 2g

* DC LEVELS
let avdd_v = @vdd[dc]
let input_p = avdd_v - @n.xdut.xcfia.xmrc1.nsg13_hv_pmos[vsb] - @n.xdut.xcfia.xmrc1.nsg13_hv_pmos[vds]
let input_n = avdd_v - @n.xdut.xcfia.xmrc2.nsg13_hv_pmos[vsb] - @n.xdut.xcfia.xmrc2.nsg13_hv_pmos[vds]
let input_cm_v = (input_p + input_n)/2
let output_cm_v = (@n.xdut.xoutbuf.xmf1.nsg13_hv_nmos[vsb] + @n.xdut.xoutbuf.xmf2.nsg13_hv_nmos[vsb])/2
echo "input_cm_v = $&input_cm_v"
echo "output_cm_v = $&output_cm_v"
echo "ti - $&input_cm_v $&output_cm_v $&avdd_v" >> levels.txt

let ti = i(vinj)/(1-i(vinj))
let tv = ac1.tv
wrdata loop.dat tv ti
.endc
.end
