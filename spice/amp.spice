* ANALOG TOP
* amp_open brings out both sides of every loop break and current probe, so that the
* loop and gain benches reach them. amp joins each pair by using one net for both.
* OPERATING POINT
* Benches set tnow to the corner's temperature (alterparam, then reset) before an
* analysis, so that Newton starts from the hints of that corner.
.param tnow=27

.subckt amp inp inn outp outn sel0 sel1 sel2 sel3 dvdd avdd vss
Xopen inp inn outp outn sel0 sel1 sel2 sel3 dvdd avdd vss
+ x1 x1 x2 x2 d1 d1 d2 d2 d3 d3 d4 d4 y1 y1 y2 y2 ctl ctl amp_open
.ends amp

* Pairs are named a on the driving side and b on the driven side: x from cfia to the
* core's gates, d from the core's drains to their cascodes, y from cfia to the
* followers, ctl from cmfb to cfia.
.subckt amp_open inp inn outp outn sel0 sel1 sel2 sel3 dvdd avdd vss
+ x1a x1b x2a x2b d1a d1b d2a d2b d3a d3b d4a d4b y1a y1b y2a y2b ctla ctlb
Xcore inp inn e1 e2 c1 c2 x1b x2b a1 a2 tp2 tp5 tp10 tn2 tn5 tn10 b1 b2 d1a d2a d3a d4a
+ br cr er avdd vss core
Xcfia inp inn e1 e2 c1 c2 x1a x2a a1 a2 tp2 tp5 tp10 tn2 tn5 tn10 b1 b2 d1b d2b d3b d4b
+ br cr er y1a y2a outp outn hsel0 hsel1 hsel2 hsel3 ctlb vbn vbp vbpw vcn3 vcp avdd vss cfia
Xoutbuf y1b y2b outp outn vbn avdd vss outbuf
Xcmfb outp outn ctla vbn avdd vss cmfb
Xbias vbn vbp vbpw vcn1 vcn3 vcp avdd vss bias
Xls0 sel0 hsel0 dvdd avdd vss lvlshift absent_high=1
Xls1 sel1 hsel1 dvdd avdd vss lvlshift absent_high=0
Xls2 sel2 hsel2 dvdd avdd vss lvlshift absent_high=0
Xls3 sel3 hsel3 dvdd avdd vss lvlshift absent_high=0
* BEGIN GENERATED HINTS
* Written by spice/nodesets.py from DC solutions at the four corners; do not edit.
.nodeset v(b1)={tnow<-10 ? 0.7144 : tnow<60 ? 0.9481 : vdd<3.3 ? 0.8894 : 1.2023}
.nodeset v(b2)={tnow<-10 ? 0.7144 : tnow<60 ? 0.9481 : vdd<3.3 ? 0.8894 : 1.2023}
.nodeset v(br)={tnow<-10 ? vdd-1.7496 : tnow<60 ? vdd-1.4284 : vdd<3.3 ? vdd-1.3751 : vdd-1.0371}
.nodeset v(c1)={tnow<-10 ? 1.3918 : tnow<60 ? 1.5879 : vdd<3.3 ? 1.4751 : 1.8260}
.nodeset v(c2)={tnow<-10 ? 1.3918 : tnow<60 ? 1.5879 : vdd<3.3 ? 1.4751 : 1.8260}
.nodeset v(cr)={tnow<-10 ? vdd-1.8643 : tnow<60 ? vdd-1.6349 : vdd<3.3 ? vdd-1.5462 : vdd-1.4797}
.nodeset v(ctla)={tnow<-10 ? vdd-0.8505 : tnow<60 ? vdd-0.7523 : vdd<3.3 ? vdd-0.7197 : vdd-0.6406}
.nodeset v(ctlb)={tnow<-10 ? vdd-0.8505 : tnow<60 ? vdd-0.7523 : vdd<3.3 ? vdd-0.7197 : vdd-0.6406}
.nodeset v(d1a)={tnow<-10 ? vdd-0.7142 : tnow<60 ? vdd-0.6380 : vdd<3.3 ? vdd-0.6928 : vdd-0.5464}
.nodeset v(d1b)={tnow<-10 ? vdd-0.7142 : tnow<60 ? vdd-0.6380 : vdd<3.3 ? vdd-0.6928 : vdd-0.5464}
.nodeset v(d2a)={tnow<-10 ? vdd-0.7142 : tnow<60 ? vdd-0.6380 : vdd<3.3 ? vdd-0.6928 : vdd-0.5464}
.nodeset v(d2b)={tnow<-10 ? vdd-0.7142 : tnow<60 ? vdd-0.6380 : vdd<3.3 ? vdd-0.6928 : vdd-0.5464}
.nodeset v(d3a)={tnow<-10 ? vdd-0.7146 : tnow<60 ? vdd-0.6384 : vdd<3.3 ? vdd-0.6937 : vdd-0.5468}
.nodeset v(d3b)={tnow<-10 ? vdd-0.7146 : tnow<60 ? vdd-0.6384 : vdd<3.3 ? vdd-0.6937 : vdd-0.5468}
.nodeset v(d4a)={tnow<-10 ? vdd-0.7146 : tnow<60 ? vdd-0.6384 : vdd<3.3 ? vdd-0.6937 : vdd-0.5468}
.nodeset v(d4b)={tnow<-10 ? vdd-0.7146 : tnow<60 ? vdd-0.6384 : vdd<3.3 ? vdd-0.6937 : vdd-0.5468}
.nodeset v(e1)={tnow<-10 ? 0.9177 : tnow<60 ? 1.0237 : vdd<3.3 ? 1.1031 : 1.1886}
.nodeset v(e2)={tnow<-10 ? 0.9177 : tnow<60 ? 1.0237 : vdd<3.3 ? 1.1031 : 1.1886}
.nodeset v(er)={tnow<-10 ? 0.4592 : tnow<60 ? 1.1625 : vdd<3.3 ? 1.0053 : 1.9518}
.nodeset v(inn)={tnow<-10 ? vdd-1.2911 : tnow<60 ? vdd-1.5675 : vdd<3.3 ? vdd-1.2775 : vdd-1.8011}
.nodeset v(inp)={tnow<-10 ? vdd-1.2911 : tnow<60 ? vdd-1.5675 : vdd<3.3 ? vdd-1.2775 : vdd-1.8011}
.nodeset v(outn)={tnow<-10 ? vdd/2+0.0056 : tnow<60 ? vdd/2+0.0069 : vdd<3.3 ? vdd/2+0.0087 : vdd/2+0.0126}
.nodeset v(outp)={tnow<-10 ? vdd/2+0.0056 : tnow<60 ? vdd/2+0.0069 : vdd<3.3 ? vdd/2+0.0087 : vdd/2+0.0126}
.nodeset v(vbn)={tnow<-10 ? 0.8375 : tnow<60 ? 0.7744 : vdd<3.3 ? 0.7783 : 0.7151}
.nodeset v(vbp)={tnow<-10 ? 1.4115 : tnow<60 ? 1.6446 : vdd<3.3 ? 1.1953 : 1.8016}
.nodeset v(vbpw)={tnow<-10 ? vdd-0.8650 : tnow<60 ? vdd-0.7682 : vdd<3.3 ? vdd-0.7356 : vdd-0.6620}
.nodeset v(vcn1)={tnow<-10 ? vdd-0.4490 : tnow<60 ? vdd-0.8895 : vdd<3.3 ? vdd-0.5875 : vdd-1.4550}
.nodeset v(vcn3)={tnow<-10 ? vdd-0.6008 : tnow<60 ? vdd-0.6609 : vdd<3.3 ? vdd-0.6007 : vdd-0.7210}
.nodeset v(vcp)={tnow<-10 ? 1.0959 : tnow<60 ? 1.5863 : vdd<3.3 ? 1.2014 : 2.0998}
.nodeset v(x1a)={tnow<-10 ? vdd-1.0287 : tnow<60 ? vdd-0.9691 : vdd<3.3 ? vdd-0.9816 : vdd-0.9209}
.nodeset v(x1b)={tnow<-10 ? vdd-1.0287 : tnow<60 ? vdd-0.9691 : vdd<3.3 ? vdd-0.9816 : vdd-0.9209}
.nodeset v(x2a)={tnow<-10 ? vdd-1.0287 : tnow<60 ? vdd-0.9691 : vdd<3.3 ? vdd-0.9816 : vdd-0.9209}
.nodeset v(x2b)={tnow<-10 ? vdd-1.0287 : tnow<60 ? vdd-0.9691 : vdd<3.3 ? vdd-0.9816 : vdd-0.9209}
.nodeset v(y1a)={tnow<-10 ? vdd-0.4427 : tnow<60 ? vdd-0.6468 : vdd<3.3 ? vdd-0.5135 : vdd-0.8554}
.nodeset v(y1b)={tnow<-10 ? vdd-0.4427 : tnow<60 ? vdd-0.6468 : vdd<3.3 ? vdd-0.5135 : vdd-0.8554}
.nodeset v(y2a)={tnow<-10 ? vdd-0.4427 : tnow<60 ? vdd-0.6468 : vdd<3.3 ? vdd-0.5135 : vdd-0.8554}
.nodeset v(y2b)={tnow<-10 ? vdd-0.4427 : tnow<60 ? vdd-0.6468 : vdd<3.3 ? vdd-0.5135 : vdd-0.8554}
* END GENERATED HINTS
.ends amp_open
