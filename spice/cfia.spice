.subckt cfia inp inn e1 e2 c1 c2 x1 x2 a1 a2 tp2 tp5 tp10 tn2 tn5 tn10 b1 b2 d1 d2 d3 d4
+ br cr er y1 y2 outp outn sel0 sel1 sel2 sel3 ctl vcm vbn vbp vbpw vcp pd pdb avdd vss

* INNER LOOP
* F1 sets the collector current of Q1. KC1 holds the collector still and gives
* x1 its high impedance, so M1 supplies whatever keeps Q1 at 10 uA.
XF1  x1 vf sf1 avdd sg13_hv_pmos w=80u l=8u ng=8     ; 10 uA, Vov near 0.25 V, needs 0.6 V, which x1 leaves at 3.6 V and 105 C
XF2  x2 vf sf2 avdd sg13_hv_pmos w=80u l=8u ng=8
XRF1 avdd sf1 vss rppd w=2u l=227u                    ; 30 kOhm, 0.3 V, cuts F1's noise
XRF2 avdd sf2 vss rppd w=2u l=227u
* F1's gate comes from a quarter-size copy fed by one nMOS unit. The copy's noise is
* common to both sides.
XNF vf vbn vss vss sg13_hv_nmos w=40u l=16u           ; nMOS bias unit, 5 uA
XPF vf vf sfr avdd sg13_hv_pmos w=40u l=8u ng=4       ; F1's density
XRPF avdd sfr vss rppd w=1u l=227u                    ; 60 kOhm, F1's 0.3 V at 5 uA
XKC1 x1 g1 c1 vss sg13_hv_nmos w=40u l=1u ng=4       ; 10 uA, wide for a low VGS under FH1
XKC2 x2 g2 c2 vss sg13_hv_nmos w=40u l=1u ng=4

* COLLECTOR BOOTSTRAP
* KC1's gate sits one follower VSG and 0.6 V above e1, so Q1 keeps its VCE whatever the
* signal and the temperature do to e1. The follower's gate draws no current, and its well
* sits on its source so that its VSG does not move with e1.
XSH1 vss e1 h1 h1 sg13_hv_pmos w=10u l=1u             ; own well, no body effect
XSH2 vss e2 h2 h2 sg13_hv_pmos w=10u l=1u
XRH1 g1 h1 vss rppd w=0.5u l=230u                     ; 120 kOhm, 0.6 V at 5 uA, down by the 10-fold emitter area's lower VBE
XRH2 g2 h2 vss rppd w=0.5u l=230u
XFH1 g1 vbpw avdd avdd sg13_hv_pmos w=120u l=6u ng=12 ; wide unit, 5 uA with 0.2 V of room
XFH2 g2 vbpw avdd avdd sg13_hv_pmos w=120u l=6u ng=12

* BASE-CURRENT CANCELLATION
* Q5 runs at Q1's density with the same bootstrap, so its base current is a quarter of
* Q1's at the same VCE. The mirror returns four times it into each input.
XS5 er vbn vss vss sg13_hv_nmos w=20u l=16u           ; half an nMOS bias unit, 2.5 uA
XKC5 avdd g5 cr vss sg13_hv_nmos w=10u l=1u           ; KC1's density at 2.5 uA
XSH5 vss er h5 h5 sg13_hv_pmos w=10u l=1u
XRH5 g5 h5 vss rppd w=0.5u l=230u
XFH5 g5 vbpw avdd avdd sg13_hv_pmos w=120u l=6u ng=12
* Q5's base is XMB's source, one replica VGS below vb and so near avdd/2 and the input
* common mode, which keeps Q5 at Q1's levels at every corner and supply. XMB passes Q5's
* base current unchanged to the mirror diode.
XMB dr vb br vss sg13_hv_nmos w=1u l=2u               ; 2 to 20 nA, weak inversion
XMBR vb vb nb vss sg13_hv_nmos w=60u l=2u ng=6        ; XMB's density at 0.5 uA, near 8 nA
XFB vb vbpw avdd avdd sg13_hv_pmos w=12u l=6u         ; a tenth of the wide unit, 0.5 uA
XRB1 avdd nb vss rhigh w=0.5u l=68u                   ; 200 kOhm, nb near avdd/2
XRB2 nb nbs vss rhigh w=0.5u l=68u
* The mirror runs in weak inversion at 2 to 20 nA a unit, so every unit is 140 um2 for
* matching and each output is four separate units of gate. The cascodes take their gates
* from nb, which leaves every mirror device at least 0.3 V of VSD.
XMR0 dr dr avdd avdd sg13_hv_pmos w=10u l=14u
XMR1 mr1 dr avdd avdd sg13_hv_pmos w=40u l=14u ng=4
XMRC1 inp nb mr1 avdd sg13_hv_pmos w=8u l=2u ng=2      ; keeps the inputs off the mirror's drains
XMR2 mr2 dr avdd avdd sg13_hv_pmos w=40u l=14u ng=4
XMRC2 inn nb mr2 avdd sg13_hv_pmos w=8u l=2u ng=2

