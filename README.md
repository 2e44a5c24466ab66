# Odiris

Odiris is the receiver front end of a pulsed time-of-flight LIDAR level sensor in IHP SG13G2.
A photodiode current pulse enters at `pd`, and one rising edge leaves at `stop` for an
off-chip TDC. The pulse is timed at the zero crossing of its CR-differentiated copy, so the
edge does not move with amplitude while the chain stays linear. A replica of the TIA in
parallel at the input takes nine tenths of the current when gain control is on, which folds
the 40 dB input range (2 to 200 uA) into 20 dB (8 to 80 mV). With gain control on, the timing
and arming paths read the replica's outputs through an output select, because the replica's
output carries only a tenth of the two amplifiers' difference.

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
make chain    # whole chain at typical: every case, its stop time, the walk and the arming margin
make test     # pytest, then signoff run on every configuration in signoff/
```

Both commands install the Python packages they need (numpy, scipy, pytest) first and build
the drawn cells (`make layout`) before they simulate. The machine must have ngspice 45, Magic,
KLayout with its Python module (`$PYTHON_EXE`), the IHP SG13G2 kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off command, which runs every bench at every corner and holds
each figure to the specification. Only a run whose last line reads `SIGNOFF PASS` is signed
off. Until then its last line is `SIGNOFF OPEN`, and `signoff/pending` lists every row that is
not met and every part that is not built, each with its reason.

## Results

Figures from `signoff run signoff/odiris.toml` on the tree as committed, 2026-12-20. The TIA
and the replica are simulated on their extracted layouts (capacitance only), and every other
block on its schematic with junction areas and the estimated wire loads of `cells/odiris.spice`.
Mismatch rows give the range over 10 fixed-seed samples a corner. The limits are the
specification's, except the rows marked as the project's own.

| row | limit | tt | ss_hot | ss_cold | ff_cold | bench | status |
|---|---|---|---|---|---|---|---|
| transimpedance (Ohm) | 3200 to 4800 | 3848 | 4208 | 4237 | 3487 | `tia_ac` | met |
| bandwidth (MHz) | at least 250 | 370.2 | 287.5 | 344.0 | 458.6 | `tia_ac` | met |
| input noise, gc off (nA) | at most 150 | 136.2 | 130.2 | 118.1 | 144.6 | `tia_noise` | met |
| TIA phase margin, worse setting (deg) | at least 55 | 61.7 | 66.5 | 63.5 | 57.4 | `loop_tia` | met |
| TIA common-mode margin (deg) | at least 55 | 94.3 | 97.2 | 94.8 | 93.1 | `loop_tia` | met |
| replica phase margin, gc on (deg) | at least 55 | 84.2 | 87.0 | 89.5 | 79.3 | `loop_replica` | met |
| replica common-mode margin (deg) | at least 55 | 77.9 | 78.1 | 77.9 | 77.9 | `loop_replica` | met |
| start-up settling (ns) | at most 1000 | 181.7 | 276.5 | 253.3 | 102.6 | `startup` | met |
| stop errors | 0 | 0 | 0 | 0 | 0 | `chain` | met |
| walk (ps) | at most 120 | 115.1 | 127.0 | 118.2 | 96.3 | `chain` | missed at ss_hot |
| walk, stretch (ps) | at most 60 | 115.1 | 127.0 | 118.2 | 96.3 | `chain` | missed (stretch) |
| power, gc on (mW) | at most 18 | 13.06 | | | | `power` | met |
| trim range (mV) | at least 6 | 6.95 | 7.56 | 7.37 | 6.39 | `trim` | met |
| offset before trim (mV) | reported | -0.43 to 3.29 | -0.69 to 3.01 | -0.42 to 3.53 | -0.40 to 3.40 | `calibration` | reported |
| offset after calibration (mV) | at most 0.3 | | | | | `calibration` | waits for the search logic |
| model agreement (ps) | at most 20 | | | | | `model_check` | not built |
| noise, gc on, project (nA) | at most 500 | 516.0 | 498.1 | 432.6 | 539.8 | `tia_noise` | missed at tt and ff_cold |
| offset at the select, gc on, project (mV) | at most 20 | 0.89 to 14.6 | 0.43 to 12.4 | 0.54 to 16.5 | 1.17 to 15.8 | `offset_gc_on` | met |
| search residual, project (mV) | at most 0.29 | 0.003 to 0.205 | 0.015 to 0.194 | 0.008 to 0.173 | 0.046 to 0.196 | `calibration` | met |
| arming tracking, project (%) | at most 15 | 5.0 to 41.6 | 2.9 to 44.2 | 6.2 to 35.1 | 3.2 to 38.0 | `arm_threshold` | missed under mismatch |
| arming margin to 0.5 uA, project (mV) | at least 1 | 1.21 to 2.56 | 1.13 to 2.43 | 1.15 to 2.42 | 1.38 to 2.79 | `arm_threshold` | met |
| arming margin to 2 uA, project (mV) | at least 1 | 3.48 to 4.78 | 3.60 to 4.87 | 4.15 to 5.34 | 3.03 to 4.35 | `arm_threshold` | met |
| slope at the gain-stage input, stretch (mV/ns) | at least 5.5 | 4.14 | 3.16 | 3.69 | 4.81 | `chain` | missed (stretch) |

The replica is transparent when disabled: the TIA alone and with the disabled replica give
3844 and 3848 Ohm at tt, 477 and 370 MHz, and 125.0 and 136.2 nA of input noise (`tia_ac`,
`tia_noise`). The disabled replica costs 22% of the bandwidth through its input capacitance
and the coupling of its open feedback switch, and adds 19% to the noise power. With gain control on,
the noise at the select's output, 432.6 to 539.8 nA, stands beside the 264 to 321 nA that both
sides' 444 Ohm and 4.07 kOhm feedback resistors give alone (`noise_floor_gc_on_na`). It was 1.7
to 2.3 uA while the timing path read the TIA.

Other figures from the same run:

| figure | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|
| replica share at 10 / 300 MHz | 0.901 / 0.917 | 0.898 / 0.910 | 0.895 / 0.918 | 0.905 / 0.920 | `tia_ac` |
| ten times the gc-on transimpedance (Ohm) | 3795 | 4300 | 4432 | 3309 | `tia_ac` |
| group delay gc on minus gc off at the select (ps) | -9.2 | -75.0 | -31.0 | +24.6 | `tia_ac` |
| select on-resistance TIA / replica side (Ohm) | 95.3 / 94.2 | 120.6 / 123.7 | 122.4 / 125.1 | 59.2 / 58.6 | `tia_ac` |
| bandwidth with gc on at the select (MHz) | 314.6 | 232.7 | 253.9 | 427.7 | `tia_ac` |
| TIA loop, gc off: margin (deg) at crossover (MHz) | 61.7 at 274 | 66.5 at 216 | 63.5 at 266 | 57.4 at 332 | `loop_tia` |
| TIA loop, gc on: margin (deg) at crossover (MHz) | 77.7 at 285 | 80.2 at 211 | 83.0 at 256 | 73.1 at 365 | `loop_tia` |
| arming margin ahead of the sampled edge (ps) | 1522 | 2105 | 2031 | 1152 | `chain` |

The walk misses only at ss_hot. There the gc-on pulses come 75 ps ahead of the gc-off ones in
the TIA, and half an LSB of residual offset moves the smallest pulses by about 75 ps, because
the zero crossing at the gain-stage input is only 3.16 mV/ns steep. The gc-on noise misses at
tt and ff_cold, where the replica's own input pair and first-stage loads dominate. The arming
threshold tracks V(arm_th)/50 within 2.7 to 6.7% without mismatch, but its offset (about
0.45 mV sigma at the TIA output) is too large for 15% at V(arm_th) = 0.1 V. The failure notes
record every attempt. A chain run takes 10 to 16 CPU minutes with the TIA and replica extracted.

## Pins

| pin | direction | function |
|---|---|---|
| `pd` | in | photodiode current; current into the pin makes `outp - outn` of the TIA positive |
| `vdd`, `vss` | supply | 1.14 to 1.26 V |
| `iref` | in | 50 uA reference current from the system |
| `gc` | in | gain control; high enables the replica, which takes nine tenths of the input current, and hands the replica's outputs to the timing and arming paths |
| `arm_th` | in | arming threshold, V(arm_th)/50 at the TIA output (0.2 V gives 4 mV) |
| `rearm` | in | level; high holds the arm latch and `stop` clear |
| `cal` | in | level; high puts the shaper and timing comparator into calibration and holds the latches clear |
| `trim0` to `trim4` | in | offset-binary trim code of the timing comparator, `trim4` is the MSB; a higher code raises the trip point |
| `crossing` | out | timing comparator output, falls at the zero crossing |
| `stop` | out | rises once for each armed zero crossing; drives 1 pF |

The system must hold `rearm` high while `gc` changes and for 300 ns after, and it must
release the search logic's reset only once the supply is in range. While `cal` is high, one
extra trim unit lowers the trip point by half an LSB, so a search that ends on the largest
code whose calibration trip lies below zero leaves the operating trip within half an LSB.

## How it works

- `tia`: pseudo-differential cascoded PMOS first stage, NMOS output stage, Miller compensation
  with a 2.56 kOhm nulling resistor, 4.07 kOhm rppd feedback with 60 fF, two common-mode loops
  and the 0.35 pF balancing capacitor on `inn`. With `gc` high a second Miller branch (2.14 pF
  through a 120/60 um transmission gate, with a 14 kOhm keeper that holds it at the first-stage
  level while it is off) lowers the gain above the input node's pole and leaves the DC gain
  alone, so the gc-on loop keeps the gc-off loop gain and crossover.
- `replica`: the same first stage and the same switched Miller branch, 444 Ohm feedback (400 Ohm
  of rppd and the on-resistance of an 80/160 um switch on its output side) with 0.54 pF, and an
  output stage sized for that feedback, the output select, the CR and the arming input. With
  `gc` low the feedback is open and a shunt of about 2 x 444 Ohm keeps the output linear. A 15
  fF capacitor from the opposite output onto each switch node cancels the off switch's
  drain-source wiring, which the disabled replica's open-loop gain would otherwise multiply onto
  `pd`.
- `output_select`: two matched pairs of 64 um transmission gates, the TIA side on with `gc` low
  and the replica side with `gc` high, about 95 Ohm each at tt. Both carry the CR current in
  their own setting, so their delay cancels between the settings, and one CR pair, one return
  pair and one trim entry serve both.
- `shaper`: 0.45 pF cap_cmim and 1.46 kOhm rppd (about 0.66 ns) into a resistively loaded NMOS
  gain stage. During `cal` series switches part the gain stage from the capacitors, so the I R
  trim acts alike in calibration and operation.
- `timing_comparator`: eight resistor-loaded stages, a weak cross-coupled stage with no
  hysteresis, a mirror converter and a CMOS output. The 31-unit current DAC (0.15 uA a unit)
  steers each bit into one of the shaper's return resistors, so the LSB (0.45 mV) spreads only
  with rppd.
- `arming_comparator`: a small PMOS preamp on each select output (22 fF of load), a first AC
  coupling (about 29 ns at tt), two resistor-loaded NMOS gain stages whose tails come half from
  `ib` and half from a constant-gm bias on the same rppd as their loads, a second AC coupling
  (about 32 ns) whose bias sets the threshold from an rppd ratio, two resistor-loaded PMOS
  decision stages, a diode-loaded converter and a current comparator.
- `stop_latch`: arm latch cleared about 1 ns after `arm` falls unless `stop` is set, and a
  flip-flop clocked by `crossing` delayed by about 1 ns, which gives the arming comparator time
  at the smallest pulses. The delay is common to every amplitude.
- `bias`: one 50 uA PMOS output for each block, and the shaper reference at two thirds of the
  supply.

The loop benches open every feedback loop on a wire. The TIA and replica bring the input
ends of their feedback networks (`fbp`, `fbn`) and each common-mode loop (`cmo`, `cmi`) out
as port pairs, which `cells/odiris.spice` joins.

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
| `tia` | 80.0 x 223.3 | 17868 | 686 | transimpedance 3515 to 4263 Ohm, bandwidth 361 to 592 MHz (`tia_alone`) |
| `replica` | 92.3 x 285.1 | 26319 | 1038 | gc-on transimpedance 366 to 496 Ohm (444 Ohm within 20%), bandwidth 202 to 368 MHz (`replica_alone`) |

Figures from `signoff run signoff/tia.toml` and `signoff run signoff/replica.toml` in the same
tree, ranges over the four corners. Both end in `SIGNOFF PASS`: DRC clean, LVS matched, each
planted fault caught.

`signoff/tia.toml` and `signoff/replica.toml` hold each drawn cell to DRC, LVS and its own
bench on its extraction, and plant one LVS fault each. `signoff/odiris.toml` simulates both
on their extractions (capacitance only). The other blocks and the top level are not drawn,
and the wires between blocks keep their estimated loads in `cells/odiris.spice`.

![TIA layout](doc/tia_layout.png) ![Replica layout](doc/replica_layout.png)

## Benches

| bench | what it runs |
|---|---|
| `tia_ac` | AC of the front end with the output select, shaper and arming comparator as load, both gain settings: transimpedance and bandwidth with the disabled replica and alone, gc-on figures at the select's output, replica share at 10 and 300 MHz, group delay in both settings, select on-resistances |
| `tia_noise` | .noise to 1 GHz: gain control off at the TIA output (with and without the replica), on at the select's output, and the feedback resistors' own floor |
| `loop_tia`, `loop_replica` | Tian's double injection on every differential and common-mode loop, both settings, with each setting's margin and crossover |
| `offset_gc_on` | operating point with gain control on, differential offset at the select's output, 10 mismatch samples a corner |
| `trim` | trip point of shaper and timing comparator at all 32 codes, and with `cal` high |
| `calibration` | shaper, timing comparator and bias under mismatch: offset before trim, and the start-up search run in Python on the transistors (below) |
| `arm_threshold` | arming threshold referred to the TIA output for 1.5 ns pulses at V(arm_th) of 0.1, 0.2 and 0.3 V, against the TIA peaks of the 0.5 and 2 uA pulses, 10 mismatch samples a corner |
| `timing`, `arming`, `latch` | the timing path, the arming comparator and the stop latch alone |
| `startup` | whole circuit from a 1 us supply ramp |
| `power` | whole circuit idle with gain control on |
| `chain` | whole circuit from the supply ramp through every pulse case (below) |
| `tia_alone`, `replica_alone` | each drawn cell alone on its extraction, for its own configuration |

The chain runs 2, 6.3 and 20 uA with gain control off and 20, 63 and 200 uA with it on, each at
trim codes 16 and 15, whose residual offsets are half an LSB of opposite sign. It adds 0.5 uA,
no pulse in both settings, and a 1.1 uA pulse near the arming threshold followed by a 0.4 uA
disturbance, which must give a stop on time or none. `gc` changes inside the run with `rearm`
held for 300 ns after. `python3 -m odiris.chain` times the stop edges from the waveforms: the
delay of each stop from its own pulse's start (extrapolated from the 10 and 90% points of the
pulse edge), `stop_errors` (missed, doubled or unwanted stops), `walk_ps` (the worse of the two
codes' latest minus earliest stop), `arm_margin_ps` (arm ahead of the edge that the latch
samples) and `slope_mv_per_ns` (the smallest zero-crossing slope at the gain-stage input among
the cases that must stop). Time steps are 20 ps inside the pulse windows and up to 2 ns
elsewhere. `make step-check` reruns the chain at tt with both halved; on the first cut's
schematic the walk moved from 114.26 to 114.23 ps, well inside the 2 ps that it may move.

`python3 -m odiris.calibration` runs the search that the start-up logic will run, on the
transistors of the shaper, timing comparator and bias with their mismatch draw. It measures
the offset before trim (the mean of the trips at codes 15 and 16), then decides the five bits
from the MSB down, each with `cal` high, the input shorted and a majority of 31 samples of
`crossing` at 50 MHz, and measures the trip left at the code found. ngspice's devices are
silent in a transient, so here every sample of a decision agrees. The row `offset` waits for
the SystemVerilog search running in the same bench.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one subcircuit a file; `odiris.spice` wires them |
| `benches/` | ngspice decks; `chain_stimulus.sp` is generated by `python3 -m odiris.chain_cases` |
| `layout/` | Magic Tcl scripts of the drawn cells, the EXTBlock post step and the picture script |
| `odiris/` | edge timing, the chain, start-up and step checks, the calibration search and its ngspice runner |
| `tests/` | pytest; `cases/` holds the inputs written for the tests, `faults/` the planted faults |
| `signoff/` | the sign-off configurations, the locked limits and `pending` |
| `doc/` | `design_review.rst`, `failures.md` and the layout pictures |
