.subckt replica inp inn fbp fbn cmo1 cmi1 cmo2 cmi2 gc ib vdd vss

* BIAS
XMB0 ib ib vss vss sg13_lv_nmos w=4u l=0.5u ng=1
XMB1 vcas ib vss vss sg13_lv_nmos w=4u l=0.5u ng=1
XMB2 tail ib vss vss sg13_lv_nmos w=300u l=0.5u ng=75
XMB3 cref cref vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1
XRB cref vcas vss rppd w=1u l=27u b=0

* INPUT STAGE
* Same devices, bias and first-stage loads as the TIA.
XM1P casp inp vdd vdd sg13_lv_pmos w=100u l=0.13u ng=20
XM1N casn inn vdd vdd sg13_lv_pmos w=100u l=0.13u ng=20
XMCP o1p vcas casp vdd sg13_lv_pmos w=50u l=0.13u ng=10
XMCN o1n vcas casn vdd sg13_lv_pmos w=50u l=0.13u ng=10

* FIRST-STAGE LOADS AND COMMON-MODE LOOP 1
XM3P o1p cmi1 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
XM3N o1n cmi1 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
XR1P o1p cmo1 vss rppd w=1u l=2.9u b=0
XR1N o1n cmo1 vss rppd w=1u l=2.9u b=0

* OUTPUT STAGE AND COMMON-MODE LOOP 2
* Sized for the 444 Ohm feedback until the loaded gain matches the TIA's from DC to 300 MHz.
* XM4 keeps the density of XM1, so this output sits at the TIA's common mode.
XM2P outp o1p tail vss sg13_lv_nmos w=96u l=0.13u ng=19
XM2N outn o1n tail vss sg13_lv_nmos w=96u l=0.13u ng=19
XM4P outp cmi2 vdd vdd sg13_lv_pmos w=110u l=0.13u ng=22
XM4N outn cmi2 vdd vdd sg13_lv_pmos w=110u l=0.13u ng=22
XR2P outp cmo2 vss rppd w=1u l=40u b=0
XR2N outn cmo2 vss rppd w=1u l=40u b=0
XCOP outp vss cap_cmim w=20u l=20u ; 0.6 pF, matches the output pole to the TIA's
XCON outn vss cap_cmim w=20u l=20u

* MILLER COMPENSATION
XCCP outp zcp cap_cmim w=10u l=10u
XCCN outn zcn cap_cmim w=10u l=10u
XRZP zcp o1p vss rppd w=1u l=5u b=0
XRZN zcn o1n vss rppd w=1u l=5u b=0

* FEEDBACK
* Rf/9 and 9 Cf. The series switch sits on the output side, so that the open network only hangs
* a few tens of femtofarads on the input nodes, and its on-resistance of about 100 Ohm is part
* of the 444 Ohm.
XSFP outn gc swn vss sg13_lv_nmos w=40u l=0.13u ng=8
XSFQ outn gcb swn vdd sg13_lv_pmos w=80u l=0.13u ng=16
XSFN outp gc swp vss sg13_lv_nmos w=40u l=0.13u ng=8
XSFM outp gcb swp vdd sg13_lv_pmos w=80u l=0.13u ng=16
XRFP fbp swn vss rppd w=2u l=2.52u b=0 ; 360 Ohm
XRFN fbn swp vss rppd w=2u l=2.52u b=0
XCFP fbp swn cap_cmim w=18.9u l=18.9u ; 0.54 pF, nine times the TIA's gc-on Cf
XCFN fbn swp cap_cmim w=18.9u l=18.9u

* DISABLED LOAD
* With gc low a differential load of about 2 x 444 Ohm replaces the feedback, so the open-loop
* gain stays near its closed-loop value and the output stays linear with the TIA's input error.
XSHN outp gcb shunt vss sg13_lv_nmos w=4u l=0.13u ng=1
XSHP outp gc shunt vdd sg13_lv_pmos w=8u l=0.13u ng=2
XRSH shunt outn vss rppd w=1u l=3u b=0

* GAIN CONTROL
* Gain cut and input equaliser switched with the TIA's.
XMGN gcb gc vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMGP gcb gc vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XRSP o1p gsp vss rppd w=1u l=1.2u b=0
XRSN o1n gsn vss rppd w=1u l=1.2u b=0
XSG gsp gcb gsn vdd sg13_lv_pmos w=20u l=0.13u ng=4
XCEP inp eqp cap_cmim w=29.7u l=29.7u
XCEN inn eqn cap_cmim w=29.7u l=29.7u
XSEP eqp gcb o1p vdd sg13_lv_pmos w=60u l=0.13u ng=12
XSEN eqn gcb o1n vdd sg13_lv_pmos w=60u l=0.13u ng=12
.ends
