.subckt cmfb outp outn ctl vcm vbn pdb avdd vss
* SENSE AND REFERENCE
XRS1 outp vcm vss rhigh w=0.5u l=70u                  ; 200 kOhm, under 1 uA of load at full swing
XRS2 outn vcm vss rhigh w=0.5u l=70u
XRR1 avdd vref vss rhigh w=0.5u l=340u                ; 1 MOhm halves, avdd/2 at 1.65 uA
XRR2 vref vrs vss rhigh w=0.5u l=340u

* ERROR AMPLIFIER
* A rise of vcm steals current from the ctl diode, so F3B and F4B pull less
XMA na vcm tail vss sg13_hv_nmos w=20u l=1u ng=2      ; 5 uA each, gm sets the loop's crossing near 1 MHz
XMB ctl vref tail vss sg13_hv_nmos w=20u l=1u ng=2
XMT tail vbn vss vss sg13_hv_nmos w=80u l=16u ng=2    ; 2 bias units, 10 uA
XPA na na avdd avdd sg13_hv_pmos w=40u l=2u ng=4      ; matches XPD, so the pair sees equal loads
XPD ctl ctl avdd avdd sg13_hv_pmos w=40u l=2u ng=4    ; 5 uA, density of F3B

* POWER-DOWN
* Opening the divider's foot takes vref to avdd with no current
XSWR vrs pdb vss vss sg13_hv_nmos w=8u l=0.45u        ; wide, 175 Ohm in the lower half moved the output common mode 0.13 mV at tt
XHC ctl pdb avdd avdd sg13_hv_pmos w=1u l=0.45u       ; small, F3B's and F4B's gate at avdd

* WIRE LOADS
CW1 ctl vss 20f
CW2 vcm vss 10f
.ends cmfb
