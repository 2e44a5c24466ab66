# Odiris receiver front end: datasheet

Odiris is the receiver front end of a pulsed time-of-flight LIDAR level sensor in IHP SG13G2.
It takes the current of an external photodiode (0.35 pF) and gives one rising edge at `stop`
for each armed return, which an off-chip TDC times against its start. The pulse is timed at
the zero crossing of its CR-differentiated copy, so the edge stays put while the amplitude
changes over 40 dB (2 to 200 uA). Above 20 uA the system enables gain control: a replica of
the TIA in parallel at the input takes nine tenths of the current, and the timing and arming
paths read the replica's outputs. After every reset a start-up search trims the timing
comparator's offset while the differentiator's inputs are shorted.

```
            +-------+ outp/outn  +--------+ selp/seln +--------+ shp/shn +-----------+ crossing +-------+
  pd ---+---|  tia  |----------->| output |---------->| shaper |-------->|  timing   |--------->| stop  |--> stop
 0.35 pF|   | 4k    |      +---->| select |     |     | CR + A |         | comparator|    |     | latch |
        |   +-------+      |     +---^----+     |     +--------+         | 5-bit DAC |    |     +-------+
        |   +-------+      |         gc         |                        +-----^-----+    |      ^   ^ rearm
        +---|replica|------+ routp/routn        +--> arming comparator --------|---- arm -+------+
            |444, gc|                                (threshold V(arm_th)/50)  | trim, cal
            +-------+                                                 +--------+--------+
                                                       crossing ----->|  offset_search  |<-- clk, rst_n
                                                                      +-----------------+
```

## Pins

The analog front end (`cells/odiris.spice`, subcircuit `odiris`):

| pin | direction | function |
|---|---|---|
| `pd` | in | photodiode current, flowing into `pd` (anode at `pd`, cathode at a quiet supply above it); current out of `pd` times the wrong lobe, and small returns give no stop |
| `vdd`, `vss` | supply | 1.14 to 1.26 V |
| `iref` | in | 50 uA reference current |
| `gc` | in | gain control; high enables the replica, which takes nine tenths of the input current |
| `arm_th` | in | arming threshold, V(arm_th)/50 at the TIA output (0.2 V gives 4 mV) |
| `rearm` | in | level; high holds the arm latch and `stop` clear |
| `cal` | in | from the search logic; high shorts the select outputs, shifts the trip by half an LSB and holds the latches clear |
| `trim0` to `trim4` | in | from the search logic; offset-binary trim code, `trim4` is the MSB |
| `crossing` | out | timing comparator output, to the search logic; falls at the zero crossing |
| `stop` | out | rises once for each armed zero crossing; drives 1 pF to the TDC |

The start-up logic (`rtl/offset_search.sv`, module `offset_search`):

| port | direction | function |
|---|---|---|
| `clk` | in | 50 MHz clock |
| `rst_n` | in | asynchronous active-low reset; its release starts a search |
| `crossing` | in | from the front end, synchronised inside by two flip-flops |
| `trim_override` | in | high puts `trim_value` on `trim` at any time (production test) |
| `trim_value[4:0]` | in | code used while `trim_override` is high |
| `trim[4:0]` | out | to `trim4` .. `trim0` |
| `cal` | out | high from reset until the search ends |
| `done` | out | high once the search has ended |

## Operating conditions

| quantity | value |
|---|---|
| supply | 1.14 to 1.26 V |
| temperature | -20 to 100 C |
| photodiode capacitance | 0.35 pF, balanced by 0.35 pF on the TIA's other input |
| input pulses | 1.5 ns FWHM with 0.5 ns edges, 2 to 200 uA |
| gain control | off up to 20 uA, on from 20 uA |
| reference current | 50 uA |
| arming threshold input | 0.1 to 0.3 V |
| search clock | 50 MHz |
| `stop` load | 1 pF |

