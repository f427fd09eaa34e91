.subckt dvdd_detect dvdd valid avdd vss
* One detector serves every level shifter, so its idle current is paid once and the presets of
* all of them let go at the same dvdd.
Xdetect sense dvdd vss vss sg13_hv_nmos w=1u l=1u $ releases the presets at 0.50 to 0.73 V of dvdd
Xpull sense vss avdd avdd sg13_hv_pmos w=0.3u l=100u $ 0.19 to 0.44 uA, the idle current with dvdd up

* VALID
* Kept at the size it had in each shifter, because a 4 um inverter here gave Newton a node
* that ran away. It still moves the ten preset gates of five shifters in under 0.1 us.
Xvalidp valid sense avdd avdd sg13_hv_pmos w=0.3u l=1u
Xvalidn valid sense vss vss sg13_hv_nmos w=0.3u l=1u
.ends
