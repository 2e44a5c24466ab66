# Odiris

Odiris is the receiver front end of a pulsed time-of-flight LIDAR level sensor in IHP SG13G2.
A photodiode current pulse flows into `pd` (the diode's anode at `pd`, its cathode at a quiet
supply above it), and one rising edge leaves at `stop` for an off-chip TDC. Current out of `pd`
times the wrong lobe, and small returns then give no stop. The pulse is timed at the zero crossing of its CR-differentiated copy, so the
edge does not move with amplitude while the chain stays linear. A replica of the TIA in
parallel at the input takes nine tenths of the current when gain control is on, which folds
the 40 dB input range (2 to 200 uA) into 20 dB (8 to 80 mV). With gain control on, the timing
and arming paths read the replica's outputs through an output select, because the replica's
output carries only a tenth of the two amplifiers' difference. After every reset a start-up
search in SystemVerilog (`rtl/offset_search.sv`) trims the timing comparator's offset.

```
            +-------+ outp/outn  +--------+ selp/seln +--------+ shp/shn +-----------+ crossing +-------+
  pd ---+---|  tia  |----------->| output |---------->| shaper |-------->|  timing   |--------->| stop  |--> stop
 0.35 pF|   | 4k    |      +---->| select |     |     | CR + A |         | comparator|          | latch |
        |   +-------+      |     +---^----+     |     +--------+         | 5-bit DAC |   arm    +-------+
        |   +-------+      |         gc         |      ^ trimp/trimn <---+-----------+   +--->  ^   ^ rearm
        +---|replica|------+ routp/routn        +--> arming comparator (AC coupled,       |
            |444, gc|                                threshold V(arm_th)/50) -------------+
            +-------+
   bias: iref --> one mirrored current per block and the shaper reference
```

## Quick start

```
make chain    # whole chain at typical: the start-up search, every case, its stop time and the walk
make test     # pytest, then signoff run on every configuration in signoff/
```

