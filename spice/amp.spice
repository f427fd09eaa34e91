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
.nodeset v(a1)={tnow<-10 ? (vdd<3.3 ? 1.2179 : 1.2315) : tnow<60 ? 1.3489 : vdd<3.3 ? 1.4823 : 1.5049}
.nodeset v(a2)={tnow<-10 ? (vdd<3.3 ? 1.2179 : 1.2315) : tnow<60 ? 1.3489 : vdd<3.3 ? 1.4823 : 1.5049}
.nodeset v(b1)={tnow<-10 ? (vdd<3.3 ? 0.7046 : 1.0047) : tnow<60 ? 0.9412 : vdd<3.3 ? 0.8866 : 1.2000}
.nodeset v(b2)={tnow<-10 ? (vdd<3.3 ? 0.7046 : 1.0047) : tnow<60 ? 0.9412 : vdd<3.3 ? 0.8866 : 1.2000}
.nodeset v(br)={tnow<-10 ? (vdd<3.3 ? vdd-1.4070 : vdd-1.7048) : tnow<60 ? vdd-1.5673 : vdd<3.3 ? vdd-1.4443 : vdd-1.7181}
.nodeset v(c1)={tnow<-10 ? (vdd<3.3 ? 1.3850 : 1.4070) : tnow<60 ? 1.4769 : vdd<3.3 ? 1.5379 : 1.5865}
.nodeset v(c2)={tnow<-10 ? (vdd<3.3 ? 1.3850 : 1.4070) : tnow<60 ? 1.4769 : vdd<3.3 ? 1.5379 : 1.5865}
.nodeset v(cr)={tnow<-10 ? (vdd<3.3 ? 1.3169 : 1.5793) : tnow<60 ? 1.5160 : vdd<3.3 ? 1.4376 : 1.7403}
.nodeset v(ctla)={tnow<-10 ? (vdd<3.3 ? vdd-0.8650 : vdd-0.8653) : tnow<60 ? vdd-0.7559 : vdd<3.3 ? vdd-0.7090 : vdd-0.6235}
.nodeset v(ctlb)={tnow<-10 ? (vdd<3.3 ? vdd-0.8650 : vdd-0.8653) : tnow<60 ? vdd-0.7559 : vdd<3.3 ? vdd-0.7090 : vdd-0.6235}
.nodeset v(d1a)={tnow<-10 ? (vdd<3.3 ? vdd-0.6630 : vdd-0.6693) : tnow<60 ? vdd-0.6778 : vdd<3.3 ? vdd-0.6948 : vdd-0.6904}
.nodeset v(d1b)={tnow<-10 ? (vdd<3.3 ? vdd-0.6630 : vdd-0.6693) : tnow<60 ? vdd-0.6778 : vdd<3.3 ? vdd-0.6948 : vdd-0.6904}
.nodeset v(d2a)={tnow<-10 ? (vdd<3.3 ? vdd-0.6630 : vdd-0.6693) : tnow<60 ? vdd-0.6778 : vdd<3.3 ? vdd-0.6948 : vdd-0.6904}
.nodeset v(d2b)={tnow<-10 ? (vdd<3.3 ? vdd-0.6630 : vdd-0.6693) : tnow<60 ? vdd-0.6778 : vdd<3.3 ? vdd-0.6948 : vdd-0.6904}
.nodeset v(d3a)={tnow<-10 ? (vdd<3.3 ? vdd-0.6635 : vdd-0.6695) : tnow<60 ? vdd-0.6782 : vdd<3.3 ? vdd-0.6955 : vdd-0.6907}
.nodeset v(d3b)={tnow<-10 ? (vdd<3.3 ? vdd-0.6635 : vdd-0.6695) : tnow<60 ? vdd-0.6782 : vdd<3.3 ? vdd-0.6955 : vdd-0.6907}
.nodeset v(d4a)={tnow<-10 ? (vdd<3.3 ? vdd-0.6635 : vdd-0.6695) : tnow<60 ? vdd-0.6782 : vdd<3.3 ? vdd-0.6955 : vdd-0.6907}
.nodeset v(d4b)={tnow<-10 ? (vdd<3.3 ? vdd-0.6635 : vdd-0.6695) : tnow<60 ? vdd-0.6782 : vdd<3.3 ? vdd-0.6955 : vdd-0.6907}
.nodeset v(e1)={tnow<-10 ? (vdd<3.3 ? 0.9537 : 0.9663) : tnow<60 ? 1.0668 : vdd<3.3 ? 1.1749 : 1.2057}
.nodeset v(e2)={tnow<-10 ? (vdd<3.3 ? 0.9537 : 0.9663) : tnow<60 ? 1.0668 : vdd<3.3 ? 1.1749 : 1.2057}
.nodeset v(er)={tnow<-10 ? (vdd<3.3 ? 0.8601 : 1.1622) : tnow<60 ? 1.1042 : vdd<3.3 ? 1.0438 : 1.3812}
.nodeset v(inn)={tnow<-10 ? (vdd<3.3 ? vdd-1.3133 : vdd-1.9006) : tnow<60 ? vdd-1.6044 : vdd<3.3 ? vdd-1.3129 : vdd-1.8935}
.nodeset v(inp)={tnow<-10 ? (vdd<3.3 ? vdd-1.3133 : vdd-1.9006) : tnow<60 ? vdd-1.6044 : vdd<3.3 ? vdd-1.3129 : vdd-1.8935}
.nodeset v(outn)={tnow<-10 ? (vdd<3.3 ? vdd/2-0.0015 : vdd/2-0.0012) : tnow<60 ? vdd/2-0.0007 : vdd<3.3 ? vdd/2-0.0001 : vdd/2+0.0020}
.nodeset v(outp)={tnow<-10 ? (vdd<3.3 ? vdd/2-0.0015 : vdd/2-0.0012) : tnow<60 ? vdd/2-0.0007 : vdd<3.3 ? vdd/2-0.0001 : vdd/2+0.0020}
.nodeset v(tn10)={tnow<-10 ? (vdd<3.3 ? 0.9546 : 0.9670) : tnow<60 ? 1.0678 : vdd<3.3 ? 1.1765 : 1.2068}
.nodeset v(tn2)={tnow<-10 ? (vdd<3.3 ? 1.0717 : 1.0846) : tnow<60 ? 1.1927 : vdd<3.3 ? 1.3124 : 1.3393}
.nodeset v(tn5)={tnow<-10 ? (vdd<3.3 ? 0.9839 : 0.9964) : tnow<60 ? 1.0991 : vdd<3.3 ? 1.2105 : 1.2400}
.nodeset v(tp10)={tnow<-10 ? (vdd<3.3 ? 0.9546 : 0.9670) : tnow<60 ? 1.0678 : vdd<3.3 ? 1.1765 : 1.2068}
.nodeset v(tp2)={tnow<-10 ? (vdd<3.3 ? 1.0717 : 1.0846) : tnow<60 ? 1.1927 : vdd<3.3 ? 1.3124 : 1.3393}
.nodeset v(tp5)={tnow<-10 ? (vdd<3.3 ? 0.9839 : 0.9964) : tnow<60 ? 1.0991 : vdd<3.3 ? 1.2105 : 1.2400}
.nodeset v(vbn)={tnow<-10 ? (vdd<3.3 ? 0.8514 : 0.8519) : tnow<60 ? 0.7706 : vdd<3.3 ? 0.7530 : 0.6783}
.nodeset v(vbp)={tnow<-10 ? (vdd<3.3 ? vdd-1.6725 : vdd-1.6755) : tnow<60 ? vdd-1.6325 : vdd<3.3 ? vdd-1.6605 : vdd-1.5885}
.nodeset v(vbpw)={tnow<-10 ? (vdd<3.3 ? vdd-0.8743 : vdd-0.8749) : tnow<60 ? vdd-0.7655 : vdd<3.3 ? vdd-0.7172 : vdd-0.6352}
.nodeset v(vcm)={tnow<-10 ? (vdd<3.3 ? 1.4984 : 1.7987) : tnow<60 ? 1.6492 : vdd<3.3 ? 1.4998 : 1.8020}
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
.nodeset v(xcfia.c3)={tnow<-10 ? (vdd<3.3 ? 1.4501 : 1.7061) : tnow<60 ? 1.5626 : vdd<3.3 ? 1.4040 : 1.6717}
.nodeset v(xcfia.c4)={tnow<-10 ? (vdd<3.3 ? 1.4501 : 1.7061) : tnow<60 ? 1.5626 : vdd<3.3 ? 1.4040 : 1.6717}
.nodeset v(xcfia.dr)={tnow<-10 ? (vdd<3.3 ? vdd-0.7189 : vdd-0.7211) : tnow<60 ? vdd-0.5737 : vdd<3.3 ? vdd-0.5220 : vdd-0.3895}
.nodeset v(xcfia.g1)={tnow<-10 ? (vdd<3.3 ? vdd-0.5574 : vdd-1.1370) : tnow<60 ? vdd-0.8378 : vdd<3.3 ? vdd-0.4604 : vdd-1.1116}
.nodeset v(xcfia.g2)={tnow<-10 ? (vdd<3.3 ? vdd-0.5574 : vdd-1.1370) : tnow<60 ? vdd-0.8378 : vdd<3.3 ? vdd-0.4604 : vdd-1.1116}
.nodeset v(xcfia.g5)={tnow<-10 ? (vdd<3.3 ? vdd-0.6505 : vdd-0.9416) : tnow<60 ? vdd-0.8006 : vdd<3.3 ? vdd-0.5908 : vdd-0.9365}
.nodeset v(xcfia.h1)={tnow<-10 ? (vdd<3.3 ? vdd-1.1423 : vdd-1.7286) : tnow<60 ? vdd-1.4286 : vdd<3.3 ? vdd-1.0540 : vdd-1.7077}
.nodeset v(xcfia.h2)={tnow<-10 ? (vdd<3.3 ? vdd-1.1423 : vdd-1.7286) : tnow<60 ? vdd-1.4286 : vdd<3.3 ? vdd-1.0540 : vdd-1.7077}
.nodeset v(xcfia.h5)={tnow<-10 ? (vdd<3.3 ? vdd-1.2357 : vdd-1.5329) : tnow<60 ? vdd-1.3913 : vdd<3.3 ? vdd-1.1848 : vdd-1.5324}
.nodeset v(xcfia.lift)={tnow<-10 ? (vdd<3.3 ? vdd-0.0500 : vdd-0.0791) : tnow<60 ? vdd-0.0702 : vdd<3.3 ? vdd-0.0577 : vdd-0.0948}
.nodeset v(xcfia.mr1)={tnow<-10 ? (vdd<3.3 ? vdd-0.5024 : vdd-0.7149) : tnow<60 ? vdd-0.7233 : vdd<3.3 ? vdd-0.6367 : vdd-0.9687}
.nodeset v(xcfia.mr2)={tnow<-10 ? (vdd<3.3 ? vdd-0.5024 : vdd-0.7149) : tnow<60 ? vdd-0.7233 : vdd<3.3 ? vdd-0.6367 : vdd-0.9687}
.nodeset v(xcfia.nb)={tnow<-10 ? (vdd<3.3 ? vdd-1.4252 : vdd-1.7243) : tnow<60 ? vdd-1.5917 : vdd<3.3 ? vdd-1.4444 : vdd-1.7562}
.nodeset v(xcfia.nsf)={tnow<-10 ? (vdd<3.3 ? 0.1945 : 0.1955) : tnow<60 ? 0.1958 : vdd<3.3 ? 0.1974 : 0.1964}
.nodeset v(xcfia.nst)={tnow<-10 ? (vdd<3.3 ? 0.1945 : 0.1955) : tnow<60 ? 0.1958 : vdd<3.3 ? 0.1974 : 0.1964}
.nodeset v(xcfia.running)={tnow<-10 ? (vdd<3.3 ? vdd-0.0441 : vdd-0.0720) : tnow<60 ? vdd-0.0658 : vdd<3.3 ? vdd-0.0535 : vdd-0.0918}
.nodeset v(xcfia.sf1)={tnow<-10 ? (vdd<3.3 ? vdd-0.2920 : vdd-0.2943) : tnow<60 ? vdd-0.2944 : vdd<3.3 ? vdd-0.2964 : vdd-0.2958}
.nodeset v(xcfia.sf1s)={tnow<-10 ? (vdd<3.3 ? 0.1945 : 0.1955) : tnow<60 ? 0.1959 : vdd<3.3 ? 0.1976 : 0.1967}
.nodeset v(xcfia.sf2)={tnow<-10 ? (vdd<3.3 ? vdd-0.2920 : vdd-0.2943) : tnow<60 ? vdd-0.2944 : vdd<3.3 ? vdd-0.2964 : vdd-0.2958}
.nodeset v(xcfia.sf2s)={tnow<-10 ? (vdd<3.3 ? 0.1945 : 0.1955) : tnow<60 ? 0.1959 : vdd<3.3 ? 0.1976 : 0.1967}
.nodeset v(xcfia.sf3s)={tnow<-10 ? (vdd<3.3 ? 0.1947 : 0.1959) : tnow<60 ? 0.1962 : vdd<3.3 ? 0.1979 : 0.1971}
.nodeset v(xcfia.sf4s)={tnow<-10 ? (vdd<3.3 ? 0.1947 : 0.1959) : tnow<60 ? 0.1962 : vdd<3.3 ? 0.1979 : 0.1971}
.nodeset v(xcfia.sfr)={tnow<-10 ? (vdd<3.3 ? vdd-0.2917 : vdd-0.2939) : tnow<60 ? vdd-0.2940 : vdd<3.3 ? vdd-0.2961 : vdd-0.2954}
.nodeset v(xcfia.spsf)={tnow<-10 ? (vdd<3.3 ? vdd-0.2904 : vdd-0.2918) : tnow<60 ? vdd-0.2923 : vdd<3.3 ? vdd-0.2948 : vdd-0.2933}
.nodeset v(xcfia.spst)={tnow<-10 ? (vdd<3.3 ? vdd-0.2904 : vdd-0.2918) : tnow<60 ? vdd-0.2923 : vdd<3.3 ? vdd-0.2948 : vdd-0.2933}
.nodeset v(xcfia.st1)={tnow<-10 ? (vdd<3.3 ? 0.1838 : 0.1847) : tnow<60 ? 0.1960 : vdd<3.3 ? 0.2136 : 0.2075}
.nodeset v(xcfia.st2)={tnow<-10 ? (vdd<3.3 ? 0.1838 : 0.1847) : tnow<60 ? 0.1960 : vdd<3.3 ? 0.2136 : 0.2075}
.nodeset v(xcfia.st3)={tnow<-10 ? (vdd<3.3 ? 0.1836 : 0.1847) : tnow<60 ? 0.1959 : vdd<3.3 ? 0.2134 : 0.2075}
.nodeset v(xcfia.st4)={tnow<-10 ? (vdd<3.3 ? 0.1836 : 0.1847) : tnow<60 ? 0.1959 : vdd<3.3 ? 0.2134 : 0.2075}
.nodeset v(xcfia.stalled)={tnow<-10 ? (vdd<3.3 ? 0.0004 : 0.0005) : tnow<60 ? 0.0005 : vdd<3.3 ? 0.0004 : 0.0006}
.nodeset v(xcfia.vb)={tnow<-10 ? (vdd<3.3 ? vdd-0.4218 : vdd-0.6617) : tnow<60 ? vdd-0.6712 : vdd<3.3 ? vdd-0.5807 : vdd-0.9384}
.nodeset v(xcfia.vcn3)={tnow<-10 ? (vdd<3.3 ? vdd-0.4518 : vdd-0.7492) : tnow<60 ? vdd-0.6990 : vdd<3.3 ? vdd-0.5805 : vdd-0.9627}
.nodeset v(xcfia.vf)={tnow<-10 ? (vdd<3.3 ? vdd-1.4314 : vdd-1.4356) : tnow<60 ? vdd-1.3512 : vdd<3.3 ? vdd-1.3412 : vdd-1.2562}
.nodeset v(xcfia.vk)={tnow<-10 ? (vdd<3.3 ? vdd-0.4514 : vdd-0.7488) : tnow<60 ? vdd-0.6987 : vdd<3.3 ? vdd-0.5803 : vdd-0.9625}
.nodeset v(xcfia.vks)={tnow<-10 ? (vdd<3.3 ? vdd-0.5981 : vdd-0.8971) : tnow<60 ? vdd-0.8469 : vdd<3.3 ? vdd-0.7293 : vdd-1.1121}
.nodeset v(xcfia.vsf)={tnow<-10 ? (vdd<3.3 ? 1.1051 : 1.1068) : tnow<60 ? 1.0273 : vdd<3.3 ? 1.0181 : 0.9384}
.nodeset v(xcfia.vst)={tnow<-10 ? (vdd<3.3 ? 1.1051 : 1.1068) : tnow<60 ? 1.0273 : vdd<3.3 ? 1.0181 : 0.9384}
.nodeset v(xcmfb.na)={tnow<-10 ? (vdd<3.3 ? vdd-0.8632 : vdd-0.8640) : tnow<60 ? vdd-0.7549 : vdd<3.3 ? vdd-0.7090 : vdd-0.6266}
.nodeset v(xcmfb.tail)={tnow<-10 ? (vdd<3.3 ? 0.6116 : 0.8597) : tnow<60 ? 0.8066 : vdd<3.3 ? 0.6924 : 1.0167}
.nodeset v(xcmfb.vref)={tnow<-10 ? (vdd<3.3 ? 1.4996 : 1.7995) : tnow<60 ? 1.6498 : vdd<3.3 ? 1.4998 : 1.8000}
.nodeset v(xcore.l1)={tnow<-10 ? (vdd<3.3 ? 0.7046 : 1.0047) : tnow<60 ? 0.9412 : vdd<3.3 ? 0.8866 : 1.2000}
.nodeset v(xcore.l10)={tnow<-10 ? (vdd<3.3 ? 0.7046 : 1.0047) : tnow<60 ? 0.9412 : vdd<3.3 ? 0.8866 : 1.2000}
.nodeset v(xcore.l11)={tnow<-10 ? (vdd<3.3 ? 0.7046 : 1.0047) : tnow<60 ? 0.9412 : vdd<3.3 ? 0.8866 : 1.2000}
.nodeset v(xcore.l12)={tnow<-10 ? (vdd<3.3 ? 0.7046 : 1.0047) : tnow<60 ? 0.9412 : vdd<3.3 ? 0.8866 : 1.2000}
.nodeset v(xcore.l13)={tnow<-10 ? (vdd<3.3 ? 0.7046 : 1.0047) : tnow<60 ? 0.9412 : vdd<3.3 ? 0.8866 : 1.2000}
.nodeset v(xcore.l14)={tnow<-10 ? (vdd<3.3 ? 0.7046 : 1.0047) : tnow<60 ? 0.9412 : vdd<3.3 ? 0.8866 : 1.2000}
.nodeset v(xcore.l15)={tnow<-10 ? (vdd<3.3 ? 0.7046 : 1.0047) : tnow<60 ? 0.9412 : vdd<3.3 ? 0.8866 : 1.2000}
.nodeset v(xcore.l16)={tnow<-10 ? (vdd<3.3 ? 0.7046 : 1.0047) : tnow<60 ? 0.9412 : vdd<3.3 ? 0.8866 : 1.2000}
.nodeset v(xcore.l17)={tnow<-10 ? (vdd<3.3 ? 0.7046 : 1.0047) : tnow<60 ? 0.9412 : vdd<3.3 ? 0.8866 : 1.2000}
.nodeset v(xcore.l18)={tnow<-10 ? (vdd<3.3 ? 0.7046 : 1.0047) : tnow<60 ? 0.9412 : vdd<3.3 ? 0.8866 : 1.2000}
.nodeset v(xcore.l19)={tnow<-10 ? (vdd<3.3 ? 0.7046 : 1.0047) : tnow<60 ? 0.9412 : vdd<3.3 ? 0.8866 : 1.2000}
.nodeset v(xcore.l2)={tnow<-10 ? (vdd<3.3 ? 0.7046 : 1.0047) : tnow<60 ? 0.9412 : vdd<3.3 ? 0.8866 : 1.2000}
.nodeset v(xcore.l3)={tnow<-10 ? (vdd<3.3 ? 0.7046 : 1.0047) : tnow<60 ? 0.9412 : vdd<3.3 ? 0.8866 : 1.2000}
.nodeset v(xcore.l4)={tnow<-10 ? (vdd<3.3 ? 0.7046 : 1.0047) : tnow<60 ? 0.9412 : vdd<3.3 ? 0.8866 : 1.2000}
.nodeset v(xcore.l5)={tnow<-10 ? (vdd<3.3 ? 0.7046 : 1.0047) : tnow<60 ? 0.9412 : vdd<3.3 ? 0.8866 : 1.2000}
.nodeset v(xcore.l6)={tnow<-10 ? (vdd<3.3 ? 0.7046 : 1.0047) : tnow<60 ? 0.9412 : vdd<3.3 ? 0.8866 : 1.2000}
.nodeset v(xcore.l7)={tnow<-10 ? (vdd<3.3 ? 0.7046 : 1.0047) : tnow<60 ? 0.9412 : vdd<3.3 ? 0.8866 : 1.2000}
.nodeset v(xcore.l8)={tnow<-10 ? (vdd<3.3 ? 0.7046 : 1.0047) : tnow<60 ? 0.9412 : vdd<3.3 ? 0.8866 : 1.2000}
.nodeset v(xcore.l9)={tnow<-10 ? (vdd<3.3 ? 0.7046 : 1.0047) : tnow<60 ? 0.9412 : vdd<3.3 ? 0.8866 : 1.2000}
.nodeset v(xcore.mid)={tnow<-10 ? (vdd<3.3 ? 0.9546 : 0.9670) : tnow<60 ? 1.0678 : vdd<3.3 ? 1.1765 : 1.2068}
.nodeset v(xcore.s1)={tnow<-10 ? (vdd<3.3 ? 1.1887 : 1.2021) : tnow<60 ? 1.3177 : vdd<3.3 ? 1.4483 : 1.4718}
.nodeset v(xcore.s13)={tnow<-10 ? (vdd<3.3 ? 1.0132 : 1.0258) : tnow<60 ? 1.1303 : vdd<3.3 ? 1.2445 : 1.2731}
.nodeset v(xcore.s14)={tnow<-10 ? (vdd<3.3 ? 1.0424 : 1.0552) : tnow<60 ? 1.1615 : vdd<3.3 ? 1.2784 : 1.3062}
.nodeset v(xcore.s16)={tnow<-10 ? (vdd<3.3 ? 1.1009 : 1.1140) : tnow<60 ? 1.2240 : vdd<3.3 ? 1.3464 : 1.3724}
.nodeset v(xcore.s17)={tnow<-10 ? (vdd<3.3 ? 1.1302 : 1.1433) : tnow<60 ? 1.2552 : vdd<3.3 ? 1.3804 : 1.4055}
.nodeset v(xcore.s18)={tnow<-10 ? (vdd<3.3 ? 1.1594 : 1.1727) : tnow<60 ? 1.2864 : vdd<3.3 ? 1.4143 : 1.4387}
.nodeset v(xcore.s19)={tnow<-10 ? (vdd<3.3 ? 1.1887 : 1.2021) : tnow<60 ? 1.3177 : vdd<3.3 ? 1.4483 : 1.4718}
.nodeset v(xcore.s2)={tnow<-10 ? (vdd<3.3 ? 1.1594 : 1.1727) : tnow<60 ? 1.2864 : vdd<3.3 ? 1.4143 : 1.4387}
.nodeset v(xcore.s3)={tnow<-10 ? (vdd<3.3 ? 1.1302 : 1.1433) : tnow<60 ? 1.2552 : vdd<3.3 ? 1.3804 : 1.4055}
.nodeset v(xcore.s4)={tnow<-10 ? (vdd<3.3 ? 1.1009 : 1.1140) : tnow<60 ? 1.2240 : vdd<3.3 ? 1.3464 : 1.3724}
.nodeset v(xcore.s6)={tnow<-10 ? (vdd<3.3 ? 1.0424 : 1.0552) : tnow<60 ? 1.1615 : vdd<3.3 ? 1.2784 : 1.3062}
.nodeset v(xcore.s7)={tnow<-10 ? (vdd<3.3 ? 1.0132 : 1.0258) : tnow<60 ? 1.1303 : vdd<3.3 ? 1.2445 : 1.2731}
.nodeset v(xcore.sm1)={tnow<-10 ? (vdd<3.3 ? vdd-0.1106 : vdd-0.1111) : tnow<60 ? vdd-0.0979 : vdd<3.3 ? vdd-0.0839 : vdd-0.0886}
.nodeset v(xcore.sm2)={tnow<-10 ? (vdd<3.3 ? vdd-0.1106 : vdd-0.1111) : tnow<60 ? vdd-0.0979 : vdd<3.3 ? vdd-0.0839 : vdd-0.0886}
.nodeset v(xcore.sm3)={tnow<-10 ? (vdd<3.3 ? vdd-0.1106 : vdd-0.1111) : tnow<60 ? vdd-0.0979 : vdd<3.3 ? vdd-0.0839 : vdd-0.0886}
.nodeset v(xcore.sm4)={tnow<-10 ? (vdd<3.3 ? vdd-0.1106 : vdd-0.1111) : tnow<60 ? vdd-0.0979 : vdd<3.3 ? vdd-0.0839 : vdd-0.0886}
.nodeset v(y1a)={tnow<-10 ? (vdd<3.3 ? vdd-0.4479 : vdd-0.6954) : tnow<60 ? vdd-0.6597 : vdd<3.3 ? vdd-0.5369 : vdd-0.8851}
.nodeset v(y1b)={tnow<-10 ? (vdd<3.3 ? vdd-0.4479 : vdd-0.6954) : tnow<60 ? vdd-0.6597 : vdd<3.3 ? vdd-0.5369 : vdd-0.8851}
.nodeset v(y2a)={tnow<-10 ? (vdd<3.3 ? vdd-0.4479 : vdd-0.6954) : tnow<60 ? vdd-0.6597 : vdd<3.3 ? vdd-0.5369 : vdd-0.8851}
.nodeset v(y2b)={tnow<-10 ? (vdd<3.3 ? vdd-0.4479 : vdd-0.6954) : tnow<60 ? vdd-0.6597 : vdd<3.3 ? vdd-0.5369 : vdd-0.8851}
* END GENERATED HINTS
.ends amp_open
