* lvlshift block bench
.options method=gear reltol=1e-4

* SUPPLIES
Vavdd_low avdd_low 0 PWL(0 0 10u {vdd})
Vavdd_high avdd_high 0 PWL(0 0 10u {vdd})
Vdvdd dvdd 0 PWL(0 0 15u 0 17u {dvdd} 21u {dvdd} 22u 0 25u 0 27u {dvdd} 31u {dvdd} 32u 0)

* LOGIC DRIVER
Vdrive drive 0 PWL(0 0 20u 0 20.001u {dvdd} 20.5u {dvdd} 20.501u 0 28u 0 28.001u {dvdd} 31u {dvdd} 32u 0)
Rdrive drive in 3k

* SHIFTERS AND TAP SWITCH GATES
Xdut_low in out_low dvdd avdd_low 0 lvlshift absent_high=0
Xdut_high in out_high dvdd avdd_high 0 lvlshift absent_high=1
Vtap tap 0 0.6
Xtap_low1 tap out_low tap 0 sg13_hv_nmos w=40u l=0.45u
Xtap_low2 tap out_low tap 0 sg13_hv_nmos w=40u l=0.45u
Xtap_high1 tap out_high tap 0 sg13_hv_nmos w=40u l=0.45u
Xtap_high2 tap out_high tap 0 sg13_hv_nmos w=40u l=0.45u

.tran 10n 35u

* HOLD WITHOUT DVDD
.meas tran hold_low_v find v(out_low) at=14u
.meas tran hold_high_v find v(out_high) at=14u
.meas tran dvdd_lost_high_v find v(out_high) at=25u
.meas tran dvdd_lost_low_v find v(out_low) at=35u

* DELAYS
.meas tran rise_low trig v(drive) val={dvdd/2} td=19u rise=1 targ v(out_low) val={vdd/2} td=19u rise=1
.meas tran fall_low trig v(drive) val={dvdd/2} td=19u fall=1 targ v(out_low) val={vdd/2} td=19u fall=1
.meas tran rise_high trig v(drive) val={dvdd/2} td=19u rise=1 targ v(out_high) val={vdd/2} td=19u rise=1
.meas tran fall_high trig v(drive) val={dvdd/2} td=19u fall=1 targ v(out_high) val={vdd/2} td=19u fall=1
.meas tran rise_ns param='max(rise_low,rise_high)*1e9'
.meas tran fall_ns param='max(fall_low,fall_high)*1e9'
.meas tran skew_ns param='(max(rise_low,rise_high)-min(fall_low,fall_high))*1e9'

* SUPPLY CURRENT
.meas tran i_absent_low avg i(Vavdd_low) from=12u to=14u
.meas tran i_absent_high avg i(Vavdd_high) from=12u to=14u
.meas tran i_closed_low avg i(Vavdd_low) from=20.3u to=20.5u
.meas tran i_closed_high avg i(Vavdd_high) from=20.3u to=20.5u
.meas tran i_open_low avg i(Vavdd_low) from=20.8u to=21u
.meas tran i_open_high avg i(Vavdd_high) from=20.8u to=21u
.meas tran iq_ua param='-min(min(i_closed_low,i_closed_high),min(i_open_low,i_open_high))*1e6'
.meas tran iq_absent_na param='-min(i_absent_low,i_absent_high)*1e9'

.control
set num_threads=1
.endc
.end
