.subckt outbuf y1 y2 outp outn vbn pd avdd vss
* SOURCE FOLLOWERS
* Wide, so VGS stays close to threshold and F3 keeps its headroom, and near weak
* inversion for the most gm at the current, which holds their pole with the 5 pF load three
* times over the outer loop's crossing
XMF1 avdd y1 outp vss sg13_hv_nmos w=300u l=1u ng=15
XMF2 avdd y2 outn vss sg13_hv_nmos w=300u l=1u ng=15

* SINKS
XMS1 outp vbn vss vss sg13_hv_nmos w=400u l=16u ng=10 ; 10 bias units, 50 uA
XMS2 outn vbn vss vss sg13_hv_nmos w=400u l=16u ng=10

* POWER-DOWN
XHO1 outp pd vss vss sg13_hv_nmos w=1u l=0.45u        ; small, the outputs pass 0.1 V 60 ns after pd at tt
XHO2 outn pd vss vss sg13_hv_nmos w=1u l=0.45u

* WIRE LOADS
CW1 outp vss 20f
CW2 outn vss 20f
.ends outbuf
