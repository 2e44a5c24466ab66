Odiris whole chain: pulse cases, gain control changes and rearm windows
.include $ROOT/cells/odiris.spice
.include $ROOT/benches/harness.sp
.include $ROOT/benches/chain_stimulus.sp

Varm_th arm_th_source 0 0.2

.control
save @ipd[current] v(stop) v(rearm) v(gc) v(xdut.xlatch.sample) v(xdut.arm) v(vdd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(xdut.trimp) v(xdut.trimn)
run
wrdata chain.dat @ipd[current] v(stop) v(rearm) v(gc) v(xdut.xlatch.sample) v(xdut.arm) v(vdd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(xdut.trimp) v(xdut.trimn)
.endc
.end
