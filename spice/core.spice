.subckt core inp inn e1 e2 c1 c2 x1 x2 a1 a2 tp2 tp5 tp10 tn2 tn5 tn10 b1 b2 d1 d2 d3 d4
+ br cr er avdd vss
* INPUT FOLLOWERS
* Every npn13G2 is the five-terminal model with its thermal node on vss and
* self-heating off. 20 uW warms a junction by under 0.1 K, and the kit's thermal node
* otherwise gives NaN at zero current or floats when self-heating is off.
* Q1 and Q2 are four 10-emitter units each at 10 uA in all, because the base current's
* flicker noise flows through the sensor's 159 kOhm at 1 kHz and falls with the emitter
* count and the current. Separate units draw their own mismatch.
XQ1A c1 inp e1 vss vss npn13G2_5t Nx=10 selft=0         ; 2.5 uA a unit
XQ1B c1 inp e1 vss vss npn13G2_5t Nx=10 selft=0
XQ1C c1 inp e1 vss vss npn13G2_5t Nx=10 selft=0
XQ1D c1 inp e1 vss vss npn13G2_5t Nx=10 selft=0
XQ2A c2 inn e2 vss vss npn13G2_5t Nx=10 selft=0
XQ2B c2 inn e2 vss vss npn13G2_5t Nx=10 selft=0
XQ2C c2 inn e2 vss vss npn13G2_5t Nx=10 selft=0
XQ2D c2 inn e2 vss vss npn13G2_5t Nx=10 selft=0

* BASE-CURRENT REPLICA
* One unit at Q1's current density, so its base current is a quarter of Q1's
XQ5 cr br er vss vss npn13G2_5t Nx=10 selft=0

* FOLDING PMOS
* M1 and M3 share x1, so M3 copies M1 and sets the gain. Vov near 0.2 V at 45 uA lifts
* x1 so that KC1 keeps its VDS at 3.0 V and -40 C. 2 um long keeps the gate area, and so
* x1's capacitance and the inner loop's crossing, at what 96/4 um had.
XM1 d1 x1 sm1 avdd sg13_hv_pmos w=192u l=2u ng=16
XM3 d3 x1 sm3 avdd sg13_hv_pmos w=192u l=2u ng=16
XM2 d2 x2 sm2 avdd sg13_hv_pmos w=192u l=2u ng=16
XM4 d4 x2 sm4 avdd sg13_hv_pmos w=192u l=2u ng=16

* Degeneration of 0.1 V lowers the flicker noise of the copy and its VT mismatch
XRM1 avdd sm1 vss rppd w=2u l=16.6u                   ; 2.2 kOhm
XRM3 avdd sm3 vss rppd w=2u l=16.6u
XRM2 avdd sm2 vss rppd w=2u l=16.6u
XRM4 avdd sm4 vss rppd w=2u l=16.6u

* GAIN STRING
* 20 rsil units of 0.7 kOhm from a1 to a2. Taps 5, 8 and 9 units in from each end
* leave RD of 10, 4 and 2 units for gains 2, 5 and 10; gain 1 uses the ends.
XRS1  a1   s1   vss rsil w=1u l=100u
XRS2  s1   s2   vss rsil w=1u l=100u
XRS3  s2   s3   vss rsil w=1u l=100u
XRS4  s3   s4   vss rsil w=1u l=100u
XRS5  s4   tp2  vss rsil w=1u l=100u
XRS6  tp2  s6   vss rsil w=1u l=100u
XRS7  s6   s7   vss rsil w=1u l=100u
XRS8  s7   tp5  vss rsil w=1u l=100u
XRS9  tp5  tp10 vss rsil w=1u l=100u
XRS10 tp10 mid  vss rsil w=1u l=100u
XRS11 mid  tn10 vss rsil w=1u l=100u
XRS12 tn10 tn5  vss rsil w=1u l=100u
XRS13 tn5  s13  vss rsil w=1u l=100u
XRS14 s13  s14  vss rsil w=1u l=100u
XRS15 s14  tn2  vss rsil w=1u l=100u
XRS16 tn2  s16  vss rsil w=1u l=100u
XRS17 s16  s17  vss rsil w=1u l=100u
XRS18 s17  s18  vss rsil w=1u l=100u
XRS19 s18  s19  vss rsil w=1u l=100u
XRS20 s19  a2   vss rsil w=1u l=100u

* LOAD RESISTOR
* RL is 20 of the same units, so every ratio is a whole number of units
XRL1  b1  l1  vss rsil w=1u l=100u
XRL2  l1  l2  vss rsil w=1u l=100u
XRL3  l2  l3  vss rsil w=1u l=100u
XRL4  l3  l4  vss rsil w=1u l=100u
XRL5  l4  l5  vss rsil w=1u l=100u
XRL6  l5  l6  vss rsil w=1u l=100u
XRL7  l6  l7  vss rsil w=1u l=100u
XRL8  l7  l8  vss rsil w=1u l=100u
XRL9  l8  l9  vss rsil w=1u l=100u
XRL10 l9  l10 vss rsil w=1u l=100u
XRL11 l10 l11 vss rsil w=1u l=100u
XRL12 l11 l12 vss rsil w=1u l=100u
XRL13 l12 l13 vss rsil w=1u l=100u
XRL14 l13 l14 vss rsil w=1u l=100u
XRL15 l14 l15 vss rsil w=1u l=100u
XRL16 l15 l16 vss rsil w=1u l=100u
XRL17 l16 l17 vss rsil w=1u l=100u
XRL18 l17 l18 vss rsil w=1u l=100u
XRL19 l18 l19 vss rsil w=1u l=100u
XRL20 l19 b2  vss rsil w=1u l=100u

.ends core
