Odiris supply power with gain control on, idle
.include $ROOT/cells/odiris.spice
.include $ROOT/benches/harness.sp

Vsupply vdd_source 0 {vdd}
Iref 0 iref 50u
Ipd 0 pd 0
Vgc gc_source 0 {vdd}
Vrearm rearm_source 0 {vdd}
Vcal cal_source 0 0
Vtrim0 trim0_source 0 0
Vtrim1 trim1_source 0 0
Vtrim2 trim2_source 0 0
Vtrim3 trim3_source 0 0
Vtrim4 trim4_source 0 {vdd}
Varm_th arm_th_source 0 0.2

.control
save i(vsupply) v(vdd_source)
tran 1n 2u 0 5n
meas tran supply_a avg i(vsupply) from=1.5u to=2u
meas tran supply_v avg v(vdd_source) from=1.5u to=2u
if supply_a > 0
  echo "error: the supply sinks current"
else
  let power = -supply_a * supply_v * 1000
  echo "power_mw = $&power"
end
.endc
.end
