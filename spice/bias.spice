.subckt bias vbn vbp vbpw vcp pd pdb avdd vss
* MASTER CURRENT
* Current-mode bandgap. XMN5 and XMN2 hold nb at na, so each branch carries VBE/R of
* XRCA plus the PTAT current that XRD takes from the 8:1 pair, and the sum follows the
* rppd sheet only. The HBTs are diodes, so none sees more than a VBE.
XMP1 vbp vbp sp1 avdd sg13_hv_pmos w=10u l=8u         ; pMOS bias unit
XRP1 avdd sp1 vss rppd w=1u l=227u                    ; 60 kOhm, degeneration of the unit
XMP2 ng vbp sp2 avdd sg13_hv_pmos w=10u l=8u          ; unit copy, equal branch currents
XRP2 avdd sp2 vss rppd w=1u l=227u                    ; as XRP1
XMN5 ng ng na vss sg13_hv_nmos w=40u l=16u            ; diode on the low-impedance side, loop gain under 1 at the working point
XMN2 vbp ng nb vss sg13_hv_nmos w=40u l=16u           ; long, nb within 0.5 mV of na at 3.0 to 3.6 V
* Four devices a side, because the kit draws the emitter area of each instance
* independently (10 %), and one pair alone spread the unit current by 2.9 % (sigma).
XQ1A na na nsrc vss vss npn13G2_5t nx=1 selft=0       ; one emitter each, 2.4 uA in all
XQ1B na na nsrc vss vss npn13G2_5t nx=1 selft=0
XQ1C na na nsrc vss vss npn13G2_5t nx=1 selft=0
XQ1D na na nsrc vss vss npn13G2_5t nx=1 selft=0
XQ2A e2 e2 nsrc vss vss npn13G2_5t nx=8 selft=0       ; eight emitters each, 59 mV of delta VBE at 27 C
XQ2B e2 e2 nsrc vss vss npn13G2_5t nx=8 selft=0
XQ2C e2 e2 nsrc vss vss npn13G2_5t nx=8 selft=0
XQ2D e2 e2 nsrc vss vss npn13G2_5t nx=8 selft=0
XRD nb e2 vss rppd w=1u l=110u                        ; 28 kOhm, PTAT share of about 2.1 uA
XRCA na nsrc vss rppd w=1u l=960u                     ; 250 kOhm, VBE/R share of about 2.6 uA, sets the level
XRCB nb nsrc vss rppd w=1u l=864u                     ; 10 % under XRCA, see below
XRN nsrc vss vss rppd w=1u l=19u                      ; 5 kOhm, nsrc near 50 mV
XMP5 vbn vbp sp5 avdd sg13_hv_pmos w=10u l=8u         ; unit copy into the nMOS unit
XRP5 avdd sp5 vss rppd w=1u l=227u                    ; as XRP1
XMN1 vbn vbn vss vss sg13_hv_nmos w=40u l=16u         ; nMOS bias unit, long to match the sinks

* With XRCB equal to XRCA the loop gain is 1 while both HBTs are off, so the loop can rest
* at a low current. XRCB is made smaller to break that tie. XRN is kept small because
* 10 kOhm there stopped Newton in the amplifier's benches.

* START-UP
* With the loop off, vbn is low and XMS1 pulls nst up, so XMS3 pulls current from the
* vbp diode into na. XMS2 takes about four times the unit current at vbn, so it holds
* nst low once the unit current passes 0.1 to 0.2 uA, and the loop regenerates from there.
XMS1 nst pd avdd avdd sg13_hv_pmos w=0.5u l=80u       ; 0.3 to 0.9 uA, on unless powered down
XMS2 nst vbn vss vss sg13_hv_nmos w=16u l=1u          ; wide, releases early and holds XMS3 off
XMS3 vbp nst na vss sg13_hv_nmos w=2u l=1u            ; a few uA while nst is high

* WIDE PMOS REFERENCE
XMN3 vbpw vbn vss vss sg13_hv_nmos w=40u l=16u
XMPW vbpw vbpw avdd avdd sg13_hv_pmos w=120u l=6u ng=12 ; density of F3A, Vov near 0.13 V

* PMOS CASCODE GATE
* 0.7 V below avdd plus a replica VSG, so M1 to M4 keep 0.6 V across them
* beside their 0.1 V of degeneration
XRC avdd nc vss rppd w=0.5u l=265u                     ; 140 kOhm at 5 uA, rppd for its flat temperature coefficient
XPC vcp vcp nc avdd sg13_hv_pmos w=10.7u l=1u         ; density of MC1 at 45 uA
XMN4 vcp vbn vss vss sg13_hv_nmos w=40u l=16u

* POWER-DOWN
* pd arrives from its level shifter at avdd level, and pdb serves every block. In power-down
* vbp sits at avdd and vbn at vss, so every source and sink is off. XMN2 and XMS3 would pass
* current from the held vbp into the HBTs, so ng and nst are held too, and XMS1 is cut. vbpw
* is held because at its diode's level it leaked 0.3 to 0.5 uA more at tt, still drifting,
* through the seven pMOS on it. On wake-up XMS1 restarts the loop as at power-up.
XPDP pdb pd avdd avdd sg13_hv_pmos w=1u l=0.45u       ; gates only, edges of 3 ns at tt
XPDN pdb pd vss vss sg13_hv_nmos w=0.5u l=0.45u       ; half the pMOS
XHBP vbp pdb avdd avdd sg13_hv_pmos w=1u l=0.45u      ; small, a held line carries no current
XHBW vbpw pdb avdd avdd sg13_hv_pmos w=1u l=0.45u     ; as XHBP
XHBN vbn pd vss vss sg13_hv_nmos w=1u l=0.45u         ; as XHBP
XHNG ng pd vss vss sg13_hv_nmos w=1u l=0.45u          ; as XHBP
XHST nst pd vss vss sg13_hv_nmos w=1u l=0.45u         ; as XHBP, against nothing once XMS1 is cut

* WIRE LOADS
CW1 vbn vss 50f
CW2 vbp vss 50f
.ends bias
