.subckt cfia e1 e2 c1 c2 x1 x2 a1 a2 tp2 tp5 tp10 tn2 tn5 tn10 b1 b2 d1 d2 d3 d4
+ y1 y2 outp outn sel0 sel1 sel2 sel3 ctl vbn vbp vbpw vcn1 vcn3 vcp avdd vss

* INNER LOOP
* F1 sets the collector current of Q1. KC1 holds the collector still and gives
* x1 its high impedance, so M1 supplies whatever keeps Q1 at 20 uA.
XF1  x1 vbp sf1 avdd sg13_hv_pmos w=40u l=8u ng=4    ; 4 bias units, 20 uA, Vov 0.5 V for low noise
XF2  x2 vbp sf2 avdd sg13_hv_pmos w=40u l=8u ng=4
XRF1 avdd sf1 vss rppd w=4u l=227u                    ; 15 kOhm, 0.3 V, cuts F1's flicker noise
XRF2 avdd sf2 vss rppd w=4u l=227u
XKC1 x1 vcn1 c1 vss sg13_hv_nmos w=10u l=1u ng=2      ; 20 uA at Vov near 0.2 V
XKC2 x2 vcn1 c2 vss sg13_hv_nmos w=10u l=1u ng=2

* FOLDING CASCODES
* One gate for all four, so M1 and M3 see the same drain voltage
XMC1 a1 vcp d1 avdd sg13_hv_pmos w=96u l=1u ng=8      ; density of the vcp replica, 45 uA
XMC2 a2 vcp d2 avdd sg13_hv_pmos w=96u l=1u ng=8
XMC3 b1 vcp d3 avdd sg13_hv_pmos w=96u l=1u ng=8
XMC4 b2 vcp d4 avdd sg13_hv_pmos w=96u l=1u ng=8

* EMITTER SINKS
* On the emitter side of the tap switches, so a switch carries only M1's DC current
XS1 e1 vbn vss vss sg13_hv_nmos w=520u l=16u ng=13    ; 13 bias units, 65 uA, Vov near 0.2 V, long for ro
XS2 e2 vbn vss vss sg13_hv_nmos w=520u l=16u ng=13
XS3 b1 vbn vss vss sg13_hv_nmos w=520u l=16u ng=13
XS4 b2 vbn vss vss sg13_hv_nmos w=520u l=16u ng=13

* TAP SWITCHES
* About 25 Ohm at VGS of 2 V, so the 1 mV drop of 45 uA barely moves with e1
XSW1P a1   sel0 e1 vss sg13_hv_nmos w=90u l=0.45u ng=9
XSW2P tp2  sel1 e1 vss sg13_hv_nmos w=90u l=0.45u ng=9
XSW5P tp5  sel2 e1 vss sg13_hv_nmos w=90u l=0.45u ng=9
XSW10P tp10 sel3 e1 vss sg13_hv_nmos w=90u l=0.45u ng=9
XSW1N a2   sel0 e2 vss sg13_hv_nmos w=90u l=0.45u ng=9
XSW2N tn2  sel1 e2 vss sg13_hv_nmos w=90u l=0.45u ng=9
XSW5N tn5  sel2 e2 vss sg13_hv_nmos w=90u l=0.45u ng=9
XSW10N tn10 sel3 e2 vss sg13_hv_nmos w=90u l=0.45u ng=9

* OUTPUT FOLLOWERS
XQ3 c3 outp b1 vss vss npn13G2_5t Nx=4 selft=0         ; same device as Q1, 20 uA
XQ4 c4 outn b2 vss vss npn13G2_5t Nx=4 selft=0
XKC3 y1 vcn3 c3 vss sg13_hv_nmos w=10u l=1u ng=2      ; holds Q3's collector near avdd/2
XKC4 y2 vcn3 c4 vss sg13_hv_nmos w=10u l=1u ng=2

* Y-NODE SOURCES
* Low Vov because y1 sits one follower VGS above the output peak. The common-mode
* loop trims the smaller part.
XF3A y1 vbpw avdd avdd sg13_hv_pmos w=384u l=6u ng=24 ; 16 uA, Vov near 0.13 V, long for flicker noise
XF4A y2 vbpw avdd avdd sg13_hv_pmos w=384u l=6u ng=24
XF3B y1 ctl avdd avdd sg13_hv_pmos w=32u l=2u ng=2     ; 4 uA at the CMFB diode's density
XF4B y2 ctl avdd avdd sg13_hv_pmos w=32u l=2u ng=2

* COMPENSATION
XCY1 y1 vss cap_cmim w=50u l=50u                      ; sets the outer loop's crossing near 4 MHz
XCY2 y2 vss cap_cmim w=50u l=50u

* WIRE LOADS
CW1 y1 vss 30f
CW2 y2 vss 30f
CW3 c1 vss 10f
CW4 c2 vss 10f
CW5 c3 vss 10f
CW6 c4 vss 10f
.ends cfia
