coolina input common-mode range and output linear range, gains 1 and 10
.include ../spice/amp.spice
.include fixture.spice
.param gsel=1

* SUPPLIES
Vdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* SENSOR BIAS AND LOADS
* Vcm biases both inputs through the 10 MOhm resistors. Vdp sets half the differential
* level, and Edn mirrors it on the other side.
Vcm cm 0 1.65
Vdp bp cm 0
Edn bn cm bp cm -1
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
* As in the headroom bench, the extracted core renumbers M1 to M4, so their VDsat comes from
* copies held at the same terminal voltages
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
set wr_singlescale
set cfia_pmos = ( f1 f2 fh1 fh2 fh5 fb pst psf mr1 mr2 mrc1 mrc2 mc1 mc2 mc3 mc4 f3a f4a f3b f4b )
set cfia_nmos = ( kc1 kc2 kc3 kc4 kc5 s1t s2t s3t s4t s1f s2f s3f s4f s5 nf )

* Numbers that outlive an analysis are kept as variables, because a vector belongs to the plot
* in which it was made
let value = @vdd[dc]
set avdd = $&value
set dead = 0
echo "analysis setting input_cm_v output_cm_v avdd_v" > levels.txt
foreach g 10 1
  let value = 0.2/$g
  set full = $&value
  let value = 0.1/$g
  set half = $&value
  let value = 0.6/$g
  set reach = $&value
  let value = 1.25m/$g
  set output_step = $&value

  * SWEEPS
  * Each sweep starts from the hints at 1.65 V and zero input and moves outwards, so that
  * every point is reached by continuation. A common-mode sweep is one analysis a bias, in
  * which Vdp steps from one end of full scale to the other in halves. The output sweeps take
  * the differential input to 1.2 V of differential output in steps of 2.5 mV. Each analysis
  * is announced in the log, so that a transient operating point, which ngspice takes when
  * Newton, gmin and source stepping fail, can be traced to its bias. A common-mode sweep
  * stops at the first bias that is off by the dead-point bounds, well past any row, because
  * the collapsed states beyond cost minutes of stepping and can stop the solver.
  foreach sweep 1 2 3 4
    set count = 1
    if $sweep = 1
      set name = cm_low
      set bias_step = -0.025
      set count = 37
    end
    if $sweep = 2
      set name = cm_high
      set bias_step = 0.025
      let value = 1 + floor(($avdd - 0.6 - 1.65)/0.025 + 0.5)
      set count = $&value
    end
    if $sweep = 3
      set name = out_neg
    end
    if $sweep = 4
      set name = out_pos
    end

    * FRESH START
    * A sweep that ended past its range can stop the next operating point, so the circuit is
    * reset. reset drops the list of saved vectors, and a device parameter that is not saved
    * reads as one number for the whole sweep, so the list is given again and every column's
    * length is checked.
    alterparam gsel = $g
    reset
    save v(cm) v(inp) v(inn) v(outp) v(outn) v(avdd) v(bp) v(bn) i(vm1) i(vm2) i(vm3) i(vm4)
    save v(xdut.c1) v(xdut.e1) v(xdut.c2) v(xdut.e2) v(xdut.xcfia.c3) v(xdut.b1)
    save v(xdut.xcfia.c4) v(xdut.b2) v(xdut.cr) v(xdut.er)
    foreach dev $cfia_pmos
      save @n.xdut.xcfia.x{$dev}.nsg13_hv_pmos[vds] @n.xdut.xcfia.x{$dev}.nsg13_hv_pmos[vdss]
    end
    foreach dev $cfia_nmos
      save @n.xdut.xcfia.x{$dev}.nsg13_hv_nmos[vds] @n.xdut.xcfia.x{$dev}.nsg13_hv_nmos[vdss]
    end
    foreach dev ms1 ms2
      save @n.xdut.xoutbuf.x{$dev}.nsg13_hv_nmos[vds] @n.xdut.xoutbuf.x{$dev}.nsg13_hv_nmos[vdss]
    end
    save @n.xdut.xcmfb.xmt.nsg13_hv_nmos[vds] @n.xdut.xcmfb.xmt.nsg13_hv_nmos[vdss]
    foreach dev mp2 mp5
      save @n.xdut.xbias.x{$dev}.nsg13_hv_pmos[vds] @n.xdut.xbias.x{$dev}.nsg13_hv_pmos[vdss]
    end
    foreach dev mn2 mn3 mn4
      save @n.xdut.xbias.x{$dev}.nsg13_hv_nmos[vds] @n.xdut.xbias.x{$dev}.nsg13_hv_nmos[vdss]
    end
    foreach dev m1 m2 m3 m4
      save @n.x{$dev}.nsg13_hv_pmos[vds] @n.x{$dev}.nsg13_hv_pmos[vdss]
    end

    set index = 0
    while $index < $count
      echo "range analysis {$name}_g{$g} $index"
      set before = $curplot
      if $sweep < 3
        let value = 1.65 + $index*($bias_step)
        alter vcm dc = $&value
        dc vdp -$full $full $half
      end
      if $sweep = 3
        dc vdp 0 -$reach -$output_step
      end
      if $sweep = 4
        dc vdp 0 $reach $output_step
      end

      * An analysis that found no solution leaves the plot before it current, so the sweep
      * stops there and writes nothing more
      strcmp same $curplot $before
      if $same = 0
        echo "range stopped {$name}_g{$g} $index"
        break
      end
      let point = $index*length(v(inp)) + vector(length(v(inp)))
      setscale point

      * FIGURES AT EVERY POINT
      * As the headroom bench reads them
      let bias_v = v(cm)
      let input_sweep_v = v(bp) - v(cm)
      let input_v = v(inp) - v(inn)
      let output_v = v(outp) - v(outn)
      let input_cm_v = (v(inp) + v(inn))/2
      let output_cm_v = (v(outp) + v(outn))/2
      let supply_v = v(avdd)
      let vce_q1 = v(xdut.c1) - v(xdut.e1)
      let vce_q2 = v(xdut.c2) - v(xdut.e2)
      let vce_q3 = v(xdut.xcfia.c3) - v(xdut.b1)
      let vce_q4 = v(xdut.xcfia.c4) - v(xdut.b2)
      let vce_q5 = v(xdut.cr) - v(xdut.er)
      let vce_max_v = max(max(max(vce_q1, vce_q2), max(vce_q3, vce_q4)), vce_q5)
      let vbc_max_v = max(max(v(inp) - v(xdut.c1), v(inn) - v(xdut.c2)), max(v(outp) - v(xdut.xcfia.c3), v(outn) - v(xdut.xcfia.c4)))
      let replica_vce_diff_v = max(abs(vce_q5 - vce_q1), abs(vce_q5 - vce_q2))
      let residual_ib_na = 1e9*max(abs(v(bp) - v(inp)), abs(v(bn) - v(inn)))/10e6
      let output_cm_error_mv = 1000*abs(output_cm_v - supply_v/2)
      let current_m1 = i(vm1)
      let current_m2 = i(vm2)
      let current_m3 = i(vm3)
      let current_m4 = i(vm4)
      set columns = ( bias_v input_sweep_v input_v output_v input_cm_v output_cm_v supply_v )
      set columns = ( $columns vce_max_v vbc_max_v replica_vce_diff_v residual_ib_na )
      set columns = ( $columns output_cm_error_mv current_m1 current_m2 current_m3 current_m4 )
      foreach dev $cfia_pmos
        let margin_{$dev} = @n.xdut.xcfia.x{$dev}.nsg13_hv_pmos[vds] - @n.xdut.xcfia.x{$dev}.nsg13_hv_pmos[vdss]
        set columns = ( $columns margin_{$dev} )
      end
      foreach dev $cfia_nmos
        let margin_{$dev} = @n.xdut.xcfia.x{$dev}.nsg13_hv_nmos[vds] - @n.xdut.xcfia.x{$dev}.nsg13_hv_nmos[vdss]
        set columns = ( $columns margin_{$dev} )
      end
      foreach dev ms1 ms2
        let margin_{$dev} = @n.xdut.xoutbuf.x{$dev}.nsg13_hv_nmos[vds] - @n.xdut.xoutbuf.x{$dev}.nsg13_hv_nmos[vdss]
        set columns = ( $columns margin_{$dev} )
      end
      let margin_mt = @n.xdut.xcmfb.xmt.nsg13_hv_nmos[vds] - @n.xdut.xcmfb.xmt.nsg13_hv_nmos[vdss]
      set columns = ( $columns margin_mt )
      foreach dev mp2 mp5
        let margin_{$dev} = @n.xdut.xbias.x{$dev}.nsg13_hv_pmos[vds] - @n.xdut.xbias.x{$dev}.nsg13_hv_pmos[vdss]
        set columns = ( $columns margin_{$dev} )
      end
      foreach dev mn2 mn3 mn4
        let margin_{$dev} = @n.xdut.xbias.x{$dev}.nsg13_hv_nmos[vds] - @n.xdut.xbias.x{$dev}.nsg13_hv_nmos[vdss]
        set columns = ( $columns margin_{$dev} )
      end
      foreach dev m1 m2 m3 m4
        let margin_{$dev} = @n.x{$dev}.nsg13_hv_pmos[vds] - @n.x{$dev}.nsg13_hv_pmos[vdss]
        set columns = ( $columns margin_{$dev} )
      end

      * The first analysis writes the names, and the others add their rows
      set short = 0
      foreach column $columns
        if length($column) < length(point)
          set short = 1
        end
      end
      if $index = 0
        set wr_vecnames
        unset appendwrite
      else
        unset wr_vecnames
        set appendwrite
      end
      if $short = 0
        wrdata {$name}_g{$g}.dat $columns
      else
        echo "error: a saved vector of {$name}_g{$g} is missing, so its data stops here"
        break
      end

      * OPERATING POINT
      * The sweep counts as dead when its first point at zero input is off its levels or the
      * gain over its first steps is more than 20 % from the setting
      if $index = 0
        if $sweep < 3
          let start = 2
          let start_gain = (output_v[4] - output_v[0])/(input_v[4] - input_v[0])
        else
          let start = 0
          let start_gain = (output_v[1] - output_v[0])/(input_v[1] - input_v[0])
        end
        let start_input_cm = input_cm_v[start]
        let start_output_cm = output_cm_v[start]
        let dead_sweep = (abs(start_input_cm - 1.65) gt 0.1) or (abs(start_output_cm - $avdd/2) gt 0.1)
        let dead_sweep = dead_sweep or (abs(start_gain/$g - 1) gt 0.2)
        let value = $dead + dead_sweep
        set dead = $&value
        echo "{$name}_g{$g} $g $&start_input_cm $&start_output_cm $avdd" >> levels.txt
      end
      if $sweep < 3
        let gain = (output_v[4] - output_v[0])/(input_v[4] - input_v[0])
        let gone = (abs(output_cm_v[2] - $avdd/2) gt 0.1) or (abs(gain/$g - 1) gt 0.2)
        if gone
          echo "range stopped {$name}_g{$g} $index"
          break
        end
      end
      let value = $index + 1
      set index = $&value
    end
  end
end
echo "dead_analyses = $dead"
.endc
.end
