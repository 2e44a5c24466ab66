# Odiris

Odiris is the receiver front end of a pulsed time-of-flight LIDAR level sensor in IHP SG13G2.
A photodiode current pulse enters at `pd`, and one rising edge leaves at `stop` for an
off-chip TDC. The pulse is timed at the zero crossing of its CR-differentiated copy, so the
edge does not move with amplitude while the chain stays linear. A replica of the TIA in
parallel at the input takes nine tenths of the current when gain control is on, which folds
the 40 dB input range (2 to 200 uA) into 20 dB at the TIA output (8 to 80 mV).

```
            +-------+  outp/outn  +--------+  shp/shn  +-----------+ crossing +------------+
  pd -------|  tia  |------------>| shaper |---------->|  timing   |--------->|    stop    |--> stop
  (0.35 pF) |  4k   |      |      | CR + A |           | comparator|          |   latch    |
   bal cap -|  CMFB |      |      +--------+           | preamp, CC|          +------------+
            +-------+      |       ^ trimp/trimn <-----| 5-bit DAC |   arm    ^      ^ rearm (level)
      |  |  replica        +---> AC coupling ---> arming comparator ----------+
      +--+  444 Ohm, gc         (20 to 45 ns)      threshold = V(arm_th)/50
   bias: iref --> one mirrored current per block and the shaper reference
```

## Quick start

```
make chain    # whole chain at typical: every case, its stop time, the walk and the arming margin
make test     # pytest, then signoff run on every configuration in signoff/
```

Both commands install the Python packages they need (numpy, scipy, pytest) first. The
machine must have ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the
project's sign-off command, which runs every bench at every corner and holds each figure to
the specification. Only a run whose last line reads `SIGNOFF PASS` is signed off. Until then
its last line is `SIGNOFF OPEN`, and `signoff/pending` lists every row that is not met and
every part that is not built, each with its reason.

## Results

Figures from `signoff run signoff/odiris.toml`, on the schematic with estimated wire loads
(no layout is drawn yet). Each names the bench that printed it. The limits are the
specification's.

| row | limit | tt | ss_hot | ss_cold | ff_cold | bench | status |
|---|---|---|---|---|---|---|---|
| transimpedance (Ohm) | 3200 to 4800 | 3812 | 4187 | 4200 | 3440 | `tia_ac` | met |
| bandwidth (MHz) | at least 250 | 342 | 267 | 305 | 429 | `tia_ac` | met |
| input noise, gc off (nA) | at most 150 | 128.7 | 125.2 | 108.4 | 135.8 | `tia_noise` | met |
| TIA phase margin, worst loop (deg) | at least 55 | 67.6 | 69.7 | 69.1 | 65.9 | `loop_tia` | met |
| TIA common-mode margin (deg) | at least 55 | 93.9 | 97.3 | 93.1 | 92.4 | `loop_tia` | met |
| replica phase margin, gc on (deg) | at least 55 | 73.6 | 76.2 | 75.3 | 71.5 | `loop_replica` | met |
| replica common-mode margin (deg) | at least 55 | 80.0 | 79.6 | 79.6 | 78.8 | `loop_replica` | met |
| start-up settling (ns) | at most 1000 | 228 | 334 | 287 | 153 | `startup` | met |
| stop errors | 0 | 0 | 0 | 0 | 0 | `chain` | met |
| walk (ps) | at most 120 | 114.3 | 204.4 | 116.7 | 116.8 | `chain` | missed at ss_hot |
| power, gc on (mW) | at most 18 | 13.18 | | | | `power` | met |
| trim range (mV) | at least 6 | 6.95 | 7.50 | 7.35 | 6.44 | `trim` | met |
| offset after calibration (mV) | at most 0.3 | | | | | `calibration` | not built |
| model agreement (ps) | at most 20 | | | | | `model_check` | not built |

The transimpedance, bandwidth and noise rows hold for the extracted layout in the
specification. They are met here on the schematic, and the layout is not drawn yet. The walk
is the worse of trim codes 15 and 16. At code 16 it is 24 ps at tt and 48 ps at ss_hot; at
code 15 the residual offset delays the 2 uA and the gc-on 20 uA edges, which sets the figure.
Other figures from the same run, on the schematic at tt: replica share 0.909 at 10 MHz and
0.908 at 300 MHz, group delay gc on minus gc off -9 ps (`tia_ac`), input noise with gain
control on 2.0 uA referred to the input (`tia_noise`), trim LSB 0.448 mV with a DNL below
1e-4 LSB (`trim`), and the arming margin 1116 ps (`chain`). A chain run takes about 4.7 CPU
minutes at tt.

