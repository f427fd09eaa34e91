coolina bandwidth at gain 10
.include ../spice/cfia.spice
.include ../spice/outbuf.spice
.include ../spice/cmfb.spice
.include ../spice/bias.spice
.include ../spice/lvlshift.spice
.include ../spice/dvdd_detect.spice
.include ../spice/amp.spice
.include fixture.spice

* SUPPLIES
* The plots of the other settings reuse the deck through gsel
.param gsel=10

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
ac dec 50 1k 200meg
let gain_db = db(v(outp,outn)/v(inp,inn))
meas ac ref_db find gain_db at=10k
let edge_db = ref_db - 3
meas ac f3db when gain_db=edge_db fall=1
let peak = vecmax(gain_db) - ref_db
let f3db_mhz = f3db/1e6
echo "f3db_mhz = $&f3db_mhz"
echo "peaking_db = $&peak"

* DC LEVELS
* An ac plot holds no DC voltages, so the levels of the analysis's own operating point are
* read from PSP's op values. MRC1 and MRC2 drain into the inputs, and MF1 and MF2 have
* their sources on the outputs.
let avdd_v = @vdd[dc]
let input_p = avdd_v - @n.xdut.xopen.xcfia.xmrc1.nsg13_hv_pmos[vsb] - @n.xdut.xopen.xcfia.xmrc1.nsg13_hv_pmos[vds]
let input_n = avdd_v - @n.xdut.xopen.xcfia.xmrc2.nsg13_hv_pmos[vsb] - @n.xdut.xopen.xcfia.xmrc2.nsg13_hv_pmos[vds]
let input_cm_v = (input_p + input_n)/2
let output_cm_v = (@n.xdut.xopen.xoutbuf.xmf1.nsg13_hv_nmos[vsb] + @n.xdut.xopen.xoutbuf.xmf2.nsg13_hv_nmos[vsb])/2
echo "input_cm_v = $&input_cm_v"
echo "output_cm_v = $&output_cm_v"

* OPERATING POINT
* Dead when a level is more than 0.1 V off or the gain more than 20 % from 10
let gain_mag = mag(v(outp,outn)/v(inp,inn))
meas ac gain_10k find gain_mag at=10k
let dead_analyses = (abs(input_cm_v - 1.65) gt 0.1) or (abs(output_cm_v - avdd_v/2) gt 0.1)
let dead_analyses = dead_analyses or (abs(gain_10k/10 - 1) gt 0.2)
echo "gain_10k = $&gain_10k"
set wr_singlescale
set wr_vecnames
wrdata bw_g10.dat gain_db

* OTHER SETTINGS
set dead = $&dead_analyses
foreach g 1 2 5
  alterparam gsel = $g
  reset
  ac dec 50 1k 200meg
  let gain_db = db(v(outp,outn)/v(inp,inn))
  meas ac ref_db find gain_db at=10k
  let edge_db = ref_db - 3
  meas ac f3db when gain_db=edge_db fall=1
  let f3db_mhz = f3db/1e6
  echo "f3db_g{$g}_mhz = $&f3db_mhz"
  let avdd_v = @vdd[dc]
  let input_p = avdd_v - @n.xdut.xopen.xcfia.xmrc1.nsg13_hv_pmos[vsb] - @n.xdut.xopen.xcfia.xmrc1.nsg13_hv_pmos[vds]
  let input_n = avdd_v - @n.xdut.xopen.xcfia.xmrc2.nsg13_hv_pmos[vsb] - @n.xdut.xopen.xcfia.xmrc2.nsg13_hv_pmos[vds]
  let input_cm_v = (input_p + input_n)/2
  let output_cm_v = (@n.xdut.xopen.xoutbuf.xmf1.nsg13_hv_nmos[vsb] + @n.xdut.xopen.xoutbuf.xmf2.nsg13_hv_nmos[vsb])/2
  echo "input_cm_v = $&input_cm_v"
  echo "output_cm_v = $&output_cm_v"
  let gain_mag = mag(v(outp,outn)/v(inp,inn))
  meas ac gain_10k find gain_mag at=10k
  let dead_setting = (abs(input_cm_v - 1.65) gt 0.1) or (abs(output_cm_v - avdd_v/2) gt 0.1)
  let dead_setting = dead_setting or (abs(gain_10k/$g - 1) gt 0.2)
  let dead_analyses = $dead + dead_setting
  set dead = $&dead_analyses
  wrdata bw_g{$g}.dat gain_db
end
echo "dead_analyses = $dead"
.endc
.end
