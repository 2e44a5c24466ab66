Replica loops: own differential loop and common-mode loops with gain control off and on

* METHOD
* Each case is two copies of the front end with the loop opened at one wire: one is driven by
* a series voltage and one by a shunt current at the break (Tian's method). The return ratio is
* T = (Tv Ti - 1)/(Tv + Ti + 2), with Tv = -v(return)/v(forward) and Ti = -i(return)/i(forward).
* Differential loops are opened at both feedback ends together with antiphase injection.

* SOLVER
* KLU gives this bench's figures unchanged in about half of SPARSE's time.
.option klu

* FRONT END AND ITS LOAD
.include $ROOT/benches/tia_frontend.sp

* With the timing comparator on the shaper, the operating point at ss_cold failed through gmin
* and source stepping on some decks. 1 TOhm from every node to ground lets it converge and moves
* the margins by less than 0.03 deg.
.option rshunt=1e12

Vdd vdd 0 {vdd}
Vgc_on gc_on 0 {vdd}
Vgc_off gc_off 0 0

* Replica loop with the TIA closed, gc on
Xron_v ron_v_pd ron_v_pdb ron_v_outp ron_v_outn ron_v_routp ron_v_routn ron_v_selp ron_v_seln ron_v_pd ron_v_pdb ron_v_xp ron_v_xn ron_v_t1o ron_v_t1o ron_v_t2o ron_v_t2o ron_v_r1o ron_v_r1o ron_v_r2o ron_v_r2o gc_on vdd frontend_open
Vxron_vp ron_v_xp ron_v_pd dc 0 ac 0.5
Vxron_vn ron_v_xn ron_v_pdb dc 0 ac -0.5
Xron_i ron_i_pd ron_i_pdb ron_i_outp ron_i_outn ron_i_routp ron_i_routn ron_i_selp ron_i_seln ron_i_pd ron_i_pdb ron_i_xp ron_i_xn ron_i_t1o ron_i_t1o ron_i_t2o ron_i_t2o ron_i_r1o ron_i_r1o ron_i_r2o ron_i_r2o gc_on vdd frontend_open
Vxron_ip ron_i_xp ron_i_pd 0
Vxron_in ron_i_xn ron_i_pdb 0
Ixron_ip 0 ron_i_pd dc 0 ac 0.5
Ixron_in 0 ron_i_pdb dc 0 ac -0.5

* Disabled replica loop with the TIA closed, gc off
Xroff_v roff_v_pd roff_v_pdb roff_v_outp roff_v_outn roff_v_routp roff_v_routn roff_v_selp roff_v_seln roff_v_pd roff_v_pdb roff_v_xp roff_v_xn roff_v_t1o roff_v_t1o roff_v_t2o roff_v_t2o roff_v_r1o roff_v_r1o roff_v_r2o roff_v_r2o gc_off vdd frontend_open
Vxroff_vp roff_v_xp roff_v_pd dc 0 ac 0.5
Vxroff_vn roff_v_xn roff_v_pdb dc 0 ac -0.5
Xroff_i roff_i_pd roff_i_pdb roff_i_outp roff_i_outn roff_i_routp roff_i_routn roff_i_selp roff_i_seln roff_i_pd roff_i_pdb roff_i_xp roff_i_xn roff_i_t1o roff_i_t1o roff_i_t2o roff_i_t2o roff_i_r1o roff_i_r1o roff_i_r2o roff_i_r2o gc_off vdd frontend_open
Vxroff_ip roff_i_xp roff_i_pd 0
Vxroff_in roff_i_xn roff_i_pdb 0
Ixroff_ip 0 roff_i_pd dc 0 ac 0.5
Ixroff_in 0 roff_i_pdb dc 0 ac -0.5

* Replica first-stage CM loop, gc off
Xr1off_v r1off_v_pd r1off_v_pdb r1off_v_outp r1off_v_outn r1off_v_routp r1off_v_routn r1off_v_selp r1off_v_seln r1off_v_pd r1off_v_pdb r1off_v_pd r1off_v_pdb r1off_v_t1o r1off_v_t1o r1off_v_t2o r1off_v_t2o r1off_v_r1o r1off_v_r1i r1off_v_r2o r1off_v_r2o gc_off vdd frontend_open
Vxr1off_v r1off_v_r1o r1off_v_r1i dc 0 ac 1
Xr1off_i r1off_i_pd r1off_i_pdb r1off_i_outp r1off_i_outn r1off_i_routp r1off_i_routn r1off_i_selp r1off_i_seln r1off_i_pd r1off_i_pdb r1off_i_pd r1off_i_pdb r1off_i_t1o r1off_i_t1o r1off_i_t2o r1off_i_t2o r1off_i_r1o r1off_i_r1i r1off_i_r2o r1off_i_r2o gc_off vdd frontend_open
Vxr1off_i r1off_i_r1o r1off_i_r1i 0
Ixr1off_i 0 r1off_i_r1i dc 0 ac 1

* Replica output CM loop, gc off
Xr2off_v r2off_v_pd r2off_v_pdb r2off_v_outp r2off_v_outn r2off_v_routp r2off_v_routn r2off_v_selp r2off_v_seln r2off_v_pd r2off_v_pdb r2off_v_pd r2off_v_pdb r2off_v_t1o r2off_v_t1o r2off_v_t2o r2off_v_t2o r2off_v_r1o r2off_v_r1o r2off_v_r2o r2off_v_r2i gc_off vdd frontend_open
Vxr2off_v r2off_v_r2o r2off_v_r2i dc 0 ac 1
Xr2off_i r2off_i_pd r2off_i_pdb r2off_i_outp r2off_i_outn r2off_i_routp r2off_i_routn r2off_i_selp r2off_i_seln r2off_i_pd r2off_i_pdb r2off_i_pd r2off_i_pdb r2off_i_t1o r2off_i_t1o r2off_i_t2o r2off_i_t2o r2off_i_r1o r2off_i_r1o r2off_i_r2o r2off_i_r2i gc_off vdd frontend_open
Vxr2off_i r2off_i_r2o r2off_i_r2i 0
Ixr2off_i 0 r2off_i_r2i dc 0 ac 1

* Replica first-stage CM loop, gc on
Xr1on_v r1on_v_pd r1on_v_pdb r1on_v_outp r1on_v_outn r1on_v_routp r1on_v_routn r1on_v_selp r1on_v_seln r1on_v_pd r1on_v_pdb r1on_v_pd r1on_v_pdb r1on_v_t1o r1on_v_t1o r1on_v_t2o r1on_v_t2o r1on_v_r1o r1on_v_r1i r1on_v_r2o r1on_v_r2o gc_on vdd frontend_open
Vxr1on_v r1on_v_r1o r1on_v_r1i dc 0 ac 1
Xr1on_i r1on_i_pd r1on_i_pdb r1on_i_outp r1on_i_outn r1on_i_routp r1on_i_routn r1on_i_selp r1on_i_seln r1on_i_pd r1on_i_pdb r1on_i_pd r1on_i_pdb r1on_i_t1o r1on_i_t1o r1on_i_t2o r1on_i_t2o r1on_i_r1o r1on_i_r1i r1on_i_r2o r1on_i_r2o gc_on vdd frontend_open
Vxr1on_i r1on_i_r1o r1on_i_r1i 0
Ixr1on_i 0 r1on_i_r1i dc 0 ac 1

* Replica output CM loop, gc on
Xr2on_v r2on_v_pd r2on_v_pdb r2on_v_outp r2on_v_outn r2on_v_routp r2on_v_routn r2on_v_selp r2on_v_seln r2on_v_pd r2on_v_pdb r2on_v_pd r2on_v_pdb r2on_v_t1o r2on_v_t1o r2on_v_t2o r2on_v_t2o r2on_v_r1o r2on_v_r1o r2on_v_r2o r2on_v_r2i gc_on vdd frontend_open
Vxr2on_v r2on_v_r2o r2on_v_r2i dc 0 ac 1
Xr2on_i r2on_i_pd r2on_i_pdb r2on_i_outp r2on_i_outn r2on_i_routp r2on_i_routn r2on_i_selp r2on_i_seln r2on_i_pd r2on_i_pdb r2on_i_pd r2on_i_pdb r2on_i_t1o r2on_i_t1o r2on_i_t2o r2on_i_t2o r2on_i_r1o r2on_i_r1o r2on_i_r2o r2on_i_r2i gc_on vdd frontend_open
Vxr2on_i r2on_i_r2o r2on_i_r2i 0
Ixr2on_i 0 r2on_i_r2i dc 0 ac 1

.control
set errors = 0
ac dec 40 10k 30g
let idx = vector(length(frequency))

* REPLICA LOOP WITH THE TIA CLOSED, GC ON
let tv = -(v(ron_v_xp)-v(ron_v_xn))/(v(ron_v_pd)-v(ron_v_pdb))
let ix = i(vxron_ip)-i(vxron_in)
let t = (tv*(-ix/(1+ix)) - 1)/(tv - ix/(1+ix) + 2)
let tm = mag(t)
let tp = cph(t)*180/pi
let k = vecmin(idx + (tm ge 1)*1e9)
if tm[0] > 1 and k < length(tm)
  let ph = tp[k-1] + (tp[k]-tp[k-1])*log10(tm[k-1])/log10(tm[k-1]/tm[k])
  let pm_gc_on_deg = 180 + ph - 360*floor((180 + ph + 180)/360)
  let pm_gc_on_mhz = 10^(log10(frequency[k-1]) + log10(frequency[k]/frequency[k-1])*log10(tm[k-1])/log10(tm[k-1]/tm[k]))/1e6
  echo "pm_gc_on_deg = $&pm_gc_on_deg"
  echo "pm_gc_on_fc_mhz = $&pm_gc_on_mhz"
else
  echo "error: Replica loop with the TIA closed, gc on, no unity-gain crossover"
  set errors = 1
end

* REPLICA FIRST-STAGE CM LOOP, GC OFF
let tv = -v(r1off_v_r1o)/v(r1off_v_r1i)
let ix = i(vxr1off_i)
let t = (tv*(-ix/(1+ix)) - 1)/(tv - ix/(1+ix) + 2)
let tm = mag(t)
let tp = cph(t)*180/pi
let k = vecmin(idx + (tm ge 1)*1e9)
if tm[0] > 1 and k < length(tm)
  let ph = tp[k-1] + (tp[k]-tp[k-1])*log10(tm[k-1])/log10(tm[k-1]/tm[k])
  let pm_cm1_gc_off_deg = 180 + ph - 360*floor((180 + ph + 180)/360)
  let pm_cm1_gc_off_mhz = 10^(log10(frequency[k-1]) + log10(frequency[k]/frequency[k-1])*log10(tm[k-1])/log10(tm[k-1]/tm[k]))/1e6
  echo "pm_cm1_gc_off_deg = $&pm_cm1_gc_off_deg"
  echo "pm_cm1_gc_off_fc_mhz = $&pm_cm1_gc_off_mhz"
else
  echo "error: Replica first-stage CM loop, gc off, no unity-gain crossover"
  set errors = 1
end

* REPLICA OUTPUT CM LOOP, GC OFF
let tv = -v(r2off_v_r2o)/v(r2off_v_r2i)
let ix = i(vxr2off_i)
let t = (tv*(-ix/(1+ix)) - 1)/(tv - ix/(1+ix) + 2)
let tm = mag(t)
let tp = cph(t)*180/pi
let k = vecmin(idx + (tm ge 1)*1e9)
if tm[0] > 1 and k < length(tm)
  let ph = tp[k-1] + (tp[k]-tp[k-1])*log10(tm[k-1])/log10(tm[k-1]/tm[k])
  let pm_cm2_gc_off_deg = 180 + ph - 360*floor((180 + ph + 180)/360)
  let pm_cm2_gc_off_mhz = 10^(log10(frequency[k-1]) + log10(frequency[k]/frequency[k-1])*log10(tm[k-1])/log10(tm[k-1]/tm[k]))/1e6
  echo "pm_cm2_gc_off_deg = $&pm_cm2_gc_off_deg"
  echo "pm_cm2_gc_off_fc_mhz = $&pm_cm2_gc_off_mhz"
else
  echo "error: Replica output CM loop, gc off, no unity-gain crossover"
  set errors = 1
end

* REPLICA FIRST-STAGE CM LOOP, GC ON
let tv = -v(r1on_v_r1o)/v(r1on_v_r1i)
let ix = i(vxr1on_i)
let t = (tv*(-ix/(1+ix)) - 1)/(tv - ix/(1+ix) + 2)
let tm = mag(t)
let tp = cph(t)*180/pi
let k = vecmin(idx + (tm ge 1)*1e9)
if tm[0] > 1 and k < length(tm)
  let ph = tp[k-1] + (tp[k]-tp[k-1])*log10(tm[k-1])/log10(tm[k-1]/tm[k])
  let pm_cm1_gc_on_deg = 180 + ph - 360*floor((180 + ph + 180)/360)
  let pm_cm1_gc_on_mhz = 10^(log10(frequency[k-1]) + log10(frequency[k]/frequency[k-1])*log10(tm[k-1])/log10(tm[k-1]/tm[k]))/1e6
  echo "pm_cm1_gc_on_deg = $&pm_cm1_gc_on_deg"
  echo "pm_cm1_gc_on_fc_mhz = $&pm_cm1_gc_on_mhz"
else
  echo "error: Replica first-stage CM loop, gc on, no unity-gain crossover"
  set errors = 1
end

* REPLICA OUTPUT CM LOOP, GC ON
let tv = -v(r2on_v_r2o)/v(r2on_v_r2i)
let ix = i(vxr2on_i)
let t = (tv*(-ix/(1+ix)) - 1)/(tv - ix/(1+ix) + 2)
let tm = mag(t)
let tp = cph(t)*180/pi
let k = vecmin(idx + (tm ge 1)*1e9)
if tm[0] > 1 and k < length(tm)
  let ph = tp[k-1] + (tp[k]-tp[k-1])*log10(tm[k-1])/log10(tm[k-1]/tm[k])
  let pm_cm2_gc_on_deg = 180 + ph - 360*floor((180 + ph + 180)/360)
  let pm_cm2_gc_on_mhz = 10^(log10(frequency[k-1]) + log10(frequency[k]/frequency[k-1])*log10(tm[k-1])/log10(tm[k-1]/tm[k]))/1e6
  echo "pm_cm2_gc_on_deg = $&pm_cm2_gc_on_deg"
  echo "pm_cm2_gc_on_fc_mhz = $&pm_cm2_gc_on_mhz"
else
  echo "error: Replica output CM loop, gc on, no unity-gain crossover"
  set errors = 1
end

* DISABLED REPLICA, GC OFF
* The feedback switch is open, so the replica's own loop must stay below unity everywhere.
let tv = -(v(roff_v_xp)-v(roff_v_xn))/(v(roff_v_pd)-v(roff_v_pdb))
let ix = i(vxroff_ip)-i(vxroff_in)
let t = (tv*(-ix/(1+ix)) - 1)/(tv - ix/(1+ix) + 2)
let loop_gc_off_peak_db = 20*log10(vecmax(mag(t)))
echo "loop_gc_off_peak_db = $&loop_gc_off_peak_db"
if loop_gc_off_peak_db > 0
  echo "error: the disabled replica's loop reaches unity"
  set errors = 1
end

* WORST OF BOTH SETTINGS
if $errors = 0
  echo "pm_deg = $&pm_gc_on_deg"
  let pm_cm = min(min(pm_cm1_gc_off_deg, pm_cm2_gc_off_deg), min(pm_cm1_gc_on_deg, pm_cm2_gc_on_deg))
  echo "pm_cm_deg = $&pm_cm"
end
.endc
.end
