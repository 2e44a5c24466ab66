* Next stages on the TIA outputs: the real shaper with cal low, its outputs loaded like the
* timing comparator inputs, the real arming comparator and 20 fF of wiring on each output
.subckt output_load outp outn vref ib_shp ib_arm vdd
Xshaper outp outn vref vref trimp trimn 0 shp shn ib_shp vdd 0 shaper
Cshp shp 0 50f
Cshn shn 0 50f
Varm_th arm_th 0 0.2
Xarming outp outn arm_th arm ib_arm vdd 0 arming_comparator
Carm arm 0 10f
XCwp outp 0 cparasitic c=20f
XCwn outn 0 cparasitic c=20f
.ends
