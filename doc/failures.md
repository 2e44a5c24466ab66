# Design failures

Each entry is a failure met while designing, with its cause and the fix now in the design, or
the plain statement that it is still open. Entries name the view they were seen on (schematic
or extracted layout).

## TIA and replica

- **Noise of 165 nA at 350 MHz.** The loop rolled off at first order through Rf Cf, so the
  input-capacitance noise kept growing up to 1 GHz. Fixed with Miller compensation, which gives a
  second-order response.
- **Phase margin of 55 deg and below with the Miller capacitor alone.** Right-half-plane zero and a
  weak output pole. A 1.35 kOhm nulling resistor gives 70 deg.
- **Combined gc-on loop at 39 deg.** The feedback factor is about four times higher with the
  replica on. With gc high a switched resistor now cuts the first-stage gain in both amplifiers.
- **The plan's dCf across Rf could not equalise the delay.** With gc on the CR zero crossing came
  150 to 300 ps early, and the error moved with the CR constant, because the low-noise amplifier
  makes the gc-off response second order through Cin Rf and dCf restores only the first-order
  delay. Switched capacitors from each input to its own first-stage output, in both amplifiers,
  restore the input time constant instead.
- **Switched capacitor from inp to inn.** Worked only with an ideal switch. A MOS switch small
  enough to add little input capacitance has 100 to 200 Ohm, whose pole spoils the equalisation.
  Dropped.
- **Equaliser in the replica alone.** It cut the replica's own high-frequency gain. The
  capacitors go in both amplifiers alike.
- **Replica share of 0.87.** The 20/40 um feedback transmission gate had 210 Ohm at tt and 870
  Ohm at ss_cold, because its node sits at 0.48 to 0.72 V, near both thresholds. Now a 40/80 um
  gate (55 to 170 Ohm) in series with 360 Ohm of rppd.
- **Share not flat with frequency.** The replica's loaded gain was low at DC (output resistance of
  its short devices) and high at 300 MHz. Fixed with 0.6 pF on each replica output, 10 kOhm sense
  resistors and more tail current.
- **Operating point with no current.** A resistor in parallel with the first-stage load could
  hold the first-stage output at 0 V with both pairs off. Diode-connected load only.
- **Cross-coupled Cgd neutralisation raised the noise from 136 to 148 nA.** Dropped.
- **A dCf switch of 2 um devices had several kOhm.** Moot once dCf was dropped.
- **The TIA outputs could not drive the real loads.** Sized against 60 fF stand-ins, the TIA lost
  its gc-on bandwidth (132 MHz) and its delay equalisation (-153 ps) once the shaper and the
  arming comparator hung on its outputs. The output stage now runs at three times the current,
  with its gain resistor cut to match the replica's loaded gain.
- **Share of 0.85 after the output stage was strengthened.** The TIA's loaded gain rose above the
  replica's. Fixed by lowering the output-stage load resistor.
- **gc-on minus gc-off delay of -184 ps after the gain was lowered.** Fixed by enlarging the
  equaliser.
- **Noise of 148 nA at ff_cold with Cf at 63 fF.** Cf set back to 84 fF in total.
- **A gc-switched extra Cf, as planned, widened the delay spread over the corners to 106 to
  159 ps.** Inverted: 24 fF of the 84 fF is switched in only while gc is low.
- **Equaliser switches of 120 um made the delay swing by 80 ps at ss_hot.** Kept at 60 um.

- **Gain control with two amplifiers on one node (schematic).** Each amplifier held the shared
  input at its own virtual ground, so the TIA output carried about A times the difference of
  their noise: 1.7 to 2.3 uA referred to the input. The output select now reads the replica with
  gain control on. The gc-on noise fell to 436 to 552 nA (525 at tt), still over 500 nA at three
  corners (first attempt; ranked at tt: the replica's input pair 31% of the power, over half of
  it 1/f, its first-stage NMOS loads 21%, its feedback 10%, the select 5 to 10%, the TIA's input
  pair 7%).
- **gc-on noise, attempt 2: one error amplifier (schematic, not kept).** With `gc` high the TIA's
  output stage took its input from the replica's first stage through 100/200 um gate switches,
  with the Miller networks on the gate side. The gc-on noise went to 510.5, 496.6 and 539.7 nA at
  tt, ss_hot and ff_cold (517.4 without it at tt), and the gc-off noise to 162.2 nA at ff_cold,
  over its 150 nA limit. The fight term is small, because the replica's own input pair and loads
  dominate.
- **gc-on noise, attempt 3: degenerated first-stage NMOS loads (extracted, not kept).** 100 to
  200 Ohm in both cells gave 475 to 450 nA at tt and 507 to 489 nA at ff_cold, but took the ss_hot
  bandwidth to 266 MHz and the delay difference to -103 ps, or left the output stage 0.19 V of
  Vds at ss_cold. In the replica alone (150 to 220 Ohm, with its PMOS loads widened) it gave 483
  to 499 nA at tt and ff_cold, but the replica's loaded gain at 10 MHz fell to 0.80 to 0.85 of the
  TIA's and the select mismatch reached 6 to 14% at ss_hot. The next direction is a lower 1/f
  noise in the replica's input pair.
- **A shunt RC at the first-stage output (up to 5.4 pF) did not slow the gc-on loop (schematic).**
  Above the dominant pole the Miller capacitance sets that node's impedance, so the gc-on
  crossover stayed at 670 to 740 MHz. Replaced by a second Miller branch switched in with gc.
- **Miller branch through an 8 um gate and about 1 kOhm (schematic).** The branch turned resistive
  above about 200 MHz, giving 370 to 420 ps of gc-on delay against 740. Now a 120/60 um gate and
  about 100 Ohm.
- **Select mismatch of 8.5% at tt (schematic).** The replica's PMOS loads ran at a higher current
  density, so its output sat 17 mV below the TIA's. Sized to the TIA's density it is 0.9% at tt,
  and 6.8 and 8.4% at ss_hot and ss_cold, where the NMOS half of each gate carries most of the
  conductance.
