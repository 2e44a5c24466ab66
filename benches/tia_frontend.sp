* Next stages as cells/odiris.spice wires them: the output select, the real shaper with cal low,
* the real timing comparator at code 16 on its outputs and on the gain-stage inputs, the real
* arming comparator and the estimated wire loads
.subckt output_load outp outn routp routn gc selp seln vref ib_shp ib_tc ib_arm vdd
Xselect outp outn routp routn gc selp seln vdd 0 output_select
Xshaper selp seln vref vref trimp trimn 0 shp shn ib_shp vdd 0 shaper
Xtiming shp shn 0 0 0 0 vdd 0 trimp trimn crossing ib_tc vdd 0 timing_comparator
Ccrossing crossing 0 60f
XCwshp shp 0 cparasitic c=8f
XCwshn shn 0 cparasitic c=8f
XCwtp trimp 0 cparasitic c=8f
XCwtn trimn 0 cparasitic c=8f
Varm_th arm_th 0 0.2
Xarming selp seln arm_th arm ib_arm vdd 0 arming_comparator
Carm arm 0 10f
XCwp outp 0 cparasitic c=20f
XCwn outn 0 cparasitic c=20f
XCwrp routp 0 cparasitic c=20f
XCwrn routn 0 cparasitic c=20f
XCwsp selp 0 cparasitic c=20f
XCwsn seln 0 cparasitic c=20f
.ends

* Bias, TIA, replica and output select with the photodiode model at pd and every loop open at a
* port pair: the feedback returns (tfbp, tfbn, rfbp, rfbn) and the CMFB loops of TIA and replica
.subckt frontend_open pd pdb outp outn routp routn selp seln tfbp tfbn rfbp rfbn tcmo1 tcmi1 tcmo2 tcmi2 rcmo1 rcmi1 rcmo2 rcmi2 gc_source vdd
Iref vdd iref 50u
Xbias iref ib_tia ib_rep ib_shp ib_tc ib_arm vref vdd 0 bias
Cpd pd 0 0.35p
XCwpd pd 0 cparasitic c=15f
XCwpdb pdb 0 cparasitic c=15f
Rgc gc_source gc 1k
Xtia pd pdb tfbp tfbn outp outn tcmo1 tcmi1 tcmo2 tcmi2 gc ib_tia vdd 0 tia
Xreplica pd pdb rfbp rfbn routp routn rcmo1 rcmi1 rcmo2 rcmi2 gc ib_rep vdd 0 replica
Xload outp outn routp routn gc selp seln vref ib_shp ib_tc ib_arm vdd output_load
.ends

* The same with every loop closed, as the top level wires it
.subckt frontend pd outp outn routp routn selp seln gc_source vdd
Xopen pd pdb outp outn routp routn selp seln pd pdb pd pdb cmt1 cmt1 cmt2 cmt2 cmr1 cmr1 cmr2 cmr2 gc_source vdd frontend_open
.ends

* TIA alone, without the replica: the select's replica inputs sit at a fixed level
.subckt frontend_alone pd outp outn selp seln gc_source vdd
Iref vdd iref 50u
Xbias iref ib_tia ib_rep ib_shp ib_tc ib_arm vref vdd 0 bias
Cpd pd 0 0.35p
XCwpd pd 0 cparasitic c=15f
XCwpdb pdb 0 cparasitic c=15f
Rgc gc_source gc 1k
Xtia pd pdb pd pdb outp outn cmt1 cmt1 cmt2 cmt2 gc ib_tia vdd 0 tia
Vidle idle 0 0.6
Xload outp outn idle idle gc selp seln vref ib_shp ib_tc ib_arm vdd output_load
.ends
