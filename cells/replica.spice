.subckt replica inp inn fbp fbn outp outn cmo1 cmi1 cmo2 cmi2 gc ib vdd vss

* BIAS
XMB0 ib ib vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ; ib diode, 50 uA
XMB1 vcas ib vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ; 1:1 copy, 46 uA for vcas
XMB2 tail ib vss vss sg13_lv_nmos w=300u l=0.5u ng=75 ; 75 x ib, 2.8 mA tail
XMB3 cref cref vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 ; input pair density, as in the TIA
XRB cref vcas vss rppd w=1u l=27u b=0 ; 7 kOhm, as in the TIA

* INPUT STAGE
* Same devices, bias and first-stage loads as the TIA.
XM1P casp inp vdd vdd sg13_lv_pmos w=100u l=0.13u ng=20 ; 13 um2 for sigma(dVos) 1.5 mV
XM1N casn inn vdd vdd sg13_lv_pmos w=100u l=0.13u ng=20 ; 13 um2, as XM1P
XMCP o1p vcas casp vdd sg13_lv_pmos w=50u l=0.13u ng=10 ; cascode, as in the TIA
XMCN o1n vcas casn vdd sg13_lv_pmos w=50u l=0.13u ng=10 ; cascode, as XMCP

* FIRST-STAGE LOADS AND COMMON-MODE LOOP 1
XM3P o1p cmi1 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ; first-stage load, as in the TIA
XM3N o1n cmi1 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ; as XM3P
XR1P o1p cmo1 vss rppd w=1u l=2.9u b=0 ; 815 Ohm, as in the TIA
XR1N o1n cmo1 vss rppd w=1u l=2.9u b=0 ; 815 Ohm, as XR1P

* OUTPUT STAGE AND COMMON-MODE LOOP 2
* With gc high the replica drives its feedback, the output select, the shaper's CR and the arming
* input, and its loaded gain matches the TIA's.
XM2P outp o1p tail vss sg13_lv_nmos w=96u l=0.13u ng=19 ; 1.4 mA a side, for the 444 Ohm, the select and the CR
XM2N outn o1n tail vss sg13_lv_nmos w=96u l=0.13u ng=19 ; as XM2P
XM4P outp cmi2 vdd vdd sg13_lv_pmos w=124.8u l=0.13u ng=26 ; sets the output common mode to the TIA's, so the select's gates match
XM4N outn cmi2 vdd vdd sg13_lv_pmos w=124.8u l=0.13u ng=26 ; as XM4P
XR2P outp cmo2 vss rppd w=1u l=9.5u b=0 ; 2.5 kOhm, sets the loaded gain to the TIA's
XR2N outn cmo2 vss rppd w=1u l=9.5u b=0 ; as XR2P

* MILLER COMPENSATION
XCCP outp zcp cap_cmim w=10u l=10u ; 0.15 pF Miller, as in the TIA
XCCN outn zcn cap_cmim w=10u l=10u ; 0.15 pF, as XCCP
XRZP zcp o1p vss rppd w=1u l=9.5u b=0 ; 2.56 kOhm, as in the TIA
XRZN zcn o1n vss rppd w=1u l=9.5u b=0 ; 2.56 kOhm, as XRZP

* FEEDBACK
* Rf/9 and about eight times the TIA's Cf. The series switch sits on the output side, so that
* the open network only hangs a few tens of femtofarads on the input nodes. Its on-resistance of
* about 50 Ohm is part of the 444 Ohm, and it is wide so that its spread over the corners stays
* small against the rppd.
XMGN gcb gc vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; gcb inverter, gc is a static control
XMGP gcb gc vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; gcb inverter, PMOS twice the NMOS
XSFP outn gc swn vss sg13_lv_nmos w=80u l=0.13u ng=16 ; NMOS half of the 50 Ohm switch
XSFQ outn gcb swn vdd sg13_lv_pmos w=160u l=0.13u ng=32 ; PMOS half at twice the NMOS width
XSFN outp gc swp vss sg13_lv_nmos w=80u l=0.13u ng=16 ; NMOS half, as XSFP
XSFM outp gcb swp vdd sg13_lv_pmos w=160u l=0.13u ng=32 ; PMOS half, as XSFQ
XRFP fbp swn vss rppd w=2u l=2.8u b=0 ; 400 Ohm with the switch's 50
XRFN fbn swp vss rppd w=2u l=2.8u b=0 ; as XRFP
XCFP fbp swn cap_cmim w=18.9u l=18.9u ; 0.54 pF, about eight times the TIA's Cf
XCFN fbn swp cap_cmim w=18.9u l=18.9u ; as XCFP

* OFF-SWITCH COUPLING
* The open switch still couples its output to the switch node through about 12 fF of
* drain-source wiring, which the disabled replica's open-loop gain multiplies onto the input
* through XCF. A capacitor of about that size from the opposite output cancels it. A dummy
* switch would match the wiring better, but its junctions on the switch node load the input.
XCSP swn outp cap_cmim w=2u l=5u ; 15 fF, the kit's narrowest cmim at this height
XCSN swp outn cap_cmim w=2u l=5u ; as XCSP

* DISABLED LOAD
* With gc low a differential load of about 2 x 444 Ohm replaces the feedback, so the open-loop
* gain stays near its closed-loop value and the output stays linear with the TIA's input error.
XSHN outp gcb shunt vss sg13_lv_nmos w=4u l=0.13u ng=1 ; NMOS half of the gc-off shunt switch
XSHP outp gc shunt vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; PMOS half at twice the NMOS width
XRSH shunt outn vss rppd w=1u l=3u b=0 ; 841 Ohm plus switch, near 2 x 444

* GAIN CONTROL
* The TIA's switched Miller branch.
XCXP outp mxp cap_cmim w=35u l=40.7u ; 2.14 pF, sets the gc-on delay to the gc-off one on the extracted layout
XCXN outn mxn cap_cmim w=35u l=40.7u ; as XCXP
XSXP mxp gc nxp vss sg13_lv_nmos w=60u l=0.13u ng=12 ; NMOS half of the branch switch
XSXQ mxp gcb nxp vdd sg13_lv_pmos w=120u l=0.13u ng=24 ; PMOS half, which carries it at the first-stage level
XSXN mxn gc nxn vss sg13_lv_nmos w=60u l=0.13u ng=12 ; as XSXP
XSXM mxn gcb nxn vdd sg13_lv_pmos w=120u l=0.13u ng=24 ; as XSXQ
XRXP nxp o1p vss rppd w=2u l=0.5u b=0 ; nulling resistor of the branch, with the switch
XRXN nxn o1n vss rppd w=2u l=0.5u b=0 ; as XRXP
XRKP mxp nxp vss rppd w=0.5u l=26.6u b=0 ; 14 kOhm keeper, which also damps the gc-off loop
XRKN mxn nxn vss rppd w=0.5u l=26.6u b=0 ; as XRKP
.ends
