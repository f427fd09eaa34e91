noise of a divider with a plain series resistor and an rsil and a plain resistor in shunt
* rsil needs r3_cmc.osdi, loaded by the osdi line of .spiceinit
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.temp 27
.options sparse

vin in 0 dc 0 ac 1
r1 in out 1k
xr2 out 0 0 rsil w=1u l=285u
r3 out 0 10k

.control
set num_threads=1
noise v(out) vin dec 10 10 10k 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_divider.dat all
.endc
.end
