Replica alone: midband transimpedance and bandwidth with gain control on, into 0.35 pF

.include $ROOT/cells/bias.spice
.include $ROOT/cells/output_select.spice
.include $ROOT/cells/shaper.spice
.include $ROOT/cells/arming_comparator.spice

* NEXT STAGES
* The output select with the TIA's inputs at a fixed level, the real shaper with cal low behind
* it, its outputs loaded like the timing comparator inputs, the real arming comparator and the
* estimated wire loads
Iref vdd iref 50u
Xbias iref ib_tia ib_rep ib_shp ib_tc ib_arm vref vdd 0 bias
Vidle idle 0 0.6
Xselect idle idle outp outn gc selp seln vdd 0 output_select
Xshaper selp seln vref vref trimp trimn 0 shp shn ib_shp vdd 0 shaper
Cshp shp 0 50f
Cshn shn 0 50f
Varm_th arm_th 0 0.2
Xarming selp seln arm_th arm ib_arm vdd 0 arming_comparator
Carm arm 0 10f
Cwp outp 0 20f
Cwn outn 0 20f
Cwsp selp 0 20f
Cwsn seln 0 20f

* REPLICA
* Its feedback and CMFB loops closed as at the top level, gain control high through 1 kOhm
Vdd vdd 0 {vdd}
Rgc vdd gc 1k
Cpd pd 0 0.35p
Cpdb pdb 0 15f
Xreplica pd pdb pd pdb outp outn cm1 cm1 cm2 cm2 gc ib_rep vdd 0 replica
Ipd 0 pd dc 0 ac 1

.control
save outp outn
ac dec 200 1meg 10g
let z = mag(v(outp)-v(outn))
let f = frequency
let idx = vector(length(f))
let k10 = vecmin(idx + (f lt 10meg)*1e9)
let zt_ohm = z[k10]
echo "zt_ohm = $&zt_ohm"
let n = z/zt_ohm
let k = vecmin(idx + (n ge 0.7071)*1e9 + (f lt 10meg)*1e9)
if k < length(n)
  let bw_mhz = 10^(log10(f[k-1]) + log10(f[k]/f[k-1])*(n[k-1]-0.7071)/(n[k-1]-n[k]))/1e6
  echo "bw_mhz = $&bw_mhz"
else
  echo "error: no 3 dB point below 10 GHz"
end
.endc
.end
