Odiris chain under mismatch: start-up search and every pulse case at the code found
.include $ROOT/cells/odiris.spice
.include $ROOT/benches/harness.sp
.include $ROOT/benches/cosim.sp
.include $ROOT/benches/mismatch_chain_stimulus.sp
.model offset_search d_cosim simulation="ivlng" sim_args=["$ROOT/build/offset_search_cosim.vvp"] delay=0.2n

* KLU gives the chain's figures in three quarters of SPARSE's time. The DC sweeps of the trim and
* calibration benches stall under it at ss_cold, so only the chains use it.
* ngspice cuts trtol to 1 once a deck holds XSPICE devices, which took 40% more time steps for the
* same walk (0.1 ps apart), so the chains keep the default of 7 that every other bench uses.
.option klu xtrtol=7

Varm_th arm_th_source 0 0.2

.control
save @ipd[current] v(stop) v(rearm) v(gc) v(xdut.xlatch.sample) v(xdut.arm) v(vdd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(xdut.trimp) v(xdut.trimn) v(cal) v(override_source)
run
wrdata chain.dat @ipd[current] v(stop) v(rearm) v(gc) v(xdut.xlatch.sample) v(xdut.arm) v(vdd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(xdut.trimp) v(xdut.trimn) v(cal) v(override_source)
.endc
.end
