coolina closed-loop response, every setting, for the model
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

Xdut inp inn outp outn sel0 sel1 sel2 sel3 0 dvdd avdd 0 amp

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
  ac dec 10 100 100meg
  let gain = v(outp,outn)/v(inp,inn)
  wrdata ac_g{$g}.dat gain

  * DC LEVELS
  * As in the gain bench, from PSP's op values, because an ac plot holds no DC voltages
  let avdd_v = @vdd[dc]
  let input_p = avdd_v - @n.xdut.xopen.xcfia.xmrc1.nsg13_hv_pmos[vsb] - @n.xdut.xopen.xcfia.xmrc1.nsg13_hv_pmos[vds]
  let input_n = avdd_v - @n.xdut.xopen.xcfia.xmrc2.nsg13_hv_pmos[vsb] - @n.xdut.xopen.xcfia.xmrc2.nsg13_hv_pmos[vds]
  let input_cm_v = (input_p + input_n)/2
  let output_cm_v = (@n.xdut.xopen.xoutbuf.xmf1.nsg13_hv_nmos[vsb] + @n.xdut.xopen.xoutbuf.xmf2.nsg13_hv_nmos[vsb])/2
  echo "g{$g} $g $&input_cm_v $&output_cm_v $&avdd_v" >> levels.txt
end
.endc
.end
