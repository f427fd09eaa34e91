* ANALOG TOP
* amp_open brings out both sides of every loop break and current probe, so that the
* loop and gain benches reach them. amp joins each pair by using one net for both.
* OPERATING POINT
* Benches set tnow to the corner's temperature (alterparam, then reset) before an
* analysis, so that Newton starts from the hints of that corner.
.param tnow=27

.subckt amp inp inn outp outn sel0 sel1 sel2 sel3 pd dvdd avdd vss
Xopen inp inn outp outn sel0 sel1 sel2 sel3 pd dvdd avdd vss
+ x1 x1 x2 x2 d1 d1 d2 d2 d3 d3 d4 d4 y1 y1 y2 y2 ctl ctl amp_open
.ends amp

* Pairs are named a on the driving side and b on the driven side: x from cfia to the
* core's gates, d from the core's drains to their cascodes, y from cfia to the
* followers, ctl from cmfb to cfia.
.subckt amp_open inp inn outp outn sel0 sel1 sel2 sel3 pd dvdd avdd vss
+ x1a x1b x2a x2b d1a d1b d2a d2b d3a d3b d4a d4b y1a y1b y2a y2b ctla ctlb
Xcore inp inn e1 e2 c1 c2 x1b x2b a1 a2 tp2 tp5 tp10 tn2 tn5 tn10 b1 b2 d1a d2a d3a d4a
+ br cr er avdd vss core
Xcfia inp inn e1 e2 c1 c2 x1a x2a a1 a2 tp2 tp5 tp10 tn2 tn5 tn10 b1 b2 d1b d2b d3b d4b
+ br cr er y1a y2a outp outn hsel0 hsel1 hsel2 hsel3 ctlb vcm vbn vbp vbpw vcp hpd hpdb avdd vss cfia
Xoutbuf y1b y2b outp outn vbn hpd avdd vss outbuf
Xcmfb outp outn ctla vcm vbn hpdb avdd vss cmfb
Xbias vbn vbp vbpw vcp hpd hpdb avdd vss bias
* LEVEL SHIFTERS
* One dvdd detector serves all five. Without dvdd the gain-1 tap is closed and pd is low, so
* the amplifier runs at gain 1.
Xdetect dvdd valid avdd vss dvdd_detect
Xls0 sel0 hsel0 valid dvdd avdd vss lvlshift absent_high=1
Xls1 sel1 hsel1 valid dvdd avdd vss lvlshift absent_high=0
Xls2 sel2 hsel2 valid dvdd avdd vss lvlshift absent_high=0
Xls3 sel3 hsel3 valid dvdd avdd vss lvlshift absent_high=0
Xlspd pd hpd valid dvdd avdd vss lvlshift absent_high=0
* BEGIN GENERATED HINTS
* Written by spice/nodesets.py from DC solutions at the four corners and at -40 C, 3.6 V; do not edit.
.nodeset v(a1)={tnow<-10 ? (vdd<3.3 ? 1.2179 : 1.2315) : tnow<60 ? 1.3488 : vdd<3.3 ? 1.4822 : 1.5048}
.nodeset v(a2)={tnow<-10 ? (vdd<3.3 ? 1.2179 : 1.2315) : tnow<60 ? 1.3488 : vdd<3.3 ? 1.4822 : 1.5048}
.nodeset v(b1)={tnow<-10 ? (vdd<3.3 ? 0.7045 : 1.0046) : tnow<60 ? 0.9411 : vdd<3.3 ? 0.8865 : 1.1997}
.nodeset v(b2)={tnow<-10 ? (vdd<3.3 ? 0.7045 : 1.0046) : tnow<60 ? 0.9411 : vdd<3.3 ? 0.8865 : 1.1997}
.nodeset v(br)={tnow<-10 ? (vdd<3.3 ? vdd-1.4086 : vdd-1.7065) : tnow<60 ? vdd-1.5701 : vdd<3.3 ? vdd-1.4479 : vdd-1.7236}
.nodeset v(c1)={tnow<-10 ? (vdd<3.3 ? 1.3850 : 1.4070) : tnow<60 ? 1.4769 : vdd<3.3 ? 1.5379 : 1.5864}
.nodeset v(c2)={tnow<-10 ? (vdd<3.3 ? 1.3850 : 1.4070) : tnow<60 ? 1.4769 : vdd<3.3 ? 1.5379 : 1.5864}
.nodeset v(cr)={tnow<-10 ? (vdd<3.3 ? 1.3156 : 1.5779) : tnow<60 ? 1.5137 : vdd<3.3 ? 1.4347 : 1.7358}
.nodeset v(ctla)={tnow<-10 ? (vdd<3.3 ? vdd-0.8651 : vdd-0.8653) : tnow<60 ? vdd-0.7560 : vdd<3.3 ? vdd-0.7090 : vdd-0.6236}
.nodeset v(ctlb)={tnow<-10 ? (vdd<3.3 ? vdd-0.8651 : vdd-0.8653) : tnow<60 ? vdd-0.7560 : vdd<3.3 ? vdd-0.7090 : vdd-0.6236}
.nodeset v(d1a)={tnow<-10 ? (vdd<3.3 ? vdd-0.6630 : vdd-0.6693) : tnow<60 ? vdd-0.6778 : vdd<3.3 ? vdd-0.6948 : vdd-0.6904}
.nodeset v(d1b)={tnow<-10 ? (vdd<3.3 ? vdd-0.6630 : vdd-0.6693) : tnow<60 ? vdd-0.6778 : vdd<3.3 ? vdd-0.6948 : vdd-0.6904}
.nodeset v(d2a)={tnow<-10 ? (vdd<3.3 ? vdd-0.6630 : vdd-0.6693) : tnow<60 ? vdd-0.6778 : vdd<3.3 ? vdd-0.6948 : vdd-0.6904}
.nodeset v(d2b)={tnow<-10 ? (vdd<3.3 ? vdd-0.6630 : vdd-0.6693) : tnow<60 ? vdd-0.6778 : vdd<3.3 ? vdd-0.6948 : vdd-0.6904}
.nodeset v(d3a)={tnow<-10 ? (vdd<3.3 ? vdd-0.6636 : vdd-0.6695) : tnow<60 ? vdd-0.6782 : vdd<3.3 ? vdd-0.6955 : vdd-0.6908}
.nodeset v(d3b)={tnow<-10 ? (vdd<3.3 ? vdd-0.6636 : vdd-0.6695) : tnow<60 ? vdd-0.6782 : vdd<3.3 ? vdd-0.6955 : vdd-0.6908}
.nodeset v(d4a)={tnow<-10 ? (vdd<3.3 ? vdd-0.6636 : vdd-0.6695) : tnow<60 ? vdd-0.6782 : vdd<3.3 ? vdd-0.6955 : vdd-0.6908}
.nodeset v(d4b)={tnow<-10 ? (vdd<3.3 ? vdd-0.6636 : vdd-0.6695) : tnow<60 ? vdd-0.6782 : vdd<3.3 ? vdd-0.6955 : vdd-0.6908}
.nodeset v(e1)={tnow<-10 ? (vdd<3.3 ? 0.9536 : 0.9662) : tnow<60 ? 1.0668 : vdd<3.3 ? 1.1748 : 1.2056}
.nodeset v(e2)={tnow<-10 ? (vdd<3.3 ? 0.9536 : 0.9662) : tnow<60 ? 1.0668 : vdd<3.3 ? 1.1748 : 1.2056}
.nodeset v(er)={tnow<-10 ? (vdd<3.3 ? 0.8586 : 1.1605) : tnow<60 ? 1.1014 : vdd<3.3 ? 1.0403 : 1.3758}
.nodeset v(inn)={tnow<-10 ? (vdd<3.3 ? vdd-1.3134 : vdd-1.9006) : tnow<60 ? vdd-1.6045 : vdd<3.3 ? vdd-1.3130 : vdd-1.8936}
.nodeset v(inp)={tnow<-10 ? (vdd<3.3 ? vdd-1.3134 : vdd-1.9006) : tnow<60 ? vdd-1.6045 : vdd<3.3 ? vdd-1.3130 : vdd-1.8936}
.nodeset v(outn)={tnow<-10 ? (vdd<3.3 ? vdd/2-0.0016 : vdd/2-0.0012) : tnow<60 ? vdd/2-0.0009 : vdd<3.3 ? vdd/2-0.0002 : vdd/2+0.0017}
.nodeset v(outp)={tnow<-10 ? (vdd<3.3 ? vdd/2-0.0016 : vdd/2-0.0012) : tnow<60 ? vdd/2-0.0009 : vdd<3.3 ? vdd/2-0.0002 : vdd/2+0.0017}
.nodeset v(tn10)={tnow<-10 ? (vdd<3.3 ? 0.9546 : 0.9670) : tnow<60 ? 1.0678 : vdd<3.3 ? 1.1764 : 1.2067}
.nodeset v(tn2)={tnow<-10 ? (vdd<3.3 ? 1.0716 : 1.0845) : tnow<60 ? 1.1927 : vdd<3.3 ? 1.3123 : 1.3392}
.nodeset v(tn5)={tnow<-10 ? (vdd<3.3 ? 0.9839 : 0.9964) : tnow<60 ? 1.0990 : vdd<3.3 ? 1.2104 : 1.2398}
.nodeset v(tp10)={tnow<-10 ? (vdd<3.3 ? 0.9546 : 0.9670) : tnow<60 ? 1.0678 : vdd<3.3 ? 1.1764 : 1.2067}
.nodeset v(tp2)={tnow<-10 ? (vdd<3.3 ? 1.0716 : 1.0845) : tnow<60 ? 1.1927 : vdd<3.3 ? 1.3123 : 1.3392}
.nodeset v(tp5)={tnow<-10 ? (vdd<3.3 ? 0.9839 : 0.9964) : tnow<60 ? 1.0990 : vdd<3.3 ? 1.2104 : 1.2398}
.nodeset v(vbn)={tnow<-10 ? (vdd<3.3 ? 0.8514 : 0.8519) : tnow<60 ? 0.7706 : vdd<3.3 ? 0.7530 : 0.6783}
.nodeset v(vbp)={tnow<-10 ? (vdd<3.3 ? vdd-1.6725 : vdd-1.6755) : tnow<60 ? vdd-1.6325 : vdd<3.3 ? vdd-1.6605 : vdd-1.5885}
.nodeset v(vbpw)={tnow<-10 ? (vdd<3.3 ? vdd-0.8743 : vdd-0.8749) : tnow<60 ? vdd-0.7655 : vdd<3.3 ? vdd-0.7172 : vdd-0.6352}
.nodeset v(vcm)={tnow<-10 ? (vdd<3.3 ? 1.4983 : 1.7986) : tnow<60 ? 1.6490 : vdd<3.3 ? 1.4997 : 1.8017}
.nodeset v(vcp)={tnow<-10 ? (vdd<3.3 ? 1.1440 : 1.7357) : tnow<60 ? 1.5352 : vdd<3.3 ? 1.2395 : 1.9451}
.nodeset v(x1a)={tnow<-10 ? (vdd<3.3 ? vdd-1.0881 : vdd-1.0893) : tnow<60 ? vdd-0.9590 : vdd<3.3 ? vdd-0.8864 : vdd-0.8152}
.nodeset v(x1b)={tnow<-10 ? (vdd<3.3 ? vdd-1.0881 : vdd-1.0893) : tnow<60 ? vdd-0.9590 : vdd<3.3 ? vdd-0.8864 : vdd-0.8152}
.nodeset v(x2a)={tnow<-10 ? (vdd<3.3 ? vdd-1.0881 : vdd-1.0893) : tnow<60 ? vdd-0.9590 : vdd<3.3 ? vdd-0.8864 : vdd-0.8152}
.nodeset v(x2b)={tnow<-10 ? (vdd<3.3 ? vdd-1.0881 : vdd-1.0893) : tnow<60 ? vdd-0.9590 : vdd<3.3 ? vdd-0.8864 : vdd-0.8152}
.nodeset v(xbias.e2)={tnow<-10 ? (vdd<3.3 ? 0.7496 : 0.7501) : tnow<60 ? 0.6423 : vdd<3.3 ? 0.5233 : 0.5123}
.nodeset v(xbias.na)={tnow<-10 ? (vdd<3.3 ? 0.7957 : 0.7962) : tnow<60 ? 0.7009 : vdd<3.3 ? 0.5967 : 0.5856}
.nodeset v(xbias.nb)={tnow<-10 ? (vdd<3.3 ? 0.7953 : 0.7963) : tnow<60 ? 0.7009 : vdd<3.3 ? 0.5965 : 0.5860}
.nodeset v(xbias.nc)={tnow<-10 ? (vdd<3.3 ? vdd-0.6714 : vdd-0.6768) : tnow<60 ? vdd-0.6773 : vdd<3.3 ? vdd-0.6820 : vdd-0.6806}
.nodeset v(xbias.ng)={tnow<-10 ? (vdd<3.3 ? vdd-1.1346 : vdd-1.7334) : tnow<60 ? vdd-1.6307 : vdd<3.3 ? vdd-1.4629 : vdd-2.1624}
.nodeset v(xbias.nsrc)={tnow<-10 ? (vdd<3.3 ? 0.0492 : 0.0494) : tnow<60 ? 0.0495 : vdd<3.3 ? 0.0498 : 0.0497}
.nodeset v(xbias.nst)={tnow<-10 ? (vdd<3.3 ? 0.0017 : 0.0026) : tnow<60 ? 0.0020 : vdd<3.3 ? 0.0016 : 0.0023}
.nodeset v(xbias.sp1)={tnow<-10 ? (vdd<3.3 ? vdd-0.2903 : vdd-0.2917) : tnow<60 ? vdd-0.2921 : vdd<3.3 ? vdd-0.2947 : vdd-0.2930}
.nodeset v(xbias.sp2)={tnow<-10 ? (vdd<3.3 ? vdd-0.2902 : vdd-0.2917) : tnow<60 ? vdd-0.2921 : vdd<3.3 ? vdd-0.2947 : vdd-0.2932}
.nodeset v(xbias.sp5)={tnow<-10 ? (vdd<3.3 ? vdd-0.2904 : vdd-0.2919) : tnow<60 ? vdd-0.2923 : vdd<3.3 ? vdd-0.2948 : vdd-0.2933}
.nodeset v(xcfia.c3)={tnow<-10 ? (vdd<3.3 ? 1.4501 : 1.7060) : tnow<60 ? 1.5625 : vdd<3.3 ? 1.4038 : 1.6715}
.nodeset v(xcfia.c4)={tnow<-10 ? (vdd<3.3 ? 1.4501 : 1.7060) : tnow<60 ? 1.5625 : vdd<3.3 ? 1.4038 : 1.6715}
.nodeset v(xcfia.dr)={tnow<-10 ? (vdd<3.3 ? vdd-0.7189 : vdd-0.7211) : tnow<60 ? vdd-0.5737 : vdd<3.3 ? vdd-0.5220 : vdd-0.3895}
.nodeset v(xcfia.g1)={tnow<-10 ? (vdd<3.3 ? vdd-0.5574 : vdd-1.1371) : tnow<60 ? vdd-0.8379 : vdd<3.3 ? vdd-0.4605 : vdd-1.1116}
.nodeset v(xcfia.g2)={tnow<-10 ? (vdd<3.3 ? vdd-0.5574 : vdd-1.1371) : tnow<60 ? vdd-0.8379 : vdd<3.3 ? vdd-0.4605 : vdd-1.1116}
.nodeset v(xcfia.g5)={tnow<-10 ? (vdd<3.3 ? vdd-0.6521 : vdd-0.9433) : tnow<60 ? vdd-0.8034 : vdd<3.3 ? vdd-0.5944 : vdd-0.9419}
.nodeset v(xcfia.h1)={tnow<-10 ? (vdd<3.3 ? vdd-1.1423 : vdd-1.7287) : tnow<60 ? vdd-1.4287 : vdd<3.3 ? vdd-1.0540 : vdd-1.7078}
.nodeset v(xcfia.h2)={tnow<-10 ? (vdd<3.3 ? vdd-1.1423 : vdd-1.7287) : tnow<60 ? vdd-1.4287 : vdd<3.3 ? vdd-1.0540 : vdd-1.7078}
.nodeset v(xcfia.h5)={tnow<-10 ? (vdd<3.3 ? vdd-1.2372 : vdd-1.5346) : tnow<60 ? vdd-1.3941 : vdd<3.3 ? vdd-1.1884 : vdd-1.5378}
.nodeset v(xcfia.lift)={tnow<-10 ? (vdd<3.3 ? vdd-0.0500 : vdd-0.0791) : tnow<60 ? vdd-0.0702 : vdd<3.3 ? vdd-0.0577 : vdd-0.0948}
.nodeset v(xcfia.mr1)={tnow<-10 ? (vdd<3.3 ? vdd-0.5035 : vdd-0.7162) : tnow<60 ? vdd-0.7253 : vdd<3.3 ? vdd-0.6392 : vdd-0.9728}
.nodeset v(xcfia.mr2)={tnow<-10 ? (vdd<3.3 ? vdd-0.5035 : vdd-0.7162) : tnow<60 ? vdd-0.7253 : vdd<3.3 ? vdd-0.6392 : vdd-0.9728}
.nodeset v(xcfia.nb)={tnow<-10 ? (vdd<3.3 ? vdd-1.4268 : vdd-1.7260) : tnow<60 ? vdd-1.5945 : vdd<3.3 ? vdd-1.4480 : vdd-1.7617}
.nodeset v(xcfia.nsf)={tnow<-10 ? (vdd<3.3 ? 0.1945 : 0.1955) : tnow<60 ? 0.1958 : vdd<3.3 ? 0.1974 : 0.1964}
.nodeset v(xcfia.nst)={tnow<-10 ? (vdd<3.3 ? 0.1945 : 0.1955) : tnow<60 ? 0.1958 : vdd<3.3 ? 0.1974 : 0.1964}
.nodeset v(xcfia.running)={tnow<-10 ? (vdd<3.3 ? vdd-0.0441 : vdd-0.0720) : tnow<60 ? vdd-0.0658 : vdd<3.3 ? vdd-0.0535 : vdd-0.0918}
.nodeset v(xcfia.sf1)={tnow<-10 ? (vdd<3.3 ? vdd-0.2920 : vdd-0.2943) : tnow<60 ? vdd-0.2944 : vdd<3.3 ? vdd-0.2964 : vdd-0.2958}
.nodeset v(xcfia.sf1s)={tnow<-10 ? (vdd<3.3 ? 0.1945 : 0.1955) : tnow<60 ? 0.1959 : vdd<3.3 ? 0.1976 : 0.1967}
.nodeset v(xcfia.sf2)={tnow<-10 ? (vdd<3.3 ? vdd-0.2920 : vdd-0.2943) : tnow<60 ? vdd-0.2944 : vdd<3.3 ? vdd-0.2964 : vdd-0.2958}
.nodeset v(xcfia.sf2s)={tnow<-10 ? (vdd<3.3 ? 0.1945 : 0.1955) : tnow<60 ? 0.1959 : vdd<3.3 ? 0.1976 : 0.1967}
.nodeset v(xcfia.sf3s)={tnow<-10 ? (vdd<3.3 ? 0.1947 : 0.1959) : tnow<60 ? 0.1962 : vdd<3.3 ? 0.1979 : 0.1971}
.nodeset v(xcfia.sf4s)={tnow<-10 ? (vdd<3.3 ? 0.1947 : 0.1959) : tnow<60 ? 0.1962 : vdd<3.3 ? 0.1979 : 0.1971}
.nodeset v(xcfia.sfr)={tnow<-10 ? (vdd<3.3 ? vdd-0.2917 : vdd-0.2939) : tnow<60 ? vdd-0.2941 : vdd<3.3 ? vdd-0.2961 : vdd-0.2954}
.nodeset v(xcfia.spsf)={tnow<-10 ? (vdd<3.3 ? vdd-0.2904 : vdd-0.2918) : tnow<60 ? vdd-0.2923 : vdd<3.3 ? vdd-0.2948 : vdd-0.2933}
.nodeset v(xcfia.spst)={tnow<-10 ? (vdd<3.3 ? vdd-0.2904 : vdd-0.2918) : tnow<60 ? vdd-0.2923 : vdd<3.3 ? vdd-0.2948 : vdd-0.2933}
.nodeset v(xcfia.st1)={tnow<-10 ? (vdd<3.3 ? 0.1838 : 0.1847) : tnow<60 ? 0.1960 : vdd<3.3 ? 0.2136 : 0.2075}
.nodeset v(xcfia.st2)={tnow<-10 ? (vdd<3.3 ? 0.1838 : 0.1847) : tnow<60 ? 0.1960 : vdd<3.3 ? 0.2136 : 0.2075}
.nodeset v(xcfia.st3)={tnow<-10 ? (vdd<3.3 ? 0.1836 : 0.1847) : tnow<60 ? 0.1959 : vdd<3.3 ? 0.2134 : 0.2075}
.nodeset v(xcfia.st4)={tnow<-10 ? (vdd<3.3 ? 0.1836 : 0.1847) : tnow<60 ? 0.1959 : vdd<3.3 ? 0.2134 : 0.2075}
.nodeset v(xcfia.stalled)={tnow<-10 ? (vdd<3.3 ? 0.0004 : 0.0005) : tnow<60 ? 0.0005 : vdd<3.3 ? 0.0004 : 0.0006}
.nodeset v(xcfia.vb)={tnow<-10 ? (vdd<3.3 ? vdd-0.4237 : vdd-0.6637) : tnow<60 ? vdd-0.6745 : vdd<3.3 ? vdd-0.5850 : vdd-0.9450}
.nodeset v(xcfia.vcn3)={tnow<-10 ? (vdd<3.3 ? vdd-0.4519 : vdd-0.7493) : tnow<60 ? vdd-0.6991 : vdd<3.3 ? vdd-0.5807 : vdd-0.9630}
.nodeset v(xcfia.vf)={tnow<-10 ? (vdd<3.3 ? vdd-1.4314 : vdd-1.4356) : tnow<60 ? vdd-1.3512 : vdd<3.3 ? vdd-1.3413 : vdd-1.2563}
.nodeset v(xcfia.vk)={tnow<-10 ? (vdd<3.3 ? vdd-0.4514 : vdd-0.7489) : tnow<60 ? vdd-0.6988 : vdd<3.3 ? vdd-0.5804 : vdd-0.9628}
.nodeset v(xcfia.vks)={tnow<-10 ? (vdd<3.3 ? vdd-0.5982 : vdd-0.8972) : tnow<60 ? vdd-0.8470 : vdd<3.3 ? vdd-0.7295 : vdd-1.1124}
.nodeset v(xcfia.vsf)={tnow<-10 ? (vdd<3.3 ? 1.1051 : 1.1068) : tnow<60 ? 1.0273 : vdd<3.3 ? 1.0181 : 0.9384}
.nodeset v(xcfia.vst)={tnow<-10 ? (vdd<3.3 ? 1.1051 : 1.1068) : tnow<60 ? 1.0273 : vdd<3.3 ? 1.0181 : 0.9384}
.nodeset v(xcmfb.na)={tnow<-10 ? (vdd<3.3 ? vdd-0.8633 : vdd-0.8640) : tnow<60 ? vdd-0.7550 : vdd<3.3 ? vdd-0.7090 : vdd-0.6267}
.nodeset v(xcmfb.tail)={tnow<-10 ? (vdd<3.3 ? 0.6115 : 0.8597) : tnow<60 ? 0.8065 : vdd<3.3 ? 0.6923 : 1.0164}
.nodeset v(xcmfb.vref)={tnow<-10 ? (vdd<3.3 ? 1.4995 : 1.7994) : tnow<60 ? 1.6496 : vdd<3.3 ? 1.4997 : 1.7997}
.nodeset v(xcore.l1)={tnow<-10 ? (vdd<3.3 ? 0.7045 : 1.0046) : tnow<60 ? 0.9411 : vdd<3.3 ? 0.8865 : 1.1997}
.nodeset v(xcore.l10)={tnow<-10 ? (vdd<3.3 ? 0.7045 : 1.0046) : tnow<60 ? 0.9411 : vdd<3.3 ? 0.8865 : 1.1997}
.nodeset v(xcore.l11)={tnow<-10 ? (vdd<3.3 ? 0.7045 : 1.0046) : tnow<60 ? 0.9411 : vdd<3.3 ? 0.8865 : 1.1997}
.nodeset v(xcore.l12)={tnow<-10 ? (vdd<3.3 ? 0.7045 : 1.0046) : tnow<60 ? 0.9411 : vdd<3.3 ? 0.8865 : 1.1997}
.nodeset v(xcore.l13)={tnow<-10 ? (vdd<3.3 ? 0.7045 : 1.0046) : tnow<60 ? 0.9411 : vdd<3.3 ? 0.8865 : 1.1997}
.nodeset v(xcore.l14)={tnow<-10 ? (vdd<3.3 ? 0.7045 : 1.0046) : tnow<60 ? 0.9411 : vdd<3.3 ? 0.8865 : 1.1997}
.nodeset v(xcore.l15)={tnow<-10 ? (vdd<3.3 ? 0.7045 : 1.0046) : tnow<60 ? 0.9411 : vdd<3.3 ? 0.8865 : 1.1997}
.nodeset v(xcore.l16)={tnow<-10 ? (vdd<3.3 ? 0.7045 : 1.0046) : tnow<60 ? 0.9411 : vdd<3.3 ? 0.8865 : 1.1997}
.nodeset v(xcore.l17)={tnow<-10 ? (vdd<3.3 ? 0.7045 : 1.0046) : tnow<60 ? 0.9411 : vdd<3.3 ? 0.8865 : 1.1997}
.nodeset v(xcore.l18)={tnow<-10 ? (vdd<3.3 ? 0.7045 : 1.0046) : tnow<60 ? 0.9411 : vdd<3.3 ? 0.8865 : 1.1997}
.nodeset v(xcore.l19)={tnow<-10 ? (vdd<3.3 ? 0.7045 : 1.0046) : tnow<60 ? 0.9411 : vdd<3.3 ? 0.8865 : 1.1997}
.nodeset v(xcore.l2)={tnow<-10 ? (vdd<3.3 ? 0.7045 : 1.0046) : tnow<60 ? 0.9411 : vdd<3.3 ? 0.8865 : 1.1997}
.nodeset v(xcore.l3)={tnow<-10 ? (vdd<3.3 ? 0.7045 : 1.0046) : tnow<60 ? 0.9411 : vdd<3.3 ? 0.8865 : 1.1997}
.nodeset v(xcore.l4)={tnow<-10 ? (vdd<3.3 ? 0.7045 : 1.0046) : tnow<60 ? 0.9411 : vdd<3.3 ? 0.8865 : 1.1997}
.nodeset v(xcore.l5)={tnow<-10 ? (vdd<3.3 ? 0.7045 : 1.0046) : tnow<60 ? 0.9411 : vdd<3.3 ? 0.8865 : 1.1997}
.nodeset v(xcore.l6)={tnow<-10 ? (vdd<3.3 ? 0.7045 : 1.0046) : tnow<60 ? 0.9411 : vdd<3.3 ? 0.8865 : 1.1997}
.nodeset v(xcore.l7)={tnow<-10 ? (vdd<3.3 ? 0.7045 : 1.0046) : tnow<60 ? 0.9411 : vdd<3.3 ? 0.8865 : 1.1997}
.nodeset v(xcore.l8)={tnow<-10 ? (vdd<3.3 ? 0.7045 : 1.0046) : tnow<60 ? 0.9411 : vdd<3.3 ? 0.8865 : 1.1997}
.nodeset v(xcore.l9)={tnow<-10 ? (vdd<3.3 ? 0.7045 : 1.0046) : tnow<60 ? 0.9411 : vdd<3.3 ? 0.8865 : 1.1997}
.nodeset v(xcore.mid)={tnow<-10 ? (vdd<3.3 ? 0.9546 : 0.9670) : tnow<60 ? 1.0678 : vdd<3.3 ? 1.1764 : 1.2067}
.nodeset v(xcore.s1)={tnow<-10 ? (vdd<3.3 ? 1.1886 : 1.2021) : tnow<60 ? 1.3176 : vdd<3.3 ? 1.4482 : 1.4717}
.nodeset v(xcore.s13)={tnow<-10 ? (vdd<3.3 ? 1.0131 : 1.0258) : tnow<60 ? 1.1303 : vdd<3.3 ? 1.2444 : 1.2730}
.nodeset v(xcore.s14)={tnow<-10 ? (vdd<3.3 ? 1.0424 : 1.0552) : tnow<60 ? 1.1615 : vdd<3.3 ? 1.2784 : 1.3061}
.nodeset v(xcore.s16)={tnow<-10 ? (vdd<3.3 ? 1.1009 : 1.1139) : tnow<60 ? 1.2239 : vdd<3.3 ? 1.3463 : 1.3723}
.nodeset v(xcore.s17)={tnow<-10 ? (vdd<3.3 ? 1.1301 : 1.1433) : tnow<60 ? 1.2552 : vdd<3.3 ? 1.3803 : 1.4054}
.nodeset v(xcore.s18)={tnow<-10 ? (vdd<3.3 ? 1.1594 : 1.1727) : tnow<60 ? 1.2864 : vdd<3.3 ? 1.4143 : 1.4386}
.nodeset v(xcore.s19)={tnow<-10 ? (vdd<3.3 ? 1.1886 : 1.2021) : tnow<60 ? 1.3176 : vdd<3.3 ? 1.4482 : 1.4717}
.nodeset v(xcore.s2)={tnow<-10 ? (vdd<3.3 ? 1.1594 : 1.1727) : tnow<60 ? 1.2864 : vdd<3.3 ? 1.4143 : 1.4386}
.nodeset v(xcore.s3)={tnow<-10 ? (vdd<3.3 ? 1.1301 : 1.1433) : tnow<60 ? 1.2552 : vdd<3.3 ? 1.3803 : 1.4054}
.nodeset v(xcore.s4)={tnow<-10 ? (vdd<3.3 ? 1.1009 : 1.1139) : tnow<60 ? 1.2239 : vdd<3.3 ? 1.3463 : 1.3723}
.nodeset v(xcore.s6)={tnow<-10 ? (vdd<3.3 ? 1.0424 : 1.0552) : tnow<60 ? 1.1615 : vdd<3.3 ? 1.2784 : 1.3061}
.nodeset v(xcore.s7)={tnow<-10 ? (vdd<3.3 ? 1.0131 : 1.0258) : tnow<60 ? 1.1303 : vdd<3.3 ? 1.2444 : 1.2730}
.nodeset v(xcore.sm1)={tnow<-10 ? (vdd<3.3 ? vdd-0.1106 : vdd-0.1111) : tnow<60 ? vdd-0.0979 : vdd<3.3 ? vdd-0.0839 : vdd-0.0886}
.nodeset v(xcore.sm2)={tnow<-10 ? (vdd<3.3 ? vdd-0.1106 : vdd-0.1111) : tnow<60 ? vdd-0.0979 : vdd<3.3 ? vdd-0.0839 : vdd-0.0886}
.nodeset v(xcore.sm3)={tnow<-10 ? (vdd<3.3 ? vdd-0.1106 : vdd-0.1111) : tnow<60 ? vdd-0.0979 : vdd<3.3 ? vdd-0.0839 : vdd-0.0886}
.nodeset v(xcore.sm4)={tnow<-10 ? (vdd<3.3 ? vdd-0.1106 : vdd-0.1111) : tnow<60 ? vdd-0.0979 : vdd<3.3 ? vdd-0.0839 : vdd-0.0886}
.nodeset v(y1a)={tnow<-10 ? (vdd<3.3 ? vdd-0.4479 : vdd-0.6955) : tnow<60 ? vdd-0.6598 : vdd<3.3 ? vdd-0.5371 : vdd-0.8853}
.nodeset v(y1b)={tnow<-10 ? (vdd<3.3 ? vdd-0.4479 : vdd-0.6955) : tnow<60 ? vdd-0.6598 : vdd<3.3 ? vdd-0.5371 : vdd-0.8853}
.nodeset v(y2a)={tnow<-10 ? (vdd<3.3 ? vdd-0.4479 : vdd-0.6955) : tnow<60 ? vdd-0.6598 : vdd<3.3 ? vdd-0.5371 : vdd-0.8853}
.nodeset v(y2b)={tnow<-10 ? (vdd<3.3 ? vdd-0.4479 : vdd-0.6955) : tnow<60 ? vdd-0.6598 : vdd<3.3 ? vdd-0.5371 : vdd-0.8853}
* END GENERATED HINTS
.ends amp_open
