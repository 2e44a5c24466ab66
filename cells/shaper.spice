.subckt shaper inp inn refp refn trimp trimn cal outp outn ib vdd vss

* BIAS
XMB ib ib vss vss sg13_lv_nmos w=8u l=0.3u ng=4 ; ib diode, four 2 um fingers
XMT tail ib vss vss sg13_lv_nmos w=192u l=0.3u ng=96 $ 24 x ib

* CR DIFFERENTIATOR
* The gain-stage input carries about 90 fF of gate, DAC drain and wire, which divides the
* differentiated signal against the series capacitor. Cs is 5/3 of the first cut's at 3/5 of
* the return resistance, and the DAC unit grows by 5/3 to keep the I R LSB. A larger Cs loads
* the TIA output harder and costs more slope at the select than it gains here. R keeps the
* first cut's length at 5/3 of the width, so the contact share, which does not follow the
* sheet corners, stays as it was.
XCP inp trimp cap_cmim w=22.3u l=22.3u ; 0.75 pF, CR near 0.66 ns
XCN inn trimn cap_cmim w=22.3u l=22.3u ; 0.75 pF, as XCP
XRP trimp refp vss rppd w=0.833u l=2.6u b=0 ; 0.88 kOhm, sets the LSB with the unit
XRN trimn refn vss rppd w=0.833u l=2.6u b=0 ; 0.88 kOhm, as XRP

* CALIBRATION SHORT
* While cal is high the select outputs are shorted ahead of the capacitors, so nothing but
* the trim current reaches the gain-stage input. No switch sits in the signal path, and the
* trim sees the same R in calibration and in operation.
XICP calinv cal vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; cal inverter, logic only
XICN calinv cal vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; cal inverter, logic only
XSHN inp cal inn vss sg13_lv_nmos w=8u l=0.13u ng=4 ; 0.6 V common mode, both types conduct
XSHP inp calinv inn vdd sg13_lv_pmos w=16u l=0.13u ng=8 ; twice XSHN for mobility

* GAIN STAGE
* L of 0.3 um keeps the 2 nm L mismatch from adding millivolts of offset.
XM1 drainp trimp tail vss sg13_lv_nmos w=24u l=0.3u ng=8 ; 7.2 um2, offset against input load
XM2 drainn trimn tail vss sg13_lv_nmos w=24u l=0.3u ng=8 ; 7.2 um2, as XM1
XM3 outn vdd drainp vss sg13_lv_nmos w=24u l=0.13u ng=8 ; cascode at the width of XM1
XM4 outp vdd drainn vss sg13_lv_nmos w=24u l=0.13u ng=8 ; cascode, as XM3
XRLP vdd outp vss rppd w=2u l=4.86u b=0 ; 663 Ohm, 0.36 V drop at 535 uA
XRLN vdd outn vss rppd w=2u l=4.86u b=0 ; 663 Ohm, as XRLP
.ends
