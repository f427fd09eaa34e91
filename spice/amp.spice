* ANALOG TOP
* amp_open brings out both sides of every loop break and current probe, so that the
* loop and gain benches reach them. amp joins each pair by using one net for both.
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
.ends amp_open
