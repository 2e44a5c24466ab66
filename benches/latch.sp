Stop latch: arming, stop edge, late arm and clearing

* SUPPLY
Vdd vdd 0 {vdd}

* SEQUENCE
* 1 arm at 20 ns, crossing falls at 22 ns, later crossing edges leave stop set
* 2 rearm clears at 40 ns
* 3 crossing falls unarmed at 60 ns
* 4 crossing falls at 80 ns, arm comes late at 82 ns, crossing toggles at 87 ns
* 5 stop again at 104 ns, cal clears at 110 ns
* 6 arm and a crossing edge while rearm is held (120 to 130 ns), another crossing edge at 137 ns
* 7 a noise fall of crossing at 150 ns, then the first lobe from 150.6 ns with arm at 150.7 ns and
*   the zero crossing at 153 ns; only the zero crossing may set stop

* INPUTS THROUGH 1 KOHM, 100 PS EDGES
Varm arm_source 0 pwl(0 0 20n 0 20.1n {vdd} 24n {vdd} 24.1n 0
+ 82n 0 82.1n {vdd} 83.5n {vdd} 83.6n 0
+ 102n 0 102.1n {vdd} 105n {vdd} 105.1n 0
+ 122n 0 122.1n {vdd} 126n {vdd} 126.1n 0 150.7n 0 150.8n {vdd} 154n {vdd} 154.1n 0)
Vcrossing crossing_source 0 pwl(0 {vdd} 22n {vdd} 22.1n 0 30n 0 30.1n {vdd} 33n {vdd} 33.1n 0
+ 55n 0 55.1n {vdd} 60n {vdd} 60.1n 0 75n 0 75.1n {vdd} 80n {vdd} 80.1n 0
+ 87n 0 87.1n {vdd} 88n {vdd} 88.1n 0 100n 0 100.1n {vdd} 104n {vdd} 104.1n 0
+ 117n 0 117.1n {vdd} 124n {vdd} 124.1n 0 135n 0 135.1n {vdd} 137n {vdd} 137.1n 0
+ 145n 0 145.1n {vdd} 150n {vdd} 150.1n 0 150.6n 0 150.7n {vdd} 153n {vdd} 153.1n 0)
Vrearm rearm_source 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0
+ 120n 0 120.1n {vdd} 130n {vdd} 130.1n 0)
Vcal cal_source 0 pwl(0 0 110n 0 110.1n {vdd} 115n {vdd} 115.1n 0)
Rarm arm_source arm 1k
Rcrossing crossing_source crossing 1k
Rrearm rearm_source rearm 1k
Rcal cal_source cal 1k

Xdut arm crossing rearm cal stop vdd 0 stop_latch
Cstop stop 0 1p

.control
save v(stop) v(crossing) i(vdd)
tran 2p 160n 0 20p
linearize
let errors = 0

* STOP LEVEL AT EACH CHECK
* Samples on the 2 ps grid, index = time/2 ps.
let wrong = (v(stop)[13000] gt 0.6) ne 1
if wrong > 0
  let errors = errors + 1
  echo "note: stop wrong at 26 ns (armed edge)"
end
let wrong = (v(stop)[18000] gt 0.6) ne 1
if wrong > 0
  let errors = errors + 1
  echo "note: stop wrong at 36 ns (held over later edges)"
end
let wrong = (v(stop)[23000] gt 0.6) ne 0
if wrong > 0
  let errors = errors + 1
  echo "note: stop wrong at 46 ns (rearm clear)"
end
let wrong = (v(stop)[32500] gt 0.6) ne 0
if wrong > 0
  let errors = errors + 1
  echo "note: stop wrong at 65 ns (unarmed edge)"
end
let wrong = (v(stop)[42500] gt 0.6) ne 0
if wrong > 0
  let errors = errors + 1
  echo "note: stop wrong at 85 ns (late arm)"
end
let wrong = (v(stop)[46000] gt 0.6) ne 0
if wrong > 0
  let errors = errors + 1
  echo "note: stop wrong at 92 ns (toggle after late arm)"
end
let wrong = (v(stop)[53500] gt 0.6) ne 1
if wrong > 0
  let errors = errors + 1
  echo "note: stop wrong at 107 ns (second stop)"
end
let wrong = (v(stop)[56500] gt 0.6) ne 0
if wrong > 0
  let errors = errors + 1
  echo "note: stop wrong at 113 ns (cal clear)"
end
let wrong = (v(stop)[70000] gt 0.6) ne 0
if wrong > 0
  let errors = errors + 1
  echo "note: stop wrong at 140 ns (edges under rearm)"
end
let wrong = (v(stop)[76250] gt 0.6) ne 0
if wrong > 0
  let errors = errors + 1
  echo "note: stop wrong at 152.5 ns (noise fall ahead of the lobe)"
end
let wrong = (v(stop)[79000] gt 0.6) ne 1
if wrong > 0
  let errors = errors + 1
  echo "note: stop wrong at 158 ns (zero crossing after the noise fall)"
end

* STOP EDGE OF STEP 1
* Each event is the first sample past its level after 21 ns, read from the 2 ps grid.
let window = (time gt 21n)*(time lt 30n)
let t_cross = vecmin(time + 1 - window*(v(crossing) lt 0.6))
let t_10 = vecmin(time + 1 - window*(v(stop) gt 0.12))
let t_50 = vecmin(time + 1 - window*(v(stop) gt 0.6))
let t_90 = vecmin(time + 1 - window*(v(stop) gt 1.08))
if t_90 < 30n
  let stop_rise_ps = (t_90 - t_10)*1e12
  let clk_to_stop_ps = (t_50 - t_cross)*1e12
  echo "stop_rise_ps = $&stop_rise_ps"
  echo "clk_to_stop_ps = $&clk_to_stop_ps"
else
  echo "error: no stop edge in step 1"
  let errors = errors + 1
end

* SUPPLY CURRENT WHILE IDLE AND ARMED
let idle_ua = -mean(i(vdd)[6000,9500])*1e6
echo "note: latch supply current $&idle_ua uA between 12 and 19 ns"

echo "latch_errors = $&errors"
.endc
.end
