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
Xbias vbn vbp vbpw vcn3 vcp avdd vss bias
Xls0 sel0 hsel0 dvdd avdd vss lvlshift absent_high=1
Xls1 sel1 hsel1 dvdd avdd vss lvlshift absent_high=0
Xls2 sel2 hsel2 dvdd avdd vss lvlshift absent_high=0
Xls3 sel3 hsel3 dvdd avdd vss lvlshift absent_high=0
* BEGIN GENERATED HINTS
* Written by spice/nodesets.py from DC solutions at the four corners; do not edit.
.nodeset v(a1)={tnow<-10 ? 1.1484 : tnow<60 ? 1.3089 : vdd<3.3 ? 1.4732 : 1.5375}
.nodeset v(a2)={tnow<-10 ? 1.1484 : tnow<60 ? 1.3089 : vdd<3.3 ? 1.4732 : 1.5375}
.nodeset v(b1)={tnow<-10 ? 0.7117 : tnow<60 ? 0.9489 : vdd<3.3 ? 0.8955 : 1.2099}
.nodeset v(b2)={tnow<-10 ? 0.7117 : tnow<60 ? 0.9489 : vdd<3.3 ? 0.8955 : 1.2099}
.nodeset v(br)={tnow<-10 ? vdd-1.7575 : tnow<60 ? vdd-1.4260 : vdd<3.3 ? vdd-1.3527 : vdd-1.0179}
.nodeset v(c1)={tnow<-10 ? 1.4063 : tnow<60 ? 1.5809 : vdd<3.3 ? 1.4745 : 1.7665}
.nodeset v(c2)={tnow<-10 ? 1.4063 : tnow<60 ? 1.5809 : vdd<3.3 ? 1.4745 : 1.7665}
.nodeset v(cr)={tnow<-10 ? vdd-1.8267 : tnow<60 ? vdd-1.6379 : vdd<3.3 ? vdd-1.5432 : vdd-1.4677}
.nodeset v(ctla)={tnow<-10 ? vdd-0.8595 : tnow<60 ? vdd-0.7496 : vdd<3.3 ? vdd-0.7017 : vdd-0.6151}
.nodeset v(ctlb)={tnow<-10 ? vdd-0.8595 : tnow<60 ? vdd-0.7496 : vdd<3.3 ? vdd-0.7017 : vdd-0.6151}
.nodeset v(d1a)={tnow<-10 ? vdd-0.8156 : tnow<60 ? vdd-0.6181 : vdd<3.3 ? vdd-0.5799 : vdd-0.4257}
.nodeset v(d1b)={tnow<-10 ? vdd-0.8156 : tnow<60 ? vdd-0.6181 : vdd<3.3 ? vdd-0.5799 : vdd-0.4257}
.nodeset v(d2a)={tnow<-10 ? vdd-0.8156 : tnow<60 ? vdd-0.6181 : vdd<3.3 ? vdd-0.5799 : vdd-0.4257}
.nodeset v(d2b)={tnow<-10 ? vdd-0.8156 : tnow<60 ? vdd-0.6181 : vdd<3.3 ? vdd-0.5799 : vdd-0.4257}
.nodeset v(d3a)={tnow<-10 ? vdd-0.8161 : tnow<60 ? vdd-0.6184 : vdd<3.3 ? vdd-0.5805 : vdd-0.4260}
.nodeset v(d3b)={tnow<-10 ? vdd-0.8161 : tnow<60 ? vdd-0.6184 : vdd<3.3 ? vdd-0.5805 : vdd-0.4260}
.nodeset v(d4a)={tnow<-10 ? vdd-0.8161 : tnow<60 ? vdd-0.6184 : vdd<3.3 ? vdd-0.5805 : vdd-0.4260}
.nodeset v(d4b)={tnow<-10 ? vdd-0.8161 : tnow<60 ? vdd-0.6184 : vdd<3.3 ? vdd-0.5805 : vdd-0.4260}
.nodeset v(e1)={tnow<-10 ? 0.9146 : tnow<60 ? 1.0245 : vdd<3.3 ? 1.1096 : 1.2021}
.nodeset v(e2)={tnow<-10 ? 0.9146 : tnow<60 ? 1.0245 : vdd<3.3 ? 1.1096 : 1.2021}
.nodeset v(er)={tnow<-10 ? 0.4485 : tnow<60 ? 1.1658 : vdd<3.3 ? 1.0338 : 1.9793}
.nodeset v(inn)={tnow<-10 ? vdd-1.2914 : tnow<60 ? vdd-1.5674 : vdd<3.3 ? vdd-1.2771 : vdd-1.7960}
.nodeset v(inp)={tnow<-10 ? vdd-1.2914 : tnow<60 ? vdd-1.5674 : vdd<3.3 ? vdd-1.2771 : vdd-1.7960}
.nodeset v(outn)={tnow<-10 ? vdd/2+0.0055 : tnow<60 ? vdd/2+0.0069 : vdd<3.3 ? vdd/2+0.0087 : vdd/2+0.0118}
.nodeset v(outp)={tnow<-10 ? vdd/2+0.0055 : tnow<60 ? vdd/2+0.0069 : vdd<3.3 ? vdd/2+0.0087 : vdd/2+0.0118}
.nodeset v(tn10)={tnow<-10 ? 0.9155 : tnow<60 ? 1.0256 : vdd<3.3 ? 1.1113 : 1.2034}
.nodeset v(tn2)={tnow<-10 ? 1.0190 : tnow<60 ? 1.1515 : vdd<3.3 ? 1.2722 : 1.3519}
.nodeset v(tn5)={tnow<-10 ? 0.9414 : tnow<60 ? 1.0570 : vdd<3.3 ? 1.1516 : 1.2405}
.nodeset v(tp10)={tnow<-10 ? 0.9155 : tnow<60 ? 1.0256 : vdd<3.3 ? 1.1113 : 1.2034}
.nodeset v(tp2)={tnow<-10 ? 1.0190 : tnow<60 ? 1.1515 : vdd<3.3 ? 1.2722 : 1.3519}
.nodeset v(tp5)={tnow<-10 ? 0.9414 : tnow<60 ? 1.0570 : vdd<3.3 ? 1.1516 : 1.2405}
.nodeset v(vbn)={tnow<-10 ? 0.8514 : tnow<60 ? 0.7706 : vdd<3.3 ? 0.7530 : 0.6783}
.nodeset v(vbp)={tnow<-10 ? vdd-1.6726 : tnow<60 ? vdd-1.6326 : vdd<3.3 ? vdd-1.6606 : vdd-1.5887}
.nodeset v(vbpw)={tnow<-10 ? vdd-0.8742 : tnow<60 ? vdd-0.7654 : vdd<3.3 ? vdd-0.7172 : vdd-0.6352}
.nodeset v(vcn3)={tnow<-10 ? vdd-0.6008 : tnow<60 ? vdd-0.6609 : vdd<3.3 ? vdd-0.6007 : vdd-0.7210}
.nodeset v(vcp)={tnow<-10 ? 0.9445 : tnow<60 ? 1.6172 : vdd<3.3 ? 1.3832 : 2.3020}
.nodeset v(x1a)={tnow<-10 ? vdd-1.0582 : tnow<60 ? vdd-0.9611 : vdd<3.3 ? vdd-0.9297 : vdd-0.8456}
.nodeset v(x1b)={tnow<-10 ? vdd-1.0582 : tnow<60 ? vdd-0.9611 : vdd<3.3 ? vdd-0.9297 : vdd-0.8456}
.nodeset v(x2a)={tnow<-10 ? vdd-1.0582 : tnow<60 ? vdd-0.9611 : vdd<3.3 ? vdd-0.9297 : vdd-0.8456}
.nodeset v(x2b)={tnow<-10 ? vdd-1.0582 : tnow<60 ? vdd-0.9611 : vdd<3.3 ? vdd-0.9297 : vdd-0.8456}
.nodeset v(xbias.e2)={tnow<-10 ? 0.7496 : tnow<60 ? 0.6423 : vdd<3.3 ? 0.5233 : 0.5123}
.nodeset v(xbias.na)={tnow<-10 ? 0.7958 : tnow<60 ? 0.7009 : vdd<3.3 ? 0.5967 : 0.5856}
.nodeset v(xbias.nb)={tnow<-10 ? 0.7953 : tnow<60 ? 0.7009 : vdd<3.3 ? 0.5965 : 0.5860}
.nodeset v(xbias.nc)={tnow<-10 ? vdd-0.8162 : tnow<60 ? vdd-0.6180 : vdd<3.3 ? vdd-0.5803 : vdd-0.4253}
.nodeset v(xbias.ng)={tnow<-10 ? vdd-1.1345 : tnow<60 ? vdd-1.6307 : vdd<3.3 ? vdd-1.4628 : vdd-2.1623}
.nodeset v(xbias.nsrc)={tnow<-10 ? 0.0492 : tnow<60 ? 0.0495 : vdd<3.3 ? 0.0498 : 0.0497}
.nodeset v(xbias.nst)={tnow<-10 ? 0.0017 : tnow<60 ? 0.0020 : vdd<3.3 ? 0.0016 : 0.0023}
.nodeset v(xbias.sp1)={tnow<-10 ? vdd-0.2904 : tnow<60 ? vdd-0.2922 : vdd<3.3 ? vdd-0.2948 : vdd-0.2931}
.nodeset v(xbias.sp2)={tnow<-10 ? vdd-0.2902 : tnow<60 ? vdd-0.2922 : vdd<3.3 ? vdd-0.2947 : vdd-0.2933}
.nodeset v(xbias.sp5)={tnow<-10 ? vdd-0.2905 : tnow<60 ? vdd-0.2924 : vdd<3.3 ? vdd-0.2949 : vdd-0.2934}
.nodeset v(xcfia.c3)={tnow<-10 ? 1.2448 : tnow<60 ? 1.5007 : vdd<3.3 ? 1.2810 : 1.7639}
.nodeset v(xcfia.c4)={tnow<-10 ? 1.2448 : tnow<60 ? 1.5007 : vdd<3.3 ? 1.2810 : 1.7639}
.nodeset v(xcfia.dr)={tnow<-10 ? vdd-0.7334 : tnow<60 ? vdd-0.5943 : vdd<3.3 ? vdd-0.5543 : vdd-0.4234}
.nodeset v(xcfia.g1)={tnow<-10 ? vdd-0.4520 : tnow<60 ? vdd-0.6229 : vdd<3.3 ? vdd-0.4324 : vdd-0.7917}
.nodeset v(xcfia.g2)={tnow<-10 ? vdd-0.4520 : tnow<60 ? vdd-0.6229 : vdd<3.3 ? vdd-0.4324 : vdd-0.7917}
.nodeset v(xcfia.g5)={tnow<-10 ? vdd-0.7483 : tnow<60 ? vdd-0.5397 : vdd<3.3 ? vdd-0.4663 : vdd-0.3706}
.nodeset v(xcfia.h1)={tnow<-10 ? vdd-0.8411 : tnow<60 ? vdd-1.0489 : vdd<3.3 ? vdd-0.7874 : vdd-1.2243}
.nodeset v(xcfia.h2)={tnow<-10 ? vdd-0.8411 : tnow<60 ? vdd-1.0489 : vdd<3.3 ? vdd-0.7874 : vdd-1.2243}
.nodeset v(xcfia.h5)={tnow<-10 ? vdd-1.1776 : tnow<60 ? vdd-0.9480 : vdd<3.3 ? vdd-0.8380 : vdd-0.6807}
.nodeset v(xcfia.mr1)={tnow<-10 ? vdd-0.7305 : tnow<60 ? vdd-0.5908 : vdd<3.3 ? vdd-0.5526 : vdd-0.4188}
.nodeset v(xcfia.mr2)={tnow<-10 ? vdd-0.7305 : tnow<60 ? vdd-0.5908 : vdd<3.3 ? vdd-0.5526 : vdd-0.4188}
.nodeset v(xcfia.running)={tnow<-10 ? vdd-0.0503 : tnow<60 ? vdd-0.0650 : vdd<3.3 ? vdd-0.0444 : vdd-0.0787}
.nodeset v(xcfia.sf1)={tnow<-10 ? vdd-0.2911 : tnow<60 ? vdd-0.2930 : vdd<3.3 ? vdd-0.2955 : vdd-0.2937}
.nodeset v(xcfia.sf2)={tnow<-10 ? vdd-0.2911 : tnow<60 ? vdd-0.2930 : vdd<3.3 ? vdd-0.2955 : vdd-0.2937}
.nodeset v(xcfia.sfh1)={tnow<-10 ? vdd-0.2628 : tnow<60 ? vdd-0.2877 : vdd<3.3 ? vdd-0.2398 : vdd-0.2922}
.nodeset v(xcfia.sfh2)={tnow<-10 ? vdd-0.2628 : tnow<60 ? vdd-0.2877 : vdd<3.3 ? vdd-0.2398 : vdd-0.2922}
.nodeset v(xcfia.sfh5)={tnow<-10 ? vdd-0.2900 : tnow<60 ? vdd-0.2758 : vdd<3.3 ? vdd-0.2511 : vdd-0.2095}
.nodeset v(xcfia.stalled)={tnow<-10 ? 0.0004 : tnow<60 ? 0.0005 : vdd<3.3 ? 0.0004 : 0.0006}
.nodeset v(xcmfb.na)={tnow<-10 ? vdd-0.8685 : tnow<60 ? vdd-0.7610 : vdd<3.3 ? vdd-0.7159 : vdd-0.6344}
.nodeset v(xcmfb.tail)={tnow<-10 ? 0.6144 : tnow<60 ? 0.8098 : vdd<3.3 ? 0.6960 : 1.0207}
.nodeset v(xcmfb.vcm)={tnow<-10 ? vdd-1.4946 : tnow<60 ? vdd-1.6431 : vdd<3.3 ? vdd-1.4913 : vdd-1.7883}
.nodeset v(xcmfb.vref)={tnow<-10 ? 1.4995 : tnow<60 ? 1.6496 : vdd<3.3 ? 1.4997 : 1.7997}
.nodeset v(xcore.l1)={tnow<-10 ? 0.7117 : tnow<60 ? 0.9489 : vdd<3.3 ? 0.8955 : 1.2099}
.nodeset v(xcore.l10)={tnow<-10 ? 0.7117 : tnow<60 ? 0.9489 : vdd<3.3 ? 0.8955 : 1.2099}
.nodeset v(xcore.l11)={tnow<-10 ? 0.7117 : tnow<60 ? 0.9489 : vdd<3.3 ? 0.8955 : 1.2099}
.nodeset v(xcore.l12)={tnow<-10 ? 0.7117 : tnow<60 ? 0.9489 : vdd<3.3 ? 0.8955 : 1.2099}
.nodeset v(xcore.l13)={tnow<-10 ? 0.7117 : tnow<60 ? 0.9489 : vdd<3.3 ? 0.8955 : 1.2099}
.nodeset v(xcore.l14)={tnow<-10 ? 0.7117 : tnow<60 ? 0.9489 : vdd<3.3 ? 0.8955 : 1.2099}
.nodeset v(xcore.l15)={tnow<-10 ? 0.7117 : tnow<60 ? 0.9489 : vdd<3.3 ? 0.8955 : 1.2099}
.nodeset v(xcore.l16)={tnow<-10 ? 0.7117 : tnow<60 ? 0.9489 : vdd<3.3 ? 0.8955 : 1.2099}
.nodeset v(xcore.l17)={tnow<-10 ? 0.7117 : tnow<60 ? 0.9489 : vdd<3.3 ? 0.8955 : 1.2099}
.nodeset v(xcore.l18)={tnow<-10 ? 0.7117 : tnow<60 ? 0.9489 : vdd<3.3 ? 0.8955 : 1.2099}
.nodeset v(xcore.l19)={tnow<-10 ? 0.7117 : tnow<60 ? 0.9489 : vdd<3.3 ? 0.8955 : 1.2099}
.nodeset v(xcore.l2)={tnow<-10 ? 0.7117 : tnow<60 ? 0.9489 : vdd<3.3 ? 0.8955 : 1.2099}
.nodeset v(xcore.l3)={tnow<-10 ? 0.7117 : tnow<60 ? 0.9489 : vdd<3.3 ? 0.8955 : 1.2099}
.nodeset v(xcore.l4)={tnow<-10 ? 0.7117 : tnow<60 ? 0.9489 : vdd<3.3 ? 0.8955 : 1.2099}
.nodeset v(xcore.l5)={tnow<-10 ? 0.7117 : tnow<60 ? 0.9489 : vdd<3.3 ? 0.8955 : 1.2099}
.nodeset v(xcore.l6)={tnow<-10 ? 0.7117 : tnow<60 ? 0.9489 : vdd<3.3 ? 0.8955 : 1.2099}
.nodeset v(xcore.l7)={tnow<-10 ? 0.7117 : tnow<60 ? 0.9489 : vdd<3.3 ? 0.8955 : 1.2099}
.nodeset v(xcore.l8)={tnow<-10 ? 0.7117 : tnow<60 ? 0.9489 : vdd<3.3 ? 0.8955 : 1.2099}
.nodeset v(xcore.l9)={tnow<-10 ? 0.7117 : tnow<60 ? 0.9489 : vdd<3.3 ? 0.8955 : 1.2099}
.nodeset v(xcore.mid)={tnow<-10 ? 0.9155 : tnow<60 ? 1.0256 : vdd<3.3 ? 1.1113 : 1.2034}
.nodeset v(xcore.s1)={tnow<-10 ? 1.1225 : tnow<60 ? 1.2774 : vdd<3.3 ? 1.4330 : 1.5004}
.nodeset v(xcore.s13)={tnow<-10 ? 0.9672 : tnow<60 ? 1.0885 : vdd<3.3 ? 1.1918 : 1.2776}
.nodeset v(xcore.s14)={tnow<-10 ? 0.9931 : tnow<60 ? 1.1200 : vdd<3.3 ? 1.2320 : 1.3148}
.nodeset v(xcore.s16)={tnow<-10 ? 1.0449 : tnow<60 ? 1.1829 : vdd<3.3 ? 1.3124 : 1.3890}
.nodeset v(xcore.s17)={tnow<-10 ? 1.0707 : tnow<60 ? 1.2144 : vdd<3.3 ? 1.3526 : 1.4261}
.nodeset v(xcore.s18)={tnow<-10 ? 1.0966 : tnow<60 ? 1.2459 : vdd<3.3 ? 1.3928 : 1.4632}
.nodeset v(xcore.s19)={tnow<-10 ? 1.1225 : tnow<60 ? 1.2774 : vdd<3.3 ? 1.4330 : 1.5004}
.nodeset v(xcore.s2)={tnow<-10 ? 1.0966 : tnow<60 ? 1.2459 : vdd<3.3 ? 1.3928 : 1.4632}
.nodeset v(xcore.s3)={tnow<-10 ? 1.0707 : tnow<60 ? 1.2144 : vdd<3.3 ? 1.3526 : 1.4261}
.nodeset v(xcore.s4)={tnow<-10 ? 1.0449 : tnow<60 ? 1.1829 : vdd<3.3 ? 1.3124 : 1.3890}
.nodeset v(xcore.s6)={tnow<-10 ? 0.9931 : tnow<60 ? 1.1200 : vdd<3.3 ? 1.2320 : 1.3148}
.nodeset v(xcore.s7)={tnow<-10 ? 0.9672 : tnow<60 ? 1.0885 : vdd<3.3 ? 1.1918 : 1.2776}
.nodeset v(xcore.sm1)={tnow<-10 ? vdd-0.0978 : tnow<60 ? vdd-0.0987 : vdd<3.3 ? vdd-0.0992 : vdd-0.0993}
.nodeset v(xcore.sm2)={tnow<-10 ? vdd-0.0978 : tnow<60 ? vdd-0.0987 : vdd<3.3 ? vdd-0.0992 : vdd-0.0993}
.nodeset v(xcore.sm3)={tnow<-10 ? vdd-0.0978 : tnow<60 ? vdd-0.0987 : vdd<3.3 ? vdd-0.0992 : vdd-0.0993}
.nodeset v(xcore.sm4)={tnow<-10 ? vdd-0.0978 : tnow<60 ? vdd-0.0987 : vdd<3.3 ? vdd-0.0992 : vdd-0.0993}
.nodeset v(y1a)={tnow<-10 ? vdd-0.4375 : tnow<60 ? vdd-0.6483 : vdd<3.3 ? vdd-0.5236 : vdd-0.8708}
.nodeset v(y1b)={tnow<-10 ? vdd-0.4375 : tnow<60 ? vdd-0.6483 : vdd<3.3 ? vdd-0.5236 : vdd-0.8708}
.nodeset v(y2a)={tnow<-10 ? vdd-0.4375 : tnow<60 ? vdd-0.6483 : vdd<3.3 ? vdd-0.5236 : vdd-0.8708}
.nodeset v(y2b)={tnow<-10 ? vdd-0.4375 : tnow<60 ? vdd-0.6483 : vdd<3.3 ? vdd-0.5236 : vdd-0.8708}
* END GENERATED HINTS
.ends amp_open
