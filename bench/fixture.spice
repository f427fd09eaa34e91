* SENSOR MODEL
* 1 nF source per side, biased at 1.65 V through 10 MOhm. offset splits the bias
* to hold the inputs at a DC differential level.
.subckt sensor sp sn inp inn offset=0
Vbiasp biasp 0 {1.65+offset/2}
Vbiasn biasn 0 {1.65-offset/2}
Cp sp inp 1n
Cn sn inn 1n
Rp inp biasp 10meg
Rn inn biasn 10meg
.ends sensor

* SENSOR WITH A SUPPLIED BIAS
* As sensor, with the bias from a node, for benches that start from every supply at 0 V
.subckt sensor_fed sp sn inp inn bias
Cp sp inp 1n
Cn sn inn 1n
Rp inp bias 10meg
Rn inn bias 10meg
.ends sensor_fed

* NOISE SOURCE
* 100 Ohm per input. The 1 mF keeps the bias point of the sensor model and is
* a short from 10 Hz up.
.subckt source100 sp sn inp inn
Vbias bias 0 1.65
Rsp sp np 100
Rsn sn nn 100
Cp np inp 1m
Cn nn inn 1m
Rp inp bias 10meg
Rn inn bias 10meg
.ends source100

* GAIN SELECT
* sel lines at dvdd level from DC, through the output resistance of a logic cell
.subckt gainset sel0 sel1 sel2 sel3 dvdd gain=1
Rs0 sel0 n0 2k
Rs1 sel1 n1 2k
Rs2 sel2 n2 2k
Rs3 sel3 n3 2k
V0 n0 0 {dvdd*(gain==1)}
V1 n1 0 {dvdd*(gain==2)}
V2 n2 0 {dvdd*(gain==5)}
V3 n3 0 {dvdd*(gain==10)}
.ends gainset
