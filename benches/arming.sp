Arming comparator: static threshold, coupling time constants, delay at 8 mV, rejection at 2 mV and input capacitance

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iib vdd ib 50u
Vth th_source 0 0.2
Rth th_source arm_th 10k

* INPUT COMMON MODE
* One Vsg of a PMOS at the density of the TIA input pair below vdd, as at the TIA outputs
* (0.48 to 0.73 V over the corners). It has its own supply to keep it out of the idle current.
Vcm_supply cm_supply 0 {vdd}
Icm cm 0 100u
XMcm cm cm cm_supply cm_supply sg13_lv_pmos w=10u l=0.13u ng=2

* STIMULUS SETTINGS
* Altered between the runs below: amplitude, compensation time constant, pulse or step.
Vamp amp 0 0
Vtau tau 0 1
Vtau2 tau2 0 1
Vpulse pulse_on 0 0
Vstep step_on 0 0

* TIA-LIKE PULSE
* Trapezoid of 0.5 ns edges and 1.5 ns FWHM through two real poles at 621 MHz (400 MHz overall).
* The filtered pulse peaks at 0.96 of the trapezoid, 1.6 ns after the trapezoid starts at 20 ns.
Vshape shape 0 pwl(0 0 20n 0 20.5n 1 21.5n 1 22n 0)
Rpole1 shape pole1 1k
Cpole1 pole1 0 0.256p
Epole1 pole1b 0 pole1 0 1
Rpole2 pole1b pole2 1k
Cpole2 pole2 0 0.256p

* STEP WITH HIGH-PASS COMPENSATION
* Step of 0.5 ns rise at 20 ns plus its first integral over tau and tau2 and its second integral
* over their product, so that the gates behind both couplings see a flat step.
Bstep stepwave 0 v='min(1,max(0,(time-20n)/0.5n)) + (time<20n ? 0 : (time<20.5n ? (time-20n)*(time-20n)/1n : time-20.25n))*(1/v(tau) + 1/v(tau2)) + (time<20n ? 0 : (time<20.5n ? (time-20n)*(time-20n)*(time-20n)/3n : 0.5n*0.5n*0.5n/3n + ((time-20.25n)*(time-20.25n) - 0.0625n*1n)/2))/(v(tau)*v(tau2))'

* DIFFERENTIAL SOURCE, 100 OHM EACH SIDE
* The AC sources drive the two sides in antiphase for the input capacitance.
Bsp sp 0 v='v(cm) + 0.5*v(amp)*(v(pulse_on)*v(pole2)/0.96 + v(step_on)*v(stepwave))'
Bsn sn 0 v='v(cm) - 0.5*v(amp)*(v(pulse_on)*v(pole2)/0.96 + v(step_on)*v(stepwave))'
Vip sp spi dc 0 ac 0.5
Vin sn sni dc 0 ac 0.5 180
Rsp spi inp 100
Rsn sni inn 100

Xdut inp inn arm_th out ib vdd 0 arming_comparator
Cout out 0 10f

.control
set errors = 0
save v(out) v(xdut.gp) v(xdut.gn) v(xdut.hp) v(xdut.hn) i(vdd) i(vip) v(inp)

* INPUT CAPACITANCE
* Admittance into inp at 300 MHz with both sides driven in antiphase.
ac lin 1 300meg 300meg
let input_cap_ff = imag(i(vip)/v(inp))/(2*pi*300e6)*1e15
if input_cap_ff > 0
  echo "input_cap_ff = $&input_cap_ff"
else
  echo "error: input capacitance not found"
  set errors = 1
end

* COUPLING TIME CONSTANTS
* A step of -10 mV at 20 ns keeps out low, and the step at the gates behind the first coupling
* then decays with its time constant. The same step compensated for that coupling leaves a flat
* step at the first gates, and the second gates decay with the second time constant. Events here
* and below are read from resampled vectors rather than with meas, so that only the figures are
* printed.
alter vamp dc = -10m
alter vtau dc = 1
alter vtau2 dc = 1
alter vstep dc = 1
tran 50p 80n
linearize
let gates = v(xdut.gp) - v(xdut.gn)
let settled = gates[380]
let step1 = gates[600] - settled
let step2 = gates[1200] - settled
let tau_s = 30n/ln(step1/step2)
set tau_s = "$&tau_s"
let tau_ns = tau_s*1e9
if tau_ns > 1
  echo "tau_ns = $&tau_ns"
else
  echo "error: coupling time constant not found"
  set errors = 1
end
let idle_ua = -i(vdd)[380]*1e6
set idle_ua = "$&idle_ua"

alter vtau dc = $tau_s
tran 50p 80n
linearize
let gates = v(xdut.hp) - v(xdut.hn)
let settled = gates[380]
let step1 = gates[600] - settled
let step2 = gates[1200] - settled
let tau2_s = 30n/ln(step1/step2)
set tau2_s = "$&tau2_s"
let tau2_ns = tau2_s*1e9
if tau2_ns > 1
  echo "tau2_ns = $&tau2_ns"
else
  echo "error: second coupling time constant not found"
  set errors = 1
end

* IDLE CURRENT
echo "note: idle supply current $idle_ua uA, with the 50 uA fed to ib"

* DELAY AT 8 MV
* From the start of the photodiode trapezoid (20 ns) to out rising through half the supply.
alter vstep dc = 0
alter vpulse dc = 1
alter vamp dc = 8m
tran 5p 30n
linearize
let high = v(out) gt 0.6
let t_arm = vecmin(time + (1 - high*(time gt 20n)))
let falling = (1 - high)*(time gt t_arm)
let t_fall = vecmin(time + (1 - falling))
let before = vecmax(v(out)*(time lt 20n))
if before > 0.6
  echo "error: out was high before the 8 mV pulse"
  set errors = 1
end
if t_arm < 30n
  let arm_delay_8mv_ps = (t_arm-20n)*1e12
  echo "arm_delay_8mv_ps = $&arm_delay_8mv_ps"
else
  echo "error: out did not rise on the 8 mV pulse"
  set errors = 1
end
if t_fall > 30n
  echo "error: out did not fall after the 8 mV pulse"
  set errors = 1
end

* REJECTION AT 2 MV
alter vamp dc = 2m
tran 5p 30n
let out_max = vecmax(v(out)*(time gt 20n))
if out_max > 0.6
  echo "arms_2mv = 1"
else
  echo "arms_2mv = 0"
end

* STATIC THRESHOLD
* Bisection on the amplitude of a compensated step that must raise out within 10 ns: 12 halvings of 0 to 10 mV.
alter vpulse dc = 0
alter vstep dc = 1
alter vtau dc = $tau_s
alter vtau2 dc = $tau2_s
set low = 0
set high = 10m
repeat 12
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alter vamp dc = $middle
  tran 20p 30n
  let step_max = vecmax(v(out)*(time gt 20n))
  if step_max > 0.6
    set high = $middle
  else
    set low = $middle
  end
end
let threshold_mv = ($low + $high)/2*1e3
if threshold_mv < 9.9
  echo "threshold_mv = $&threshold_mv"
else
  echo "error: no step up to 10 mV raised out"
  set errors = 1
end

if $errors > 0
  echo "error: a measurement failed"
end
.endc
.end