- **Share 0.883 at ss_cold (schematic).** The 40/80 um feedback switch spread too much within the
  444 Ohm. An 80/160 um switch with 400 Ohm of rppd gives 0.893.
- **Doubled select gates, reverted (schematic).** 128 um gates lowered the gc-on noise only from
  525 to 516 nA, raised the walk at tt from 116.9 to 149.0 ps and took the gc-off margin at
  ff_cold to 52.6 deg.
- **Longer first-stage NMOS loads, reverted (schematic).** 32/0.26 um loads, tried against 1/f
  noise, dropped the first-stage output from 0.68 to 0.27 V.
- **24 fF gc-off Cf with a 2.4 pF branch, not kept (schematic).** The delay difference was -2 ps at
  tt and -49 ps at ss_hot, but the ss_hot bandwidth fell to 265 MHz.
- **A size written `w={x}u` was read in metres.** The replica drew 0.63 A in a scratch run. Sizes
  computed from parameters are written `{x*1e-6}`.

- **Noise ranking counted each device twice.** In the noise2 plot of a `sqrnoise` run every
  device has its total and its parts (`_idid`, `_igig`, `_flicker`) under separate names, and
  adding all of them doubled the loads' share. At ff_hot_low the schematic's gc-off noise power
  comes from the input pair (39%), the first-stage NMOS loads (24%), the feedback resistors
  (19.5%) and the first-stage resistors (6%). About two thirds of it lies above 300 MHz, where
  the output follows the amplifier's own gain rather than the loop.
- **Input noise at ff_hot_low and gc-off margin at ff_cold, first attempts (schematic).** Each was
  run at ff_hot_low, ff_cold and ss_hot against 162.2 nA, 56.8 deg and 311 MHz. A 74 fF Cf in
  the TIA alone gave 155.5 nA and 61.4 deg, but moved the gc-on minus gc-off group delay by -42
  to -49 ps, because only the gc-off setting slowed. 4.3 kOhm feedback in both cells gave
  148.5 nA with a 74 fF Cf but cost 4% of the ss_hot bandwidth and another 18 to 20 ps of delay
  difference. Half-width first-stage loads with that Cf took ss_hot to 258 MHz and the TIA's
  transimpedance there from 4137 to 4065 Ohm. A 2 kOhm nulling
  resistor in both cells gave only 0.6% of noise for 2.4 deg. Half-width loads in the replica
  alone raised the gc-on noise at tt from 510.8 to 519.8 nA, because the replica's loop gain fell.
- **Cf 78 fF with the replica's scaled to 0.71 pF (extracted, not kept).** Every TIA row was met
  (148.8 nA at ff_hot_low, 62.1 deg at ff_cold) and the delay difference moved by less than 6 ps,
  but the replica alone fell from 204.0 to 192.4 MHz at ss_hot against its 200 MHz bound. A
  12% smaller Miller branch restored the replica alone (schematic) and cost 45 to 50 ps of
  delay difference, and a 30% larger branch in the TIA alone added only 12 to 16 ps of gc-on
  delay. A 0.1 pF replica Miller capacitor lightened the disabled replica on the input, which
  sped up the gc-off path and gave back noise and margin. The next entry was tried instead.
- **Cf of 78 fF in the TIA and 0.69 pF in the replica, replica nulling resistor of 230 Ohm
  (extracted, not kept).** The smaller nulling resistor took lead out of the replica's loop,
  whose margin stayed at 77 deg or more, and held the replica alone at 202.3 MHz at ss_hot with
  the larger Cf. The gc-off input noise came to 128.2, 123.4, 110.5 and 135.8 nA at tt, ss_hot,
  ss_cold and ff_cold and to 113.6 to 148.9 nA at the six crossed corners, the gc-off margin at
  ff_cold to 62.0 deg, and the gc-on noise to 508.9 nA at tt (509.4 before). The gc-on minus
  gc-off group delay moved by -7.3, +6.8, -9.4 and -9.9 ps at tt, ss_hot, ss_cold and ff_cold.
  The chain then missed its walk at ss_hot: 124.6 ps against 100.2 ps before, with 2.99 mV/ns at the
  gain-stage input, because the ss_hot bandwidth fell from 288.8 to 261.8 MHz (tt 90.7 ps,
  ss_cold 109.2 ps, no stop errors). Reverted. A lower input noise at the fast corners needs a
  bandwidth that tracks the corners less, or a larger slope margin in the timing path.
- **The same Cf with the 0.75 pF differentiator (extracted, not kept).** The larger series
  capacitor of the new shaper loads the TIA output harder, and with the 78 fF Cf and the 0.69 pF
  replica Cf the bandwidth at ss_hot came to 248.3 MHz, under its 250 MHz limit (`tia_ac`, ss_hot
  and ff_cold). The input noise at the crossed corners therefore stays open, with this the third
  recorded attempt.
- **Operating point of `loop_tia` (extracted).** Its twelve front ends need ngspice's dynamic gmin
  stepping, but none fell back to the transient operating point: the present design at tt,
  ss_hot, ss_cold and ff_cold, the attempt above at those and at the six crossed corners. One
  front end with its real loads, started from a 200 ns supply ramp and run for 3 us, settles to
  the operating point within 0.2 mV on the outputs, first-stage outputs, tails, select, shaper
  and comparator nodes, in both settings: the present design at ss_cold, the attempt at ss_cold
  and ss_hot_bcs. The TIA and replica alone converge without help at tt with gc low and need
  gmin stepping at ss_cold and with gc high (schematic). Open: no node set was added, because
  the gmin solution matches the settled one.
- **Operating point of `offset_gc_on` at ss_cold (closed).** With the TIA's 66 fF, 9.8 kOhm
  keeper and 2.70 pF branch, the tenth mismatch seed at ss_cold failed its operating point with
  ngspice's default solver: gmin stepping, source stepping and the transient operating point all
  stopped, so the row had no value in CI. The same deck converged in 7 s with KLU, and a 3 us
  transient from gc low to gc high settled to the same state. The bench now uses KLU, as the AC
  and loop benches do, and every seed at every corner converges (clean-clone CI run of
  5e4c74a).

## Shaper and timing comparator

