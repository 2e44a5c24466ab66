.subckt shaper inp inn refp refn trimp trimn cal outp outn ib vdd vss

* BIAS
XMB ib ib vss vss sg13_lv_nmos w=8u l=0.3u ng=4 ; ib diode, four 2 um fingers
XMT tail ib vss vss sg13_lv_nmos w=192u l=0.3u ng=96 $ 24 x ib

* CR DIFFERENTIATOR
* R and the DAC unit current set the trim LSB. At 0.5 um width the contact resistance, which
* does not follow the sheet corners, keeps the LSB inside 0.40 to 0.50 mV. R is 1.5 times the
* first cut's, so that the calibration switch in series with the capacitor takes a smaller share
* of the differentiated signal.
XCP inp capp cap_cmim w=17.3u l=17.3u ; 0.45 pF, CR near 0.66 ns
XCN inn capn cap_cmim w=17.3u l=17.3u ; 0.45 pF, as XCP
XRP trimp refp vss rppd w=0.5u l=2.6u b=0 ; 1.46 kOhm, sets the LSB with the unit
XRN trimn refn vss rppd w=0.5u l=2.6u b=0 ; 1.46 kOhm, as XRP

* CALIBRATION SWITCHES
* The gain-stage inputs sit near 0.8 V, where an NMOS switch would not conduct, so the series
* switches are PMOS alone. They carry the signal current, and 24 um is the width beyond which
* their own capacitance costs more slope than their resistance.
XICP calinv cal vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; cal inverter, logic only
XICN calinv cal vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; cal inverter, logic only
XSP capp cal trimp vdd sg13_lv_pmos w=24u l=0.13u ng=12 ; 24 um, best slope for its capacitance
XSN capn cal trimn vdd sg13_lv_pmos w=24u l=0.13u ng=12 ; 24 um, as XSP
XSS capp calinv capn vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; small, on only while cal

* GAIN STAGE
* L of 0.3 um keeps the 2 nm L mismatch from adding millivolts of offset.
XM1 drainp trimp tail vss sg13_lv_nmos w=40u l=0.3u ng=8 ; 12 um2 for offset, 535 uA
XM2 drainn trimn tail vss sg13_lv_nmos w=40u l=0.3u ng=8 ; 12 um2, as XM1
XM3 outn vdd drainp vss sg13_lv_nmos w=40u l=0.13u ng=8 ; cascode at the width of XM1
XM4 outp vdd drainn vss sg13_lv_nmos w=40u l=0.13u ng=8 ; cascode, as XM3
XRLP vdd outp vss rppd w=2u l=4.86u b=0 ; 663 Ohm, 0.36 V drop at 535 uA
XRLN vdd outn vss rppd w=2u l=4.86u b=0 ; 663 Ohm, as XRLP
.ends
