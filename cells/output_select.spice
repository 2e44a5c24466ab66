.subckt output_select inp inn rinp rinn gc outp outn vdd vss

* GATE CONTROL
XMIN gcb gc vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; gcb inverter, gc is a static control
XMIP gcb gc vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; gcb inverter, PMOS twice the NMOS

* TIA GATES, ON WITH GC LOW
* Both gates carry the CR current in their own setting, so they are drawn alike. At the outputs'
* common mode (0.49 V at ss_cold) the NMOS half carries most of the conductance, and a few
* millivolts between the two amplifiers' common modes move the on-resistance by a few percent.
XTNP inp gcb outp vss sg13_lv_nmos w=64u l=0.13u ng=16 ; 96 Ohm with the PMOS at tt, as wider gates cost the TIA its gc-off margin at ff_cold
XTPP inp gc outp vdd sg13_lv_pmos w=64u l=0.13u ng=16 ; PMOS half, helps above mid-supply
XTNN inn gcb outn vss sg13_lv_nmos w=64u l=0.13u ng=16 ; as XTNP
XTPN inn gc outn vdd sg13_lv_pmos w=64u l=0.13u ng=16 ; as XTPP

* REPLICA GATES, ON WITH GC HIGH
XRNP rinp gc outp vss sg13_lv_nmos w=64u l=0.13u ng=16 ; as XTNP
XRPP rinp gcb outp vdd sg13_lv_pmos w=64u l=0.13u ng=16 ; as XTPP
XRNN rinn gc outn vss sg13_lv_nmos w=64u l=0.13u ng=16 ; as XTNP
XRPN rinn gcb outn vdd sg13_lv_pmos w=64u l=0.13u ng=16 ; as XTPP

* DELAY MATCH, ON WITH GC HIGH
* At equal select signal the gc-on stop edges come 52 to 93 ps before the gc-off ones, which the
* walk cannot afford. With gc high each output gets a capacitance to vss behind the replica
* gates' on-resistance. Each side has its own switch node, because a shared node would act as
* ground for the differential signal in both settings. The 0.75 pF differentiator slows the
* TIA's output more than the replica's, and so do the TIA's feedback capacitor and keeper; the
* TIA's larger Miller branch balances only part of that, and this capacitance the rest.
XCDP outp dlp cap_cmim w=18.2u l=18.2u ; 0.5 pF, sized on tia_ac's group delays at 100 MHz and the chain's walk
XCDN outn dln cap_cmim w=18.2u l=18.2u ; as XCDP
XSDP dlp gc vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ; 69 Ohm at ss_cold, 7 fF off
XSDN dln gc vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ; as XSDP
.ends