- **Shaper gain of -82 dB in AC.** The calibration series switches had their gates swapped and
  were open in operation.
- **Gain-stage tail in triode at ss_cold with the reference at 0.70 V.** The reference is now
  0.80 V (two thirds of the supply), with an 8 um converter pair in the comparator.
- **An 8 um transmission gate of about 600 Ohm as calibration switch.** Body effect on the PMOS at
  0.85 V and an NMOS that never turns on left 0.47 of the slope. PMOS alone, 24 um.
- **DAC unit current 14% high and +-8% over the corners.** The 1:10 mirror saw another Vds than the
  `ib` diode. A cascode with a replica bias holds it to about +-2%.
- **MSB DNL of -0.013 LSB.** Equal steering switches gave a 40 mV drop on the 16-unit bit. Switch
  width now follows bit weight, and DNL is below 1e-4 LSB.
- **First comparator with 190 ps of overdrive walk.** Its mirror output cut off when driven hard.
  Replaced by six resistor-loaded stages, a weak cross-coupled stage and a mirror converter.
- **Hysteresis and a delay that moved 40 ps with overdrive.** Strong cross-coupled feedback. The
  cross-coupled pair now runs at an eighth of the stage current, with no hysteresis.

- **Differentiator gain of 0.63 into the gain-stage input (schematic).** The model's fit at
  ss_hot gave a high-frequency gain of 0.629 and a 1.27 ns pole against the 0.66 ns of R Cs.
  About 0.27 pF sat on `trimp` and `trimn` against the 0.45 pF capacitor: the 40/0.3 um gain
  pair, the 24 um series calibration switches, the DAC's steering switches with the unit drains
  behind them, and wire. We measured the parts with an AC current into the node at ss_hot: the
  pair about 70 fF at 24 um, the DAC about 70 fF with 4 um units on triode switches. Fixed by
  four changes: the calibration series switches are replaced by a switch across the select
  outputs, the on steering switch runs saturated with its gate at `steer` so the bit node is
  hidden, the pair is 24/0.3 um, and the CR is 0.75 pF with 0.88 kOhm and a 0.25 uA unit.
  About 90 fF remains, and the model gives 0.878 to 0.904 at the locked corners.
- **0.9 pF with 0.73 kOhm (schematic shaper, extracted TIA, not kept).** With a 32 um pair the
  model gave only 0.845 at ss_hot, the TIA bandwidth at ss_hot fell from 288.8 to 269.9 MHz and
  the gc-on minus gc-off group delay went from -24 to -97 ps (`tia_ac`). The select output's
  steepest slope fell by about 16%, so the slope at the gain-stage input rose only 12% for a
  34% higher gain. A larger Cs loads the TIA output more than it gains, so Cs stays at 0.75 pF.
- **DNL of 0.017 LSB at ss_cold with saturated steering switches (schematic).** Single-finger
  switches of 0.15 to 2.4 um ran at different Vsg, and the units, with 0.16 V of Vds at
  ss_cold, followed their bit nodes. Each switch is now one 0.15 um finger a unit, and the DNL
  is below 3e-4 LSB at every locked corner.
- **Unit current tracking 1/R of rppd (schematic, not kept).** Half of the DAC reference came
  from a supply-proportional divider forced across a 72 kOhm rppd by a small PMOS-input
  amplifier. The I R product moved by 0.957 to 1.028 over the locked corners, against 0.92 to
  1.09 for a fixed unit, and by 0.900 at ss_hot_bcs, where the trim span would then fall below
  6 mV. The amplifier loop needs its own stability and start-up runs, which were not made, so
  the LSB still follows rppd (0.409 to 0.485 mV). Open.
- **Walk of 148.7 ps at ss_hot_bcs with the new differentiator (schematic, open).** The chain
  at code 15 puts the 2 uA stop 131 ps after the 20 uA one, and at code 16 only 20 ps, with
  3.66 mV/ns at the gain-stage input (2.94 before). The model (144.0 ps there) splits it into
  the residual of half an LSB, about 55 ps, and the comparator's overdrive delay, 83 ps between
  the 2 uA and 20 uA slopes against 38 ps at ss_hot, because the gain stage and the first three
  comparator stages lose about half their gain with bcs loads (preamp gain 14.5 against 27.6).
  A 1.25 times longer return resistor with a 0.2 uA unit took the model's walk to 132.1 ps
  there and left ss_hot at 81.1 ps; it was not run on the chain. The comparator's gain must
  stop following the load resistors' corner.
- **Model bench stopped at ss_hot_bcs (model).** With the 0.75 pF differentiator and the 0.4 pF
  delay match, the gc-on front end's fit of three zeros and five poles missed its 5% limit
  (5.3% below 2 GHz), and the bench gave no figure. Each section is now fitted at every order listed for it and the best kept;
  the front end also tries four zeros and six poles, and the fits at the locked corners stay
  within 3.4%.
- **Offset before trim of -5.47 to 3.45 mV (schematic, 10 seeds a corner, kept).** The 7.2 um2
  gain pair and its lower gain (preamp gain 27.6 against 36 at ss_hot) widen the spread from
  -0.68 to 3.54 mV. Every seed stays at least 2.0 mV inside its corner's trim span, the search
  codes run from 8 to 27, and the residual is at most 0.229 mV.

## Arming comparator and stop latch

- **The first arming comparator never armed on 8 mV.** Gates referenced to vss, an uncascoded
  300 um pair with a large Miller capacitance and stage poles of 0.7 to 2 ns. Gates raised to a
  level node with a ratio-only threshold network and the first stage cascoded.
- **A 2 mV pulse armed and the threshold read 1.1 mV.** The output inverter's trip point was not
  matched to its driving stage. A pull-down copied from the mirror diode with a current-source
  pull-up fixed it.
- **About 0.6 mV of offset from small output devices.** Too little gain ahead of them. Two fast
  resistor-loaded stages bring it to about 100.
- **The AC-coupling time constant was 42 to 44 ns at the ss corners.** Recentred to 32 ns at tt.
- **The arming comparator loaded each TIA output with about 1 pF.** Its big input pair sat behind
  3.5 pF coupling capacitors. A small PMOS preamp on each TIA output now drives 0.29 pF
  coupling capacitors and a 12 um2 pair, about 22 fF of load.
