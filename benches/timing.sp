timing: delay of shaper and timing comparator over the pulse amplitude

* The photodiode pulse is 1.5 ns FWHM with 0.5 ns edges. A 400 MHz pole stands in for the TIA and
* leaves 0.955 of the flat top at the peak, so the flat top is set to the peak over 0.955.
.param peak=8m offset=0
.param vref={vdd*0.8/1.2} $ bias cell divider, 0.8 V at 1.2 V

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vhalf half 0 {vdd/2}
Ibs vdd ibs 50u
Ibc vdd ibc 50u

* REFERENCE, OFFSET CANCELLED FROM THE DC TRIP
Vref vref 0 {vref}
Vdif dif 0 {offset}
Erp refp vref dif 0 0.5
Ern refn vref dif 0 -0.5

* TIA-LIKE PULSE AT 0.6 V COMMON MODE
Vpulse pulse 0 pwl(0 0 1n 0 1.5n {peak/0.955} 2.5n {peak/0.955} 3n 0)
Rpole pulse tia 1k
Cpole tia 0 0.398p
Vcm cm 0 0.6
Etp tiap cm tia 0 0.5
Etn tian cm tia 0 -0.5
Rtp tiap inp 100
Rtn tian inn 100

* CONTROLS AT CODE 16
Vlow low 0 0
Vhigh high 0 {vdd}
Rt0 low trim0 1k
Rt1 low trim1 1k
Rt2 low trim2 1k
Rt3 low trim3 1k
Rt4 high trim4 1k
Rcal low cal 1k

* DEVICES UNDER TEST
Xshaper inp inn refp refn trimp trimn cal shp shn ibs vdd 0 shaper
Xcomparator shp shn trim0 trim1 trim2 trim3 trim4 cal trimp trimn crossing ibc vdd 0 timing_comparator
Cload crossing 0 50f
.save v(crossing) v(half) v(dif)

.control
setplot const
let failed = 0
let delay = vector(3)
let peaks = vector(3)
let peaks[0] = 8e-3
let peaks[1] = 25e-3
let peaks[2] = 80e-3
let widths = vector(3)
let steps = vector(3)
let widths[0] = 15e-3
let widths[1] = 3e-4
let widths[2] = 1.2e-5
let steps[0] = 5e-4
let steps[1] = 1e-5
let steps[2] = 2e-7

* DC TRIP AT CODE 16
* The trip is narrowed in three DC sweeps and then applied between refp and refn, so the
* comparator rests exactly at its trip and the delays hold the overdrive alone.
let center = 0
let pass = 0
while pass < 3
  let first = center + widths[pass]
  let last = center - widths[pass]
  let step = -steps[pass]
  dc vdif $&first $&last $&step
  let x = v(dif)
  let y = v(crossing) - v(half)
  let n = length(y)
  let at = -1
  if y[0] > 0
    let i = 1
    while i < n
      if y[i] <= 0
        let at = i
        break
      end
      let i = i + 1
    end
  end
  if at < 0
    echo "error: no DC trip in pass $&pass"
    let failed = 1
  else
    let center = x[at-1] + (x[at] - x[at-1])*y[at-1]/(y[at-1] - y[at])
  end
  destroy all
  let pass = pass + 1
end
alterparam offset = $&center

* ONE PULSE A RUN
* The pulse starts at 1 ns. crossing must be high (above 80 % of vdd) after the start, and the
* delay is taken where it next falls through half the supply.
let p = 0
while p < 3
  let amplitude = peaks[p]
  alterparam peak = $&amplitude
  reset
  tran 1p 6n 0 2p
  let t = time
  let y = v(crossing) - v(half)
  let high = v(crossing) - 1.6*v(half)
  let n = length(y)
  let up = -1
  let down = -1
  let i = 1
  while i < n
    if t[i] > 1n
      if up < 0
        if high[i] > 0
          let up = i
        end
      else
        if y[i] <= 0
          let down = i
          break
        end
      end
    end
    let i = i + 1
  end
  if down < 0
    echo "error: crossing did not rise and fall at pulse $&p"
    let failed = 1
  else
    let delay[p] = t[down-1] + (t[down] - t[down-1])*y[down-1]/(y[down-1] - y[down]) - 1n
  end
  destroy all
  let p = p + 1
end

if failed = 0
  let d8 = delay[0]*1e12
  let d25 = delay[1]*1e12
  let d80 = delay[2]*1e12
  let walk = (vecmax(delay) - vecmin(delay))*1e12
  echo "delay_8mv_ps = $&d8"
  echo "delay_25mv_ps = $&d25"
  echo "delay_80mv_ps = $&d80"
  echo "overdrive_walk_ps = $&walk"
end
.endc
.end
