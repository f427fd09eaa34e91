coolina gain changes on a 50 MHz clock under a 100 kHz tone
.include ../spice/amp.spice
.include ../spice/coolina.spice
.include fixture.spice

* SUPPLIES
Vdd avdd 0 pwl(0 0 10u {vdd})
Vdvdd dvdd 0 pwl(0 0 10u 0 20u {dvdd})

* LOGIC INPUTS
* 50 MHz host clock with 1 ns edges and reset released at 22 us. With upward = 1 the gain pins
* step from code 0 to 3 (gain 1 to 10) at 30 us, 13 ns into a clock period; with upward = 0
* they hold code 3 through reset, so that the logic selects gain 10 at its release, and step
* to code 0 at 30 us. The clock runs only in bursts, 16 edges around the release, enough for
* the synchronisers and the tap overlap, and 2.1 us from the change, which holds the whole
* ready count, because every edge costs the transient many
* short steps while the logic's outputs stay still. Each burst is a pulse source with its own
* count of pulses, in series, so that no edge and no breakpoint falls outside the bursts.
* Each pin is driven through 1 kOhm.
.param upward=1
Vclk1 clkburst 0 pulse(0 {dvdd} 21.92u 1n 1n 9n 20n 16)
Vclk2 clkd clkburst pulse(0 {dvdd} 29.92u 1n 1n 9n 20n 106)
Vrst rstd 0 pwl(0 {dvdd} 1n {dvdd} 2n 0 22u 0 22.001u {dvdd})
Vg0 gain0d 0 pwl(0 {(1-upward)*dvdd} 30.013u {(1-upward)*dvdd} 30.014u {upward*dvdd})
Vg1 gain1d 0 pwl(0 {(1-upward)*dvdd} 30.013u {(1-upward)*dvdd} 30.014u {upward*dvdd})
Rclk clkd clk 1k
Rrst rstd rst_n 1k
Ven end 0 {dvdd}
Ren end en 1k
Rg0 gain0d gain0 1k
Rg1 gain1d gain1 1k

* SENSOR AND LOADS
* 37.4 mVpp differential at 100 kHz
Vsp sp 0 sin(0 9.35m 100k)
Vsn sn 0 sin(0 9.35m 100k 0 0 180)
Xsensor sp sn inp inn sensor
* The sensor network starts at its settled 1.65 V, as in the system bench
.ic v(inp)=1.65 v(inn)=1.65
CLp outp 0 5p
CLn outn 0 5p
Cready ready 0 10f

Xdut inp inn outp outn gain0 gain1 clk rst_n en ready dvdd avdd 0 coolina

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(outp) v(outn) v(ready) v(gain0) v(gain1)
save v(xdut.xamp.xopen.e1) v(xdut.xamp.xopen.e2)
save v(xdut.xamp.xopen.hsel0) v(xdut.xamp.xopen.hsel1) v(xdut.xamp.xopen.hsel2) v(xdut.xamp.xopen.hsel3)
save @n.xdut.xamp.xopen.xcfia.xsw1p.nsg13_hv_nmos[vth] @n.xdut.xamp.xopen.xcfia.xsw2p.nsg13_hv_nmos[vth]
save @n.xdut.xamp.xopen.xcfia.xsw5p.nsg13_hv_nmos[vth] @n.xdut.xamp.xopen.xcfia.xsw10p.nsg13_hv_nmos[vth]
save @n.xdut.xamp.xopen.xcfia.xsw1n.nsg13_hv_nmos[vth] @n.xdut.xamp.xopen.xcfia.xsw2n.nsg13_hv_nmos[vth]
save @n.xdut.xamp.xopen.xcfia.xsw5n.nsg13_hv_nmos[vth] @n.xdut.xamp.xopen.xcfia.xsw10n.nsg13_hv_nmos[vth]
tran 10n 51u 0 20n

* OPEN TAPS
* A switch is open while its VGS, hsel against e1 or e2, is under its own threshold
let vgs_1p = v(xdut.xamp.xopen.hsel0) - v(xdut.xamp.xopen.e1)
let vgs_2p = v(xdut.xamp.xopen.hsel1) - v(xdut.xamp.xopen.e1)
let vgs_5p = v(xdut.xamp.xopen.hsel2) - v(xdut.xamp.xopen.e1)
let vgs_10p = v(xdut.xamp.xopen.hsel3) - v(xdut.xamp.xopen.e1)
let vgs_1n = v(xdut.xamp.xopen.hsel0) - v(xdut.xamp.xopen.e2)
let vgs_2n = v(xdut.xamp.xopen.hsel1) - v(xdut.xamp.xopen.e2)
let vgs_5n = v(xdut.xamp.xopen.hsel2) - v(xdut.xamp.xopen.e2)
let vgs_10n = v(xdut.xamp.xopen.hsel3) - v(xdut.xamp.xopen.e2)
let open_p = (vgs_1p lt @n.xdut.xamp.xopen.xcfia.xsw1p.nsg13_hv_nmos[vth]) & (vgs_2p lt @n.xdut.xamp.xopen.xcfia.xsw2p.nsg13_hv_nmos[vth]) & (vgs_5p lt @n.xdut.xamp.xopen.xcfia.xsw5p.nsg13_hv_nmos[vth]) & (vgs_10p lt @n.xdut.xamp.xopen.xcfia.xsw10p.nsg13_hv_nmos[vth])
let open_n = (vgs_1n lt @n.xdut.xamp.xopen.xcfia.xsw1n.nsg13_hv_nmos[vth]) & (vgs_2n lt @n.xdut.xamp.xopen.xcfia.xsw2n.nsg13_hv_nmos[vth]) & (vgs_5n lt @n.xdut.xamp.xopen.xcfia.xsw5n.nsg13_hv_nmos[vth]) & (vgs_10n lt @n.xdut.xamp.xopen.xcfia.xsw10n.nsg13_hv_nmos[vth])
let all_open = open_p | open_n
meas tran open_time integ all_open from=25u to=51u
let all_taps_open_ns = 1e9*open_time
echo "all_taps_open_ns = $&all_taps_open_ns"

linearize v(inp) v(inn) v(outp) v(outn) v(ready) v(gain0) v(gain1)
wrdata gainstep.dat v(inp,inn) v(outp,outn) v(ready) v(gain0) v(gain1)
.endc
.end