## Pins

| pin | direction | function |
|---|---|---|
| `pd` | in | photodiode current; current into the pin makes `outp - outn` of the TIA positive |
| `vdd`, `vss` | supply | 1.14 to 1.26 V |
| `iref` | in | 50 uA reference current from the system |
| `gc` | in | gain control; high enables the replica, which takes nine tenths of the input current |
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
  with a nulling resistor, 4.07 kOhm rppd feedback with 60 fF fixed and 24 fF switched in
  while `gc` is low, and two common-mode loops.
- `replica`: the same first stage, 444 Ohm feedback through a switch on its output side, an
  output stage sized for that load. With `gc` high, both amplifiers cut their first-stage gain
  and switch in capacitors from each input to its own first-stage output, which keep the
  combined loop stable and the pulse delay equal in both settings.
- `shaper`: 0.45 pF cap_cmim and 0.98 kOhm rppd (about 0.44 ns) into a resistively loaded NMOS
  gain stage. During `cal` series switches part the gain stage from the capacitors, so the
  I R trim acts alike in calibration and operation.
- `timing_comparator`: six resistor-loaded stages, a weak cross-coupled stage with no
  hysteresis, a mirror converter and a CMOS output. The 31-unit current DAC steers each bit into
  one of the shaper's return resistors, so the LSB (0.45 mV) spreads only with rppd.
- `arming_comparator`: a small PMOS preamp on each TIA output (22 fF of load), AC coupling of
  32 ns, a threshold from an rppd ratio, a cascoded pair and a trip stage copied from its mirror.
- `stop_latch`: arm latch cleared about 1 ns after `arm` falls unless `stop` is set, and a
  flip-flop clocked by `crossing` delayed by about 1 ns, which gives the arming comparator time
  at the smallest pulses. The delay is common to every amplitude.
- `bias`: one 50 uA PMOS output for each block, and the shaper reference at two thirds of the
  supply.

The loop benches open every feedback loop on a wire. The TIA and replica bring the input
ends of their feedback networks (`fbp`, `fbn`) and each common-mode loop (`cmo`, `cmi`) out
as port pairs, which `cells/odiris.spice` joins.

## Benches

| bench | what it runs |
|---|---|
| `tia_ac` | AC of the front end with the shaper and arming comparator as load, both gain settings: transimpedance, bandwidth, replica share at 10 and 300 MHz, group delay |
| `tia_noise` | .noise to 1 GHz, gain control off and on |
| `loop_tia`, `loop_replica` | Tian's double injection on every differential and common-mode loop, both settings |
| `trim` | trip point of shaper and timing comparator at all 32 codes, and with `cal` high |
| `timing`, `arming`, `latch` | the timing path, the arming comparator and the stop latch alone |
| `startup` | whole circuit from a 1 us supply ramp |
| `power` | whole circuit idle with gain control on |
| `chain` | whole circuit from the supply ramp through every pulse case (below) |

The chain runs 2, 6.3 and 20 uA with gain control off and 20, 63 and 200 uA with it on, each at
trim codes 16 and 15, whose residual offsets are half an LSB of opposite sign. It adds 0.5 uA,
no pulse in both settings, and a 1.1 uA pulse near the arming threshold followed by a 0.4 uA
disturbance, which must give a stop on time or none. `gc` changes inside the run with `rearm`
held for 300 ns after. `python3 -m odiris.chain` times the stop edges from the waveforms: the
delay of each stop from its own pulse's start (extrapolated from the 10 and 90% points of the
pulse edge), `stop_errors` (missed, doubled or unwanted stops), `walk_ps` (the worse of the two
codes' latest minus earliest stop) and `arm_margin_ps` (arm ahead of the edge that the latch
samples). Time steps are 20 ps inside the pulse windows and up to 2 ns elsewhere.
`make step-check` reruns the chain at tt with both halved: on the schematic the walk moved
from 114.26 to 114.23 ps, well inside the 2 ps that it may move.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one subcircuit a file; `odiris.spice` wires them |
| `benches/` | ngspice decks; `chain_stimulus.sp` is generated by `python3 -m odiris.chain_cases` |
| `odiris/` | edge timing and the chain, start-up and step checks |
| `tests/` | pytest; `cases/` holds the inputs written for the tests, `faults/` the planted faults |
| `signoff/` | the sign-off configuration, the locked limits and `pending` |
| `doc/` | `design_review.rst` and `failures.md` |