* FOLDING CASCODES
* One gate for all four, so M1 and M3 see the same drain voltage
XMC1 a1 vcp d1 avdd sg13_hv_pmos w=96u l=1u ng=8      ; density of the vcp replica, 45 uA
XMC2 a2 vcp d2 avdd sg13_hv_pmos w=96u l=1u ng=8
XMC3 b1 vcp d3 avdd sg13_hv_pmos w=96u l=1u ng=8
XMC4 b2 vcp d4 avdd sg13_hv_pmos w=96u l=1u ng=8

* EMITTER SINKS
* On the emitter side of the tap switches, so a switch carries only M1's DC current.
* 0.2 V of degeneration cuts their noise to a third, and their own reference keeps the
* rest of the bias lines plain. The reference is fed from vbp, because from the wide unit
* it came up 5 us late, and e1 floated up to 2.5 V after a fast ramp.
* Each sink has a part for M1's idle current and a part for its follower. The idle part is
* degenerated in rsil against its reference's rppd, so it carries the reference's 0.2 V over
* rsil and M1 to M4 idle in step with the full-scale signal current through RL and RD. The
* follower part is degenerated in rppd like its reference, so Q1 and Q2 stay at 10 uA and Q3
* and Q4 at 20 uA whatever rsil does. Its reference is a copy of the idle part's.
XS1T e1 vst st1 vss sg13_hv_nmos w=360u l=16u ng=9    ; 9 bias units, M1's 45 uA, long for ro
XS2T e2 vst st2 vss sg13_hv_nmos w=360u l=16u ng=9
XS3T b1 vst st3 vss sg13_hv_nmos w=360u l=16u ng=9
XS4T b2 vst st4 vss sg13_hv_nmos w=360u l=16u ng=9
XRS1T st1 vss vss rsil w=1u l=634u                    ; 4.44 kOhm, 0.2 V at 45 uA
XRS2T st2 vss vss rsil w=1u l=634u
XRS3T st3 vss vss rsil w=1u l=634u
XRS4T st4 vss vss rsil w=1u l=634u
XS1F e1 vsf sf1s vss sg13_hv_nmos w=80u l=16u ng=2    ; Q1's 10 uA
XS2F e2 vsf sf2s vss sg13_hv_nmos w=80u l=16u ng=2
XS3F b1 vsf sf3s vss sg13_hv_nmos w=160u l=16u ng=4   ; Q3's 20 uA
XS4F b2 vsf sf4s vss sg13_hv_nmos w=160u l=16u ng=4
XRS1F sf1s vss vss rppd w=1u l=76u                    ; 20 kOhm, 0.2 V at 10 uA
XRS2F sf2s vss vss rppd w=1u l=76u
XRS3F sf3s vss vss rppd w=2u l=76u                    ; 10 kOhm, 0.2 V at 20 uA
XRS4F sf4s vss vss rppd w=2u l=76u
XPST vst vbp spst avdd sg13_hv_pmos w=10u l=8u        ; pMOS bias unit, 5 uA, up as early as vbn
XRPST avdd spst vss rppd w=1u l=227u
XNST vst vst nst vss sg13_hv_nmos w=40u l=16u         ; one sink unit
XRNST nst vss vss rppd w=1u l=152u                    ; 40 kOhm, the sinks' 0.2 V at 5 uA
XPSF vsf vbp spsf avdd sg13_hv_pmos w=10u l=8u        ; the follower parts' reference, as XPST
XRPSF avdd spsf vss rppd w=1u l=227u
XNSF vsf vsf nsf vss sg13_hv_nmos w=40u l=16u
XRNSF nsf vss vss rppd w=1u l=152u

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
XKC3 y1 vcn3 c3 vss sg13_hv_nmos w=40u l=1u ng=4      ; 20 uA, wide for a low VGS
XKC4 y2 vcn3 c4 vss sg13_hv_nmos w=40u l=1u ng=4
* KC3's gate sits one follower VSG and 0.15 V above the sensed output common mode, so
* Q3's collector follows the outputs down while the inputs recover from a cold power-up,
* instead of staying near avdd/2 above an emitter near vss. The RC keeps the follower out
* of the common-mode loop above 1 MHz.
XSK vss vcm vks vks sg13_hv_pmos w=10u l=1u           ; own well, VSG near KC3's VGS
XRKS vk vks vss rppd w=1u l=114u                      ; 30 kOhm, 0.15 V, lifts Q3 off 0.17 V of VCE at full scale
XFK vk vbpw avdd avdd sg13_hv_pmos w=120u l=6u ng=12   ; wide unit, 5 uA
XRK vk vcn3 vss rhigh w=0.5u l=68u                    ; 200 kOhm, pole near 0.6 MHz
XCK vcn3 vss cap_cmim w=25u l=25u

