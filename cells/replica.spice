.subckt replica inp inn fbp fbn cmo1 cmi1 cmo2 cmi2 gc ib vdd vss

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
* Sized for the 444 Ohm feedback until the loaded gain matches the TIA's from DC to 300 MHz.
XM2P outp o1p tail vss sg13_lv_nmos w=96u l=0.13u ng=19 ; 1.4 mA a side, 444 Ohm load
XM2N outn o1n tail vss sg13_lv_nmos w=96u l=0.13u ng=19 ; as XM2P
XM4P outp cmi2 vdd vdd sg13_lv_pmos w=110u l=0.13u ng=22 ; PMOS load carrying 1.4 mA
XM4N outn cmi2 vdd vdd sg13_lv_pmos w=110u l=0.13u ng=22 ; as XM4P
XR2P outp cmo2 vss rppd w=1u l=40u b=0 ; 10.3 kOhm, the feedback dominates the load
XR2N outn cmo2 vss rppd w=1u l=40u b=0 ; 10.3 kOhm, as XR2P
XCOP outp vss cap_cmim w=20u l=20u ; 0.6 pF, matches the output pole to the TIA's
XCON outn vss cap_cmim w=20u l=20u ; 0.6 pF, as XCOP

* MILLER COMPENSATION
XCCP outp zcp cap_cmim w=10u l=10u ; 0.15 pF Miller, as in the TIA
XCCN outn zcn cap_cmim w=10u l=10u ; 0.15 pF, as XCCP
XRZP zcp o1p vss rppd w=1u l=5u b=0 ; 1.35 kOhm, as in the TIA
XRZN zcn o1n vss rppd w=1u l=5u b=0 ; 1.35 kOhm, as XRZP

* FEEDBACK
* Rf/9 and 9 Cf. The series switch sits on the output side, so that the open network only hangs
* a few tens of femtofarads on the input nodes, and its on-resistance of about 100 Ohm is part
* of the 444 Ohm.
XSFP outn gc swn vss sg13_lv_nmos w=40u l=0.13u ng=8 ; NMOS half of the 100 Ohm switch
XSFQ outn gcb swn vdd sg13_lv_pmos w=80u l=0.13u ng=16 ; PMOS half at twice the NMOS width
XSFN outp gc swp vss sg13_lv_nmos w=40u l=0.13u ng=8 ; NMOS half, as XSFP
XSFM outp gcb swp vdd sg13_lv_pmos w=80u l=0.13u ng=16 ; PMOS half, as XSFQ
XRFP fbp swn vss rppd w=2u l=2.52u b=0 ; 360 Ohm
XRFN fbn swp vss rppd w=2u l=2.52u b=0 ; 360 Ohm, as XRFP
XCFP fbp swn cap_cmim w=18.9u l=18.9u ; 0.54 pF, nine times the TIA's gc-on Cf
XCFN fbn swp cap_cmim w=18.9u l=18.9u ; 0.54 pF, as XCFP

* DISABLED LOAD
* With gc low a differential load of about 2 x 444 Ohm replaces the feedback, so the open-loop
* gain stays near its closed-loop value and the output stays linear with the TIA's input error.
XSHN outp gcb shunt vss sg13_lv_nmos w=4u l=0.13u ng=1 ; NMOS half of the gc-off shunt switch
XSHP outp gc shunt vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; PMOS half at twice the NMOS width
XRSH shunt outn vss rppd w=1u l=3u b=0 ; 841 Ohm plus switch, near 2 x 444

* GAIN CONTROL
* Gain cut and input equaliser switched with the TIA's.
XMGN gcb gc vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; gcb inverter, as in the TIA
XMGP gcb gc vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; gcb inverter, as in the TIA
XRSP o1p gsp vss rppd w=1u l=1.2u b=0 ; gain cut, as in the TIA
XRSN o1n gsn vss rppd w=1u l=1.2u b=0 ; gain cut, as XRSP
XSG gsp gcb gsn vdd sg13_lv_pmos w=20u l=0.13u ng=4 ; gain-cut switch, as in the TIA
XCEP inp eqp cap_cmim w=29.7u l=29.7u ; 1.32 pF, as in the TIA
XCEN inn eqn cap_cmim w=29.7u l=29.7u ; 1.32 pF, as XCEP
XSEP eqp gcb o1p vdd sg13_lv_pmos w=60u l=0.13u ng=12 ; equaliser switch, as in the TIA
XSEN eqn gcb o1n vdd sg13_lv_pmos w=60u l=0.13u ng=12 ; as XSEP
.ends