Both commands install the Python packages they need (numpy, scipy, pytest, matplotlib) first,
and build the drawn cells (`make layout`) and the logic for d_cosim (`make cosim`) before they
simulate. The machine must have ngspice 45 with its Icarus bridge (`ivlng.vpi`), Icarus Verilog,
Magic, KLayout with its Python module (`$PYTHON_EXE`), Yosys, OpenROAD with the flow scripts in
`$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off
command, which runs every bench at every corner and holds
each figure to the specification. Only a run whose last line reads `SIGNOFF PASS` is signed
off. Until then its last line is `SIGNOFF OPEN`, and `signoff/pending` lists every row that is
not met and every part that is not built, each with its reason.

## Status

`doc/datasheet.md` gives every row at every corner with its view and the run that made it, and
the main curves. In short, on the committed tree:

- Every binding row of the specification is met at the four locked corners. The walk is 84.7,
  95.5, 107.6 and 80.4 ps at tt, ss_hot, ss_cold and ff_cold (limit 120), and the input noise
  125.0, 120.1, 108.5 and 132.1 nA (limit 150).
- The differentiator hands the gain-stage input 0.88 to 0.90 of its signal (project row, at
  least 0.85), and the zero-crossing slope there is 4.03 to 5.85 mV/ns.
- The offset after the start-up search is at most 0.229 mV over 10 seeds at every corner
  (limit 0.3), and the model's walk agrees with the transistors within 11.5 ps at tt (limit 20).
- The logic's testbench, reset test and flow rows are met: no failed check in 136 searches,
  11.15 ns of setup and 0.087 ns of hold slack after routing, no route violation.
- Only a zero crossing after `arm` can set `stop`. The stop latch's testbench holds it at every
  corner, and `make noisy-chain` runs the whole circuit with seeded noise sized from `.noise`
  (no early, missed or extra stop in 40 noisy windows of every stop case at ss_hot and 10 at tt,
  run before the new differentiator and not yet repeated on this tree).
- Of the project's own rows, the gc-on noise (520.8 nA at ff_cold, limit 500), the arming
  threshold's tracking under mismatch (17 of 40 seeds over 15%) and the walk under mismatch
  (134.9 ps in one of four seeds at ss_cold) are missed.
- Of the stretch rows, the gc-off jitter is met (at most 9.50 ps, model), and the gc-on jitter
  (31 to 63 ps), the 60 ps walk and the 5.5 mV/ns slope (met at ff_cold only, 0.14 short at
  tt) are missed.
- At the crossed corners below, the walk misses at ss_hot_bcs (144.7 ps), the chain at
  ss_cold_high stopped during the start-up search, and the chain at ff_cold_wcs did not finish.
  The input noise meets 150 nA at all seven, at most 148.3 nA at ff, 1.26 V and 100 C.

`signoff/pending` lists the missed rows with their best figures. The gc-on noise and the arming
threshold have at least three recorded attempts each in `doc/failures.md`. The walk under
mismatch and at ss_hot_bcs have fewer. The clean-clone CI run (`.ci/run`) of commit 5e4c74a,
whose circuits and benches are those of this tree, passed in 18.7 minutes on 8 cores with
nothing beside it (the spec rows 15.1 minutes of it), within the 30 minutes that CI should
take; earlier runs of the same benches took up to 27.7 minutes. The chains, the mismatch
chains and the calibration samples take most of the time.

## How it works

- `tia`: pseudo-differential cascoded PMOS first stage, NMOS output stage, Miller compensation
  with a 2.56 kOhm nulling resistor, 4.07 kOhm rppd feedback with 66 fF, two common-mode loops
  and the 0.35 pF balancing capacitor on `inn`. With `gc` high a second Miller branch (2.70 pF
  through a 120/60 um transmission gate, with a 9.8 kOhm keeper that holds it at the first-stage
  level while it is off) lowers the gain above the input node's pole and leaves the DC gain
  alone, so the gc-on loop keeps the gc-off loop gain and crossover. The feedback capacitor and
  the keeper, which also damps the gc-off loop, narrow the band at the fast corners, where most
  of the input noise lies above 300 MHz. They also slow the gc-off response, and the TIA's
  branch, larger than the replica's, and the select's delay match slow the gc-on response to
  match it.
- `replica`: the same first stage, a switched Miller branch of 2.14 pF, 444 Ohm feedback (400 Ohm
  of rppd and the on-resistance of an 80/160 um switch on its output side) with 0.54 pF, and an
  output stage sized for that feedback, the output select, the CR and the arming input. With
  `gc` low the feedback is open and a shunt of about 2 x 444 Ohm keeps the output linear. A 15
  fF capacitor from the opposite output onto each switch node cancels the off switch's
  drain-source wiring, which the disabled replica's open-loop gain would otherwise multiply onto
  `pd`.
- `output_select`: two matched pairs of 64 um transmission gates, the TIA side on with `gc` low
  and the replica side with `gc` high, about 95 Ohm each at tt. Both carry the CR current in
  their own setting, so one CR pair, one return pair and one trim entry serve both. With `gc`
  high a 0.5 pF cap_cmim from each output to vss, through its own NMOS switch, delays the
  replica's signal behind the gates. Without it the gc-on stop edges came ahead of the gc-off
  edges of the same select signal at every corner, which the group delays at 100 MHz did not
  show. This is a passive RC after the amplifiers, which the plan ruled out as a delay
  equaliser because it cannot track their corners. It holds here because most of the lead it
  balances is common to both amplifiers. The rest comes from the TIA's larger Cf and smaller
  keeper, and the chain measures what is left of both as walk.
- `shaper`: 0.75 pF cap_cmim and 0.88 kOhm rppd (about 0.66 ns) straight into a resistively
  loaded 24/0.3 um NMOS gain stage, with no switch in the signal path. About 90 fF remains on
  each gain-stage input, so the input gets 0.88 to 0.90 of the differentiated signal. During
  `cal` a transmission gate shorts the two select outputs ahead of the capacitors, so the I R
  trim acts through the same resistors in calibration and operation.
- `timing_comparator`: eight resistor-loaded stages, a weak cross-coupled stage with no
  hysteresis, a mirror converter and a CMOS output. The 31-unit current DAC (0.25 uA a unit)
  steers each bit into one of the shaper's return resistors, so the LSB (0.41 to 0.49 mV)
  spreads only with rppd. An on steering switch has its gate at a bias one Vsg below the
  supply instead of at ground, so it runs saturated and hides its bit node's capacitance from
  the gain-stage input.
- `arming_comparator`: a small PMOS preamp on each select output (22 fF of load), a first AC
  coupling (about 29 ns at tt), two resistor-loaded NMOS gain stages whose tails come half from
  `ib` and half from a constant-gm bias on the same rppd as their loads, a second AC coupling
  (about 32 ns) whose bias sets the threshold from an rppd ratio, two resistor-loaded PMOS
  decision stages, a diode-loaded converter and a current comparator.
- `stop_latch`: arm latch cleared about 1 ns after `arm` falls unless `stop` is set, and a
  flip-flop clocked by `crossing` delayed by 0.9 to 1.4 ns, which gives the arming comparator
  time at the smallest pulses. The delay is common to every amplitude. The flip-flop takes
  `arm` only while the undelayed `crossing` is low. After a true zero crossing the second lobe
  holds `crossing` low past the delayed edge, while a noise fall of the idle `crossing` just
  before the first lobe reaches the flip-flop when the lobe holds `crossing` high, so it can
  never set `stop`.
- `bias`: one 50 uA PMOS output for each block, and the shaper reference at two thirds of the
  supply.

The loop benches open every feedback loop on a wire. The TIA and replica bring the input
ends of their feedback networks (`fbp`, `fbn`) and each common-mode loop (`cmo`, `cmi`) out
as port pairs, which `cells/odiris.spice` joins.

## Start-up logic

`rtl/offset_search.sv` runs once after every reset on a 50 MHz clock. It holds `cal` high, waits
128 clocks (2.56 us) for the front end to settle, then decides the five trim bits from the MSB.
Each trial code is held for 8 clocks, and a majority of 31 samples of `crossing`, taken through
two flip-flops, keeps the bit when most are high. The search takes 323 clocks (6.46 us) and
ends with `cal` low and `done` high. `trim_override` puts `trim_value` on `trim` at any time,
for production test.

The code holds near the temperature at which the search ran. Under mismatch the untrimmed
offset of the gain stage and the timing comparator drifts with temperature, so the system
repeats the search (a reset, with `rearm` high) after the die temperature has moved.

- `make rtl` (bench `rtl`) runs the Icarus testbench `benches/offset_search_tb.sv`. A comparator
  model drives `crossing` from an offset in LSB, the half-LSB shift while `cal` is high and the
  code on `trim`, with random delays, 0.3 LSB rms of decision noise in part of the searches, and
  trial codes exactly on the threshold. A reference model in the bench predicts `trim`, `cal`
  and `done` after every clock. It also checks the override both ways, resets during a search,
  and unknown outputs at every clock.
- `make flow` (bench `flow`) takes the logic through the kit's stock OpenROAD flow
  (`flow/config.mk`, `flow/offset_search.sdc`) on two cores, then times the routed design with
  OpenSTA at the slow and fast Liberty corners, one at a time, with the extracted parasitics
  and a 5% derate. `crossing` and `rst_n` are false paths. `odiris/flow_report.py` reads the
  slacks and the router's violation count and fails on any missing figure.
- The benches run the same RTL inside ngspice through d_cosim (`benches/cosim.sp`,
  `benches/offset_search_cosim.sv`, built by `make cosim`). The 50 MHz clock stays inside
  Icarus, because an analog clock source would put a breakpoint on every edge. `crossing`
  enters through an `adc_bridge` with equal thresholds, and `trim` and `cal` leave through
  `dac_bridge`s with 0.1 ns edges into the pins' 1 kOhm source resistors.

## Model

`odiris/model.py` predicts every stop time from block runs that the `model` bench makes at each
corner: the front end and differentiator fitted to AC runs of the whole circuit, the
comparator's delay against input slope and the latch delay from short transients of the timing
path, the LSB from DC trips, the front end's compression from one large pulse in each setting,
and the noise from `.noise`. It prints the walk for both residual signs and the jitter at
20 uA, which is an estimate from `.noise` and the edge slope because ngspice's devices are
silent in a transient. `model_check` runs the six stop cases on the transistors at trim code 16
at tt and compares the walks. The datasheet gives the equations.

## Layout

The TIA and the replica are drawn in Magic Tcl from the kit's device generators
(`layout/tia.tcl`, `layout/replica.tcl`, with the row, channel and trunk helpers that both use
in `layout/rows.tcl`). Devices sit in rows of matched units. The input pairs and output stages
are two-row common centroids, and the loads, cascodes, feedback resistors and switches are
interdigitated. Every terminal rises to a channel of Metal4 tracks, and nets that leave a
channel run on Metal3 trunks beside the rows. Tracks of complementary nets are never adjacent,
and amplifier and switch devices are contacted over a quarter of each finger, which cuts
their drain-to-source wiring capacitance. `make layout` builds both GDS files in
`build/layout/` and adds the EXTBlock layer over each rppd, which Magic does not write.
`make layout-png` draws the pictures below.

| cell | size (um) | area (um2) | extracted wiring (fF) | own rows on the extraction |
|---|---|---|---|---|
| `tia` | 80.0 x 221.4 | 17716 | 693 | transimpedance 3515 to 4263 Ohm, bandwidth 317 to 515 MHz (`tia_alone`) |
| `replica` | 92.3 x 285.1 | 26319 | 1037 | gc-on transimpedance 366 to 496 Ohm (444 Ohm within 20%), bandwidth 201 to 368 MHz (`replica_alone`) |

Figures from `signoff run signoff/tia.toml` and `signoff run signoff/replica.toml` in the same
tree, ranges over the four corners. Both end in `SIGNOFF PASS`: DRC clean, LVS matched, each
planted fault caught.

signoff's DRC runs the kit's KLayout deck, which misses the wide-metal spacing rules (M1.e,
M1.f, Mn.e and Mn.f) where two wide lines face each other: it passes two 30 um Metal5 plates
0.4 um apart, where M5.f wants 0.6 um. `layout/wide_space.drc` checks these rules as a space
with the parallel-run limit, and `tests/test_wide_space.py` runs it on both cells and on drawn
cases with known answers; it finds no place in either cell. The MIM capacitors beside the rows
are stacked with their Metal5 plates 0.6 um apart.

`signoff/tia.toml` and `signoff/replica.toml` hold each drawn cell to DRC, LVS and its own
bench on its extraction, and plant one LVS fault each. `signoff/odiris.toml` simulates both
on their extractions (capacitance only). The other blocks and the top level are not drawn,
and the wires between blocks keep their estimated loads in `cells/odiris.spice`.

![TIA layout](doc/tia_layout.png) ![Replica layout](doc/replica_layout.png)

## Benches

| bench | what it runs |
|---|---|
| `tia_ac` | AC of the front end with the output select, shaper, timing comparator and arming comparator as load, both gain settings: transimpedance and bandwidth with the disabled replica and alone, gc-on figures at the select's output, replica share at 10 and 300 MHz, group delay in both settings, select on-resistances |
| `tia_noise` | .noise to 1 GHz: gain control off at the TIA output (with and without the replica), on at the select's output, and the feedback resistors' own floor |
| `loop_tia`, `loop_replica` | Tian's double injection on every differential and common-mode loop, both settings, with each setting's margin and crossover |
| `offset_gc_on` | operating point with gain control on, differential offset at the select's output, 10 mismatch samples a corner |
| `trim` | trip point of shaper and timing comparator at all 32 codes, and with `cal` high |
| `calibration` | shaper, timing comparator, bias and the start-up logic under mismatch, 10 samples a corner (below) |
| `calibration_noisy` | the same at tt with the gain-stage input's own noise, 4 samples |
| `arm_threshold` | arming threshold referred to the TIA output for 1.5 ns pulses at V(arm_th) of 0.1, 0.2 and 0.3 V, against the TIA peaks of the 0.5 and 2 uA pulses, 10 mismatch samples a corner |
| `startup` | whole circuit from a 1 us supply ramp |
| `power` | whole circuit idle with gain control on |
| `chain` | whole circuit and the start-up logic from the supply ramp through every pulse case (below) |
| `mismatch_chain` | the chain up to the cases at the code found, 4 mismatch samples at ss_hot and ss_cold |
| `model`, `model_check` | the model's block runs and its figures at every corner; the model against the transistors at tt |
| `rtl`, `flow` | the logic's testbench in Icarus; its OpenROAD flow and timing |
| `latch` | the stop latch alone through its arm, clear, late-arm and noise-edge sequences at every corner (row `latch_function`) |
| `timing`, `arming` | the timing path and the arming comparator alone (no row reads them) |
| `noisy_chain` (`benches/noisy.toml`) | the whole circuit and the start-up logic with seeded noise sized from `.noise`, 40 windows of every stop case at tt and ss_hot (`make noisy-chain`), or 200 at tt (`make noisy-chain-long`), outside CI |
| `tia_alone`, `replica_alone` | each drawn cell alone on its extraction, for its own configuration |

The chain starts from the 1 us supply ramp and releases `rst_n` at its end. The start-up search
sets the code in 6.45 us while `cal` holds the latches clear, and every pulse case then runs at
that code: 2, 6.3 and 20 uA with gain control off, 0.5 uA, no pulse, and a 1.1 uA pulse near
the arming threshold followed by a 0.4 uA disturbance (a stop on time or none); 20, 63 and
200 uA with it on, and no pulse before and after `gc` falls again. The six stop cases then run
again at codes 15 and 16, loaded through `trim_override`, whose residual offsets are half an LSB
of opposite sign. `gc` changes inside the run with `rearm` held for 300 ns after.
`python3 -m odiris.chain` times the stop edges from the waveforms: the delay of each stop from
its own pulse's start (extrapolated from the 10 and 90% points of the pulse edge),
`stop_errors` (missed, doubled or unwanted stops, and any stop while `cal` is high), `walk_ps`
(the worst of the three segments' latest minus earliest stop, each segment timed only against
itself), `arm_margin_ps` and `slope_mv_per_ns` (the smallest zero-crossing slope at the
gain-stage input among the cases that must stop). Breakpoints every 160 ps limit the time
step inside the pulse windows, and 5 ns elsewhere. Halving the breakpoint spacing moved the
walk at tt by 0.7 ps (116.1 to 115.4 ps), and halving both from 80 ps and 5 ns by 0.3 ps. The
two chain decks use KLU and keep ngspice's default truncation tolerance (`xtrtol=7`), which
ngspice would otherwise cut to 1 for a deck with XSPICE devices. Against trtol 1 the walk moved
by 0.4 ps at tt and 0.1 ps on a mismatch seed at ss_hot, but by 2.5 ps at ss_cold (120.4 against
117.9 ps), so the chain's walk is known to about 2.5 ps. `make step-check` repeats the halving.

`python3 -m odiris.calibration` runs the start-up logic through d_cosim on the transistors of
the shaper, timing comparator and bias with their mismatch draw, the gain-stage input shorted.
It measures the offset before trim (the mean of the trips at codes 15 and 16), reads the code
that the logic left on the trim pins, and measures the trip left at that code with `cal` low
(`offset_after_mv`). With `--noisy` it first sizes the gain-stage input's own noise from a
`.noise` run of the same blocks (about 0.22 mV rms), then adds it as a seeded random source
drawn once a clock, so every sample of `crossing` sees an independent draw, and shows that the
majority of 31 samples holds the residual in those searches. A trial whose trip lies close to
zero can still go the wrong way under noise, and the search then ends one code off.

## Crossed corners

The four locked corners keep process, supply and temperature in step. `make crossed` runs
every block's benches and the chain, outside CI, at seven corners that cross them within the
specification's ranges (`benches/crossed.toml`). The figures below come from three
`signoff sim benches/crossed.toml` runs of the circuits and layouts of this tree: every block
bench but `startup` at all seven corners, `startup` at all but ff_cold_wcs, and the chain at
all but ss_cold_high and ff_cold_wcs. Those two chains were not run again on this tree; their
entries come from the run of the previous front end, whose trim DAC is the same. `startup` at
ff_cold_wcs comes from a run of the present circuits with the capacitors beside the rows
stacked 0.2 um closer. The TIA and replica are extracted and every other block
is on its schematic.

| corner | process, supply, temperature, passives | walk (ps) | input noise (nA) | bandwidth (MHz) | smallest margin (deg) | stop errors |
|---|---|---|---|---|---|---|
| `ss_cold_high` | ss, 1.26 V, -20 C, wcs | **stopped** | 112.1 | 335.6 | 66.1 | **stopped** |
| `ff_hot_low` | ff, 1.14 V, 100 C, bcs | 95.2 | 143.5 | 327.4 | 65.2 | 0 |
| `ff_hot_high` | ff, 1.26 V, 100 C, bcs | 77.3 | 148.3 | 354.1 | 63.7 | 0 |
| `ss_hot_bcs` | ss, 1.14 V, 100 C, bcs | **144.7** | 138.5 | 278.6 | 67.9 | 0 |
| `ff_cold_wcs` | ff, 1.26 V, -20 C, wcs | **not finished** | 113.5 | 367.0 | 66.8 | **not finished** |
| `sf_hot_low` | sf, 1.14 V, 100 C, typical | 83.9 | 130.8 | 292.5 | 67.3 | 0 |
| `fs_hot_low` | fs, 1.14 V, 100 C, typical | 89.7 | 129.6 | 285.4 | 67.4 | 0 |

Transimpedance (3328 to 4299 Ohm), power, trim range (at least 6.26 mV) and every loop margin
hold at all seven. The front end settles within 8.8 ns of the ramp's end at six of them. At
ff_cold_wcs the `startup` run had not finished after signoff's 30 minutes: after the ramp,
with `cal` high at code 16, `crossing` chatters and the time step falls to about 27 ps
(failure notes). The input noise meets 150 nA at all seven, by 1.7 nA at ff_hot_high, where
the 1.26 V supply raises the input pair's current and widens the band. The walk at ss_hot_bcs
stays over 120 ps. With low-value load resistors the shaper's gain stage and the comparator's
first stages lose about half their gain, and the model puts 83 ps of the walk in the
comparator's overdrive delay between the 2 and 20 uA slopes and 55 ps in half an LSB of residual
(model run of the previous front end). At ss_cold_high the chain stopped at 4.33 us with
"timestep too small", during the start-up search. It is the failure seen once before at ss_cold
(failure notes): while a trim bit changes, both steering switches of the bit can be off at once
and its current sources drive a floating node. The chain at ff_cold_wcs ran out of signoff's
time limit beside a CI run, and run again alone it had not finished after 25 CPU minutes, more
than twice the ff_cold chain. It starts as the `startup` run does, with `cal` high at code 16.
The misses are in `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one subcircuit a file; `odiris.spice` wires them |
| `rtl/` | the start-up offset search in SystemVerilog |
| `benches/` | ngspice decks, the logic's testbench and its d_cosim wrapper; `chain_stimulus.sp` and `mismatch_chain_stimulus.sp` are generated by `make stimulus` |
| `flow/` | the logic's OpenROAD flow configuration, constraints and script |
| `layout/` | Magic Tcl scripts of the drawn cells, the EXTBlock post step, the wide-metal spacing check and the picture script |
| `odiris/` | edge timing, the chain, start-up and step checks, the calibration, the model and its benches, the flow report reader, the datasheet plots, and the ngspice runner |
| `tests/` | pytest; `cases/` holds the inputs written for the tests, `faults/` the planted faults |
| `signoff/` | the sign-off configurations, the locked limits and `pending` |
| `doc/` | `datasheet.md` with its curves (`make plots` after a signoff run), `design_review.rst`, `failures.md` and the layout pictures |
