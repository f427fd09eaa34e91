coolina headroom at either end of full scale, gains 1 and 10
.include ../spice/amp.spice
.include fixture.spice
.param gsel=1 offset=0

* SUPPLIES
Vdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* SENSOR AND LOADS
* offset holds the inputs at a DC differential level through the bias resistors
Vsp sp 0 0
Vsn sn 0 0
Xsensor sp sn inp inn sensor offset={offset}
Xsel sel0 sel1 sel2 sel3 dvdd gainset gain={gsel}
CLp outp 0 5p
CLn outn 0 5p

Xdut inp inn outp outn sel0 sel1 sel2 sel3 dvdd avdd 0
+ x1 x1 x2 x2 d1 d1 d2 d2 d3 d3 d4 d4 y1 y1 y2 y2 ctl ctl amp_open

.control
set num_threads=1
alterparam tnow=$temp
reset
* Full scale is 0.8 Vpp differential at the output, so 0.4 V of input at gain 1
* and 40 mV at gain 10
foreach g 1 10
  foreach sign 1 -1
    let level = $sign*0.4/$g
    alterparam gsel = $g
    alterparam offset = $&level
    reset
    op
    let vce_q1 = v(xdut.c1) - v(xdut.e1)
    let vce_q2 = v(xdut.c2) - v(xdut.e2)
    let vce_q3 = v(xdut.xcfia.c3) - v(xdut.b1)
    let vce_q4 = v(xdut.xcfia.c4) - v(xdut.b2)
    let vce_max_v = max(max(vce_q1, vce_q2), max(vce_q3, vce_q4))
    let vce_min_v = min(min(vce_q1, vce_q2), min(vce_q3, vce_q4))
    let sink_vds_min_v = min(min(v(xdut.e1), v(xdut.e2)), min(v(xdut.b1), v(xdut.b2)))
    let f3_vsd_min_v = v(avdd) - max(v(y1), v(y2))
    let kc1_vds_min_v = min(v(x1) - v(xdut.c1), v(x2) - v(xdut.c2))
    let m1_vsd_min_v = v(avdd) - max(max(v(d1), v(d2)), max(v(d3), v(d4)))
    let output_v = v(outp) - v(outn)
    echo "case gain $g, input $&level V"
    echo "vce_max_v = $&vce_max_v"
    echo "vce_min_v = $&vce_min_v"
    echo "sink_vds_min_v = $&sink_vds_min_v"
    echo "f3_vsd_min_v = $&f3_vsd_min_v"
    echo "kc1_vds_min_v = $&kc1_vds_min_v"
    echo "m1_vsd_min_v = $&m1_vsd_min_v"
    echo "output_v = $&output_v"
  end
end
.endc
.end
