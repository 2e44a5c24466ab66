TIA and replica: transimpedance, bandwidth, replica share and group delay in both gain settings

* FRONT END AND ITS LOAD
.include $ROOT/benches/tia_frontend.sp

* TIA alone, without the replica
.subckt frontend_alone pd outp outn gc_source vdd
Iref vdd iref 50u
Xbias iref ib_tia ib_rep ib_shp ib_tc ib_arm vref vdd 0 bias
Cpd pd 0 0.35p
Rgc gc_source gc 1k
Xtia pd pdb pd pdb outp outn cmt1 cmt1 cmt2 cmt2 gc ib_tia vdd 0 tia
Xload outp outn vref ib_shp ib_arm vdd output_load
.ends

Vdd vdd 0 {vdd}
Vgc_on gc_on 0 {vdd}
Vgc_off gc_off 0 0

* Gain control off and on, and the TIA without the replica
Xoff pd_off outp_off outn_off gc_off vdd frontend
Xon pd_on outp_on outn_on gc_on vdd frontend
Xalone pd_alone outp_alone outn_alone gc_off vdd frontend_alone
Ipd_off 0 pd_off dc 0 ac 1
Ipd_on 0 pd_on dc 0 ac 1
Ipd_alone 0 pd_alone dc 0 ac 1

.control
set errors = 0
save outp_off outn_off outp_on outn_on outp_alone outn_alone

* MIDBAND AND 300 MHZ
ac lin 3 10meg 300meg
let z_off = mag(v(outp_off)-v(outn_off))
let z_on = mag(v(outp_on)-v(outn_on))
let z_alone = mag(v(outp_alone)-v(outn_alone))
let zt_ohm = z_off[0]
let zt_alone_ohm = z_alone[0]
let zt_gc_on_ohm = z_on[0]
let share_10mhz = 1 - z_on[0]/z_off[0]
let share_300mhz = 1 - z_on[2]/z_off[2]
echo "zt_ohm = $&zt_ohm"
echo "zt_alone_ohm = $&zt_alone_ohm"
echo "zt_gc_on_ohm = $&zt_gc_on_ohm"
echo "share_10mhz = $&share_10mhz"
echo "share_300mhz = $&share_300mhz"

* GROUP DELAY AT 100 MHZ
* From the phase slope over 99 to 101 MHz, the centre of the 1.5 ns pulse's spectrum.
ac lin 3 99meg 101meg
let p_off = cph(v(outp_off)-v(outn_off))
let p_on = cph(v(outp_on)-v(outn_on))
let gd_gc_off_ps = -(p_off[2]-p_off[0])/(2*pi*2meg)*1e12
let gd_gc_on_ps = -(p_on[2]-p_on[0])/(2*pi*2meg)*1e12
let gd_diff_ps = gd_gc_on_ps - gd_gc_off_ps
echo "gd_gc_off_ps = $&gd_gc_off_ps"
echo "gd_gc_on_ps = $&gd_gc_on_ps"
echo "gd_diff_ps = $&gd_diff_ps"

* BANDWIDTH
* First frequency where the response is 3 dB below its 10 MHz value, interpolated in log f.
ac dec 200 10meg 10g
let idx = vector(length(frequency))
let n = mag(v(outp_off)-v(outn_off))
let n = n/n[0]
let k = vecmin(idx + (n ge 0.7071)*1e9)
if k < length(n)
  let bw_off = 10^(log10(frequency[k-1]) + log10(frequency[k]/frequency[k-1])*(n[k-1]-0.7071)/(n[k-1]-n[k]))/1e6
else
  echo "error: no 3 dB point below 10 GHz, off case"
  set errors = 1
end
let n = mag(v(outp_on)-v(outn_on))
let n = n/n[0]
let k = vecmin(idx + (n ge 0.7071)*1e9)
if k < length(n)
  let bw_on = 10^(log10(frequency[k-1]) + log10(frequency[k]/frequency[k-1])*(n[k-1]-0.7071)/(n[k-1]-n[k]))/1e6
else
  echo "error: no 3 dB point below 10 GHz, on case"
  set errors = 1
end
let n = mag(v(outp_alone)-v(outn_alone))
let n = n/n[0]
let k = vecmin(idx + (n ge 0.7071)*1e9)
if k < length(n)
  let bw_alone = 10^(log10(frequency[k-1]) + log10(frequency[k]/frequency[k-1])*(n[k-1]-0.7071)/(n[k-1]-n[k]))/1e6
else
  echo "error: no 3 dB point below 10 GHz, alone case"
  set errors = 1
end
if $errors = 0
  echo "bw_mhz = $&bw_off"
  echo "bw_gc_on_mhz = $&bw_on"
  echo "bw_alone_mhz = $&bw_alone"
end
.endc
.end
