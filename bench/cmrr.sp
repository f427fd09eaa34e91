coolina common-mode rejection at 10 kHz, gain 10
.include ../spice/amp.spice
.include fixture.spice

* SUPPLIES
Vdd avdd 0 dc {vdd} ac 0
Vdvdd dvdd 0 {dvdd}

* SENSOR AND LOADS
* Differential first, then Vsn is turned in phase for common mode
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac 0.5 180
Xsensor sp sn inp inn sensor
Xsel sel0 sel1 sel2 sel3 dvdd gainset gain=10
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

* Each excitation is swept from 100 Hz to 1 MHz for the datasheet's curves, and the rows read
* point 20 of the sweep, 10 kHz, so that no operating point is solved twice.
ac dec 10 100 1meg
set differential_plot = $curplot
let differential_gain = mag(v(outp,outn)/v(inp,inn))
let differential = differential_gain[20]
set differential = $&differential
echo "differential_gain = $&differential"

* DIFFERENTIAL LEVELS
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
echo "differential 10 $&input_cm_v $&output_cm_v $&avdd_v" >> levels.txt

* Dead when a level is more than 0.1 V off or the gain more than 20 % from 10
let dead_analyses = (abs(input_cm_v - 1.65) gt 0.1) or (abs(output_cm_v - avdd_v/2) gt 0.1)
let dead_analyses = dead_analyses or (abs($differential/10 - 1) gt 0.2)
set dead = $&dead_analyses

alter vsn acphase = 0
ac dec 10 100 1meg
set common_plot = $curplot
let common_gain = mag(v(outp,outn)/(0.5*(v(inp)+v(inn))))
let common = common_gain[20]
let cmrr_db = db($differential/common)
echo "common_gain = $&common"
echo "cmrr_db = $&cmrr_db"

* COMMON-MODE LEVELS
let avdd_v = @vdd[dc]
let input_p = avdd_v - @n.xdut.xopen.xcfia.xmrc1.nsg13_hv_pmos[vsb] - @n.xdut.xopen.xcfia.xmrc1.nsg13_hv_pmos[vds]
let input_n = avdd_v - @n.xdut.xopen.xcfia.xmrc2.nsg13_hv_pmos[vsb] - @n.xdut.xopen.xcfia.xmrc2.nsg13_hv_pmos[vds]
let input_cm_v = (input_p + input_n)/2
let output_cm_v = (@n.xdut.xopen.xoutbuf.xmf1.nsg13_hv_nmos[vsb] + @n.xdut.xopen.xoutbuf.xmf2.nsg13_hv_nmos[vsb])/2
echo "input_cm_v = $&input_cm_v"
echo "output_cm_v = $&output_cm_v"
echo "common - $&input_cm_v $&output_cm_v $&avdd_v" >> levels.txt
let dead_analyses = $dead + ((abs(input_cm_v - 1.65) gt 0.1) or (abs(output_cm_v - avdd_v/2) gt 0.1))
set dead = $&dead_analyses

* SUPPLY REJECTION
* avdd carries the AC source alone, for the differential output's share of it
alter vsp acmag = 0
alter vsn acmag = 0
alter vdd acmag = 1
ac dec 10 100 1meg
let supply_gain = mag(v(outp,outn)/v(avdd))
let supply = supply_gain[20]
let psrr_db = db($differential/supply)
echo "supply_gain = $&supply"
echo "psrr_db = $&psrr_db"
let avdd_v = @vdd[dc]
let input_p = avdd_v - @n.xdut.xopen.xcfia.xmrc1.nsg13_hv_pmos[vsb] - @n.xdut.xopen.xcfia.xmrc1.nsg13_hv_pmos[vds]
let input_n = avdd_v - @n.xdut.xopen.xcfia.xmrc2.nsg13_hv_pmos[vsb] - @n.xdut.xopen.xcfia.xmrc2.nsg13_hv_pmos[vds]
let input_cm_v = (input_p + input_n)/2
let output_cm_v = (@n.xdut.xopen.xoutbuf.xmf1.nsg13_hv_nmos[vsb] + @n.xdut.xopen.xoutbuf.xmf2.nsg13_hv_nmos[vsb])/2
echo "input_cm_v = $&input_cm_v"
echo "output_cm_v = $&output_cm_v"
echo "supply - $&input_cm_v $&output_cm_v $&avdd_v" >> levels.txt
let dead_analyses = $dead + ((abs(input_cm_v - 1.65) gt 0.1) or (abs(output_cm_v - avdd_v/2) gt 0.1))
set dead = $&dead_analyses

* REJECTION ACROSS THE BAND
let differential_gain = {$differential_plot}.differential_gain
let common_gain = {$common_plot}.common_gain
wrdata rejection.dat differential_gain common_gain supply_gain

op
let offset_mv = 1000*(v(outp)-v(outn))
let input_offset_mv = 1000*(v(inp)-v(inn))
echo "offset_mv = $&offset_mv"
echo "input_offset_mv = $&input_offset_mv"

* OPERATING POINT LEVELS
let input_cm_v = (v(inp) + v(inn))/2
let output_cm_v = (v(outp) + v(outn))/2
let dead_analyses = $dead + ((abs(input_cm_v - 1.65) gt 0.1) or (abs(output_cm_v - v(avdd)/2) gt 0.1))
let avdd_v = v(avdd)
echo "op - $&input_cm_v $&output_cm_v $&avdd_v" >> levels.txt
echo "input_cm_v = $&input_cm_v"
echo "output_cm_v = $&output_cm_v"
echo "dead_analyses = $&dead_analyses"

* OUTPUT COMMON MODE
* Signed and judged by no row. The datasheet gives its spread over the mismatch samples.
let output_cm_error_mv = 1000*(output_cm_v - v(avdd)/2)
echo "output_cm_error_mv = $&output_cm_error_mv"
.endc
.end
