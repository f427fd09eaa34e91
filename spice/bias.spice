.subckt bias vbn vbp vbpw vcn1 vcn3 vcp avdd vss
* MASTER CURRENT
* Beta multiplier, 5 uA set by RB and the 4:1 ratio of MN2 to MN1
XMN1 vbn vbn vss vss sg13_hv_nmos w=40u l=16u         ; nMOS bias unit, long to match the sinks
XMN2 vbp vbn nsrc vss sg13_hv_nmos w=160u l=16u ng=4
XRB nsrc vss vss rppd w=1u l=75u                      ; about 20 kOhm
XMP1 vbp vbp sp1 avdd sg13_hv_pmos w=10u l=8u         ; pMOS bias unit
XMP2 vbn vbp sp2 avdd sg13_hv_pmos w=10u l=8u
XRP1 avdd sp1 vss rppd w=1u l=227u                    ; 60 kOhm, degeneration of the unit
XRP2 avdd sp2 vss rppd w=1u l=227u

* START-UP
* With the loop off, vbn is low and nst is pulled up, so XMS3 pulls current from the
* vbp diode into the vbn diode. Once vbn is up, XMS2 holds nst low.
XMS1 nst vss avdd avdd sg13_hv_pmos w=0.5u l=80u      ; under 1 uA, always on
XMS2 nst vbn vss vss sg13_hv_nmos w=2u l=1u
XMS3 vbp nst vbn vss sg13_hv_nmos w=2u l=1u

* WIDE PMOS REFERENCE
XMN3 vbpw vbn vss vss sg13_hv_nmos w=40u l=16u
XMPW vbpw vbpw avdd avdd sg13_hv_pmos w=120u l=6u ng=12 ; density of F3A, Vov near 0.13 V

* KC1 AND KC2 GATE
* One replica VGS above 1.25 V, so Q1's collector sits near 1.25 V from vss
XMP3 vcn1 vbp sp3 avdd sg13_hv_pmos w=10u l=8u
XRP3 avdd sp3 vss rppd w=1u l=227u
XKR1 vcn1 vcn1 nk1 vss sg13_hv_nmos w=2.5u l=1u       ; density of KC1 at 20 uA
XR1 nk1 vss vss rhigh w=1u l=172u                     ; 250 kOhm

* KC3 AND KC4 GATE
* Tracks avdd, so Q3's collector follows the output common mode at avdd/2
XR3A avdd vcn3 vss rhigh w=0.5u l=68u                 ; 200 kOhm
XR3B vcn3 vss vss rhigh w=0.5u l=272u                 ; 800 kOhm
XC3 vcn3 vss cap_cmim w=25u l=25u

* PMOS CASCODE GATE
* 0.6 V below avdd plus a replica VSG, so M1 to M4 keep 0.5 V across them
* beside their 0.1 V of degeneration
XRC avdd nc vss rhigh w=1u l=83u                      ; 120 kOhm at 5 uA
XPC vcp vcp nc avdd sg13_hv_pmos w=10.7u l=1u         ; density of MC1 at 45 uA
XMN4 vcp vbn vss vss sg13_hv_nmos w=40u l=16u

* WIRE LOADS
CW1 vbn vss 50f
CW2 vbp vss 50f
.ends bias
