.subckt shaper inp inn refp refn trimp trimn cal outp outn ib vdd vss

* BIAS
XMB ib ib vss vss sg13_lv_nmos w=8u l=0.3u ng=4
XMT tail ib vss vss sg13_lv_nmos w=192u l=0.3u ng=96 $ 24 x ib

* CR DIFFERENTIATOR
* R and the DAC unit current set the trim LSB (0.448 mV at tt). At 0.5 um width the contact
* resistance, which does not follow the sheet corners, keeps the LSB inside 0.40 to 0.50 mV.
XCP inp capp cap_cmim w=17.3u l=17.3u
XCN inn capn cap_cmim w=17.3u l=17.3u
XRP trimp refp vss rppd w=0.5u l=1.645u b=0
XRN trimn refn vss rppd w=0.5u l=1.645u b=0

* CALIBRATION SWITCHES
* The gain-stage inputs sit near 0.8 V, where an NMOS switch would not conduct, so the series
* switches are PMOS alone. They carry the signal current, and 24 um is the width beyond which
* their own capacitance costs more slope than their resistance.
XICP calinv cal vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XICN calinv cal vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XSP capp cal trimp vdd sg13_lv_pmos w=24u l=0.13u ng=12
XSN capn cal trimn vdd sg13_lv_pmos w=24u l=0.13u ng=12
XSS capp calinv capn vdd sg13_lv_pmos w=4u l=0.13u ng=2

* GAIN STAGE
* L of 0.3 um keeps the 2 nm L mismatch from adding millivolts of offset.
XM1 drainp trimp tail vss sg13_lv_nmos w=40u l=0.3u ng=8
XM2 drainn trimn tail vss sg13_lv_nmos w=40u l=0.3u ng=8
XM3 outn vdd drainp vss sg13_lv_nmos w=40u l=0.13u ng=8
XM4 outp vdd drainn vss sg13_lv_nmos w=40u l=0.13u ng=8
XRLP vdd outp vss rppd w=2u l=4.86u b=0
XRLN vdd outn vss rppd w=2u l=4.86u b=0
.ends
