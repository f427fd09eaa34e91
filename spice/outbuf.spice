.subckt outbuf y1 y2 outp outn vbn avdd vss
* SOURCE FOLLOWERS
* Wide, so VGS stays close to threshold and F3 keeps its headroom
XMF1 avdd y1 outp vss sg13_hv_nmos w=200u l=1u ng=10
XMF2 avdd y2 outn vss sg13_hv_nmos w=200u l=1u ng=10

* SINKS
XMS1 outp vbn vss vss sg13_hv_nmos w=280u l=16u ng=7  ; 7 bias units, 35 uA
XMS2 outn vbn vss vss sg13_hv_nmos w=280u l=16u ng=7

* WIRE LOADS
CW1 outp vss 20f
CW2 outn vss 20f
.ends outbuf