The system must hold `rearm` high while `gc` changes and for 300 ns after, and while `cal` is
high and for 200 ns after it falls. During `cal` the select outputs are shorted, and the step
when the short opens must not arm the latch. The search runs with `gc` low. The system releases
`rst_n` once the supply is in range. The search then waits 128 clocks (2.56 us), which covers
the front end's start-up (at most 277 ns at every corner), and decides the five trim bits from
the MSB down. Each trial code is held for 8 clocks, and a majority of 31 samples of `crossing`
keeps the bit when most are high. While `cal` is high an extra DAC unit lowers the trip by half
an LSB, so the code found leaves at most half an LSB of offset. A search takes 323 clocks
(6.46 us) and ends with `cal` low and `done` high. The code holds near the temperature at which
the search ran. Under mismatch the untrimmed offset of the gain stage and the timing comparator
drifts with temperature, so the system repeats the search (a reset, with `rearm` high) after
the die temperature has moved.


## Electrical characteristics

All figures come from `signoff run signoff/odiris.toml` in the clean-clone CI run of commit
5e4c74a, whose circuits, benches and logic are those of this release. The TIA
and the replica are simulated on their extracted layouts (capacitance only) in every bench
that contains them. The other blocks are simulated on their schematics with junction areas and
the estimated wire loads of `cells/odiris.spice`. Rows with mismatch give the range over the
fixed seeds. The view column says which figures come from the extracted TIA and replica, the
schematic alone or the model.

| row | limit | tt | ss_hot | ss_cold | ff_cold | bench | view | status |
|---|---|---|---|---|---|---|---|---|
| transimpedance, disabled replica attached (Ohm) | 3200 to 4800 | 3836 | 4192 | 4223 | 3479 | `tia_ac` | extracted | met |
| bandwidth, disabled replica attached (MHz) | at least 250 | 332.7 | 258.2 | 309.0 | 413.0 | `tia_ac` | extracted | met |
| input noise to 1 GHz, gc off (nA) | at most 150 | 125.0 | 120.1 | 108.5 | 132.1 | `tia_noise` | extracted | met |
| TIA phase margin, worse setting (deg) | at least 55 | 65.0 | 69.2 | 66.8 | 60.7 | `loop_tia` | extracted | met |
| TIA common-mode margin (deg) | at least 55 | 94.4 | 97.4 | 94.9 | 93.3 | `loop_tia` | extracted | met |
| replica phase margin, gc on (deg) | at least 55 | 81.5 | 84.3 | 86.5 | 76.6 | `loop_replica` | extracted | met |
| replica common-mode margin (deg) | at least 55 | 77.9 | 78.1 | 77.9 | 77.9 | `loop_replica` | extracted | met |
| start-up settling after the ramp (ns) | at most 1000 | 4.0 | 18.5 | 13.0 | 0.5 | `startup` | extracted | met |
| stop errors, whole chain | 0 | 0 | 0 | 0 | 0 | `chain` | extracted | met |
| walk, 2 to 200 uA (ps) | at most 120 | 84.7 | 95.5 | 107.6 | 80.4 | `chain` | extracted | met |
| walk, stretch (ps) | at most 60 | as above | | | | `chain` | extracted | missed (stretch) |
| power, gc on (mW) | at most 18 | 13.02 | | | | `power` | extracted | met |
| trim range (mV) | at least 6 | 6.90 | 7.52 | 7.23 | 6.35 | `trim` | schematic | met |
| offset after calibration (mV) | at most 0.3 | 0.029 to 0.192 | 0.008 to 0.226 | 0.010 to 0.229 | 0.021 to 0.199 | `calibration` | schematic | met |
| offset before trim (mV) | reported | -4.70 to 2.74 | -5.47 to 3.45 | -4.41 to 2.78 | -4.32 to 2.54 | `calibration` | schematic | reported |
| model walk against transistors (ps) | at most 20 | 11.5 | | | | `model_check` | model and extracted | met |
| jitter at 20 uA, gc off, stretch (ps rms) | at most 15 | 6.70 | 9.50 | 6.11 | 5.72 | `model` | model | met (stretch) |
| jitter at 20 uA, gc on, stretch (ps rms) | at most 15 | 39.30 | 62.86 | 36.37 | 30.95 | `model` | model | missed (stretch) |
| logic testbench failures | 0 | 0 | | | | `rtl` | RTL | met |
| logic searches checked | at least 32 | 136 | | | | `rtl` | RTL | met |
| logic setup slack, slow and fast (ns) | at least 0 | 11.15 | | | | `flow` | routed | met |
| logic hold slack, slow and fast (ns) | at least 0 | 0.087 | | | | `flow` | routed | met |
| logic route violations | 0 | 0 | | | | `flow` | routed | met |

