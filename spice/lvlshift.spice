.subckt lvlshift in out dvdd avdd vss absent_high=0

* INPUT
Xinvp inb in dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u $ drives one hv gate
Xinvn inb in vss vss sg13_lv_nmos w=0.3u l=0.13u

* LATCH
Xpleft q qb avdd avdd sg13_hv_pmos w=0.5u l=0.8u $ weak, so 1.08 V on the inputs flips it at 3.6 V
Xpright qb q avdd avdd sg13_hv_pmos w=0.5u l=0.8u
Xnleft left in vss vss sg13_hv_nmos w=4u l=0.45u $ only dvdd of gate drive
Xnright right inb vss vss sg13_hv_nmos w=4u l=0.45u
Xenleft qb valid left vss sg13_hv_nmos w=4u l=0.45u $ cut while dvdd is absent to keep a half-powered input off the hold
Xenright q valid right vss sg13_hv_nmos w=4u l=0.45u

* OUTPUT
Xoutp out qb avdd avdd sg13_hv_pmos w=3u l=0.4u $ 0.3 pF of tap gates well inside 5 ns at slow_cold
Xoutn out qb vss vss sg13_hv_nmos w=1.5u l=0.45u

* DVDD DETECTOR
Xdetect sense dvdd vss vss sg13_hv_nmos w=1u l=1u $ releases the hold at 0.66 to 0.81 V of dvdd
Xpull sense vss avdd avdd sg13_hv_pmos w=0.3u l=100u $ 0.2 to 0.3 uA, the idle current with dvdd up
Xhyst sense valid avdd avdd sg13_hv_pmos w=0.3u l=20u $ 0.1 to 0.15 V of hysteresis
Xvalidp valid sense avdd avdd sg13_hv_pmos w=0.3u l=4u $ long, to limit crowbar while sense moves slowly
Xvalidn valid sense vss vss sg13_hv_nmos w=0.3u l=4u
Xabsentp absent valid avdd avdd sg13_hv_pmos w=0.6u l=0.4u $ drives the two hold gates only
Xabsentn absent valid vss vss sg13_hv_nmos w=0.3u l=0.45u

* HOLD
* Both holds are drawn in every copy. absent_high stretches the one that must lose to 20 um,
* so the other wins by about 40 to 1 and the cell keeps one topology for either state.
Xholdq q absent vss vss sg13_hv_nmos w=1u l={0.45u+19.55u*absent_high} $ overrides a latch pMOS
Xholdqb qb absent vss vss sg13_hv_nmos w=1u l={20u-19.55u*absent_high}
.ends