- **Threshold 1.8 mV after the preamp rework.** The output inverter was driven straight from the
  single-ended node and tripped off the balance point. The trip stage copied from the mirror
  diode is back.
- **The operating point came up armed.** Positive feedback from the output stage to its input
  made the comparator bistable. Dropped.
- **No stop at 2 uA in the chain although `arm` rose 350 ps before `crossing` fell.** The arm
  latch released its reset only once the delayed `armx` had risen, and the path from `arm` to the
  flip-flop's data took about 470 ps. `arm` now enters the data gate directly and releases the
  late-arm reset itself.
- **No stop at 20 uA with gain control on.** The arming comparator needs up to 1.5 ns past its
  threshold, and at 6.7 mV of TIA output it rose 60 ps after `crossing` fell. Its speed is set by
  its 0.5 mA and its offset budget. The flip-flop now samples on `crossing` delayed by about
  1 ns, the same for every amplitude.
- **No stop at 20 uA with gain control on at ss_hot.** Near its threshold the arming comparator
  gave a runt pulse of 0.74 V for 0.55 ns, too weak to start the late-arm hold-off, so the arm
  latch cleared as soon as `arm` fell, 0.6 ns before the delayed sampling edge. Two inverters at
  the latch input, the first with a low trip point, now restore `arm` to full swing.
- **Arm latch stuck in reset.** The reset gate took the wrong polarity of the clear signal. The
  latch testbench caught it.
- **Late-arm hold-off of 3 ns at tt and 4.6 ns at ss_hot.** Its pull-up was too weak, so the
  crossing toggle in the late-arm step gave a stop at ss_hot. A 0.5/0.5 um pull-up gives 0.7 to
  1.6 ns.

- **Pulsed arming threshold 1.48 times the static one (schematic).** Near its threshold the
  output stages cannot switch within a 1.5 ns pulse (5.91 mV against 4.03 mV at V(arm_th) =
  0.2 V, tt, no mismatch).
- **Arming offset of about 1.5 mV sigma at the TIA output (schematic, 10 mismatch samples).**
  Small pairs sit after the only AC coupling behind a preamp gain of 1.9, so `arm_tracking`,
  `arm_margin_low` and `arm_margin_high` missed at tt and ss_hot.
- **Singular-matrix warnings in `tia_ac`.** With two or three front ends in one deck the arming
  comparator's high-value divider and coupling nodes (`level`, `lp`, `ln`) start the operating
  point singular, and gmin stepping then converges. Scaling the divider cleared it for two front
  ends but not for three.

- **Diode-loaded gain pairs of opposite type had a gain of 0.9 at ss_hot (schematic).** The NMOS
  diode held the PMOS drains 0.12 V below their sources, out of saturation. Replaced by
  resistor-loaded NMOS pairs.
- **Resistor-loaded PMOS gain pairs gave gains of only 2.4 and 1.7 at 250 to 340 MHz.** Body effect
  and low gm per current. Replaced by NMOS pairs.
- **Input capacitance rose to 24.9 fF.** A lighter first coupling made the preamp faster and raised
  its Miller part. Input devices narrowed from 10 to 9 um.
- **A beta-multiplier bias held the DC gain but not the pulse gain (+-15 to 19%).** The bandwidth
  follows the rppd corner, and the bias drew 716 uA at ff_cold. Dropped for tails mirrored from
  `ib`.
- **A mirror-loaded converter idled with d5 near ground, costing 1.6 mV of extra drive.** Diode
  loads with a current comparator at d6 cut it to about 0.5 mV, which the threshold network
  subtracts.
- **Arming offset of 0.75 mV sigma with the converter right after the first decision stage.** A
  second resistor-loaded stage brought it to 0.42 mV, and 3/0.3 um converter diodes to 0.25 mV.
  Larger devices raised the pulsed threshold by 8 to 65% for little offset and were not kept.
- **The second coupling came out at 52 ns.** The large rppd adds capacitance. 120 kOhm gives 27
  to 37 ns.
- **Arming tracking, second attempt (schematic).** Within 15% at every corner without mismatch
  (7.1 to 11.8%), but over it in 1 of 10 samples at tt (25.4%) and 3 of 10 at ss_hot (21.4%):
  0.25 mV sigma of offset and a +-10% corner spread of the pulse gain ahead of the threshold.
- **Arming tracking, third attempt (extracted front end, kept).** Half of each gain-stage tail now
  comes from a constant-gm bias on the same rppd as the loads. Without mismatch the worst
  deviation fell from 11.8 to 6.7%, but with it 4 of 10 samples at tt and 3 of 10 at ss_hot stay
  over 15%: the threshold spreads about 0.45 mV sigma at the TIA output, where 15% at a 2 mV
  threshold needs about 0.12 mV. Open.
- **Diode-loaded gain stages with PMOS bleed sources (not kept).** The gain to the threshold node
  spread from 4.7 to 18 over the corners, because the diode current is a small difference of two
  mirrored currents.
- **Gain-stage tails wholly from a constant-gm bias.** The gain rose 9% at ss_hot and fell 13% at
  ss_cold, because the 1 um bias devices and the 0.13 um pairs do not share gm/I over
  temperature. Half of each tail comes from each source.
- **First gain-stage tail in triode at ss_cold.** Its source sat at 82 mV with `upper` at 0.58 vdd.
  `upper` is now about 0.7 vdd.
- **An arming threshold sample took 2 min 56 s of CPU with the extracted front end.** Every
  bisection transient also simulated the front end. The bench now runs the front end once a
  sample and searches on the comparator alone, 25 to 34 s a sample.