The logic rows have no process corner of their own. `flow` times the routed logic at the
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate.

The project adds rows of its own, which gate CI like the specification's:

| row | limit | tt | ss_hot | ss_cold | ff_cold | bench | view | status |
|---|---|---|---|---|---|---|---|---|
| input noise to 1 GHz, gc on, at the select (nA) | at most 500 | 488.7 | 462.5 | 404.5 | 520.8 | `tia_noise` | extracted | missed at ff_cold |
| offset at the select, gc on, 10 seeds (mV) | at most 20 | 1.29 to 18.24 | 0.81 to 16.76 | 0.29 to 19.58 | 1.49 to 19.21 | `offset_gc_on` | extracted | met |
| offset left by the search, 10 seeds (mV) | at most 0.29 | as the offset after calibration | | | | `calibration` | schematic | met |
| offset left by the search with the input's noise, 4 seeds (mV) | at most 0.3 | 0.055 to 0.192 | | | | `calibration_noisy` | schematic | met |
| walk at the code found, 4 seeds (ps) | at most 120 | | 54.2 to 108.7 | 67.1 to 134.9 | | `mismatch_chain` | extracted | missed in one seed at ss_cold |
| stop errors at the code found, 4 seeds | 0 | | 0 | 0 | | `mismatch_chain` | extracted | met |
| arming threshold against V(arm_th)/50, 10 seeds (%) | at most 15 | 4.9 to 41.6 | 2.6 to 44.5 | 6.2 to 35.4 | 3.2 to 38.3 | `arm_threshold` | extracted | missed (17 of 40 seeds) |
| arming margin to the 0.5 uA peak, 10 seeds (mV) | at least 1 | 1.32 to 2.66 | 1.22 to 2.51 | 1.26 to 2.53 | 1.45 to 2.88 | `arm_threshold` | extracted | met |
| arming margin to the 2 uA peak, 10 seeds (mV) | at least 1 | 3.13 to 4.39 | 3.21 to 4.47 | 3.72 to 4.91 | 2.70 to 4.04 | `arm_threshold` | extracted | met |
| stop latch sequences, wrong states | 0 | 0 | 0 | 0 | 0 | `latch` | schematic | met |
| differentiator's high-frequency gain | at least 0.85 | 0.893 | 0.904 | 0.904 | 0.878 | `model` | model | met |
| slope at the gain-stage input, stretch (mV/ns) | at least 5.5 | 5.36 | 4.03 | 4.86 | 5.85 | `chain` | extracted | missed (stretch) at three corners |
| differentiator R C (ns) | 0.45 to 0.9 | 0.663 | | | | `model` | model | met |

The rows of the noisy chain are judged by `make noisy-chain` outside CI, below.

## Gain control

With `gc` low the replica is disabled, and the TIA must not notice it. At tt the TIA alone gives
3832 Ohm, 420.3 MHz and 114.9 nA of input noise, and with the disabled replica attached 3836 Ohm,
332.7 MHz and 125.0 nA (`tia_ac`, `tia_noise`, extracted). The replica costs 21% of the bandwidth
through its input capacitance and its open feedback switch, and adds 18% to the noise power. Every
corner keeps both rows with the replica attached. At the fast corners most of the input noise
lies above 300 MHz, so the TIA's 66 fF feedback capacitor and 9.8 kOhm branch keeper, which
narrow the band there, hold it within 150 nA at all seven crossed corners, at most 148.3 nA at
ff, 1.26 V and 100 C (`signoff sim benches/crossed.toml tia_noise`, extracted; README, Crossed
corners).

![Transimpedance at tt](response.png)

