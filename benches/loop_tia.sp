TIA loops: differential and common-mode phase margins with gain control off and on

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

Vdd vdd 0 {vdd}
Vgc_on gc_on 0 {vdd}
Vgc_off gc_off 0 0

* TIA loop, gc off
Xtoff_v toff_v_pd toff_v_pdb toff_v_outp toff_v_outn toff_v_routp toff_v_routn toff_v_selp toff_v_seln toff_v_xp toff_v_xn toff_v_pd toff_v_pdb toff_v_t1o toff_v_t1o toff_v_t2o toff_v_t2o toff_v_r1o toff_v_r1o toff_v_r2o toff_v_r2o gc_off vdd frontend_open
Vxtoff_vp toff_v_xp toff_v_pd dc 0 ac 0.5
Vxtoff_vn toff_v_xn toff_v_pdb dc 0 ac -0.5
Xtoff_i toff_i_pd toff_i_pdb toff_i_outp toff_i_outn toff_i_routp toff_i_routn toff_i_selp toff_i_seln toff_i_xp toff_i_xn toff_i_pd toff_i_pdb toff_i_t1o toff_i_t1o toff_i_t2o toff_i_t2o toff_i_r1o toff_i_r1o toff_i_r2o toff_i_r2o gc_off vdd frontend_open
Vxtoff_ip toff_i_xp toff_i_pd 0
Vxtoff_in toff_i_xn toff_i_pdb 0
Ixtoff_ip 0 toff_i_pd dc 0 ac 0.5
Ixtoff_in 0 toff_i_pdb dc 0 ac -0.5

* Combined TIA and replica loop, gc on
Xton_v ton_v_pd ton_v_pdb ton_v_outp ton_v_outn ton_v_routp ton_v_routn ton_v_selp ton_v_seln ton_v_xp ton_v_xn ton_v_xp ton_v_xn ton_v_t1o ton_v_t1o ton_v_t2o ton_v_t2o ton_v_r1o ton_v_r1o ton_v_r2o ton_v_r2o gc_on vdd frontend_open
Vxton_vp ton_v_xp ton_v_pd dc 0 ac 0.5
Vxton_vn ton_v_xn ton_v_pdb dc 0 ac -0.5
Xton_i ton_i_pd ton_i_pdb ton_i_outp ton_i_outn ton_i_routp ton_i_routn ton_i_selp ton_i_seln ton_i_xp ton_i_xn ton_i_xp ton_i_xn ton_i_t1o ton_i_t1o ton_i_t2o ton_i_t2o ton_i_r1o ton_i_r1o ton_i_r2o ton_i_r2o gc_on vdd frontend_open
Vxton_ip ton_i_xp ton_i_pd 0
Vxton_in ton_i_xn ton_i_pdb 0
Ixton_ip 0 ton_i_pd dc 0 ac 0.5
Ixton_in 0 ton_i_pdb dc 0 ac -0.5

* TIA first-stage CM loop, gc off
Xt1off_v t1off_v_pd t1off_v_pdb t1off_v_outp t1off_v_outn t1off_v_routp t1off_v_routn t1off_v_selp t1off_v_seln t1off_v_pd t1off_v_pdb t1off_v_pd t1off_v_pdb t1off_v_t1o t1off_v_t1i t1off_v_t2o t1off_v_t2o t1off_v_r1o t1off_v_r1o t1off_v_r2o t1off_v_r2o gc_off vdd frontend_open
Vxt1off_v t1off_v_t1o t1off_v_t1i dc 0 ac 1
Xt1off_i t1off_i_pd t1off_i_pdb t1off_i_outp t1off_i_outn t1off_i_routp t1off_i_routn t1off_i_selp t1off_i_seln t1off_i_pd t1off_i_pdb t1off_i_pd t1off_i_pdb t1off_i_t1o t1off_i_t1i t1off_i_t2o t1off_i_t2o t1off_i_r1o t1off_i_r1o t1off_i_r2o t1off_i_r2o gc_off vdd frontend_open
Vxt1off_i t1off_i_t1o t1off_i_t1i 0
Ixt1off_i 0 t1off_i_t1i dc 0 ac 1

* TIA output CM loop, gc off
Xt2off_v t2off_v_pd t2off_v_pdb t2off_v_outp t2off_v_outn t2off_v_routp t2off_v_routn t2off_v_selp t2off_v_seln t2off_v_pd t2off_v_pdb t2off_v_pd t2off_v_pdb t2off_v_t1o t2off_v_t1o t2off_v_t2o t2off_v_t2i t2off_v_r1o t2off_v_r1o t2off_v_r2o t2off_v_r2o gc_off vdd frontend_open
Vxt2off_v t2off_v_t2o t2off_v_t2i dc 0 ac 1
Xt2off_i t2off_i_pd t2off_i_pdb t2off_i_outp t2off_i_outn t2off_i_routp t2off_i_routn t2off_i_selp t2off_i_seln t2off_i_pd t2off_i_pdb t2off_i_pd t2off_i_pdb t2off_i_t1o t2off_i_t1o t2off_i_t2o t2off_i_t2i t2off_i_r1o t2off_i_r1o t2off_i_r2o t2off_i_r2o gc_off vdd frontend_open
Vxt2off_i t2off_i_t2o t2off_i_t2i 0
Ixt2off_i 0 t2off_i_t2i dc 0 ac 1

