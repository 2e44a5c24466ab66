Odiris start-up from a 1 us supply ramp
.include $ROOT/cells/odiris.spice
.include $ROOT/benches/harness.sp

Vsupply vdd_source 0 PWL(0 0 1u {vdd})
Iref 0 iref PWL(0 0 1u 50u)
Ipd 0 pd 0
Vgc gc_source 0 0
Vrearm rearm_source 0 PWL(0 0 1u {vdd})
Vcal cal_source 0 PWL(0 0 1u {vdd})
Vtrim0 trim0_source 0 0
Vtrim1 trim1_source 0 0
Vtrim2 trim2_source 0 0
Vtrim3 trim3_source 0 0
Vtrim4 trim4_source 0 PWL(0 0 1u {vdd})
Varm_th arm_th_source 0 PWL(0 0 1u 0.2)

.control
save v(xdut.vref) v(xdut.outp) v(xdut.outn) v(xdut.routp) v(xdut.routn) v(xdut.shp) v(xdut.shn) v(xdut.ib_tia) v(xdut.ib_rep) v(xdut.ib_shp) v(xdut.ib_tc) v(xdut.ib_arm)
tran 1n 3u 0 5n
wrdata startup.dat v(xdut.vref) v(xdut.outp) v(xdut.outn) v(xdut.routp) v(xdut.routn) v(xdut.shp) v(xdut.shn) v(xdut.ib_tia) v(xdut.ib_rep) v(xdut.ib_shp) v(xdut.ib_tc) v(xdut.ib_arm)
.endc
.end