With `gc` high the replica takes 0.894 to 0.905 of the input current at 10 MHz and 0.903 to 0.912
at 300 MHz over the corners, and ten times the gc-on transimpedance at the select (3322 to 4464
Ohm) stays close to the gc-off one, so the 20 uA gc-on pulse looks like the 2 uA gc-off pulse.
Its input noise at the select's output is 404.5 to 520.8 nA to 1 GHz. The two sides' 444 Ohm and
4.07 kOhm feedback resistors alone give 264 to 321 nA (`noise_floor_gc_on_na`), so the
amplifiers add about as much again. Above 100 MHz the gc-on density follows the feedback floor
within a factor of two.

![Input-referred noise at tt](noise.png)

In the pulse the gc-on front end answers sooner than the gc-off one. Without a correction the
gc-on stop edges came 52 to 93 ps before the gc-off edges of the same select signal at every
corner, which the group delays at 100 MHz do not show. With `gc` high a 0.5 pF capacitor on each
select output delays the replica's signal behind the select's gates, and the gc-on minus gc-off
group delay at the select is now -3.3, -56.0, -11.1 and +20.9 ps at tt, ss_hot, ss_cold and
ff_cold. This is a passive RC after the amplifiers, which the plan ruled out as a delay
equaliser because it cannot follow their corners. It holds here because most of the lead that
it balances comes from the input node, which both amplifiers share. The rest comes from the
TIA's feedback capacitor and keeper, which slow the gc-off response; the TIA's Miller branch of
2.70 pF, larger than the replica's 2.14 pF, and the capacitor slow the gc-on response to match.
What is left is part of the walk that the chain measures at every
corner.

## Walk

The chain times every stop case at the code that the start-up search found and again at codes 15
and 16, whose residual offsets are half an LSB of opposite sign. The curves below give each
stop's delay against the earliest stop of the same code at that corner.

![Stop delay against amplitude](walk.png)

| corner | code found | walk at the code found (ps) | at code 15 | at code 16 | slope at the gain-stage input (mV/ns) | model walk (ps) |
|---|---|---|---|---|---|---|
| tt | 15 | 75.1 | 75.1 | 84.7 | 5.36 | 72.8 |
| ss_hot | 15 | 84.6 | 84.6 | 95.5 | 4.03 | 83.5 |
| ss_cold | 15 | 66.1 | 66.0 | 107.6 | 4.86 | 91.2 |
| ff_cold | 16 | 70.6 | 80.4 | 70.7 | 5.85 | 71.2 |

The walk meets 120 ps at every corner, by 12.4 ps at ss_cold. The differentiator now hands the
gain-stage input 0.88 to 0.90 of its signal (0.63 before), so the 2 uA zero crossing is 30 to
40% steeper there and half an LSB of residual costs less. At code 16 the residual makes the
small pulses early, and the 200 uA gc-on stop, which the front end's compression delays, is the
latest. The chain's walk at ss_cold moved by about 2.5 ps between ngspice's truncation
tolerances of 1 and 7 (earlier design). Under mismatch the walk at the code found is 54.2 to
134.9 ps in the eight seeds at ss_hot and ss_cold. The seed over 120 ps (ss_cold, code 21) puts
the 200 uA gc-on stop 135 ps after the 20 uA gc-on stop, the compression at 200 uA and the
residual on the 20 uA gc-on slope together, and stays open.

## Stop timing and noise

The stop edge follows the pulse start by a delay that the TDC sees as a range offset. It is
common to every amplitude within the walk, but it moves with the corner, mostly in the stop
latch, whose flip-flop samples on `crossing` delayed by a chain of slow inverters.

| corner | pulse start to `stop`, every case at the code found (ns) | falling `crossing` to `stop` (ps) |
|---|---|---|
| tt | 4.453 to 4.575 | 1347 |
| ss_hot | 5.490 to 5.648 | 2024 |
| ss_cold | 5.209 to 5.325 | 1885 |
| ff_cold | 3.676 to 3.747 | 917 |

The first column comes from `chain` (extracted front end), the second from the model's latch
runs in `model` (schematic latch, 1 pF on `stop`). Over the corners the offset moves by about
2 ns, so the system must calibrate it against a known target, as it does the TDC's own offset.

