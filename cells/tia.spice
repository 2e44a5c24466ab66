.subckt tia inp inn fbp fbn outp outn cmo1 cmi1 cmo2 cmi2 gc ib vdd vss

* BIAS
XMB0 ib ib vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ; ib diode, 50 uA
XMB1 vcas ib vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ; 1:1 copy, 46 uA for vcas
XMB2 tail ib vss vss sg13_lv_nmos w=96u l=0.5u ng=24 ; 24 x ib, output pole with the select, shaper and arming loads
XMB3 cref cref vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 ; input pair density, so vcas tracks the input common mode
XRB cref vcas vss rppd w=1u l=27u b=0 ; 7 kOhm, 0.35 V below the input common mode

* INPUT STAGE
* The pair has no tail. Its current is set by the output loads: the input common mode equals
* the output common mode through Rf, which the diode-connected loads XM4 hold at one Vsg.
XM1P casp inp vdd vdd sg13_lv_pmos w=100u l=0.13u ng=20 ; 13 um2 for sigma(dVos) 1.5 mV
XM1N casn inn vdd vdd sg13_lv_pmos w=100u l=0.13u ng=20 ; 13 um2, as XM1P
XMCP o1p vcas casp vdd sg13_lv_pmos w=50u l=0.13u ng=10 ; holds the Miller capacitance of XM1 near 2 Cgd
XMCN o1n vcas casn vdd sg13_lv_pmos w=50u l=0.13u ng=10 ; cascode, as XMCP

* FIRST-STAGE LOADS AND COMMON-MODE LOOP 1
XM3P o1p cmi1 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ; sets o1 near 0.68 V for the output tail
XM3N o1n cmi1 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ; as XM3P
XR1P o1p cmo1 vss rppd w=1u l=2.9u b=0 ; 815 Ohm, first-stage gain about 6
XR1N o1n cmo1 vss rppd w=1u l=2.9u b=0 ; 815 Ohm, as XR1P

* OUTPUT STAGE AND COMMON-MODE LOOP 2
XM2P outp o1p tail vss sg13_lv_nmos w=120u l=0.13u ng=24 ; scaled with the tail, keeps o1 near 0.68 V
XM2N outn o1n tail vss sg13_lv_nmos w=120u l=0.13u ng=24 ; as XM2P
XM4P outp cmi2 vdd vdd sg13_lv_pmos w=48u l=0.13u ng=12 ; scaled with the tail, keeps the output common mode
XM4N outn cmi2 vdd vdd sg13_lv_pmos w=48u l=0.13u ng=12 ; as XM4P
XR2P outp cmo2 vss rppd w=1u l=3u b=0 ; 841 Ohm sets the stage gain to the replica's
XR2N outn cmo2 vss rppd w=1u l=3u b=0 ; as XR2P

* MILLER COMPENSATION
XCCP outp zcp cap_cmim w=10u l=10u ; 0.15 pF Miller capacitor
XCCN outn zcn cap_cmim w=10u l=10u ; 0.15 pF, as XCCP
XRZP zcp o1p vss rppd w=1u l=9.5u b=0 ; 2.56 kOhm nulling resistor, for the gc-off margin at ff_cold
XRZN zcn o1n vss rppd w=1u l=9.5u b=0 ; 2.56 kOhm, as XRZP

* FEEDBACK
XRFP fbp outn vss rppd w=1u l=15.55u b=0 ; 4.07 kOhm
XRFN fbn outp vss rppd w=1u l=15.55u b=0 ; 4.07 kOhm, as XRFP
XCFP fbp outn cap_cmim w=6.6u l=6.6u ; 66 fF, narrows the fast corners' band for the input noise
XCFN fbn outp cap_cmim w=6.6u l=6.6u ; 66 fF, as XCFP

* BALANCING CAPACITOR
XCBAL inn vss cap_cmim w=15.2u l=15.2u ; 0.35 pF

* GAIN CONTROL
* With gc high the replica's nine-times feedback admittance shares the input node. A second
* Miller branch, switched in with gc, lowers the amplifier's gain above the input node's own pole
* and leaves the DC gain alone, so the gc-on loop keeps the gc-off loop gain and crossover. Both
* amplifiers carry such a branch. The TIA's is 1.26 times the replica's, because its Cf and
* keeper slow the gc-off response, and its own branch slows the gc-on response without slowing
* the replica alone. With the select's delay match the branches set the gc-on group delay to the
* gc-off one at 100 MHz; the gc-on loop ends up better damped than the gc-off one. The keeper
* holds the branch at the first-stage level while it is off, so that gc switches it in without a
* step.
XMGN gcb gc vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; gcb inverter, gc is a static control
XMGP gcb gc vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; gcb inverter, PMOS twice the NMOS
XCXP outp mxp cap_cmim w=35u l=51.43u ; 2.70 pF, with the select's delay match sets the gc-on delay to the gc-off one
XCXN outn mxn cap_cmim w=35u l=51.43u ; as XCXP
XSXP mxp gc nxp vss sg13_lv_nmos w=60u l=0.13u ng=12 ; NMOS half of the branch switch
XSXQ mxp gcb nxp vdd sg13_lv_pmos w=120u l=0.13u ng=24 ; PMOS half, which carries it at the first-stage level
XSXN mxn gc nxn vss sg13_lv_nmos w=60u l=0.13u ng=12 ; as XSXP
XSXM mxn gcb nxn vdd sg13_lv_pmos w=120u l=0.13u ng=24 ; as XSXQ
XRXP nxp o1p vss rppd w=2u l=0.5u b=0 ; nulling resistor of the branch, with the switch
XRXN nxn o1n vss rppd w=2u l=0.5u b=0 ; as XRXP
XRKP mxp nxp vss rppd w=0.5u l=19u b=0 ; 9.8 kOhm keeper, which also damps the gc-off loop
XRKN mxn nxn vss rppd w=0.5u l=19u b=0 ; as XRKP
.ends
