TIA and replica: output noise to 1 GHz referred to the photodiode current, both gain settings

* FRONT END AND ITS LOAD
.include $ROOT/benches/tia_frontend.sp

Vdd vdd 0 {vdd}
Vgc_on gc_on 0 {vdd}
Vgc_off gc_off 0 0
Xoff pd_off outp_off outn_off routp_off routn_off selp_off seln_off gc_off vdd frontend
Xon pd_on outp_on outn_on routp_on routn_on selp_on seln_on gc_on vdd frontend
Xalone pd_alone outp_alone outn_alone selp_alone seln_alone gc_off vdd frontend_alone
Ipd_off 0 pd_off dc 0 ac 1
Ipd_on 0 pd_on dc 0 ac 1
Ipd_alone 0 pd_alone dc 0 ac 1

* FEEDBACK RESISTOR FLOOR
* Both sides' 4.07 kOhm and 444 Ohm in parallel at one node, at the corner's temperature
Rfloor_tia_p floor 0 4.07k
Rfloor_tia_n floor 0 4.07k
Rfloor_rep_p floor 0 444
Rfloor_rep_n floor 0 444
Ifloor 0 floor dc 0 ac 1

.control
set errors = 0

* GAIN CONTROL OFF, AT THE TIA OUTPUT
* 20 points a decade from 1 kHz put index 80 at 10 MHz, where the midband Zt is read.
noise v(outp_off,outn_off) Ipd_off dec 20 1k 1g
setplot noise1
let zt_off = onoise_spectrum[80]/inoise_spectrum[80]
wrdata noise_gc_off.dat inoise_spectrum
setplot noise2
let noise_na = onoise_total/noise1.zt_off*1e9
if noise1.zt_off > 1k
  echo "noise_na = $&noise_na"
else
  echo "error: gc-off transimpedance at 10 MHz is $&noise1.zt_off Ohm"
  set errors = 1
end

* TIA WITHOUT THE REPLICA
noise v(outp_alone,outn_alone) Ipd_alone dec 20 1k 1g
setplot noise3
let zt_alone = onoise_spectrum[80]/inoise_spectrum[80]
wrdata noise_alone.dat inoise_spectrum
setplot noise4
let noise_alone_na = onoise_total/noise3.zt_alone*1e9
if noise3.zt_alone > 1k
  echo "noise_alone_na = $&noise_alone_na"
else
  echo "error: transimpedance of the TIA alone at 10 MHz is $&noise3.zt_alone Ohm"
  set errors = 1
end

* GAIN CONTROL ON, AT THE SELECT OUTPUT
noise v(selp_on,seln_on) Ipd_on dec 20 1k 1g
setplot noise5
let zt_on = onoise_spectrum[80]/inoise_spectrum[80]
wrdata noise_gc_on.dat inoise_spectrum
setplot noise6
let noise_gc_on_na = onoise_total/noise5.zt_on*1e9
if noise5.zt_on > 100
  echo "noise_gc_on_na = $&noise_gc_on_na"
else
  echo "error: gc-on transimpedance at 10 MHz is $&noise5.zt_on Ohm"
  set errors = 1
end

* FLOOR
noise v(floor) Ifloor dec 20 1k 1g
setplot noise7
wrdata noise_floor.dat inoise_spectrum
setplot noise8
let noise_floor_gc_on_na = inoise_total*1e9
echo "noise_floor_gc_on_na = $&noise_floor_gc_on_na"
.endc
.end