The flip-flop takes `arm` only while the undelayed `crossing` is low. A noise fall of the idle
`crossing` just before a large pulse arrives at the flip-flop while the first lobe holds
`crossing` high, so it cannot set `stop`. After a true zero crossing the second lobe keeps
`crossing` low past the sampling edge. The latch testbench has a noise fall 0.7 ns ahead of
`arm`, and the latch gives no wrong state at any corner (`latch`, schematic).

ngspice's devices are silent in a transient, so `noisy_chain` adds seeded sources sized from
`.noise` at the same corner: the front end's input-referred noise as a current at `pd`, shaped
to its spectrum in each setting, and the timing path's own noise between the shaper's return
resistors and the reference. The sources are on around each pulse, from 4 ns before it, and the
whole circuit runs the start-up search first. Its figures are estimates from `.noise`. A noisy
window costs about 50 s of CPU, so the run of 40 windows a case is a make target
(`make noisy-chain`), outside CI.

The runs below were made with the present stop latch and front end, but before the new
differentiator and trim DAC were merged, and are not yet repeated on this release. The landed
latch ran beside the present one on the same signals.

| corner | noisy windows of each stop case, of each other case | early, missed, extra stops | landed latch | jitter at 2 uA, gc off (ps rms) | jitter at 20 uA, gc on (ps rms) |
|---|---|---|---|---|---|
| ss_hot | 40, 8 (two decks, `signoff sim`) | 0, 0, 0 | 0, 0, 0 | 112.0 (101.8 from `.noise` over the slope) | 89.4 (79.4) |
| tt | 10, 2 (one deck, run outside signoff on the same deck) | 0, 0, 0 | 0, 0, 0 | 57.7 (72.6) | 67.8 (50.4) |

Neither latch gave an early stop in these windows, so the runs did not reproduce the fault
that the present latch removes. Only the latch testbench's noise fall shows it, and there the
landed latch gives a stop and the present one does not. The jitter misses its 15 ps stretch
limit in both settings. It comes mostly from the timing path's own noise, which the new
differentiator lowers against the signal.

## Trim and calibration

The trim is offset-binary with 31 units of 0.25 uA steered into the differentiator's 0.88 kOhm
return resistors, so the LSB at the gain-stage input is I R. It is 0.445, 0.485, 0.467 and
0.409 mV at tt, ss_hot, ss_cold and ff_cold, with a DNL below 0.001 LSB and no measurable
hysteresis (`trim`, schematic). The smaller one-sided span is 6.35 mV or more. The LSB still
follows rppd, and a unit current that tracks 1/R was tried and not kept (failure notes).

![Trim transfer](trim.png)

The start-up search leaves at most half an LSB plus the DNL. Over 10 seeds at every corner the
offset at the gain-stage input is -5.47 to 3.45 mV before trim and at most 0.229 mV after the
search (0.192, 0.226, 0.229 and 0.199 mV at tt, ss_hot, ss_cold and ff_cold) (`calibration`,
schematic, with the logic in Icarus through d_cosim). The smaller gain pair widened the offset
before trim, and every seed stays at least 2.0 mV inside its corner's span. With the input's
own noise sized from `.noise`, the searches on the four seeds at tt leave 0.055 to 0.192 mV
(`calibration_noisy`), and the figure covers those four searches only. A trial whose trip lies
close to zero can still go the wrong way under noise, and the search then ends one code off
with more than half an LSB left.

![Offset before trim and after the search](calibration.png)

## Start-up search

| figure | value | run |
|---|---|---|
| failed checks of the logic testbench | 0 | `rtl` (Icarus) |
| searches checked against the reference model, every final code reached | 136 | `rtl` |
| worst setup slack, slow and fast Liberty corners, 5% derate | 11.15 ns | `flow`, routed, extracted parasitics |
| worst hold slack, same | 0.087 ns | `flow` |
| detailed router violations | 0 | `flow` |
| cells, flip-flops | 207, 27 | `flow` |

The testbench drives `crossing` from a comparator model with an offset in LSB, the half-LSB
shift while `cal` is high and random delays, and in part of its searches with 0.3 LSB rms of
decision noise and trial codes exactly on the threshold. A reference model predicts `trim`,
`cal` and `done` after every clock from the samples that the synchroniser took. The override
is checked on and off during and after searches, a reset in the middle of a search restarts
it, and any unknown output after reset fails.

