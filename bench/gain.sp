coolina gain at 10 kHz, every setting
.include ../spice/amp.spice
.include fixture.spice
.param gsel=1

* SUPPLIES
Vdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* SENSOR AND LOADS
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac 0.5 180
Xsensor sp sn inp inn sensor
Xsel sel0 sel1 sel2 sel3 dvdd gainset gain={gsel}
CLp outp 0 5p
CLn outn 0 5p

* AMPLIFIER
* The d sources read the currents of M1 and M3 at the core's drains
Xdut inp inn outp outn sel0 sel1 sel2 sel3 0 dvdd avdd 0
+ x1 x1 x2 x2 d1a d1b d2 d2 d3a d3b d4 d4 y1 y1 y2 y2 ctl ctl amp_open
Vm1 d1a d1b 0
Vm3 d3a d3b 0

* At slow_hot, gains 2 and 10 found no operating point at the default gmin once the
* power-down switches were in, by Newton, gmin or source stepping. 10 pS is a tenth of what
* the 10 GOhm rshunt already puts on every node.
.options gmin=1e-11

.control
set num_threads=1
alterparam tnow=$temp
reset
set wr_singlescale
set wr_vecnames
echo "analysis setting input_cm_v output_cm_v avdd_v" > levels.txt
foreach g 1 2 5 10
  alterparam gsel = $g
  reset
  ac lin 1 10k 10k
  let gain = v(outp,outn)/v(inp,inn)
  let copy = i(vm3)/i(vm1)

  if $g = 1
    let tap = v(xdut.a1,xdut.a2)
  end
  if $g = 2
    let tap = v(xdut.tp2,xdut.tn2)
  end
  if $g = 5
    let tap = v(xdut.tp5,xdut.tn5)
  end
  if $g = 10
    let tap = v(xdut.tp10,xdut.tn10)
  end
  let tap_ratio = mag(tap/v(xdut.e1,xdut.e2))
  let copy_error_pct = 100*(mag(copy)-1)
  let gain_db = db(gain)
  echo "setting $g"
  echo "tap_ratio = $&tap_ratio"
  echo "copy_error_pct = $&copy_error_pct"
  echo "gain_db = $&gain_db"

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
  echo "g{$g} $g $&input_cm_v $&output_cm_v $&avdd_v" >> levels.txt
end
setplot ac1
wrdata gain_g1.dat gain
setplot ac2
wrdata gain_g2.dat gain
setplot ac3
wrdata gain_g5.dat gain
setplot ac4
wrdata gain_g10.dat gain
.endc
.end