- **A noise edge of `crossing` ahead of the first lobe could set `stop` early (schematic latch,
  extracted front end).** The flip-flop took `arm or armed or q` on `crossing` delayed by 0.9 ns
  (tt) to 1.4 ns (ss_hot), so a fall of an idle, chattering `crossing` shortly before `arm` rose
  was taken as the stop. The noiseless chain cannot show it. The noisy chain, with seeded noise
  sized from .noise, runs the landed latch beside the current one on the same inputs. With the
  earlier differentiator, at tt one
  deck of 10 noisy windows of each stop case and 2 of each other case gave no early, missed or
  extra stop with either latch, and the jitter was 57.7 ps at 2 uA and 67.8 ps at 20 uA with
  gain control on (72.6 and 50.4 ps from .noise over the slope). At ss_hot 40 noisy windows of
  each stop case and 8 of each other case also gave none with either latch (jitter 112.0 and
  89.4 ps against 101.8 and 79.4 ps estimated), so the landed fault did not show in this many
  windows. It stays a fault, because the latch testbench's noise fall sets the landed latch.
  Fix: `arm` and `armed` now reach the data only while the undelayed `crossing` is low, which
  holds for the second lobe after a true zero crossing and never while the first lobe holds
  `crossing` high. `q` still enters alone. In the chain the second lobe keeps
  `crossing` low at least 1.6 ns past the sampling edge at 2 uA at every locked corner (1.4 ns
  for the 1.1 uA case), read from `sample` and the latch testbench's delay.
  The latch testbench has a step with a noise fall 0.7 ns ahead of `arm`, which the landed latch
  fails.
- **The noisy chain takes far more than the 15 CPU minutes planned for a corner.** Every pulse
  window of the whole circuit costs about 500 time points, 30 to 40 s of CPU at tt and ss_hot,
  even without noise, and the search about 75 s. 40 windows of each stop case and 8 of each
  case that must not stop took 231 CPU minutes at ss_hot, in two decks. The windows are
  therefore shared among decks, each with its own search. A short run of two noisy windows a
  stop case in CI would still have added about 16 CPU minutes a corner and kept CI over 30
  minutes, so the noisy chain runs only as make targets (`make noisy-chain`), and CI holds the
  latch's noise-edge sequence at every corner instead. Open.

## Layout

- **Devices offset from their places.** The first TIA script divided Magic's `box values` by 200
  as if they were internal units; they are microns.
- **418 M2.b spacing errors.** The drain strap came 0.19 um from the generator's gate via pads.
  Straps moved 0.025 um inward.
- **48 Cnt.b errors.** Resistors of different lengths sharing a guard ring put the ring contacts
  out of step. Only units of equal height share a ring now.
- **M2.d and M4.d minimum area.** Single-finger gate pads and short band lines were too small,
  and are padded to 0.8 um.
- **rppd not recognised in LVS.** Magic writes no EXTBlock. A post step adds it over each rppd,
  grown by 0.18 um as in the kit's PCell.
- **Extracted TIA walk of 152.9 ps at tt (first-cut TIA, extracted).** The first clean layout put
  120 to 140 fF on the first-stage outputs and about 150 fF on the outputs, which moved the gc-on
  minus gc-off group delay from -9 to -115 ps. Grouping rows by net and reordering trunks brought
  these to 77 to 88 fF and 95 fF and the delay difference to -47 ps, still enough to take the
  walk at tt from 114.3 to 152.9 ps. The gain-control equalisation must be set on the extracted
  view.

- **The kit's cap_cmim generator draws no side over 30 um.** The 35 x 35 um Miller-branch
  capacitors came out 30 x 30 um and LVS lost their top plates. Each is two 30 x 20.42 um halves.
- **V2.c1 on narrow resistor heads.** The 0.5 um keeper heads gave Via2 no Metal2 end cap. Every
  resistor tap gets a 0.4 x 0.3 um Metal2 pad.
- **The disabled replica slowed the gc-off path (extracted).** Its off feedback switch kept 36 fF
  of drain-source finger wiring between its output and the switch node, which hangs on `pd`
  through the 0.54 pF Cf, and the disabled replica's open-loop gain multiplied it. With only the
  replica extracted the gc-off delay went from 744 to 895 ps. Contacting a quarter of each finger
  cut the coupling to 12 fF, and the delay difference from -283 to -145 ps.
- **Replica tail mirror drawn with 7.5 um fingers (4 um in the schematic).** The tail current moved
  and the select mismatch went from +0.9 to -4.0%. Redrawn as 4 um fingers.
- **Adjacent tracks of complementary nets.** outp and outn ran side by side in several channels.
  Such nets now always have a track between them, which took outp-outn from 17.7 to 9.7 fF in the
  replica.
- **Matched dummy switches against the off-switch coupling made the delay worse (extracted).**
  Copies of the 80/160 um feedback switch from the opposite output, held off, added their
  junction and overlap capacitance on the switch node, which hangs on `pd` through Cf: gc-off
  delay 878 ps and delay difference -133 ps at tt. Replaced by a 15 fF cmim from the opposite
  output onto each switch node, which gives the same delay as deleting the coupling outright.
- **A lighter `pd` cost gc-off margin (extracted).** With the cancellers in, the gc-off loop fell to
  51.2 deg at ff_cold. A 2.56 kOhm nulling resistor and a 14 kOhm branch keeper give 57.4 deg.
- **Select mismatch of 9% at ss_cold (extracted).** The replica's output common mode sat high.
  Its PMOS loads at 0.96 of the width give -1.2 to +2.6% at every corner.
- **The replica alone fell to 189 MHz at ss_hot with a 2.33 pF branch (extracted).** The branch
  is 2.14 pF, which leaves the gc-on minus gc-off delay at -9.5, -75.5, -31.3 and +24.4 ps at tt,
  ss_hot, ss_cold and ff_cold. Left as it is: the gc-off setting slows 1.40 times from tt to ss_hot with
  the disabled replica's 290 fF on `pd`, the gc-on setting 1.31 times, and no branch setting
  tracks both. A wider branch switch, a smaller feedback switch, the branch resistor, a shunt
  capacitor at the branch and extra output load were tried. The stop edges are now matched at the
  output select instead (below, under Start-up search and model).
- **Magic exits 0 after a Tcl error in a layout script.** The build still fails, because the post
  step then finds no GDS; the Magic log in `build/layout/` gives the cause.
