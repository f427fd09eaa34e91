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
+ br cr er y1a y2a outp outn hsel0 hsel1 hsel2 hsel3 ctlb vcm vbn vbp vbpw vcp avdd vss cfia
Xoutbuf y1b y2b outp outn vbn avdd vss outbuf
Xcmfb outp outn ctla vcm vbn avdd vss cmfb
Xbias vbn vbp vbpw vcp avdd vss bias
Xls0 sel0 hsel0 dvdd avdd vss lvlshift absent_high=1
Xls1 sel1 hsel1 dvdd avdd vss lvlshift absent_high=0
Xls2 sel2 hsel2 dvdd avdd vss lvlshift absent_high=0
Xls3 sel3 hsel3 dvdd avdd vss lvlshift absent_high=0
* BEGIN GENERATED HINTS
* Written by spice/nodesets.py from DC solutions at the four corners and at -40 C, 3.6 V; do not edit.
.nodeset v(a1)={tnow<-10 ? (vdd<3.3 ? 1.1324 : 1.1458) : tnow<60 ? 1.2763 : vdd<3.3 ? 1.4422 : 1.4418}
.nodeset v(a2)={tnow<-10 ? (vdd<3.3 ? 1.1324 : 1.1458) : tnow<60 ? 1.2763 : vdd<3.3 ? 1.4422 : 1.4418}
.nodeset v(b1)={tnow<-10 ? (vdd<3.3 ? 0.7083 : 1.0079) : tnow<60 ? 0.9453 : vdd<3.3 ? 0.8915 : 1.2043}
.nodeset v(b2)={tnow<-10 ? (vdd<3.3 ? 0.7083 : 1.0079) : tnow<60 ? 0.9453 : vdd<3.3 ? 0.8915 : 1.2043}
.nodeset v(br)={tnow<-10 ? (vdd<3.3 ? vdd-1.4186 : vdd-1.7163) : tnow<60 ? vdd-1.5834 : vdd<3.3 ? vdd-1.4678 : vdd-1.7398}
.nodeset v(c1)={tnow<-10 ? (vdd<3.3 ? 1.3862 : 1.4095) : tnow<60 ? 1.4594 : vdd<3.3 ? 1.4985 : 1.5446}
.nodeset v(c2)={tnow<-10 ? (vdd<3.3 ? 1.3862 : 1.4095) : tnow<60 ? 1.4594 : vdd<3.3 ? 1.4985 : 1.5446}
.nodeset v(cr)={tnow<-10 ? (vdd<3.3 ? 1.2992 : 1.5624) : tnow<60 ? 1.4755 : vdd<3.3 ? 1.3687 : 1.6712}
.nodeset v(ctla)={tnow<-10 ? (vdd<3.3 ? vdd-0.8621 : vdd-0.8626) : tnow<60 ? vdd-0.7525 : vdd<3.3 ? vdd-0.7048 : vdd-0.6196}
.nodeset v(ctlb)={tnow<-10 ? (vdd<3.3 ? vdd-0.8621 : vdd-0.8626) : tnow<60 ? vdd-0.7525 : vdd<3.3 ? vdd-0.7048 : vdd-0.6196}
.nodeset v(d1a)={tnow<-10 ? (vdd<3.3 ? vdd-0.6724 : vdd-0.6787) : tnow<60 ? vdd-0.6789 : vdd<3.3 ? vdd-0.6831 : vdd-0.6828}
.nodeset v(d1b)={tnow<-10 ? (vdd<3.3 ? vdd-0.6724 : vdd-0.6787) : tnow<60 ? vdd-0.6789 : vdd<3.3 ? vdd-0.6831 : vdd-0.6828}
.nodeset v(d2a)={tnow<-10 ? (vdd<3.3 ? vdd-0.6724 : vdd-0.6787) : tnow<60 ? vdd-0.6789 : vdd<3.3 ? vdd-0.6831 : vdd-0.6828}
.nodeset v(d2b)={tnow<-10 ? (vdd<3.3 ? vdd-0.6724 : vdd-0.6787) : tnow<60 ? vdd-0.6789 : vdd<3.3 ? vdd-0.6831 : vdd-0.6828}
.nodeset v(d3a)={tnow<-10 ? (vdd<3.3 ? vdd-0.6729 : vdd-0.6789) : tnow<60 ? vdd-0.6793 : vdd<3.3 ? vdd-0.6837 : vdd-0.6831}
.nodeset v(d3b)={tnow<-10 ? (vdd<3.3 ? vdd-0.6729 : vdd-0.6789) : tnow<60 ? vdd-0.6793 : vdd<3.3 ? vdd-0.6837 : vdd-0.6831}
.nodeset v(d4a)={tnow<-10 ? (vdd<3.3 ? vdd-0.6729 : vdd-0.6789) : tnow<60 ? vdd-0.6793 : vdd<3.3 ? vdd-0.6837 : vdd-0.6831}
.nodeset v(d4b)={tnow<-10 ? (vdd<3.3 ? vdd-0.6729 : vdd-0.6789) : tnow<60 ? vdd-0.6793 : vdd<3.3 ? vdd-0.6837 : vdd-0.6831}
.nodeset v(e1)={tnow<-10 ? (vdd<3.3 ? 0.9036 : 0.9163) : tnow<60 ? 0.9985 : vdd<3.3 ? 1.0864 : 1.1147}
.nodeset v(e2)={tnow<-10 ? (vdd<3.3 ? 0.9036 : 0.9163) : tnow<60 ? 0.9985 : vdd<3.3 ? 1.0864 : 1.1147}
.nodeset v(er)={tnow<-10 ? (vdd<3.3 ? 0.7873 : 1.0894) : tnow<60 ? 1.0084 : vdd<3.3 ? 0.9187 : 1.2580}
.nodeset v(inn)={tnow<-10 ? (vdd<3.3 ? vdd-1.3023 : vdd-1.8894) : tnow<60 ? vdd-1.5933 : vdd<3.3 ? vdd-1.3002 : vdd-1.8831}
.nodeset v(inp)={tnow<-10 ? (vdd<3.3 ? vdd-1.3023 : vdd-1.8894) : tnow<60 ? vdd-1.5933 : vdd<3.3 ? vdd-1.3002 : vdd-1.8831}
.nodeset v(outn)={tnow<-10 ? (vdd<3.3 ? vdd/2+0.0023 : vdd/2+0.0022) : tnow<60 ? vdd/2+0.0034 : vdd<3.3 ? vdd/2+0.0049 : vdd/2+0.0065}
.nodeset v(outp)={tnow<-10 ? (vdd<3.3 ? vdd/2+0.0023 : vdd/2+0.0022) : tnow<60 ? vdd/2+0.0034 : vdd<3.3 ? vdd/2+0.0049 : vdd/2+0.0065}
.nodeset v(tn10)={tnow<-10 ? (vdd<3.3 ? 0.9044 : 0.9170) : tnow<60 ? 0.9995 : vdd<3.3 ? 1.0880 : 1.1159}
.nodeset v(tn2)={tnow<-10 ? (vdd<3.3 ? 1.0057 : 1.0187) : tnow<60 ? 1.1225 : vdd<3.3 ? 1.2455 : 1.2608}
.nodeset v(tn5)={tnow<-10 ? (vdd<3.3 ? 0.9297 : 0.9424) : tnow<60 ? 1.0303 : vdd<3.3 ? 1.1274 : 1.1521}
.nodeset v(tp10)={tnow<-10 ? (vdd<3.3 ? 0.9044 : 0.9170) : tnow<60 ? 0.9995 : vdd<3.3 ? 1.0880 : 1.1159}
.nodeset v(tp2)={tnow<-10 ? (vdd<3.3 ? 1.0057 : 1.0187) : tnow<60 ? 1.1225 : vdd<3.3 ? 1.2455 : 1.2608}
.nodeset v(tp5)={tnow<-10 ? (vdd<3.3 ? 0.9297 : 0.9424) : tnow<60 ? 1.0303 : vdd<3.3 ? 1.1274 : 1.1521}
.nodeset v(vbn)={tnow<-10 ? (vdd<3.3 ? 0.8514 : 0.8519) : tnow<60 ? 0.7706 : vdd<3.3 ? 0.7530 : 0.6783}
.nodeset v(vbp)={tnow<-10 ? (vdd<3.3 ? vdd-1.6724 : vdd-1.6755) : tnow<60 ? vdd-1.6324 : vdd<3.3 ? vdd-1.6604 : vdd-1.5884}
.nodeset v(vbpw)={tnow<-10 ? (vdd<3.3 ? vdd-0.8743 : vdd-0.8749) : tnow<60 ? vdd-0.7654 : vdd<3.3 ? vdd-0.7172 : vdd-0.6352}
.nodeset v(vcm)={tnow<-10 ? (vdd<3.3 ? vdd-1.4978 : vdd-1.7980) : tnow<60 ? vdd-1.6467 : vdd<3.3 ? vdd-1.4952 : vdd-1.7935}
.nodeset v(vcp)={tnow<-10 ? (vdd<3.3 ? 1.1441 : 1.7358) : tnow<60 ? 1.5353 : vdd<3.3 ? 1.2396 : 1.9452}
.nodeset v(x1a)={tnow<-10 ? (vdd<3.3 ? vdd-1.0533 : vdd-1.0542) : tnow<60 ? vdd-0.9552 : vdd<3.3 ? vdd-0.9238 : vdd-0.8384}
.nodeset v(x1b)={tnow<-10 ? (vdd<3.3 ? vdd-1.0533 : vdd-1.0542) : tnow<60 ? vdd-0.9552 : vdd<3.3 ? vdd-0.9238 : vdd-0.8384}
.nodeset v(x2a)={tnow<-10 ? (vdd<3.3 ? vdd-1.0533 : vdd-1.0542) : tnow<60 ? vdd-0.9552 : vdd<3.3 ? vdd-0.9238 : vdd-0.8384}
.nodeset v(x2b)={tnow<-10 ? (vdd<3.3 ? vdd-1.0533 : vdd-1.0542) : tnow<60 ? vdd-0.9552 : vdd<3.3 ? vdd-0.9238 : vdd-0.8384}
.nodeset v(xbias.e2)={tnow<-10 ? (vdd<3.3 ? 0.7496 : 0.7501) : tnow<60 ? 0.6423 : vdd<3.3 ? 0.5233 : 0.5123}
.nodeset v(xbias.na)={tnow<-10 ? (vdd<3.3 ? 0.7957 : 0.7962) : tnow<60 ? 0.7009 : vdd<3.3 ? 0.5967 : 0.5856}
.nodeset v(xbias.nb)={tnow<-10 ? (vdd<3.3 ? 0.7953 : 0.7963) : tnow<60 ? 0.7009 : vdd<3.3 ? 0.5965 : 0.5860}
.nodeset v(xbias.nc)={tnow<-10 ? (vdd<3.3 ? vdd-0.6713 : vdd-0.6768) : tnow<60 ? vdd-0.6772 : vdd<3.3 ? vdd-0.6820 : vdd-0.6805}
.nodeset v(xbias.ng)={tnow<-10 ? (vdd<3.3 ? vdd-1.1346 : vdd-1.7334) : tnow<60 ? vdd-1.6307 : vdd<3.3 ? vdd-1.4629 : vdd-2.1624}
.nodeset v(xbias.nsrc)={tnow<-10 ? (vdd<3.3 ? 0.0492 : 0.0494) : tnow<60 ? 0.0495 : vdd<3.3 ? 0.0498 : 0.0497}
.nodeset v(xbias.nst)={tnow<-10 ? (vdd<3.3 ? 0.0017 : 0.0026) : tnow<60 ? 0.0020 : vdd<3.3 ? 0.0016 : 0.0023}
.nodeset v(xbias.sp1)={tnow<-10 ? (vdd<3.3 ? vdd-0.2903 : vdd-0.2917) : tnow<60 ? vdd-0.2921 : vdd<3.3 ? vdd-0.2947 : vdd-0.2930}
.nodeset v(xbias.sp2)={tnow<-10 ? (vdd<3.3 ? vdd-0.2902 : vdd-0.2917) : tnow<60 ? vdd-0.2921 : vdd<3.3 ? vdd-0.2946 : vdd-0.2932}
.nodeset v(xbias.sp5)={tnow<-10 ? (vdd<3.3 ? vdd-0.2904 : vdd-0.2918) : tnow<60 ? vdd-0.2923 : vdd<3.3 ? vdd-0.2948 : vdd-0.2933}
.nodeset v(xcfia.c3)={tnow<-10 ? (vdd<3.3 ? 1.4532 : 1.7087) : tnow<60 ? 1.5659 : vdd<3.3 ? 1.4079 : 1.6753}
.nodeset v(xcfia.c4)={tnow<-10 ? (vdd<3.3 ? 1.4532 : 1.7087) : tnow<60 ? 1.5659 : vdd<3.3 ? 1.4079 : 1.6753}
.nodeset v(xcfia.dr)={tnow<-10 ? (vdd<3.3 ? vdd-0.7323 : vdd-0.7339) : tnow<60 ? vdd-0.5913 : vdd<3.3 ? vdd-0.5524 : vdd-0.4102}
.nodeset v(xcfia.g1)={tnow<-10 ? (vdd<3.3 ? vdd-0.5212 : vdd-1.0997) : tnow<60 ? vdd-0.8189 : vdd<3.3 ? vdd-0.4613 : vdd-1.1144}
.nodeset v(xcfia.g2)={tnow<-10 ? (vdd<3.3 ? vdd-0.5212 : vdd-1.0997) : tnow<60 ? vdd-0.8189 : vdd<3.3 ? vdd-0.4613 : vdd-1.1144}
.nodeset v(xcfia.g5)={tnow<-10 ? (vdd<3.3 ? vdd-0.6370 : vdd-0.9272) : tnow<60 ? vdd-0.8090 : vdd<3.3 ? vdd-0.6280 : vdd-0.9716}
.nodeset v(xcfia.h1)={tnow<-10 ? (vdd<3.3 ? vdd-1.1923 : vdd-1.7785) : tnow<60 ? vdd-1.4968 : vdd<3.3 ? vdd-1.1424 : vdd-1.7986}
.nodeset v(xcfia.h2)={tnow<-10 ? (vdd<3.3 ? vdd-1.1923 : vdd-1.7785) : tnow<60 ? vdd-1.4968 : vdd<3.3 ? vdd-1.1424 : vdd-1.7986}
.nodeset v(xcfia.h5)={tnow<-10 ? (vdd<3.3 ? vdd-1.3084 : vdd-1.6057) : tnow<60 ? vdd-1.4869 : vdd<3.3 ? vdd-1.3098 : vdd-1.6555}
.nodeset v(xcfia.mr1)={tnow<-10 ? (vdd<3.3 ? vdd-0.4946 : vdd-0.7076) : tnow<60 ? vdd-0.7137 : vdd<3.3 ? vdd-0.6202 : vdd-0.9594}
.nodeset v(xcfia.mr2)={tnow<-10 ? (vdd<3.3 ? vdd-0.4946 : vdd-0.7076) : tnow<60 ? vdd-0.7137 : vdd<3.3 ? vdd-0.6202 : vdd-0.9594}
.nodeset v(xcfia.nb)={tnow<-10 ? (vdd<3.3 ? vdd-1.4268 : vdd-1.7260) : tnow<60 ? vdd-1.5945 : vdd<3.3 ? vdd-1.4480 : vdd-1.7617}
.nodeset v(xcfia.nss)={tnow<-10 ? (vdd<3.3 ? 0.1945 : 0.1954) : tnow<60 ? 0.1958 : vdd<3.3 ? 0.1974 : 0.1964}
.nodeset v(xcfia.running)={tnow<-10 ? (vdd<3.3 ? vdd-0.0515 : vdd-0.0878) : tnow<60 ? vdd-0.0669 : vdd<3.3 ? vdd-0.0454 : vdd-0.0814}
.nodeset v(xcfia.sf1)={tnow<-10 ? (vdd<3.3 ? vdd-0.2922 : vdd-0.2944) : tnow<60 ? vdd-0.2946 : vdd<3.3 ? vdd-0.2967 : vdd-0.2960}
.nodeset v(xcfia.sf2)={tnow<-10 ? (vdd<3.3 ? vdd-0.2922 : vdd-0.2944) : tnow<60 ? vdd-0.2946 : vdd<3.3 ? vdd-0.2967 : vdd-0.2960}
.nodeset v(xcfia.sfr)={tnow<-10 ? (vdd<3.3 ? vdd-0.2917 : vdd-0.2939) : tnow<60 ? vdd-0.2940 : vdd<3.3 ? vdd-0.2961 : vdd-0.2954}
.nodeset v(xcfia.sps)={tnow<-10 ? (vdd<3.3 ? vdd-0.2904 : vdd-0.2918) : tnow<60 ? vdd-0.2922 : vdd<3.3 ? vdd-0.2948 : vdd-0.2932}
.nodeset v(xcfia.ss1)={tnow<-10 ? (vdd<3.3 ? 0.1954 : 0.1964) : tnow<60 ? 0.1969 : vdd<3.3 ? 0.1986 : 0.1977}
.nodeset v(xcfia.ss2)={tnow<-10 ? (vdd<3.3 ? 0.1954 : 0.1964) : tnow<60 ? 0.1969 : vdd<3.3 ? 0.1986 : 0.1977}
.nodeset v(xcfia.ss3)={tnow<-10 ? (vdd<3.3 ? 0.1953 : 0.1964) : tnow<60 ? 0.1968 : vdd<3.3 ? 0.1985 : 0.1978}
.nodeset v(xcfia.ss4)={tnow<-10 ? (vdd<3.3 ? 0.1953 : 0.1964) : tnow<60 ? 0.1968 : vdd<3.3 ? 0.1985 : 0.1978}
.nodeset v(xcfia.stalled)={tnow<-10 ? (vdd<3.3 ? 0.0004 : 0.0005) : tnow<60 ? 0.0005 : vdd<3.3 ? 0.0004 : 0.0006}
.nodeset v(xcfia.vb)={tnow<-10 ? (vdd<3.3 ? vdd-0.4237 : vdd-0.6637) : tnow<60 ? vdd-0.6745 : vdd<3.3 ? vdd-0.5850 : vdd-0.9450}
.nodeset v(xcfia.vcn3)={tnow<-10 ? (vdd<3.3 ? vdd-0.4480 : vdd-0.7459) : tnow<60 ? vdd-0.6948 : vdd<3.3 ? vdd-0.5756 : vdd-0.9582}
.nodeset v(xcfia.vf)={tnow<-10 ? (vdd<3.3 ? vdd-1.4314 : vdd-1.4355) : tnow<60 ? vdd-1.3512 : vdd<3.3 ? vdd-1.3412 : vdd-1.2562}
.nodeset v(xcfia.vk)={tnow<-10 ? (vdd<3.3 ? vdd-0.4476 : vdd-0.7455) : tnow<60 ? vdd-0.6945 : vdd<3.3 ? vdd-0.5753 : vdd-0.9580}
.nodeset v(xcfia.vks)={tnow<-10 ? (vdd<3.3 ? vdd-0.5943 : vdd-0.8938) : tnow<60 ? vdd-0.8427 : vdd<3.3 ? vdd-0.7243 : vdd-1.1076}
.nodeset v(xcfia.vs)={tnow<-10 ? (vdd<3.3 ? 1.1050 : 1.1068) : tnow<60 ? 1.0273 : vdd<3.3 ? 1.0181 : 0.9384}
.nodeset v(xcmfb.na)={tnow<-10 ? (vdd<3.3 ? vdd-0.8661 : vdd-0.8666) : tnow<60 ? vdd-0.7583 : vdd<3.3 ? vdd-0.7130 : vdd-0.6303}
.nodeset v(xcmfb.tail)={tnow<-10 ? (vdd<3.3 ? 0.6131 : 0.8611) : tnow<60 ? 0.8083 : vdd<3.3 ? 0.6944 : 1.0185}
.nodeset v(xcmfb.vref)={tnow<-10 ? (vdd<3.3 ? 1.4995 : 1.7994) : tnow<60 ? 1.6496 : vdd<3.3 ? 1.4997 : 1.7997}
.nodeset v(xcore.l1)={tnow<-10 ? (vdd<3.3 ? 0.7083 : 1.0079) : tnow<60 ? 0.9453 : vdd<3.3 ? 0.8915 : 1.2043}
.nodeset v(xcore.l10)={tnow<-10 ? (vdd<3.3 ? 0.7083 : 1.0079) : tnow<60 ? 0.9452 : vdd<3.3 ? 0.8915 : 1.2043}
.nodeset v(xcore.l11)={tnow<-10 ? (vdd<3.3 ? 0.7083 : 1.0079) : tnow<60 ? 0.9452 : vdd<3.3 ? 0.8915 : 1.2043}
.nodeset v(xcore.l12)={tnow<-10 ? (vdd<3.3 ? 0.7083 : 1.0079) : tnow<60 ? 0.9452 : vdd<3.3 ? 0.8915 : 1.2043}
.nodeset v(xcore.l13)={tnow<-10 ? (vdd<3.3 ? 0.7083 : 1.0079) : tnow<60 ? 0.9452 : vdd<3.3 ? 0.8915 : 1.2043}
.nodeset v(xcore.l14)={tnow<-10 ? (vdd<3.3 ? 0.7083 : 1.0079) : tnow<60 ? 0.9452 : vdd<3.3 ? 0.8915 : 1.2043}
.nodeset v(xcore.l15)={tnow<-10 ? (vdd<3.3 ? 0.7083 : 1.0079) : tnow<60 ? 0.9452 : vdd<3.3 ? 0.8915 : 1.2043}
.nodeset v(xcore.l16)={tnow<-10 ? (vdd<3.3 ? 0.7083 : 1.0079) : tnow<60 ? 0.9453 : vdd<3.3 ? 0.8915 : 1.2043}
.nodeset v(xcore.l17)={tnow<-10 ? (vdd<3.3 ? 0.7083 : 1.0079) : tnow<60 ? 0.9453 : vdd<3.3 ? 0.8915 : 1.2043}
.nodeset v(xcore.l18)={tnow<-10 ? (vdd<3.3 ? 0.7083 : 1.0079) : tnow<60 ? 0.9453 : vdd<3.3 ? 0.8915 : 1.2043}
.nodeset v(xcore.l19)={tnow<-10 ? (vdd<3.3 ? 0.7083 : 1.0079) : tnow<60 ? 0.9453 : vdd<3.3 ? 0.8915 : 1.2043}
.nodeset v(xcore.l2)={tnow<-10 ? (vdd<3.3 ? 0.7083 : 1.0079) : tnow<60 ? 0.9453 : vdd<3.3 ? 0.8915 : 1.2043}
.nodeset v(xcore.l3)={tnow<-10 ? (vdd<3.3 ? 0.7083 : 1.0079) : tnow<60 ? 0.9453 : vdd<3.3 ? 0.8915 : 1.2043}
.nodeset v(xcore.l4)={tnow<-10 ? (vdd<3.3 ? 0.7083 : 1.0079) : tnow<60 ? 0.9453 : vdd<3.3 ? 0.8915 : 1.2043}
.nodeset v(xcore.l5)={tnow<-10 ? (vdd<3.3 ? 0.7083 : 1.0079) : tnow<60 ? 0.9452 : vdd<3.3 ? 0.8915 : 1.2043}
.nodeset v(xcore.l6)={tnow<-10 ? (vdd<3.3 ? 0.7083 : 1.0079) : tnow<60 ? 0.9452 : vdd<3.3 ? 0.8915 : 1.2043}
.nodeset v(xcore.l7)={tnow<-10 ? (vdd<3.3 ? 0.7083 : 1.0079) : tnow<60 ? 0.9452 : vdd<3.3 ? 0.8915 : 1.2043}
.nodeset v(xcore.l8)={tnow<-10 ? (vdd<3.3 ? 0.7083 : 1.0079) : tnow<60 ? 0.9452 : vdd<3.3 ? 0.8915 : 1.2043}
.nodeset v(xcore.l9)={tnow<-10 ? (vdd<3.3 ? 0.7083 : 1.0079) : tnow<60 ? 0.9452 : vdd<3.3 ? 0.8915 : 1.2043}
.nodeset v(xcore.mid)={tnow<-10 ? (vdd<3.3 ? 0.9044 : 0.9170) : tnow<60 ? 0.9995 : vdd<3.3 ? 1.0880 : 1.1159}
.nodeset v(xcore.s1)={tnow<-10 ? (vdd<3.3 ? 1.1070 : 1.1204) : tnow<60 ? 1.2455 : vdd<3.3 ? 1.4029 : 1.4056}
.nodeset v(xcore.s13)={tnow<-10 ? (vdd<3.3 ? 0.9551 : 0.9678) : tnow<60 ? 1.0610 : vdd<3.3 ? 1.1667 : 1.1883}
.nodeset v(xcore.s14)={tnow<-10 ? (vdd<3.3 ? 0.9804 : 0.9933) : tnow<60 ? 1.0918 : vdd<3.3 ? 1.2061 : 1.2246}
.nodeset v(xcore.s16)={tnow<-10 ? (vdd<3.3 ? 1.0310 : 1.0441) : tnow<60 ? 1.1533 : vdd<3.3 ? 1.2848 : 1.2970}
.nodeset v(xcore.s17)={tnow<-10 ? (vdd<3.3 ? 1.0564 : 1.0695) : tnow<60 ? 1.1840 : vdd<3.3 ? 1.3242 : 1.3332}
.nodeset v(xcore.s18)={tnow<-10 ? (vdd<3.3 ? 1.0817 : 1.0949) : tnow<60 ? 1.2148 : vdd<3.3 ? 1.3635 : 1.3694}
.nodeset v(xcore.s19)={tnow<-10 ? (vdd<3.3 ? 1.1070 : 1.1204) : tnow<60 ? 1.2455 : vdd<3.3 ? 1.4029 : 1.4056}
.nodeset v(xcore.s2)={tnow<-10 ? (vdd<3.3 ? 1.0817 : 1.0949) : tnow<60 ? 1.2148 : vdd<3.3 ? 1.3635 : 1.3694}
.nodeset v(xcore.s3)={tnow<-10 ? (vdd<3.3 ? 1.0564 : 1.0695) : tnow<60 ? 1.1840 : vdd<3.3 ? 1.3242 : 1.3332}
.nodeset v(xcore.s4)={tnow<-10 ? (vdd<3.3 ? 1.0310 : 1.0441) : tnow<60 ? 1.1533 : vdd<3.3 ? 1.2848 : 1.2970}
.nodeset v(xcore.s6)={tnow<-10 ? (vdd<3.3 ? 0.9804 : 0.9933) : tnow<60 ? 1.0918 : vdd<3.3 ? 1.2061 : 1.2246}
.nodeset v(xcore.s7)={tnow<-10 ? (vdd<3.3 ? 0.9551 : 0.9678) : tnow<60 ? 1.0610 : vdd<3.3 ? 1.1667 : 1.1883}
.nodeset v(xcore.sm1)={tnow<-10 ? (vdd<3.3 ? vdd-0.0958 : vdd-0.0961) : tnow<60 ? vdd-0.0964 : vdd<3.3 ? vdd-0.0971 : vdd-0.0969}
.nodeset v(xcore.sm2)={tnow<-10 ? (vdd<3.3 ? vdd-0.0958 : vdd-0.0961) : tnow<60 ? vdd-0.0964 : vdd<3.3 ? vdd-0.0971 : vdd-0.0969}
.nodeset v(xcore.sm3)={tnow<-10 ? (vdd<3.3 ? vdd-0.0958 : vdd-0.0961) : tnow<60 ? vdd-0.0964 : vdd<3.3 ? vdd-0.0971 : vdd-0.0969}
.nodeset v(xcore.sm4)={tnow<-10 ? (vdd<3.3 ? vdd-0.0958 : vdd-0.0961) : tnow<60 ? vdd-0.0964 : vdd<3.3 ? vdd-0.0971 : vdd-0.0969}
.nodeset v(y1a)={tnow<-10 ? (vdd<3.3 ? vdd-0.4414 : vdd-0.6895) : tnow<60 ? vdd-0.6525 : vdd<3.3 ? vdd-0.5282 : vdd-0.8771}
.nodeset v(y1b)={tnow<-10 ? (vdd<3.3 ? vdd-0.4414 : vdd-0.6895) : tnow<60 ? vdd-0.6525 : vdd<3.3 ? vdd-0.5282 : vdd-0.8771}
.nodeset v(y2a)={tnow<-10 ? (vdd<3.3 ? vdd-0.4414 : vdd-0.6895) : tnow<60 ? vdd-0.6525 : vdd<3.3 ? vdd-0.5282 : vdd-0.8771}
.nodeset v(y2b)={tnow<-10 ? (vdd<3.3 ? vdd-0.4414 : vdd-0.6895) : tnow<60 ? vdd-0.6525 : vdd<3.3 ? vdd-0.5282 : vdd-0.8771}
* END GENERATED HINTS
.ends amp_open
