trim: offset of shaper and timing comparator at every trim code

.param code=16 cal=0
.param vref={vdd*0.8/1.2} $ bias cell divider, 0.8 V at 1.2 V

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vhalf half 0 {vdd/2}
Ibs vdd ibs 50u
Ibc vdd ibc 50u

* REFERENCE WITH DIFFERENTIAL OFFSET
Vref vref 0 {vref}
Vdif dif 0 0
Erp refp vref dif 0 0.5
Ern refn vref dif 0 -0.5

* TIA OUTPUTS AT REST
Vtia tia 0 0.6
Rtp tia inp 100
Rtn tia inn 100

* CONTROLS
Vcal cals 0 {vdd*cal}
Rcal cals cal 1k
Vt0 t0s 0 {vdd*(code-2*floor(code/2))}
Vt1 t1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 t2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 t3s 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vt4 t4s 0 {vdd*floor(code/16)}
Rt0 t0s trim0 1k
Rt1 t1s trim1 1k
Rt2 t2s trim2 1k
Rt3 t3s trim3 1k
Rt4 t4s trim4 1k

* DEVICES UNDER TEST
Xshaper inp inn refp refn trimp trimn cal shp shn ibs vdd 0 shaper
Xcomparator shp shn trim0 trim1 trim2 trim3 trim4 cal trimp trimn crossing ibc vdd 0 timing_comparator
Cload crossing 0 50f
.save v(crossing) v(half) v(dif)

.control
setplot const
let trip = vector(32)
let caltrip = vector(2)
let risetrip = vector(2)
let failed = 0

* TRIP SEARCH
* Each trip is narrowed in three DC sweeps (0.5 mV, 10 uV and 0.2 uV steps), because the
* comparator switches within a microvolt and a coarse grid would set the DNL. Runs 0 to 31 are
* the codes swept from positive to negative, 32 and 33 are codes 15 and 16 with cal high, and 34
* is code 16 swept upward for the hysteresis.
let widths = vector(3)
let steps = vector(3)
let widths[0] = 15e-3
let widths[1] = 3e-4
let widths[2] = 1.2e-5
let steps[0] = 5e-4
let steps[1] = 1e-5
let steps[2] = 2e-7
let run = 0
while run < 35
  let k = run
  let c = 0
  let slope = -1
  if run > 31
    let k = run - 17
    let c = 1
  end
  if run = 34
    let k = 16
    let c = 0
    let slope = 1
  end
  alterparam code = $&k
  alterparam cal = $&c
  reset
  let center = 0
  let pass = 0
  while pass < 3
    let first = center - widths[pass]*slope
    let last = center + widths[pass]*slope
    let step = steps[pass]*slope
    dc vdif $&first $&last $&step
    let x = v(dif)
    let y = -slope*(v(crossing) - v(half))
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
      echo "error: no trip in pass $&pass of run $&run"
      let failed = 1
      let center = 0
    else
      let center = x[at-1] + (x[at] - x[at-1])*y[at-1]/(y[at-1] - y[at])
    end
    destroy all
    let pass = pass + 1
  end
  if run < 32
    let trip[k] = center
  end
  if run = 32
    let caltrip[0] = center
  end
  if run = 33
    let caltrip[1] = center
  end
  if run = 34
    let risetrip[0] = center
  end
  let run = run + 1
end

* FIGURES
setplot const
let offset = (trip[15] + trip[16])/2
let lsb = (trip[31] - trip[0])/31
let codesteps = trip[1,31] - trip[0,30]
let dnl = vecmax(abs(codesteps/lsb - 1))
let upper = trip[31] - offset
let lower = offset - trip[0]
let range = upper
if lower < upper
  let range = lower
end
let shift = (offset - (caltrip[0] + caltrip[1])/2)/lsb
let halferror = abs(shift - 0.5)
let hysteresis = abs(risetrip[0] - trip[16])
let range_mv = range*1e3
let lsb_mv = lsb*1e3
let hyst_mv = hysteresis*1e3
let offset_mv = offset*1e3
print trip > trim_transfer.txt
if failed = 0
  echo "range_mv = $&range_mv"
  echo "lsb_mv = $&lsb_mv"
  echo "dnl_lsb = $&dnl"
  echo "half_lsb_error_lsb = $&halferror"
  echo "hyst_mv = $&hyst_mv"
  echo "offset_native_mv = $&offset_mv"
end
.endc
.end