- **Stacked MIM capacitors 0.4 um apart on Metal5 (M5.f).** Each cap_cmim's Metal5 plate reaches
  0.6 um past its MIM, and the capacitors beside the rows were stacked 1.6 um apart, so 30 um
  plates faced each other 0.4 um apart (three places in the TIA, one in the replica), where wide
  Metal5 needs 0.6 um. signoff's DRC passed them: the kit's deck misses two wide lines facing
  each other. The stack keeps 1.8 um between MIMs, and `layout/wide_space.drc`
  (`tests/test_wide_space.py`) checks the wide-metal spacing rules on both cells.

## Chain

- **The 20 uA case with gain control on never armed.** With the heavy arming input and the weak
  TIA output stage, the gc-on TIA output reached 3.8 mV instead of about 7 mV. Fixed by the
  stronger TIA output stage and the light arming input above.
- **An arm 250 ps late after the 200 uA pulse.** The windows followed each other every 70 ns, and
  the AC coupling (32 ns) had not recovered from the 80 mV pulse, which raised the effective
  threshold by about 0.5 mV. The windows are now 150 ns apart, as the pulse repetition of a level
  sensor is far slower.
- **A chain run of 7.3 CPU minutes.** A 0.5 ns step limit everywhere and 10 ps breakpoints over
  6.5 ns windows. Now 2 ns and 20 ps over 4.7 ns, about 4.4 minutes at tt.
- **Walk of 204 ps at ss_hot (closed by the delay match below).** At trim code 15 the 2 uA edge comes 145 ps and the gc-on
  20 uA edge 205 ps after the 20 uA gc-off edge. Codes 15 and 16 move the 2 uA edge by 161 ps, so
  one LSB (0.48 mV at ss_hot) costs about 330 ps/mV, a slope of only 3 mV/ns at the gain-stage
  input, where the slow ss_hot TIA (267 MHz) and the calibration switches leave little of the
  pulse's curvature. The gc-on 20 uA pulse (6.7 mV) adds its smaller slope and the 25 ps
  group-delay difference of the two settings at ss_hot. The directions tried first were a
  longer CR time constant at the same I R LSB (twice the return resistance, half the DAC unit),
  which doubles the slope, and a TIA that keeps more bandwidth at ss_hot.
- **Second walk attempt, not kept.** Twice the return resistance (1.95 kOhm) with half the DAC
  unit current kept the LSB (0.446 mV at tt) and doubled the CR time constant. The walk at
  ss_hot fell only to 182.3 ps, because one LSB still moved the 2 uA edge by 153 ps: the larger
  resistance also slows the gain-stage input pole, which gives back most of the slope. At tt the
  walk rose from 114.3 to 116.9 ps and the timing path's own overdrive walk from 40 to 48.5 ps.
  The slope must come from the TIA and the gain-stage input instead.
- **Walk attempts 3 to 8 (schematic).** Attempts 3, 4 and 6 to 8 were timed on a scratch deck of
  the front end, shaper and comparator at ss_hot (walk within each gain setting at code 15 / 16;
  the first cut gave 141.5 / 8.7 ps gc off and 167.7 / 16.4 ps gc on). Attempt 3, a 1.46 kOhm
  return with a 0.15 uA DAC unit, kept the LSB and raised the slope about 5% (135.4 / 7.1 ps gc
  off). Attempt 4 added one gain-of-two stage ahead of the cross-coupled stage (114.4 / 22.3 ps),
  attempt 5 two (105.8 / 27.4 gc off, 125.1 / 25.1 gc on). Attempts 6 to 8 (a third stage, and
  the first stages at higher current) gained 2 ps each and were dropped. Attempt 5 is in the
  design: the chain walk is 106.2, 156.3, 108.5 and 116.9 ps at tt, ss_hot, ss_cold and ff_cold,
  still missed at ss_hot, where the slope at the gain-stage input is 3.33 mV/ns.
- **Slope at 0.60 of the TIA output's steepest at ss_hot (schematic).** The 24 um PMOS
  calibration switch (about 280 Ohm at ss_hot) sits in series with the CR capacitor and divides
  the differentiated current with the return resistor, and about 125 fF at the gain-stage input
  (input pair 85 fF, DAC 40 fF) divides against the 0.45 pF capacitor. Wider switches, a smaller
  pair or a doubled R each gained 2 to 10% in AC estimates checked against the transient. Open:
  5.5 mV/ns at ss_hot needs a faster TIA.
- **Overdrive delay of 67 ps at ss_hot (schematic).** The 2 uA stop trailed the 20 uA stop
  because the comparator needed about 0.2 mV past its trip. Two more gain-of-two stages cut it to
  42 ps.

- **Walk of 127.9 ps at ss_hot with the extracted TIA and replica (closed).** The chain's stop
  edges put every gc-on case 52 to 67 ps ahead of the gc-off case with the same select signal
  (20 uA gc on against 2 uA gc off, 63 against 6.3 uA), at every corner, although the AC group
  delays at 100 MHz differ by only -75 to +25 ps, and the model puts the lead at 88 ps at
  ss_hot. The capacitance was therefore sized on the chain's edges alone. The walk ran from a
  late 2 uA gc-off edge to an early gc-on edge. A capacitance switched onto each select output with `gc`
  now delays the gc-on signal behind the replica gates. Sized on the chain at every corner:
  0.35 pF a side gave 91.2 / 111.9 / 108.7 / 77.3 ps (tt / ss_hot / ss_cold / ff_cold) and
  0.45 pF 93.3 / 134.4 / 115.7 / 76.4 ps, both past the best delay at ss_hot; 0.27 pF gave
  88.5 / 100.2 / 104.6 / 78.0 ps and is kept. The added delay follows the gates'
  on-resistance, 25 ps at ff_cold and 58 ps at ss_hot, which the walk tolerates.
- **A chain run lost at ss_cold with 0.22 pF of delay capacitance.** ngspice stopped with
  "timestep too small" at 4.33 us, during the start-up search, after singular-matrix warnings
  at a DAC bit node of the timing comparator. Both PMOS steering switches of a bit are off for
  a moment while their gates cross mid-supply, so the bit's current sources drive a floating
  node. The 0.27 pF run and every earlier chain passed that corner, so the node was left as it
  is. Should a run stop there again, the steering gates want make-before-break drive.
