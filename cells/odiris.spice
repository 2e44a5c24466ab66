.subckt odiris pd vdd vss iref gc arm_th rearm stop cal trim0 trim1 trim2 trim3 trim4 crossing

* BIAS
Xbias iref ib_tia ib_rep ib_shp ib_tc ib_arm vref vdd vss bias ; 50 uA iref, 0.3 mA budget

* FRONT END
* The feedback returns and the CMFB loops are closed here so that the loop benches can open them.
Xtia pd pdb pd pdb outp outn cmo1_tia cmo1_tia cmo2_tia cmo2_tia gc ib_tia vdd vss tia ; 4 kOhm feedback, 4.0 mA budget
Xreplica pd pdb pd pdb routp routn cmo1_rep cmo1_rep cmo2_rep cmo2_rep gc ib_rep vdd vss replica ; 444 Ohm feedback, 5.0 mA budget
Xselect outp outn routp routn gc selp seln vdd vss output_select ; TIA with gc low, replica with gc high

* TIMING PATH
Xshaper selp seln vref vref trimp trimn cal shp shn ib_shp vdd vss shaper ; 1.5 mA budget
Xtiming shp shn trim0 trim1 trim2 trim3 trim4 cal trimp trimn crossing ib_tc vdd vss timing_comparator ; 1.5 mA budget, 5-bit trim

* ARMING AND STOP
Xarming selp seln arm_th arm ib_arm vdd vss arming_comparator ; 0.5 mA budget
Xlatch arm crossing rearm cal stop vdd vss stop_latch ; 0.3 mA budget, 1 pF driver

* ESTIMATED WIRE LOADS
XCw_pd pd vss cparasitic c=15f ; 15 fF estimated wire
XCw_pdb pdb vss cparasitic c=15f ; 15 fF estimated wire
XCw_outp outp vss cparasitic c=20f ; 20 fF estimated wire
XCw_outn outn vss cparasitic c=20f ; 20 fF estimated wire
XCw_routp routp vss cparasitic c=20f ; 20 fF estimated wire
XCw_routn routn vss cparasitic c=20f ; 20 fF estimated wire
XCw_selp selp vss cparasitic c=20f ; 20 fF estimated wire
XCw_seln seln vss cparasitic c=20f ; 20 fF estimated wire
XCw_shp shp vss cparasitic c=8f ; 8 fF estimated wire
XCw_shn shn vss cparasitic c=8f ; 8 fF estimated wire
XCw_trimp trimp vss cparasitic c=8f ; 8 fF estimated wire
XCw_trimn trimn vss cparasitic c=8f ; 8 fF estimated wire
XCw_arm arm vss cparasitic c=5f ; 5 fF estimated wire
XCw_crossing crossing vss cparasitic c=10f ; 10 fF estimated wire
.ends
