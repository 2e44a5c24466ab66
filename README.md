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
   bias: iref --> one mirrored current per block, vcm and the shaper reference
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

RESULTS_HERE