* Y-NODE SOURCES
* Low Vov because y1 sits one follower VGS above the output peak. The common-mode
* loop trims the smaller part.
XF3A y1 vbpw avdd avdd sg13_hv_pmos w=384u l=6u ng=24 ; 16 uA, Vov near 0.13 V, long for flicker noise
XF4A y2 vbpw avdd avdd sg13_hv_pmos w=384u l=6u ng=24
XF3B y1 ctl avdd avdd sg13_hv_pmos w=30u l=2u ng=2     ; 0.75 of the CMFB diode, 4 uA with the error pair balanced at F3B's larger VSD
XF4B y2 ctl avdd avdd sg13_hv_pmos w=30u l=2u ng=2

* COMPENSATION
XCY1 y1 vss cap_cmim w=28.3u l=28.3u                  ; 1.2 pF, the outer loop's crossing near 10 MHz
XCY2 y2 vss cap_cmim w=28.3u l=28.3u

* STALL PROTECTION
* While the inputs sit below their range (for milliseconds after a cold power-up, through
* the sensor's 10 ms network), Q1 and Q2 are off, x1 and x2 rise to avdd and M1 to M4
* stop. c1 then floats up to KC1's threshold below g1, and S3 pulls b1 to vss under c3,
* so Q1 to Q4 would see 1.2 to 1.8 V. The sense devices pull running up once M1 and M2
* pass about half their working current. Until then a small sink keeps KC1 and KC2
* conducting, and the y nodes are pulled to avdd, so the outputs and b1, b2 start high and
* fall onto c3, c4 as the loops take over. The sense devices are in parallel because at
* full scale one of M1 and M2 runs near a quarter of its current, which a series pair
* mistook for a stall.
XSX1 running x1 avdd avdd sg13_hv_pmos w=2u l=2u      ; 1.2 to 1.5 uA at M1's gate voltage, 0.5 % on x1's gate area
XSX2 running x2 avdd avdd sg13_hv_pmos w=2u l=2u
XSRN running wakingb vss vss sg13_hv_nmos w=0.5u l=108u ; 0.8 to 1.5 uA, half the sense pair's current, under the strong side's at full scale
XSTN stalled running vss vss sg13_hv_nmos w=2u l=1u
XSTP stalled pd avdd avdd sg13_hv_pmos w=0.5u l=160u  ; about 0.5 uA, on unless powered down
XSC1 c1 stalled vss vss sg13_hv_nmos w=0.5u l=20u     ; a few uA, so KC1 conducts and c1 cannot float up
XSC2 c2 stalled vss vss sg13_hv_nmos w=0.5u l=20u
XSY1 y1 lift avdd avdd sg13_hv_pmos w=4u l=1u         ; outruns S3's 65 uA through Q3, a few fF on y1
XSY2 y2 lift avdd avdd sg13_hv_pmos w=4u l=1u
* The y pull-ups take their gate from running through an RC, so the outputs come down over
* tens of us. Released at once, the outputs fell 0.4 V within 1.5 us, vs dipped 34 mV with
* b1 and b2, S1 and S2 sank less, x1 rose and running toggled.
XSYR running lift vss rhigh w=0.5u l=850u             ; 2.5 MOhm, 5 us with XSYC at tt, slow against the loops
XSYC lift vss cap_cmim w=36u l=36u                    ; 2 pF, holds the pull-ups on through the supply ramp
XSYN lift stalled vss vss sg13_hv_nmos w=1u l=1u      ; strong against XSYR, so a stall pulls the y nodes up at once

* POWER-DOWN
* In power-down the local references sit where their sources and sinks are off, the stall
* protection reads running with lift high and its always-on devices are cut, and the y nodes
* sit at vss. The holds carry only leakage, so they are small devices.
* x1 and x2 are held at avdd, because left alone x1 drifted to vss and M3 lifted b1 to 3.27 V
* over an output at vss. nb rises to avdd through XRB1 once the divider's foot opens, which
* keeps the mirror's cascodes off, so the inputs see only their drains.
XHF vf pdb avdd avdd sg13_hv_pmos w=1u l=0.45u        ; small, F1's gate at avdd
XHX1 x1 pdb avdd avdd sg13_hv_pmos w=1u l=0.45u       ; small, a few fF beside the 768 um2 of M1's and M3's gates
XHX2 x2 pdb avdd avdd sg13_hv_pmos w=1u l=0.45u
XHST vst pd vss vss sg13_hv_nmos w=1u l=0.45u         ; small, the sinks' gates at vss
XHSF vsf pd vss vss sg13_hv_nmos w=1u l=0.45u
XHB vb pd vss vss sg13_hv_nmos w=1u l=0.45u           ; small, XMB off
XHK vcn3 pd vss vss sg13_hv_nmos w=1u l=0.45u         ; small, KC3 and KC4 off
XSWB nbs pdb vss vss sg13_hv_nmos w=2u l=0.45u        ; 0.7 kOhm under 200 kOhm, nb moves 3 mV
XHR running wakingb avdd avdd sg13_hv_pmos w=1u l=0.45u ; small, XSRN is cut so running has no load
XHY1 y1 waking vss vss sg13_hv_nmos w=0.5u l=2u      ; narrow, under 1 fF on y1, so the bandwidth moved 0.03 % at tt
XHY2 y2 waking vss vss sg13_hv_nmos w=0.5u l=2u

* WAKE-UP
* After pd falls, S1 and S2 start to sink within about 1.5 us, because their references come
* from vbp, while vf and vbpw take 4 to 5 us to slew their gate area at 5 uA. Until F1 has its
* current and KC1 its gate, S1 takes its current from the sensor through Q1's base, and the
* input common mode fell by about 0.1 V. So, while waking is high, a fast replica of each
* line's diode is switched onto the line, the stall protection is held at running and the y
* nodes stay at vss. Each replica has eight times its diode's W/L and a resistor that draws
* about eight units at the line's level, so the line lands where its own diode holds it once
* the replica is switched off. The y nodes are held because with vbpw back ahead of the sinks,
* F3A lifted them to avdd and Q4 saw 1.16 V as the outputs came back down.
XWS waking pdb avdd avdd sg13_hv_pmos w=1u l=0.45u    ; small, sets waking in power-down
XWD waking vbn vss vss sg13_hv_nmos w=4u l=16u        ; a tenth of the nMOS unit, so the window lasts until vbn has been back a few us
XCW waking vss cap_cmim w=22u l=22u                   ; 0.7 pF, waking crosses mid-supply 4 to 7 us after pd falls
XWIP wakingb waking avdd avdd sg13_hv_pmos w=1u l=1u    ; inverter for the holds, which are gates only, so small
XWIN wakingb waking vss vss sg13_hv_nmos w=1u l=1u    ; as XWIP
XWF kf pdb vss vss sg13_hv_nmos w=4u l=2u             ; foot of both replicas, open in power-down
XKSW kw wakingb avdd avdd sg13_hv_pmos w=10u l=0.45u  ; wide, 22 mV at 40 uA at fast_hot
XKDW vrw vrw kw avdd sg13_hv_pmos w=160u l=1u ng=8    ; eight wide units, short for a small gate on vbpw, within 25 mV of vbpw's level
XKRW vrw kf vss rppd w=1u l=235u                      ; 62 kOhm, about 40 uA at vbpw's level
XKPW vbpw wakingb vrw avdd sg13_hv_pmos w=4u l=0.45u  ; its source sits at vbpw, so it opens ahead of XKSW and the resistor never pulls vbpw alone
XKSF kfs wakingb avdd avdd sg13_hv_pmos w=10u l=0.45u ; as XKSW
XKRSF kfs kfd vss rppd w=2u l=57u                     ; 7.5 kOhm, XRPF over eight
XKDF vrf vrf kfd avdd sg13_hv_pmos w=40u l=1u ng=4    ; eight of XPF, short, within 0.13 V of vf's level
XKRF vrf kf vss rppd w=1u l=185u                      ; 49 kOhm, about 40 uA at vf's level
XKPF vf wakingb vrf avdd sg13_hv_pmos w=4u l=0.45u    ; as XKPW

* WIRE LOADS
CW1 y1 vss 30f
CW2 y2 vss 30f
CW3 c1 vss 10f
CW4 c2 vss 10f
CW5 c3 vss 10f
CW6 c4 vss 10f
CW7 cr vss 10f
CW8 br vss 10f
CW9 er vss 10f
CW10 g5 vss 10f
CW11 g1 vss 10f
CW12 g2 vss 10f
.ends cfia