- **Walk of 128.1 ps under mismatch at ss_cold with the new differentiator (extracted front end,
  open).** In `mismatch_chain` the second of four seeds at ss_cold found code 21 and put the
  200 uA gc-on stop 128.1 ps after the 20 uA gc-on stop (5.2616 against 5.1335 ns), with
  4.90 mV/ns at the gain-stage input for the 20 uA gc-on return. The gc-off cases spread only
  37 ps. The compression of the front end at 200 uA and the residual on the smallest gc-on slope
  add up within the gc-on setting alone, so the select's delay match cannot move it. The other
  seven seeds gave 53.0 to 107.9 ps. The draws changed with the device list of the new shaper and
  DAC, so the earlier design was not run on the same draw. No attempt has been made yet.

## Start-up search and model

- **Chain of 15.5 CPU minutes at tt (extracted TIA and replica).** With the start-up search and
  the override segments the chain grew from 14 to 20 timed pulse windows. ngspice's default
  SPARSE solver and 20 ps breakpoints gave 930 s for the old chain alone. KLU gave the same
  figures in 669 s, and 80 ps breakpoints with a 5 ns largest step moved the walk by 0.3 ps
  against both halved, so the new chain took about 850 s, and a whole signoff run 31 minutes.
  The rest came from ngspice itself: it cuts trtol from 7 to 1 once a deck holds XSPICE devices
  (the logic's bridges), which made the truncation error limit every pulse window (about 550
  time points in 4.7 ns). With `xtrtol=7` the chains keep the tolerance of every other bench.
  The chain at tt fell to 583 s and a mismatch sample at ss_hot from 460 to 276 s, and the walk
  moved by 0.4 and 0.1 ps. At ss_cold it moved by 2.5 ps (117.9 ps with trtol 1, 120.4 ps with
  7, both at the code found), more than the 2 ps that halving the steps may move it, so the
  chain's walk carries about 2.5 ps of numerical uncertainty at that corner. A clean-clone CI
  run then took 32.5 minutes. KLU for the AC and loop benches (identical figures), and
  breakpoints every 160 ps with none over the late disturbance of the near-threshold case (which
  is only counted), took it to 31.9 minutes (214 CPU minutes, of which the two chains take about 92
  and the faults 4 minutes of wall time), still over the 30 minutes that CI should take. The
  same benches with the delay match took 26.2 minutes in the clean-clone CI run of 63e5e80 (spec
  checks 1316 s, faults 135 s), so a run's time moves by minutes with the machine's load.
  The 160 ps breakpoints took a mismatch sample from 345 to 312 s under the same load and moved
  the walk by 0.2 ps there and by 0.7 ps at tt.
- **An analog clock for the search logic (schematic).** A PULSE source of 50 MHz put a
  breakpoint on every edge, and each breakpoint cuts ngspice's next step to a tenth: 12,608 time
  points for the 6.5 us search against 300 without it. The clock now runs inside Icarus and never
  enters an analog block.
- **KLU for every deck.** ngspice runs no noise analysis under KLU, and with KLU the DC sweeps of
  `trim` and of one `calibration` sample stalled at ss_cold ("timestep too small" at the
  reference current node), which voided the trim range there and with it the planted trim
  fault. Only the two chain decks set KLU now, and every other bench keeps SPARSE.
- **Time reversal in the noisy calibration (schematic).** With a 0.2 ns output delay of the logic,
  d_cosim cut back the step in which an output change arrived, the noise kept the comparator
  switching, and ngspice stepped back behind the logic's time ("time reversal in Icarus Shim
  VPI"), which voids the run. The calibration's logic now has a 1 ns output delay with steps of
  at most 1 ns.
- **Noise source at the noise bandwidth (schematic).** A random source stepping every 0.69 ns
  cost more than 5 CPU minutes a sample. One draw a clock, changing 10 ns before each rising
  edge, gives every sample of `crossing` an independent draw of the full rms.
- **A majority fault that the first logic testbench missed.** Leaving the deciding clock's vote
  out of the count passed a bench whose comparator model never sat on a threshold. The bench now
  runs 64 searches with a trial code exactly on the threshold, where each sample reads high with
  probability one half, and catches it (the planted fault `last_vote_dropped`).
- **jitter with gain control on (model, stretch, open).** 38 to 76 ps rms at 20 uA against
  15 ps. The 20 uA return with gain control on gives a tenth of the gc-off signal at the select,
  and the shaper's own floor (about 8 nV/rtHz at the gain-stage input, from its return resistors
  and gain stage) then dominates. No attempt was made, as the row is a stretch row.

- **Every calibration sample lost in a clone under /tmp/ci.qLvs.** ngspice lowercases a model
  line, so d_cosim looked for the logic under /tmp/ci.qlvs and ran without it ("Unable to open
  input file"). `cal` then never fell, and one of the 40 runs hung with both of its threads
  waiting on each other until it was killed. The chain decks were unaffected, because signoff
  copies their logic into the run folder. The calibration bench now copies the logic into its
  run folder too and names it there, and the d_cosim test runs in a folder with capitals.

## Crossed corners

`make crossed` runs every block's benches and the chain at six corners that cross the locked
ones within the specification's ranges (slow and cold at 1.26 V, fast and hot at 1.14 V, each
transistor corner against the other passive corner, and both skewed corners hot at 1.14 V).

- **Walk of 202.2 ps at ss_hot_bcs, then 154.9 ps with the delay match (open).** The 2 uA zero
  crossing had 2.94 mV/ns at the gain-stage input, against 3.77 at ss_hot, and at code 15 the
  gc-off cases alone spread 145 ps. The shorter CR of the bcs passives was first given as the
  cause, which was wrong: the differentiator handed the gain-stage input only 0.63 of its
  signal, whatever its time constant. With the new differentiator (0.88 to 0.90) the walk there
  is 149.1 ps with 3.66 mV/ns, and the rest follows the comparator's gain, which falls with the
  bcs load resistors. Before the delay
  match the walk also missed at fs_hot_low (126.8 ps) and ff_hot_low (123.8 ps), which are now
  93.1 and 96.9 ps. The cure is the slope of the walk budget, which no attempt has reached yet.
