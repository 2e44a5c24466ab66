Arming threshold referred to the TIA output, against the TIA peaks of the 0.5 and 2 uA pulses

.include $ROOT/benches/tia_frontend.sp

Vdd vdd 0 {vdd}
Vgc_off gc_off 0 0

* FRONT END
* The photodiode pulses of 0.5 uA at 2 ns and 2 uA at 8 ns are on only in the first run.
Vlight light 0 1
Vlightshape lightshape 0 pwl(0 0 2n 0 2.5n 0.5 3.5n 0.5 4n 0 8n 0 8.5n 2 9.5n 2 10n 0)
Bpd 0 pd i=1u*v(lightshape)*v(light)
Xfrontend pd outp outn routp routn selp seln gc_off vdd frontend

* TIA-LIKE PULSE
* Trapezoid of 0.5 ns edges and 1.5 ns FWHM at 1 ns through two real poles at 480 MHz, 310 MHz
* overall, as the TIA at the slow corners.
Vshape shape 0 pwl(0 0 1n 0 1.5n 1 2.5n 1 3n 0)
Rpole1 shape pole1 1k
Cpole1 pole1 0 0.332p
Epole1 pole1b 0 pole1 0 1
Rpole2 pole1b pole2 1k
Cpole2 pole2 0 0.332p

* DIFFERENTIAL SOURCE
* Centred on the common mode of the TIA outputs. The closed TIA loop has an output impedance of
* 41 Ohm at 50 MHz, 100 Ohm at 150 MHz and 176 Ohm at 450 MHz (tt, schematic), so each side
* gets 100 Ohm.
Vamp amp 0 0
Bsp sp 0 v=(v(outp)+v(outn))/2 + 0.5*v(amp)*v(pole2)
Bsn sn 0 v=(v(outp)+v(outn))/2 - 0.5*v(amp)*v(pole2)
Rsp sp inp 100
Rsn sn inn 100

* ARMING COMPARATOR UNDER TEST
Iib vdd ib 50u
Vth th_source 0 0.2
Rth th_source arm_th 10k
Xdut inp inn arm_th arm ib vdd 0 arming_comparator
Carm arm 0 10f

.control
set errors = 0
save outp outn arm pole2 vdd
setplot const
let half = 0
let peak_low = 0
let peak_high = 0
let peak_low_mv = 0
let peak_high_mv = 0
let shape_peak = 0
let levels = vector(3)
let levels[0] = 0.1
let levels[1] = 0.2
let levels[2] = 0.3
let found = vector(3)
let index = 0
let level = 0
let low = 0
let high = 0
let step = 0
let trial = 0
let drive = 0
let armed = 0
let early = 0

* PEAKS OF THE REAL FRONT END
* Each peak is measured from the differential output 0.1 ns before its pulse.
tran 20p 12n 0 40p
linearize
let half = 0.5*v(vdd)[0]
let tia = v(outp) - v(outn)
let peak_low = vecmax((tia - tia[95])*(time gt 2n)*(time lt 8n))
let peak_high = vecmax((tia - tia[395])*(time gt 8n))
let shape_peak = vecmax(v(pole2))
let peak_low_mv = peak_low*1e3
let peak_high_mv = peak_high*1e3
echo "peak_low_mv = $&peak_low_mv"
echo "peak_high_mv = $&peak_high_mv"
if peak_low le 0
  echo "error: no TIA peak on the 0.5 uA pulse"
  set errors = 1
end
if peak_high le peak_low
  echo "error: the 2 uA peak is not above the 0.5 uA peak"
  set errors = 1
end
if shape_peak le 0.5
  echo "error: the TIA-like pulse did not form"
  set errors = 1
end
destroy all
alter vlight dc = 0

* THRESHOLD SEARCH
* Bisection on the amplitude at the TIA output between zero and three times V(arm_th)/50, ten
* halvings. Both bounds are tried first, and a bound that does not hold voids the search.
let index = 0
while index < 3
  let level = levels[index]
  alter vth dc = $&level
  let low = 0
  let high = 3*level/50
  let step = 0
  while step < 12
    let trial = (low + high)/2
    if step = 0
      let trial = high
    end
    if step = 1
      let trial = low
    end
    let drive = trial/shape_peak
    alter vamp dc = $&drive
    tran 50p 4.5n 0 50p
    let armed = vecmax(v(arm)*(time gt 1n)) gt half
    let early = vecmax(v(arm)*(time lt 1n)) gt half
    destroy all
    if early
      echo "error: arm was high before the pulse at V(arm_th) = $&level"
      set errors = 1
    end
    if step = 0
      if armed = 0
        echo "error: no arm at three times the nominal threshold, V(arm_th) = $&level"
        set errors = 1
      end
    end
    if step = 1
      if armed
        echo "error: arm without a pulse, V(arm_th) = $&level"
        set errors = 1
      end
    end
    if step > 1
      if armed
        let high = trial
      else
        let low = trial
      end
    end
    let step = step + 1
  end
  let found[index] = (low + high)/2
  let index = index + 1
end

* FIGURES
let track = abs(found/(levels/50) - 1)*100
let track_error_pct = vecmax(track)
let threshold_mv = found[1]*1e3
let margin_low_mv = threshold_mv - peak_low_mv
let margin_high_mv = peak_high_mv - threshold_mv
let threshold_100mv_mv = found[0]*1e3
let threshold_300mv_mv = found[2]*1e3
echo "note: thresholds $&threshold_100mv_mv, $&threshold_mv and $&threshold_300mv_mv mV at V(arm_th) of 0.1, 0.2 and 0.3 V"
if $errors = 0
  echo "threshold_mv = $&threshold_mv"
  echo "track_error_pct = $&track_error_pct"
  echo "margin_low_mv = $&margin_low_mv"
  echo "margin_high_mv = $&margin_high_mv"
else
  echo "error: a measurement failed, no figures"
end
.endc
.end