`crossing` and `rst_n` are false paths in the constraints. `crossing` meets the synchroniser
at any time. On the first clock after `rst_n` rises only the wait counter's LSB and the
synchroniser leave their reset values, so a missed recovery moves the 128-clock wait by one
clock.

## Model

`odiris/model.py` predicts each stop time from measured pieces:

- the pulse, a trapezoid with 0.5 ns edges and a 1 ns flat top
- the front end from `pd` to the select output in each setting, Z(s) = Z0 prod(1 - s/z) / prod(1 - s/p), fitted (3 zeros, 5 poles, 5 MHz to 5 GHz) to an AC run of the whole circuit
- the differentiator from the select output to the gain-stage input, s RC prod(1 - s/z) / prod(1 - s/p), fitted from the same run
- the crossing time t_x and slope S where the gain-stage input falls through the residual offset r = +-LSB/2 after its first peak, with the LSB from DC trips at codes 0 and 31
- the front end's compression, a delay k A fitted to one whole-circuit transient at the largest pulse of each setting
- the comparator's delay D(S), from five transients of shaper, comparator and latch, interpolated in log S, and the latch delay T_L from the same runs

The stop time is t_x + k A + D(S) + T_L, and the walk is the latest minus the earliest over the
six stop cases. The jitter at 20 uA is the rms `.noise` at the third preamp stage's output
(10 kHz to 10 GHz) over the slope there. ngspice's devices are silent in a transient, so the
jitter is an estimate from `.noise` and the edge slope. The `model` bench makes every block run
at each corner and writes the parameters to `model_parameters.json` in its run folder.
`model_check` runs the six stop cases on the transistors at trim code 16 at tt and compares
the walks. Because k comes from the largest pulse of each setting, the 20 uA gc-off and
200 uA gc-on cases check only the linear part, the comparator and the latch; the 6.3 and 63 uA
cases check the compression law as well.

## Layout

The TIA (80.0 x 221.4 um) and the replica (92.3 x 285.1 um) are drawn in Magic from the kit's
device generators, with two-row common-centroid input pairs and output stages. Both are DRC
clean and LVS matched (`signoff run signoff/tia.toml` and `signoff/replica.toml`), and meet the
wide-metal spacing rules, which the kit's deck misses where two wide lines face each other
(`tests/test_wide_space.py`). Their extracted wiring adds 693 and 1037 fF. The other blocks
are not drawn yet, and the wires between blocks keep the estimated loads of
`cells/odiris.spice`.

![TIA layout](tia_layout.png) ![Replica layout](replica_layout.png)

## Limitations

- The gc-on input noise misses the project's own 500 nA at ff_cold (520.8 nA).
- At corners that cross the four above (`make crossed`, README), the walk misses at ss
  transistors, 1.14 V and 100 C with bcs passives (144.7 ps), because the gain stage and the
  comparator's first stages lose about half their gain with low-value load resistors. At ss
  transistors, 1.26 V and -20 C with wcs passives the chain stopped during the start-up search,
  where a trim bit's steering switches can both be off while the bit changes. At ff
  transistors, 1.26 V and -20 C with wcs passives neither the chain nor the `startup` run
  finished in signoff's time: after the ramp, with `cal` high at code 16, `crossing` chatters
  and the time step falls to about 27 ps.
- Under mismatch one of four seeds at ss_cold gives a walk of 134.9 ps at the code it found.
- The arming threshold tracks V(arm_th)/50 within 2.7 to 6.7% without mismatch (`signoff sim
  signoff/odiris.toml arm_threshold --samples 0`), but its offset (about 0.45 mV sigma at the
  TIA output) takes 17 of 40 seeds beyond 15% at V(arm_th) = 0.1 V.
  The margins to the 0.5 and 2 uA pulses at V(arm_th) = 0.2 V hold in every seed.
- The gc-on jitter at 20 uA (31 to 63 ps rms, model) is set by the timing path's own noise
  against a tenth of the gc-off signal.
- Only the TIA and the replica are drawn. The rows on the other blocks are schematic figures.
