.subckt bias iref ib_tia ib_rep ib_shp ib_tc ib_arm vref vdd vss

* REFERENCE
XMN0 iref iref vss vss sg13_lv_nmos w=4u l=1u ng=1 ; iref diode, 50 uA
XMN1 pref iref vss vss sg13_lv_nmos w=4u l=1u ng=1 ; 1:1 copy into the PMOS diode
XMP0 pref pref vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ; PMOS diode, 50 uA

* BLOCK CURRENTS
* One 50 uA PMOS output a block, each landing on the block's own diode-connected NMOS.
XMP1 ib_tia pref vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ; 1:1 copy, 50 uA to the TIA
XMP2 ib_rep pref vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ; 1:1 copy, 50 uA to the replica
XMP3 ib_shp pref vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ; 1:1 copy, 50 uA to the shaper
XMP4 ib_tc pref vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ; 1:1 copy, 50 uA to the timing comparator
XMP5 ib_arm pref vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ; 1:1 copy, 50 uA to the arming comparator

* SHAPER REFERENCE
* Two thirds of the supply (0.80 V at 1.2 V), the level at which the shaper's gain stage keeps
* 50 mV of headroom at ss_cold. The 7 uA that the trim DAC returns through the shaper lifts it
* by about 14 mV over the 2 kOhm source resistance, so the divider is set a little below 2/3.
XRV1 vdd vref vss rppd w=2u l=23.6u b=0 ; 3.1 kOhm
XRV2 vref vss vss rppd w=2u l=45.1u b=0 ; 5.9 kOhm
XCV vref vss cap_cmim w=30u l=30u ; 1.35 pF against the trim currents
.ends
