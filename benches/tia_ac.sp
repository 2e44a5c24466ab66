TIA and replica: transimpedance, bandwidth, replica share, group delay and select resistance in both gain settings

* FRONT END AND ITS LOAD
.include $ROOT/benches/tia_frontend.sp

* SOLVER
* KLU gives this bench's figures unchanged in about half of SPARSE's time.
.option klu

Vdd vdd 0 {vdd}
Vgc_on gc_on 0 {vdd}
Vgc_off gc_off 0 0

* GAIN CONTROL OFF AND ON, AND THE TIA WITHOUT THE REPLICA
Xoff pd_off outp_off outn_off routp_off routn_off selp_off seln_off gc_off vdd frontend
Xon pd_on outp_on outn_on routp_on routn_on selp_on seln_on gc_on vdd frontend
Xalone pd_alone outp_alone outn_alone selp_alone seln_alone gc_off vdd frontend_alone
Ipd_off 0 pd_off dc 0 ac 1
Ipd_on 0 pd_on dc 0 ac 1
Ipd_alone 0 pd_alone dc 0 ac 1

* SELECT RESISTANCE
* Copies of the select sit at the operating points of two quiet front ends, one in each setting.
* Each on gate gets a 1 V AC step between input and output, so the current is its conductance.
Xoff_dc pd_off_dc outp_off_dc outn_off_dc routp_off_dc routn_off_dc selp_off_dc seln_off_dc gc_off vdd frontend
Xon_dc pd_on_dc outp_on_dc outn_on_dc routp_on_dc routn_on_dc selp_on_dc seln_on_dc gc_on vdd frontend
Etia_in tia_in_cm 0 outp_off_dc 0 1
Vtia_in tia_in tia_in_cm dc 0 ac 1
Etia_out tia_out_cm 0 selp_off_dc 0 1
Vtia_out tia_out tia_out_cm 0
Xtia_gate tia_in tia_in_cm routp_off_dc routn_off_dc gc_off tia_out tia_out_cm vdd 0 output_select
Erep_in rep_in_cm 0 routp_on_dc 0 1
Vrep_in rep_in rep_in_cm dc 0 ac 1
Erep_out rep_out_cm 0 selp_on_dc 0 1
Vrep_out rep_out rep_out_cm 0
Xrep_gate outp_on_dc outn_on_dc rep_in rep_in_cm gc_on rep_out rep_out_cm vdd 0 output_select

.control
set errors = 0
save outp_off outn_off selp_off seln_off outp_on outn_on routp_on routn_on selp_on seln_on outp_alone outn_alone vtia_out#branch vrep_out#branch

* MIDBAND AND 300 MHZ
* The share is read at the select's output, one minus the ratio of the gc-on to the gc-off
* response. The gain ratio compares the replica's output with the TIA's with gc on.
ac lin 3 10meg 300meg
let z_off = mag(v(outp_off)-v(outn_off))
let zs_off = mag(v(selp_off)-v(seln_off))
let zs_on = mag(v(selp_on)-v(seln_on))
let z_alone = mag(v(outp_alone)-v(outn_alone))
let ratio = mag((v(routp_on)-v(routn_on))/(v(outp_on)-v(outn_on)))
let zt_ohm = z_off[0]
let zt_alone_ohm = z_alone[0]
let zt_gc_on_ohm = zs_on[0]
let zt_gc_on_x10_ohm = 10*zs_on[0]
let share_10mhz = 1 - zs_on[0]/zs_off[0]
let share_300mhz = 1 - zs_on[2]/zs_off[2]
let gain_ratio_10mhz = ratio[0]
let gain_ratio_300mhz = ratio[2]
echo "zt_ohm = $&zt_ohm"
echo "zt_alone_ohm = $&zt_alone_ohm"
echo "zt_gc_on_ohm = $&zt_gc_on_ohm"
echo "zt_gc_on_x10_ohm = $&zt_gc_on_x10_ohm"
echo "share_10mhz = $&share_10mhz"
echo "share_300mhz = $&share_300mhz"
echo "gain_ratio_10mhz = $&gain_ratio_10mhz"
echo "gain_ratio_300mhz = $&gain_ratio_300mhz"

* SELECT RESISTANCE AT 1 MHZ
ac lin 1 1meg 1meg
let r_tia = 1/mag(i(vtia_out))
let r_rep = 1/mag(i(vrep_out))
let r_diff = 100*(r_rep - r_tia)/r_tia
echo "select_tia_ohm = $&r_tia"
echo "select_replica_ohm = $&r_rep"
echo "select_mismatch_pct = $&r_diff"

* GROUP DELAY AT 100 MHZ
* From the phase slope over 99 to 101 MHz, the centre of the 1.5 ns pulse's spectrum, at the
* select's output.
ac lin 3 99meg 101meg
let p_off = cph(v(selp_off)-v(seln_off))
let p_on = cph(v(selp_on)-v(seln_on))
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
  echo "error: no 3 dB point below 10 GHz, gc off"
  set errors = 1
end
let n = mag(v(selp_on)-v(seln_on))
let n = n/n[0]
let k = vecmin(idx + (n ge 0.7071)*1e9)
if k < length(n)
  let bw_on = 10^(log10(frequency[k-1]) + log10(frequency[k]/frequency[k-1])*(n[k-1]-0.7071)/(n[k-1]-n[k]))/1e6
else
  echo "error: no 3 dB point below 10 GHz, gc on"
  set errors = 1
end
let n = mag(v(selp_off)-v(seln_off))
let n = n/n[0]
let k = vecmin(idx + (n ge 0.7071)*1e9)
if k < length(n)
  let bw_sel = 10^(log10(frequency[k-1]) + log10(frequency[k]/frequency[k-1])*(n[k-1]-0.7071)/(n[k-1]-n[k]))/1e6
else
  echo "error: no 3 dB point below 10 GHz, select output with gc off"
  set errors = 1
end
let n = mag(v(outp_alone)-v(outn_alone))
let n = n/n[0]
let k = vecmin(idx + (n ge 0.7071)*1e9)
if k < length(n)
  let bw_alone = 10^(log10(frequency[k-1]) + log10(frequency[k]/frequency[k-1])*(n[k-1]-0.7071)/(n[k-1]-n[k]))/1e6
else
  echo "error: no 3 dB point below 10 GHz, TIA alone"
  set errors = 1
end
if $errors = 0
  echo "bw_mhz = $&bw_off"
  echo "bw_gc_on_mhz = $&bw_on"
  echo "bw_select_gc_off_mhz = $&bw_sel"
  echo "bw_alone_mhz = $&bw_alone"
end

* RESPONSE CURVES
let zt_gc_off = mag(v(outp_off)-v(outn_off))
let zt_alone = mag(v(outp_alone)-v(outn_alone))
let zt_gc_on = mag(v(selp_on)-v(seln_on))
wrdata response.dat zt_gc_off zt_alone zt_gc_on
.endc
.end
