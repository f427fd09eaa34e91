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

* The d sources read the currents of M1 to M4 at the core's drains
Xdut inp inn outp outn sel0 sel1 sel2 sel3 0 dvdd avdd 0
+ x1 x1 x2 x2 d1a d1 d2a d2 d3a d3 d4a d4 y1 y1 y2 y2 ctl ctl amp_open
Vm1 d1a d1 0
Vm2 d2a d2 0
Vm3 d3a d3 0
Vm4 d4a d4 0

* M1 TO M4 COPIES
* The extracted core renumbers the fingers of M1 to M4, so their VDsat is read from copies
* outside the amplifier, held by ideal sources at the same terminal voltages.
Es1 sc1 0 xdut.xcore.sm1 0 1
Es2 sc2 0 xdut.xcore.sm2 0 1
Es3 sc3 0 xdut.xcore.sm3 0 1
Es4 sc4 0 xdut.xcore.sm4 0 1
Ed1 dc1 0 d1a 0 1
Ed2 dc2 0 d2a 0 1
Ed3 dc3 0 d3a 0 1
Ed4 dc4 0 d4a 0 1
Eg1 gc1 0 x1 0 1
Eg2 gc2 0 x2 0 1
XM1 dc1 gc1 sc1 avdd sg13_hv_pmos w=192u l=2u ng=16        ; as M1
XM2 dc2 gc2 sc2 avdd sg13_hv_pmos w=192u l=2u ng=16
XM3 dc3 gc1 sc3 avdd sg13_hv_pmos w=192u l=2u ng=16
XM4 dc4 gc2 sc4 avdd sg13_hv_pmos w=192u l=2u ng=16

.control
set num_threads=1
alterparam tnow=$temp
let dead_analyses = 0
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

    * OPERATING POINT
    * The sweep counts as dead when either end is off its levels or the gain is more than
    * 20 % from the setting.
    let input_zero = v(inp)[0] - v(inn)[0]
    let output_zero = v(outp)[0] - v(outn)[0]
    let dc_gain = (output_v - output_zero)/(v(inp)[k] - v(inn)[k] - input_zero)
    let start_input_cm = (v(inp)[0] + v(inn)[0])/2
    let start_output_cm = (v(outp)[0] + v(outn)[0])/2
    let dead = (abs(input_cm_v - 1.65) gt 0.1) or (abs(output_cm_v - v(avdd)[k]/2) gt 0.1)
    let dead = dead or (abs(start_input_cm - 1.65) gt 0.1) or (abs(start_output_cm - v(avdd)[0]/2) gt 0.1)
    let dead = dead or (abs(dc_gain/$g - 1) gt 0.2)
    let dead_analyses = dead_analyses + dead
    echo "dc_gain = $&dc_gain"

    * HEADROOM OF SOURCES, SINKS AND CASCODES
    * PSP gives vds and vdss of a pMOS as source less drain, so one difference serves both
    let margin_min_v = 10
    set least = none
    foreach dev f1 f2 fh1 fh2 fh5 fb pst psf mr1 mr2 mrc1 mrc2 mc1 mc2 mc3 mc4 f3a f4a f3b f4b
      let margin = @n.xdut.xcfia.x{$dev}.nsg13_hv_pmos[vds] - @n.xdut.xcfia.x{$dev}.nsg13_hv_pmos[vdss]
      echo "margin_{$dev}_v = $&margin"
      if margin lt margin_min_v
        let margin_min_v = margin
        set least = $dev
      end
    end
    foreach dev kc1 kc2 kc3 kc4 kc5 s1t s2t s3t s4t s1f s2f s3f s4f s5 nf
      let margin = @n.xdut.xcfia.x{$dev}.nsg13_hv_nmos[vds] - @n.xdut.xcfia.x{$dev}.nsg13_hv_nmos[vdss]
      echo "margin_{$dev}_v = $&margin"
      if margin lt margin_min_v
        let margin_min_v = margin
        set least = $dev
      end
    end
    foreach dev ms1 ms2
      let margin = @n.xdut.xoutbuf.x{$dev}.nsg13_hv_nmos[vds] - @n.xdut.xoutbuf.x{$dev}.nsg13_hv_nmos[vdss]
      echo "margin_{$dev}_v = $&margin"
      if margin lt margin_min_v
        let margin_min_v = margin
        set least = $dev
      end
    end
    let margin = @n.xdut.xcmfb.xmt.nsg13_hv_nmos[vds] - @n.xdut.xcmfb.xmt.nsg13_hv_nmos[vdss]
    echo "margin_mt_v = $&margin"
    if margin lt margin_min_v
      let margin_min_v = margin
      set least = mt
    end
    foreach dev mp2 mp5
      let margin = @n.xdut.xbias.x{$dev}.nsg13_hv_pmos[vds] - @n.xdut.xbias.x{$dev}.nsg13_hv_pmos[vdss]
      echo "margin_{$dev}_v = $&margin"
      if margin lt margin_min_v
        let margin_min_v = margin
        set least = $dev
      end
    end
    foreach dev mn2 mn3 mn4
      let margin = @n.xdut.xbias.x{$dev}.nsg13_hv_nmos[vds] - @n.xdut.xbias.x{$dev}.nsg13_hv_nmos[vdss]
      echo "margin_{$dev}_v = $&margin"
      if margin lt margin_min_v
        let margin_min_v = margin
        set least = $dev
      end
    end
    foreach dev m1 m2 m3 m4
      let margin = @n.x{$dev}.nsg13_hv_pmos[vds] - @n.x{$dev}.nsg13_hv_pmos[vdss]
      echo "margin_{$dev}_v = $&margin"
      if margin lt margin_min_v
        let margin_min_v = margin
        set least = $dev
      end
    end
    echo "margin_min_v = $&margin_min_v"
    echo "least margin in $least"

    * M1 TO M4 CURRENT
    * The largest change of any of the four from zero input, scaled to exactly 0.4 V of
    * differential output, is the full-scale peak
    let idle = min(min(i(vm1)[0], i(vm2)[0]), min(i(vm3)[0], i(vm4)[0]))
    let change1 = max(abs(i(vm1)[k] - i(vm1)[0]), abs(i(vm2)[k] - i(vm2)[0]))
    let change3 = max(abs(i(vm3)[k] - i(vm3)[0]), abs(i(vm4)[k] - i(vm4)[0]))
    let peak = max(change1, change3)*0.4/abs(output_v - output_zero)
    let m14_idle_ua = 1e6*idle
    let m14_peak_ua = 1e6*peak
    let m14_current_ratio = idle/peak
    echo "m14_idle_ua = $&m14_idle_ua"
    echo "m14_peak_ua = $&m14_peak_ua"
    echo "m14_current_ratio = $&m14_current_ratio"
  end
end
echo "dead_analyses = $&dead_analyses"
.endc
.end