- **Input noise of 156.1 nA at ff_hot_low and 150.3 nA at ss_hot_bcs (closed).** Hot, with bcs
  feedback resistors and a lower transimpedance (3436 and 3342 Ohm). At ff_hot_low the
  first-stage NMOS loads give 47% of the output noise power, the feedback resistors 19% and
  the first-stage resistors 6%. Loads of half the width in both amplifiers took the schematic
  from 161.9 to 155.1 nA there and from 156.7 to 149.1 nA at ss_hot_bcs, too little to keep,
  because the loads sit near weak inversion where their transconductance hardly follows the
  width. Longer or degenerated loads raise the first stage's output level, which the output
  stage's tail needs at ss_cold.
  With the new differentiator's 0.75 pF on the select, and the benches loading the shaper with
  the real timing comparator, the TIA's band narrows at the fast corners and the input noise is
  148.6 nA at ff_hot_low and 143.1 nA at ss_hot_bcs, within 150 nA at all six corners. The
  ranking above also counted each device twice (TIA and replica section).
- **Input noise of 154.0 nA at ff_hot_high (closed).** At ff, 1.26 V, 100 C with bcs passives
  (extracted) the gc-off noise missed 150 nA, with 371.8 MHz of band. The locked fast corner is
  cold, and the crossed set had run the fast transistors hot only at 1.14 V, where the row
  passed by 1%. Most of the noise power lies above 300 MHz. From 1.14 to 1.26 V at ff and 100 C
  the schematic's band widens 8.6% and its noise 3.4%: the input pair's current rises 7.6%,
  because the bias mirrors' output current and the cascode bias follow the supply, and with
  both held ideal the band still rose 4.6% through the devices' output conductance. On the
  schematic every single lever traded about 1% of noise at ff_hot_high for 1% of band at ss_hot:
  narrower or longer first-stage loads, a larger Miller or feedback capacitor, a lower
  first-stage resistor, a lower output tail and a smaller branch keeper. Longer first-stage loads
  in both amplifiers also moved the first-stage level apart at ss_hot and ss_cold, and at
  ss_cold with `gc` high the operating point fell to the state with no current. Five attempts on
  the extracted cells:
  1. The TIA's output tail at 20 instead of 24 times ib gave 145.9 nA, but slowed the gc-off path
     against the gc-on one by 59 to 97 ps of group delay at 100 MHz. The walk came to 146.5 ps
     at ss_hot and 218.5 ps at ss_hot_bcs. Not kept.
  2. The same tail with the select's delay match grown from 0.4 to 1.0 pF restored the group
     delays, but slowed the gc-on edge (4.27 mV/ns at the 20 uA gc-on pulse at ss_cold), and the
     walk came to 126.9 ps at ss_cold at code 16. Not kept.
  3. Cf 66 fF and the keeper at 9.8 kOhm in the TIA, with both amplifiers' Miller branches 10%
     larger to restore the gc-on delay, gave 148.2 nA, 258.1 MHz at ss_hot and walks of 97.2 and
     86.7 ps at ss_hot and tt. The larger replica branch took the replica alone to 186.5 MHz at
     ss_hot against its 200 MHz row, and the chain at ss_cold stopped with "timestep too small"
     at 4.33 us during the start-up search. Not kept.
  4. The same Cf and keeper with only the TIA's branch enlarged, from 2.14 to 3.42 pF in three
     parts a side, which slows the combined gc-on loop and leaves the replica alone as it was.
     It met every row without mismatch at the locked corners, with 148.3 nA at ff_hot_high,
     but the third parts changed the extracted device list, so the fixed-seed mismatch draws of
     every later block changed (the second seed at ss_cold found code 3 instead of 21). One
     new die at ss_hot has more offset than the trim spans and gave 414.4 ps of walk at code
     0, and its chain at ss_cold stopped with "timestep too small" during the search. Not kept.
  5. The same Cf and keeper, the TIA's branch at 2.70 pF in two halves a side, the most that two
     of the kit's cmim can hold, so the device list and the draws stay as they were, and the
     select's delay match at 0.5 pF instead of 0.4 pF for the rest of the gc-on delay. Kept:
     148.3 nA at ff_hot_high, 278.7 MHz at ss_hot_bcs and 258.3 MHz at ss_hot, a gc-off margin
     of 60.6 deg at ff_cold, and walks of 80.8 to 107.6 ps at the locked corners and 145.1 ps
     at ss_hot_bcs (clean-clone CI run of e44232c and `signoff sim benches/crossed.toml`).
- **Chain stopped at ss_cold_high (open).** With the new trim DAC the chain at ss, 1.26 V and
  -20 C with wcs passives stopped with "timestep too small" at 4.33 us, during the start-up
  search, as it once did at ss_cold with 0.22 pF of delay capacitance (Chain section). While a
  trim bit changes, both steering switches of the bit can be off at once, so its current sources
  drive a floating node. The steering gates want make-before-break drive. Not yet tried.
- **Chain at ff_cold_wcs did not finish (open).** In the first `make crossed` run it ran at low
  priority beside a CI run and passed signoff's time limit. Run again at normal priority, it had
  not finished after 25 CPU minutes, more than twice the ff_cold chain, and was stopped. Its log
  shows only the initial transient solution, so where the time went was not found. With the
  present TIA the `startup` bench at ff_cold_wcs, which starts like the chain (supply ramp, `cal` high,
  trim code 16), also ran for over 20 CPU minutes, against 36 s at ff_cold. Cut into shorter
  runs, it reached 0.9 us in 18 s and 1.12 us in 161 s: after the ramp `crossing` toggled rail
  to rail 55 times in 90 ns with the shaper's outputs shorted and equal, and the time step fell
  to about 27 ps. At this corner the half-LSB shift of `cal` at code 16 leaves the timing
  comparator so close to its trip that its output chatters. The search tolerates chatter, since
  it takes a majority of 31 samples, but the simulation crawls. Not yet fixed; hysteresis in
  the comparator's last stage is the first candidate, at a cost in residual offset that has not
  been sized.
