* lvlshift block bench
.options method=gear reltol=1e-4

* SUPPLIES
* dvdd comes up after avdd, is lost at 21 us with the input low and at 31 us with it high.
Vavdd_low avdd_low 0 PWL(0 0 10u {vdd})
Vavdd_high avdd_high 0 PWL(0 0 10u {vdd})
Vavdd_detect avdd_detect 0 PWL(0 0 10u {vdd})
Vavdd_rest avdd_rest 0 PWL(0 0 10u {vdd})
Vdvdd dvdd 0 PWL(0 0 15u 0 17u {dvdd} 21u {dvdd} 22u 0 25u 0 27u {dvdd} 31u {dvdd} 32u 0)

* LOGIC DRIVER
Vdrive drive 0 PWL(0 0 20u 0 20.001u {dvdd} 20.5u {dvdd} 20.501u 0 28u 0 28.001u {dvdd} 31u {dvdd} 32u 0)
Rdrive drive in 3k

* DETECTOR AND SHIFTERS
* One detector drives the presets of five shifters, as in amp. The two under test and the
* detector each have their own supply, so that each current is measured alone.
Xdetect dvdd valid avdd_detect 0 dvdd_detect
Xdut_low in out_low valid dvdd avdd_low 0 lvlshift absent_high=0
Xdut_high in out_high valid dvdd avdd_high 0 lvlshift absent_high=1
Xother1 0 other1 valid dvdd avdd_rest 0 lvlshift absent_high=0
Xother2 0 other2 valid dvdd avdd_rest 0 lvlshift absent_high=0
Xother3 0 other3 valid dvdd avdd_rest 0 lvlshift absent_high=0

* TAP SWITCHES
* Each output drives the two taps of one gain, with their channels held near 0.9 V as in cfia.
Vchannel channel 0 0.9
Xtap_low1 channel out_low channel 0 sg13_hv_nmos w=90u l=0.45u ng=9
Xtap_low2 channel out_low channel 0 sg13_hv_nmos w=90u l=0.45u ng=9
Xtap_high1 channel out_high channel 0 sg13_hv_nmos w=90u l=0.45u ng=9
Xtap_high2 channel out_high channel 0 sg13_hv_nmos w=90u l=0.45u ng=9

.tran 10n 35u

* HOLD WITHOUT DVDD
* Worst of the power-up and of the loss of dvdd that flips each copy
.meas tran powerup_low_v find v(out_low) at=14u
.meas tran powerup_high_v find v(out_high) at=14u
.meas tran dvdd_lost_high_v find v(out_high) at=25u
.meas tran dvdd_lost_low_v find v(out_low) at=35u
.meas tran hold_low_v param='max(powerup_low_v,dvdd_lost_low_v)'
.meas tran hold_high_v param='min(powerup_high_v,dvdd_lost_high_v)'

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
.meas tran i_lost_low avg i(Vavdd_low) from=23.5u to=25u
.meas tran i_lost_high avg i(Vavdd_high) from=23.5u to=25u
.meas tran i_lost_again_low avg i(Vavdd_low) from=33.5u to=35u
.meas tran i_lost_again_high avg i(Vavdd_high) from=33.5u to=35u
.meas tran i_closed_low avg i(Vavdd_low) from=20.3u to=20.5u
.meas tran i_closed_high avg i(Vavdd_high) from=20.3u to=20.5u
.meas tran i_open_low avg i(Vavdd_low) from=20.8u to=21u
.meas tran i_open_high avg i(Vavdd_high) from=20.8u to=21u
.meas tran iq_ua param='-min(min(i_closed_low,i_closed_high),min(i_open_low,i_open_high))*1e6'
.meas tran iq_absent_na param='-min(min(min(i_absent_low,i_absent_high),min(i_lost_low,i_lost_high)),min(i_lost_again_low,i_lost_again_high))*1e9'

* DETECTOR CURRENT
* Worst of dvdd up and dvdd absent, in the same windows
.meas tran i_detect_absent avg i(Vavdd_detect) from=12u to=14u
.meas tran i_detect_lost avg i(Vavdd_detect) from=23.5u to=25u
.meas tran i_detect_closed avg i(Vavdd_detect) from=20.3u to=20.5u
.meas tran i_detect_open avg i(Vavdd_detect) from=20.8u to=21u
.meas tran detect_ua param='-min(min(i_detect_absent,i_detect_lost),min(i_detect_closed,i_detect_open))*1e6'

.control
set num_threads=1
.endc
.end