* TIA first-stage CM loop, gc on
Xt1on_v t1on_v_pd t1on_v_pdb t1on_v_outp t1on_v_outn t1on_v_routp t1on_v_routn t1on_v_selp t1on_v_seln t1on_v_pd t1on_v_pdb t1on_v_pd t1on_v_pdb t1on_v_t1o t1on_v_t1i t1on_v_t2o t1on_v_t2o t1on_v_r1o t1on_v_r1o t1on_v_r2o t1on_v_r2o gc_on vdd frontend_open
Vxt1on_v t1on_v_t1o t1on_v_t1i dc 0 ac 1
Xt1on_i t1on_i_pd t1on_i_pdb t1on_i_outp t1on_i_outn t1on_i_routp t1on_i_routn t1on_i_selp t1on_i_seln t1on_i_pd t1on_i_pdb t1on_i_pd t1on_i_pdb t1on_i_t1o t1on_i_t1i t1on_i_t2o t1on_i_t2o t1on_i_r1o t1on_i_r1o t1on_i_r2o t1on_i_r2o gc_on vdd frontend_open
Vxt1on_i t1on_i_t1o t1on_i_t1i 0
Ixt1on_i 0 t1on_i_t1i dc 0 ac 1

* TIA output CM loop, gc on
Xt2on_v t2on_v_pd t2on_v_pdb t2on_v_outp t2on_v_outn t2on_v_routp t2on_v_routn t2on_v_selp t2on_v_seln t2on_v_pd t2on_v_pdb t2on_v_pd t2on_v_pdb t2on_v_t1o t2on_v_t1o t2on_v_t2o t2on_v_t2i t2on_v_r1o t2on_v_r1o t2on_v_r2o t2on_v_r2o gc_on vdd frontend_open
Vxt2on_v t2on_v_t2o t2on_v_t2i dc 0 ac 1
Xt2on_i t2on_i_pd t2on_i_pdb t2on_i_outp t2on_i_outn t2on_i_routp t2on_i_routn t2on_i_selp t2on_i_seln t2on_i_pd t2on_i_pdb t2on_i_pd t2on_i_pdb t2on_i_t1o t2on_i_t1o t2on_i_t2o t2on_i_t2i t2on_i_r1o t2on_i_r1o t2on_i_r2o t2on_i_r2o gc_on vdd frontend_open
Vxt2on_i t2on_i_t2o t2on_i_t2i 0
Ixt2on_i 0 t2on_i_t2i dc 0 ac 1

.control
set errors = 0
ac dec 40 10k 30g
let idx = vector(length(frequency))

* TIA LOOP, GC OFF
let tv = -(v(toff_v_xp)-v(toff_v_xn))/(v(toff_v_pd)-v(toff_v_pdb))
let ix = i(vxtoff_ip)-i(vxtoff_in)
let t = (tv*(-ix/(1+ix)) - 1)/(tv - ix/(1+ix) + 2)
let tm = mag(t)
let tp = cph(t)*180/pi
let k = vecmin(idx + (tm ge 1)*1e9)
if tm[0] > 1 and k < length(tm)
  let ph = tp[k-1] + (tp[k]-tp[k-1])*log10(tm[k-1])/log10(tm[k-1]/tm[k])
  let pm_gc_off_deg = 180 + ph - 360*floor((180 + ph + 180)/360)
  let pm_gc_off_mhz = 10^(log10(frequency[k-1]) + log10(frequency[k]/frequency[k-1])*log10(tm[k-1])/log10(tm[k-1]/tm[k]))/1e6
  echo "pm_gc_off_deg = $&pm_gc_off_deg"
  echo "pm_gc_off_fc_mhz = $&pm_gc_off_mhz"
else
  echo "error: TIA loop, gc off, no unity-gain crossover"
  set errors = 1
end

* COMBINED TIA AND REPLICA LOOP, GC ON
let tv = -(v(ton_v_xp)-v(ton_v_xn))/(v(ton_v_pd)-v(ton_v_pdb))
let ix = i(vxton_ip)-i(vxton_in)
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
  echo "error: Combined TIA and replica loop, gc on, no unity-gain crossover"
  set errors = 1
end

* TIA FIRST-STAGE CM LOOP, GC OFF
let tv = -v(t1off_v_t1o)/v(t1off_v_t1i)
let ix = i(vxt1off_i)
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
  echo "error: TIA first-stage CM loop, gc off, no unity-gain crossover"
  set errors = 1
end

* TIA OUTPUT CM LOOP, GC OFF
let tv = -v(t2off_v_t2o)/v(t2off_v_t2i)
let ix = i(vxt2off_i)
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
  echo "error: TIA output CM loop, gc off, no unity-gain crossover"
  set errors = 1
end

* TIA FIRST-STAGE CM LOOP, GC ON
let tv = -v(t1on_v_t1o)/v(t1on_v_t1i)
let ix = i(vxt1on_i)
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
  echo "error: TIA first-stage CM loop, gc on, no unity-gain crossover"
  set errors = 1
end

* TIA OUTPUT CM LOOP, GC ON
let tv = -v(t2on_v_t2o)/v(t2on_v_t2i)
let ix = i(vxt2on_i)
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
  echo "error: TIA output CM loop, gc on, no unity-gain crossover"
  set errors = 1
end

* WORST OF BOTH SETTINGS
if $errors = 0
  let pm = min(pm_gc_off_deg, pm_gc_on_deg)
  let pm_cm = min(min(pm_cm1_gc_off_deg, pm_cm2_gc_off_deg), min(pm_cm1_gc_on_deg, pm_cm2_gc_on_deg))
  echo "pm_deg = $&pm"
  echo "pm_cm_deg = $&pm_cm"
end
.endc
.end
