coolina headroom at either end of full scale, gains 1 and 10
.include ../spice/amp.spice
.include fixture.spice
.param gsel=1

* SUPPLIES
Vdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* SENSOR BIAS AND LOADS
* Vdp and Vdn hold the inputs at a DC differential level through the 10 MOhm bias
* resistors. Both are swept from zero, so every case is reached by continuation from the
* operating point at zero input.
Vcm cm 0 1.65
Vdp bp cm 0
Vdn bn cm 0
Rp inp bp 10meg
Rn inn bn 10meg
Xsel sel0 sel1 sel2 sel3 dvdd gainset gain={gsel}
CLp outp 0 5p
CLn outn 0 5p

Xdut inp inn outp outn sel0 sel1 sel2 sel3 dvdd avdd 0
+ x1 x1 x2 x2 d1 d1 d2 d2 d3 d3 d4 d4 y1 y1 y2 y2 ctl ctl amp_open

.control
set num_threads=1
alterparam tnow=$temp
* Full scale is 0.8 Vpp differential at the output, so 0.4 V of input at gain 1
* and 40 mV at gain 10
foreach g 10 1
  foreach sign 1 -1
    let level = $sign*0.2/$g
    let step = level/8
    alterparam gsel = $g
    reset
    let opposite = -level
    let back = -step
    dc vdp 0 $&level $&step vdn 0 $&opposite $&back
    let k = length(v(inp)) - 1
    let vce_q1 = v(xdut.c1)[k] - v(xdut.e1)[k]
    let vce_q2 = v(xdut.c2)[k] - v(xdut.e2)[k]
    let vce_q3 = v(xdut.xcfia.c3)[k] - v(xdut.b1)[k]
    let vce_q4 = v(xdut.xcfia.c4)[k] - v(xdut.b2)[k]
    let vce_q5 = v(xdut.cr)[k] - v(xdut.er)[k]
    let vbc_q1 = v(inp)[k] - v(xdut.c1)[k]
    let vbc_q2 = v(inn)[k] - v(xdut.c2)[k]
    let vbc_q3 = v(outp)[k] - v(xdut.xcfia.c3)[k]
    let vbc_q4 = v(outn)[k] - v(xdut.xcfia.c4)[k]
    let vce_max_v = max(max(max(vce_q1, vce_q2), max(vce_q3, vce_q4)), vce_q5)
    let vce_min_v = min(min(min(vce_q1, vce_q2), min(vce_q3, vce_q4)), vce_q5)
    let vbc_max_v = max(max(vbc_q1, vbc_q2), max(vbc_q3, vbc_q4))
    let replica_vce_diff_v = max(abs(vce_q5 - vce_q1), abs(vce_q5 - vce_q2))
    let ib_p = (v(bp)[k] - v(inp)[k])/10e6
    let ib_n = (v(bn)[k] - v(inn)[k])/10e6
    let residual_ib_na = 1e9*max(abs(ib_p), abs(ib_n))
    let sink_vds_min_v = min(min(v(xdut.e1)[k], v(xdut.e2)[k]), min(v(xdut.b1)[k], v(xdut.b2)[k]))
    let f3_vsd_min_v = v(avdd)[k] - max(v(y1)[k], v(y2)[k])
    let kc1_vds_min_v = min(v(x1)[k] - v(xdut.c1)[k], v(x2)[k] - v(xdut.c2)[k])
    let input_cm_v = (v(inp)[k] + v(inn)[k])/2
    let output_cm_v = (v(outp)[k] + v(outn)[k])/2
    let output_v = v(outp)[k] - v(outn)[k]
    let output_cm_error_mv = 1000*abs(output_cm_v - v(avdd)[k]/2)
    echo "case gain $g, input $&level V"
    echo "vce_max_v = $&vce_max_v"
    echo "vce_min_v = $&vce_min_v"
    echo "vbc_max_v = $&vbc_max_v"
    echo "replica_vce_diff_v = $&replica_vce_diff_v"
    echo "residual_ib_na = $&residual_ib_na"
    echo "sink_vds_min_v = $&sink_vds_min_v"
    echo "f3_vsd_min_v = $&f3_vsd_min_v"
    echo "kc1_vds_min_v = $&kc1_vds_min_v"
    echo "input_cm_v = $&input_cm_v"
    echo "output_cm_v = $&output_cm_v"
    echo "output_cm_error_mv = $&output_cm_error_mv"
    echo "output_v = $&output_v"
  end
end
.endc
.end
