coolina whole amplifier with its logic, from a supply ramp, all four gains
.include ../spice/amp.spice
.include ../spice/coolina.spice
.include fixture.spice

* SUPPLIES
Vdd avdd 0 pwl(0 0 10u {vdd})
Vdvdd dvdd 0 pwl(0 0 10u 0 20u {dvdd})

* LOGIC INPUTS
* 1 MHz host clock with 1 ns edges, reset released at 30 us, and the gain code stepped 0, 1,
* 2, 3 so that the logic selects gains 1, 2, 5 and 10. The clock runs only in bursts of 10 us
* around the release and each change, which take the code through the synchroniser and the
* tap overlap, because every edge costs the transient many short steps. Each burst is a pulse
* source with its own count of pulses, in series, so that no edge and no breakpoint falls
* outside the bursts. Each pin is driven through 1 kOhm. rst_n starts high for 1 ns, because
* the logic model misses a reset level held from t = 0.
* en falls at 440 us, after the gain-5 window, with the clock stopped, so pd rises at once. The
* last change to gain 10 is taken while the amplifier is powered down, and en rises at
* 453.5 us inside that burst, so pd falls on the synchroniser's edge at 455 us and the
* amplifier wakes at the new gain, 25 us before the gain-10 window.
Vclk1 clkburst1 0 pulse(0 {dvdd} 30u 1n 1n 499n 1u 10)
Vclk2 clkburst2 clkburst1 pulse(0 {dvdd} 170u 1n 1n 499n 1u 10)
Vclk3 clkburst3 clkburst2 pulse(0 {dvdd} 310u 1n 1n 499n 1u 10)
Vclk4 clkd clkburst3 pulse(0 {dvdd} 450u 1n 1n 499n 1u 10)
Vrst rstd 0 pwl(0 {dvdd} 1n {dvdd} 2n 0 30u 0 30.001u {dvdd})
Vg0 gain0d 0 pwl(0 0 170u 0 170.001u {dvdd} 310u {dvdd} 310.001u 0 450u 0 450.001u {dvdd})
Vg1 gain1d 0 pwl(0 0 310u 0 310.001u {dvdd})
Rclk clkd clk 1k
Rrst rstd rst_n 1k
Ven end 0 pwl(0 {dvdd} 440u {dvdd} 440.001u 0 453.5u 0 453.501u {dvdd})
Ren end en 1k
Rg0 gain0d gain0 1k
Rg1 gain1d gain1 1k

* SENSOR AND LOADS
* 37.4 mVpp differential at 10 kHz
Vsp sp 0 sin(0 9.35m 10k)
Vsn sn 0 sin(0 9.35m 10k 0 0 180)
Xsensor sp sn inp inn sensor
* The sensor network starts at its settled 1.65 V. From a cold start its 10 ms time
* constant would hold the inputs low for the whole run, because Q1 and Q2 pull them down
* while avdd is absent.
.ic v(inp)=1.65 v(inn)=1.65
CLp outp 0 5p
CLn outn 0 5p
Cready ready 0 10f

Xdut inp inn outp outn gain0 gain1 clk rst_n en ready dvdd avdd 0 coolina

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 100n 580u 0 200n

* POWER-DOWN
meas tran pd_high find v(xdut.pd) at=448u
meas tran pd_low find v(xdut.pd) at=470u
meas tran supply_powered_down avg i(vdd) from=446u to=449u
let powerdown_current_ua = -1e6*supply_powered_down
echo "pd_high_v = $&pd_high"
echo "pd_low_v = $&pd_low"
echo "powerdown_current_ua = $&powerdown_current_ua"
meas tran sel_g1 find v(xdut.xamp.xopen.hsel0) at=110u
meas tran sel_g2 find v(xdut.xamp.xopen.hsel1) at=250u
meas tran sel_g5 find v(xdut.xamp.xopen.hsel2) at=390u
meas tran sel_g10 find v(xdut.xamp.xopen.hsel3) at=530u
linearize v(inp) v(inn) v(outp) v(outn)
wrdata system.dat v(inp,inn) v(outp,outn)
.endc
.end
