Design review
=============

The plan was reviewed before any circuit was designed, by reading it against the
specification and working concrete cases through it. Every finding below has its failing
case, the fix the design now carries, and the run or test that covers it.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the trim current referred through gm, the LSB moved 1.34 to 1.8 times over
       the corners: 0.39 mV at ff_cold became 0.56 mV at ss_hot, a residual of 0.38 mV.
     - High
     - The DAC current enters the differentiator's rppd return resistors, so the LSB is
       I R and spreads only with rppd. Offset-binary code, half-LSB shift during ``cal``.
     - ``trim`` at every corner (range, LSB, DNL, half-LSB error). ``calibration``: the
       search in SystemVerilog through d_cosim on 10 seeds at every corner (rows ``offset``
       and ``search_residual``).
   * - R2
     - With gain control on, the TIA's own loop gain is about 0.11 and has no crossover,
       so its phase margin had no value.
     - High
     - ``loop_tia`` opens the combined loop at the shared input node with gain control
       on. The feedback returns of both amplifiers are brought out as ports that the top
       level joins to the input node, so a bench can open them.
     - ``loop_tia`` and ``loop_replica`` at every corner, both settings.
   * - R3
     - The replica's 444 Ohm load cut its gain to 13 against the TIA's 25, a share of
       0.83, leaving 34 uA in the TIA at 200 uA.
     - High
     - Replica output stage sized for its load until the loaded gains agree within 5%
       to 300 MHz.
     - ``tia_ac`` share at 10 and 300 MHz at every corner.
   * - R4
     - Enabling the replica removed the input pole and moved the 20 uA edge by 45 to
       95 ps.
     - High
     - Planned as a gc-switched dCf across each feedback resistor. On transistors dCf
       restored only the first-order delay of a second-order response, so both amplifiers
       now switch in capacitors from each input to its own first-stage output with ``gc``
       high, and 24 fF of the TIA's Cf is switched in with ``gc`` low.
     - ``tia_ac`` group delay in both settings, ``chain`` walk at every corner.
   * - R5
     - The walk budget left out residual offset and hysteresis (0.3 mV at about
       7 mV/ns is about 40 ps).
     - Medium
     - Walk re-split, and the chain repeats the 2 uA pulse at the two trim codes around
       zero, so both signs of a half-LSB residual are timed.
     - ``chain`` at every corner, after the start-up search, at the code found and at
       codes 15 and 16; ``mismatch_chain`` on 4 seeds at ss_hot and ss_cold (row
       ``walk_mismatch``).
   * - R6
     - A ``gc`` edge under mismatch stepped the TIA output by 0.9 A dVos, armed the
       AC-coupled arming comparator and fired ``stop`` without light.
     - High
     - ``rearm`` is a level held while ``gc`` changes and for 300 ns after, ``cal``
       holds the latches clear, AC coupling of 20 to 45 ns.
     - ``chain`` changes ``gc`` both ways inside the run, followed by empty windows;
       ``mismatch_chain`` does the same on 4 seeds at ss_hot and ss_cold (row
       ``mismatch_stop_errors``).
   * - R7
     - Small input pairs gave 75 to 105 mV rms of gc-on offset at the TIA output.
     - High
     - Input pairs sized by capacitive matching and for sigma(dVos) of 1.5 mV or less.
     - ``offset_gc_on`` on 10 seeds at every corner (row ``offset_gc_on``).
   * - R8
     - The search could decide before the analog had settled.
     - Medium
     - ``rst_n`` released once the supply is in range, 128-clock wait.
     - ``startup`` at every corner; ``chain`` starts from the supply ramp and releases
       ``rst_n`` at its end; the ``rtl`` reset test (row ``logic_bench``).
   * - R9
     - Calibration on the whole circuit, a fault rerunning the offset row and a global
       5 ps step did not fit the CI time.
     - Medium
     - ``calibration`` holds only the blocks it needs, fine steps only in pulse windows,
       faults aimed at short benches.
     - The CI run's own time.

Lesser findings
---------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Finding
     - Fix
     - Covered by
   * - The transimpedance budget ignored the rppd spread (3.4 to 4.4 kOhm).
     - Still inside 3.2 to 4.8 kOhm.
     - ``tia_ac`` at every corner.
   * - The gc-on noise, 1.2 to 2.5 uA referred to the input, is near its 1.5 uA target.
     - None; the gc-on jitter is expected to miss its stretch limit.
     - ``tia_noise`` prints ``noise_gc_on_na``.
   * - The arming window is only 2.1 to 6.5 mV at the TIA output.
     - Threshold V(arm_th)/50 through an rppd ratio, offset sigma of 0.4 mV or less.
     - ``arming`` threshold, ``chain`` 0.5 uA and 2 uA cases.
   * - Signs at the interfaces were not stated.
     - Stated in the datasheet, offset measured at the falling trip of ``crossing``.
     - ``chain`` and ``trim``.
   * - The arming comparator needs up to 1.5 ns past its threshold within its 0.5 mA, so at
       6.7 mV of TIA output ``arm`` rose after ``crossing`` fell (found in the chain).
     - The stop latch samples ``arm`` on ``crossing`` delayed by about 1 ns, common to every
       amplitude. The arming offset came to 0.69 mV sigma against its 0.4 mV budget, and at
       3 sigma the threshold reaches 1.9 mV, just below the 2.1 mV of a 0.5 uA pulse at
       ss_hot. This stays open.
     - ``chain`` (``arm_margin_ps``), ``latch``, ``arming``.
   * - ``crossing`` sits within 0.1 mV of its trip point late in the search.
     - Two synchroniser flip-flops, two clocks a decision.
     - ``rtl`` with asynchronous and near-threshold ``crossing`` edges (rows
       ``logic_bench`` and ``logic_cases``).

Second review
-------------

A second reading of the plan found five more cases.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Near the arming threshold (1.1 uA, 4.2 mV peak) ``arm`` rises after ``crossing``
       has fallen. A held arm latch then lets idle noise on ``crossing`` set ``stop``
       nanoseconds late.
     - High
     - The arm latch clears about 1 ns after ``arm`` falls unless ``stop`` is set. Because
       the flip-flop now samples on ``crossing`` delayed by about 1 ns, the hold-off runs
       from a full-swing copy of ``arm`` and lasts 0.9 to 2 ns over the corners.
     - ``latch`` late-arm sequence; ``chain`` near-threshold pulse followed by a small
       disturbance, which must give a stop on time or none (none at every corner so far).
   * - S2
     - A calibration switch across the gain-stage inputs shorts the I R trim voltage, so
       the LSB shrinks to about 0.02 mV during ``cal`` and the search ends on code 0 or
       31.
     - High
     - During ``cal`` series switches isolate the gates and return resistors from the
       differentiator capacitors, whose side is shorted. The trim acts alike in
       calibration and operation.
     - ``trim`` half-LSB run with ``cal`` high; ``calibration`` through d_cosim.
   * - S3
     - The residual offset costs about 40 ps at 2 uA, and a nominal chain sees only one
       sign of it.
     - Medium
     - The chain runs every stop case at the code found and again at codes 15 and 16,
       the two half-LSB residuals of opposite sign, and ``mismatch_chain`` at the codes
       that four seeds find at ss_hot and ss_cold.
     - ``chain`` walk at every corner, ``mismatch_chain`` walk (row ``walk_mismatch``).
   * - S4
     - The residual budget came to 0.3125 mV at a 0.50 mV LSB, over the 0.3 mV limit.
     - Medium
     - Hysteresis budget 0.02 mV, DNL and half-LSB error 0.02 LSB each, which sum to
       0.275 mV at a 0.50 mV LSB.
     - ``trim`` at every corner (DNL, half-LSB error, hysteresis).
   * - S5
     - One sample of ``crossing`` per decision, with about 0.1 mV rms of noise, misjudges
       a code near the trip point in about 16% of start-ups.
     - Medium
     - Decide each bit by a majority of 31 samples, and add the remaining noise from
       ``.noise`` to the residual.
     - ``rtl`` with a randomly toggling ``crossing``; ``calibration_noisy`` adds the
       gain-stage input's noise from ``.noise`` as a seeded random source at tt (row
       ``offset_noisy``).

Review of the amendment
-----------------------

The first cut gave 1.7 to 2.3 uA of input noise with gain control on and a walk of 204 ps at
ss_hot. The plan was amended three times, and each amendment was read by one reviewer who had
no part in it, with the specification, the plan and the first cut's figures. A1 to A5 are on
joining the two amplifiers' outputs through a switch, A6 to A9 on reading the replica through
a second CR pair, and A10 to A12 on one error amplifier (the TIA's output stage driven from the
replica's first stage). The design now reads the replica's outputs through a matched output
select ahead of the one CR pair, and keeps the one-error-amplifier form as the next step
should the gc-on noise miss.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - A join switch of 100 Ohm between outputs of a few hundred Ohm still leaves 0.14 to
       0.25 of A (e_t - e_r) across it, so 1.7 to 2.3 uA falls only to 0.25 to 0.55 uA.
     - High
     - No joined outputs. The select reads one amplifier at a time.
     - ``tia_noise`` (``noise_gc_on_na``) and the row ``noise_gc_on`` at every corner.
   * - A2
     - Referred to the single input of the fully differential TIA, both sides' 444 Ohm in
       parallel with 4.07 kOhm count, 0.29 uA to 1 GHz at 27 C, against a 0.3 uA budget.
     - Medium
     - gc-on budget 0.4 uA typical and 0.5 uA worst, with the resistor floor printed beside
       the figure.
     - ``tia_noise`` prints ``noise_floor_gc_on_na`` beside ``noise_gc_on_na`` at every
       corner.
   * - A3
     - 6 mV/ns at the gain-stage input for 8.4 mV at ss_hot needs about 303 MHz extracted,
       and raising the bandwidth everywhere by the first cut's spread takes ff_cold to 160
       to 175 nA of noise.
     - High
     - Slope budgeted as the steepest slope times a crossing ratio (at least 5.5 mV/ns at
       every corner). The CR places the crossing near the steepest point, the bandwidth's
       spread over the corners is narrowed rather than raised.
     - ``chain`` prints ``slope_mv_per_ns``, ``tia_ac`` bandwidth and ``tia_noise`` at
       every corner.
   * - A4
     - A passive delay equaliser after the TIA moves about 15% over the corners and ends
       60 ps short at ss_hot, a walk near 158 ps.
     - High
     - The compensation change is switched with ``gc`` inside both amplifiers.
     - ``tia_ac`` group delay in both settings and ``chain`` walk at every corner.
   * - A5
     - Two CMFB loops on one joined node need 0.22 mA of opposing correction a side for a
       3 sigma difference of their offsets, or rail.
     - High
     - No joined outputs, so each output keeps its own CMFB.
     - ``loop_tia`` and ``loop_replica`` common-mode margins at every corner.
   * - A6
     - The replica output carries its own noise in full plus a tenth of A times the
       difference, 0.50 uA at tt and 0.55 uA at ff_cold with A = 6.
     - High
     - gc-on limit 0.5 uA at every corner. Should reading the replica miss it, one error
       amplifier is the second attempt.
     - Row ``noise_gc_on`` at every corner.
   * - A7
     - Equalising the delay through the replica's compensation alone takes the share to
       about 0.80.
     - High
     - The same compensation change in both amplifiers, and the replica's loaded gain
       matched to the TIA's within 2% to 300 MHz.
     - ``tia_ac`` share at 10 and 300 MHz and group delay in both settings at every corner.
   * - A8
     - A switch in the trim path takes the LSB to 0.395 to 0.508 mV, and a second return
       pair replays one code through another pair.
     - Medium
     - The select sits ahead of the CR capacitors, so one CR pair, one return pair and one
       trim entry serve both settings.
     - ``trim`` LSB and span at every corner.
   * - A9
     - The walk terms added to 118 ps worst, and the gc-on 20 uA return, 0.88 to 0.97 of
       the gc-off output, crossed at 4.7 mV/ns at ss_hot.
     - High
     - gc-on loop gain equal to the gc-off one, walk budget re-summed (86 typical, 113
       worst).
     - ``chain`` walk and ``slope_mv_per_ns``, ``tia_ac`` gc-on transimpedance, every
       corner.
   * - A10
     - With one first stage the output stages' difference is open loop, about 0.35 uA of
       noise and 4.8 mV sigma of offset at the TIA output.
     - Medium
     - Only in the one-error-amplifier step, and there the replica's output is read.
     - ``noise_gc_on`` and the gc-on offset at the select's output on fixed seeds at every
       corner.
   * - A11
     - An output stage that alone drives the CR lags the other by 100 to 160 ps at
       300 MHz.
     - Medium
     - The read output drives the select, CR and arming input, and with gc on that is the
       replica, whose output stage is sized for it.
     - ``tia_ac`` share and group delay in both settings at the select's output.
   * - A12
     - A switch at an output stage's gate carries the Miller current, 58 ps through
       100 Ohm.
     - Low
     - Only in the one-error-amplifier step.
     - ``tia_ac`` group delay and ``loop_tia`` at every corner.
   * - Risk
     - With every feedback capacitor scaled by nine, the gc-on loop's high-frequency
       feedback fraction is about 5.5 times the gc-off one.
     - High
     - The gc-on loop's margin is shown at its own crossover.
     - ``loop_tia`` prints the margin and crossover of both settings at every corner.

The covering runs of the amendment, from ``signoff run signoff/odiris.toml`` with the TIA and
replica extracted (tt, ss_hot, ss_cold, ff_cold):

- A1, A2 and A6: ``noise_gc_on_na`` 516.0, 498.1, 432.6 and 539.8 nA against a resistor floor
  of 288, 321, 264 and 264 nA. The row ``noise_gc_on`` is missed at tt and ff_cold. The one
  error amplifier of A10 was tried as the second attempt on the schematic (510.5 nA at tt,
  539.7 at ff_cold, and 162 nA of gc-off noise at ff_cold) and not kept.
- A3 and A9: ``slope_mv_per_ns`` 4.14, 3.16, 3.69 and 4.81, under the 5.5 mV/ns of the budget;
  ``walk_ps`` 115.1, 127.0, 118.2 and 96.3, missed at ss_hot.
- A4, A7 and A11: group delay gc on minus gc off at the select 9.2 ps early, 75.0 early, 31.0
  early and 24.6 late, against +-15 ps; share 0.901 to 0.905 at 10 MHz and 0.910 to 0.920 at
  300 MHz.
- A5 and the closing risk: common-mode margins 77.9 to 97.2 deg; the gc-on TIA loop keeps 73.1
  to 83.0 deg at its own crossover (211 to 365 MHz), above the gc-off loop's 57.4 to 66.5 deg.
- A8: trim range 6.95, 7.56, 7.37 and 6.39 mV.
- A10: the gc-on offset at the select on 10 samples a corner stays within 16.5 mV (row
  ``offset_gc_on``, at most 20 mV).
- A12: does not apply, as the one-error-amplifier step was not kept.

Review of the delay match
-------------------------

Once the whole design was built, the chain still missed the walk at ss_hot (127.9 ps). Its stop
edges showed the gc-on cases 52 to 67 ps ahead of the gc-off cases with the same select signal
at every corner (2 uA gc off against 20 uA gc on, 6.3 against 63 uA, code 15), while the AC
group delay at 100 MHz differed by only 9 to 75 ps and in both directions. With such a lead the
walk runs from a late 2 uA gc-off edge to an early gc-on edge. The model gave 83 to 90 ps of
worst walk for 40 to 60 ps of extra gc-on delay. The plan was amended with a capacitance
switched onto the select's outputs with ``gc``, and the amendment was read by one reviewer who
had no part in it, with the specification, the plan and the chain's stop edges.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Both capacitors on one switch node: that node is a ground for the differential signal
       whether the switch is open or closed, so the capacitance adds 45.3 ps in both settings
       at tt and the difference does not move.
     - High
     - One switch node and one NMOS switch a side. An open 10 um switch leaves about 7 fF on
       each output, 1.7 ps with gc low.
     - ``chain`` stop edges in both settings at every corner.
   * - D2
     - 40 to 60 ps of delay against leads of 52 to 67 ps leaves -8 to +27 ps, not +-20 ps.
       Summed with the plan's other walk items that is 125 ps worst, and the residual item
       (0.29 mV at 3.2 mV/ns is 91 ps) no longer holds at the measured slope.
     - High
     - The walk is held by the chain itself at codes 15 and 16 (both residual signs) at
       every corner, not by the budget's sum.
     - Row ``walk`` from ``chain``, every corner.
   * - D3
     - The added delay follows the select's on-resistance, about -45% at ff_cold and +56% at
       ss_cold against tt, so it cannot cancel the lead at every corner.
     - Medium
     - Sized on the chain, where the walk's plateau over the added delay is wide.
     - ``chain`` walk at every corner.
   * - D4
     - The model's walk stays flat up to 80 ps of extra delay, which needs a gc-on lead of at
       least 80 ps, while the transistors show 62 to 67 ps.
     - Medium
     - The capacitance was sized on the transistors.
     - ``chain``; ``model_check`` against the transistors at tt.
   * - D5
     - The fitted ss_hot poles give a 115 ps group-delay difference and a 117 ps crossing
       lead, not the measured 75 and 60 ps.
     - Low
     - No sizing from the fitted poles or the AC time constant.
     - ``chain``.
   * - D6
     - The residual moves the gc-on minus gc-off delay by 11 to 12 ps with opposite signs at
       codes 15 and 16, wider than the target window.
     - Medium
     - Read at both codes.
     - ``chain`` times codes 15 and 16 through ``trim_override``.
   * - D7
     - 0.35 pF behind 96 Ohm loads the replica's output at 300 MHz with 1.3 times the present
       select and CR load, which can move the replica share and its common-mode margin.
     - Medium
     - Checked with the capacitance in place.
     - ``tia_ac`` share at 10 and 300 MHz and ``loop_replica`` at every corner.

The covering runs of the delay match: ``signoff sim signoff/odiris.toml`` of ``chain``,
``tia_ac``, ``loop_tia``, ``loop_replica``, ``mismatch_chain``, ``model`` and ``model_check``
with the TIA and replica extracted and 0.27 pF a side (tt, ss_hot, ss_cold, ff_cold). The
clean-clone CI run of 63e5e80 gave the same figures.

- D1 to D4 and D6: ``walk_ps`` 88.5, 100.2, 104.6 and 78.0 ps at codes 15, 16 and the code
  found. At equal select signal the gc-on edges now come between 49.6 ps before and 0.5 ps
  before the gc-off edges at code 16 and code 15 (were 52 to 93 ps before). The mismatch
  chain gives 72.0 to 108.5 ps at ss_hot and 43.3 to 88.1 ps at ss_cold, with no stop error.
- D5: the model, refitted on the same netlist, agrees with the transistors within 2.3 ps at tt.
- D7: share 0.895 to 0.905 at 10 MHz and 0.912 to 0.920 at 300 MHz, replica margins 78.1 to
  88.3 deg (common mode 77.9 to 78.1 deg), gc-on TIA loop 71.9 to 81.8 deg.

Review of the landed design
---------------------------

Once every row of the specification stood, one reviewer who had no part in the design read
every cell, the harness, the loop, noise and chain benches, the model and the documents, and
ran the ``model`` bench, ``.noise`` breakdowns in both settings and two whole-circuit
transients at ss_hot. Two faults could be shown.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - About 0.27 pF on each gain-stage input (the 40/0.3 um pair, the 24 um calibration
       switches, the DAC switch drains and wire) against the 0.45 pF series capacitor: the
       model's fit at ss_hot gives the differentiator a high-frequency gain of 0.629 and a
       pole at 1.27 ns. The 2 uA crossing already sits at the select output's steepest fall
       (5.99 mV/ns), so the gain-stage input sees 3.75 mV/ns whatever the CR, and half an
       LSB over it is about 68 ps of the 154.9 ps walk at ss_hot_bcs. The shorter CR of the
       bcs passives, the cause given before, does not limit it.
     - High
     - The series calibration switches are gone: during ``cal`` a transmission gate shorts the
       two select outputs ahead of the capacitors. Cs is 0.75 pF with 0.88 kOhm returns, the
       gain pair 24/0.3 um, and the on DAC steering switches run saturated, so about 90 fF
       remains on each input. The trim unit is 0.25 uA, which keeps the LSB.
     - ``model`` prints ``differentiator_gain`` at every corner (project row, at least
       0.85); ``chain`` slope and walk at every locked corner; ``make crossed`` walk at
       every crossed corner.
   * - E2
     - The flip-flop sampled ``arm`` on ``crossing`` delayed by about 1.35 ns, so a falling
       edge of an idle ``crossing`` up to 1.35 ns before ``arm`` was taken. At 200 uA with
       gc on at ss_hot that is a window of about 0.3 ns before the first lobe, and with 0.23
       to 0.34 mV rms of noise at the comparator input the idle ``crossing`` chatters, so
       ``stop`` could come 2.6 ns early. The noiseless chain cannot show it.
     - High
     - The flip-flop takes ``arm`` only while the undelayed ``crossing`` is low. At the
       delayed edge of a noise fall ahead of the first lobe, the lobe holds ``crossing``
       high. After a true zero crossing the second lobe holds it low past the delayed edge
       (1.8 ns at tt, 2.0 ns at ss_hot at 2 uA). The latch testbench has a noise fall 0.7 ns
       ahead of ``arm``, which the landed latch turns into a stop.
     - ``noisy_chain`` at tt and ss_hot: the whole circuit and the start-up logic with
       seeded noise sized from ``.noise`` at ``pd`` and at the gain-stage input, at least
       40 windows of every case (rows ``early_stops``, ``missed_stops``, ``extra_stops``).

Lesser findings of the same review:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Finding
     - Fix
     - Covered by
   * - At ss_hot 48% of the noise power at the comparator's third stage comes from the
       shaper and 43% from the comparator's preamp, so the gc-on jitter at 20 uA (76 ps at
       ss_hot, model) is the timing path's. The same noise sets the jitter of the 2 uA
       gc-off return.
     - The new differentiator hands the gain-stage input 0.88 to 0.90 of its signal, and
       no calibration switch adds noise in the signal path. The gc-on jitter still misses its
       stretch limit.
     - ``model`` jitter rows; ``noisy_chain`` prints ``jitter_2ua_ps`` and
       ``jitter_20ua_gc_ps`` beside the model's estimate.
   * - The front-end benches loaded the shaper without the DAC switch drains and the wire
       on ``trimp`` and ``trimn``.
     - The benches now load the shaper's outputs and gain-stage inputs with the real timing
       comparator and the estimated wire loads, as the chain does.
     - ``tia_ac``, ``tia_noise``, ``loop_tia``, ``loop_replica`` at every corner.
   * - The latch's delay from the zero crossing to ``stop`` moves with temperature and
       supply, a range offset for the TDC that the datasheet did not give.
     - The datasheet gives it at every corner.
     - ``chain`` (delay of each stop from its pulse), ``timing`` and ``latch``.
   * - The switched 0.27 pF delay match on the select is a passive RC after the
       amplifiers, which the amendment's A4 ruled out.
     - None. It balances a lead of the gc-on response that both amplifiers share, and the
       chain holds the walk with it at every locked and crossed corner. Its 25 to 58 ps
       spread is part of the walk that the chain measures.
     - ``chain`` walk at every corner; ``make crossed``.

Review of the timing-path amendment
-----------------------------------

The fixes of E1 and E2 changed the shaper (no series calibration switches, a short across the
select outputs during ``cal``, 0.75 pF and 0.88 kOhm, a 24/0.3 um gain pair), the trim DAC
(0.25 uA units, steering switches held saturated) and the stop latch (the data qualified by
the undelayed ``crossing``), and added ``noisy_chain``. The amendment was read by one reviewer
who had no part in it, with only the specification and the plan with the amendment, by hand
calculation.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The qualification holds only while the latch's clock delay D stays shorter than the
       time from the last noise fall at the start of the first lobe to the zero crossing
       (estimated 1.56 to 1.78 ns at the 8 mV cases) and shorter than the second lobe. A
       slow corner could stretch D past it and let a noise fall through.
     - High
     - None in the circuit. D is 0.9 ns at tt and 1.4 ns at ss_hot (``latch`` 1344 and 2016 ps from ``crossing`` to ``stop``), and the noisy chain prints how long ``crossing`` stays low past the sampling edge (``lobe_margin_ps``).
     - ``noisy_chain`` at tt and ss_hot (rows ``early_stops`` and ``missed_stops``); ``make noisy-chain`` with 40 windows of every case.
   * - F2
     - The short across the select outputs leaves part of the amplifier offset at the
       select while ``cal`` is high, and when ``cal`` falls the select steps by the rest.
       With gain control on and a large replica offset the step can pass the arming
       threshold, and an idle noise fall can then set ``stop``.
     - Medium
     - The system holds ``rearm`` high while ``cal`` is high and for 200 ns after it falls, as it does for a ``gc`` change, and the datasheet states it. The search runs with ``gc`` low.
     - ``chain`` and ``mismatch_chain``, whose first window opens 240 ns after ``cal`` falls, with an empty window in each setting.
   * - F3
     - ``differentiator_gain`` starts at the select output, so it cannot see the select's
       on-resistance dividing against the lower 0.88 kOhm return (estimated 0.854 against
       0.907), which costs slope.
     - Medium
     - None. The row keeps to the differentiator. The end-to-end slope is the chain's.
     - ``chain`` prints ``slope_mv_per_ns`` at every corner (stretch row ``slope``).
   * - F4
     - The 7.2 um2 gain pair raises the offset before trim (estimated 1.5 to 2 mV sigma), so
       more dice could fall outside the trim span.
     - Medium
     - None. Over 10 seeds a corner every offset before trim stays at least 2.0 mV inside its corner's span.
     - ``calibration`` on 10 seeds at every corner (rows ``offset`` and ``search_residual``), ``trim`` span at every corner.
   * - F5
     - A white current at ``pd`` sized from the integrated input noise lacks the rising
       en omega C part, so the gain-stage input would see less front-end noise than
       ``.noise`` gives. The reviewer also read the noise source at the shaper's returns as
       an ideal source between blocks.
     - Medium
     - The current at ``pd`` follows the front end's own ``.noise`` spectrum in each setting, and the bench checks each source's rms in the run against its record. The source at the shaper's returns stands for the timing path's device noise, which ngspice does not make in a transient, at the point where ``.noise`` refers it. It is a bench stimulus and not part of the IP.
     - ``noisy_chain`` prints the sources' sizes and their rms in the run.
   * - F6
     - At about 20 s of CPU a whole-circuit window, 40 windows of every case cost far more
       than the CI budget.
     - Medium
     - CI runs two noisy windows of each stop case and one of each other case at tt and ss_hot. ``make noisy-chain`` runs 40 of each, ``make noisy-chain-long`` 200 at tt.
     - The CI run's time; the recorded results of the make targets.
   * - F7
     - The larger CR and delay match load the replica harder at 300 MHz, which can move its
       share and its gain match.
     - Low
     - None needed if the share holds.
     - ``tia_ac`` share at 10 and 300 MHz and ``loop_replica`` at every corner.

The covering runs of E1, E2 and F1 to F7, from the clean-clone CI run of 5e4c74a unless named
otherwise (tt, ss_hot, ss_cold, ff_cold; TIA and replica extracted, other blocks schematic):

- E1 and F3: ``differentiator_gain`` 0.893, 0.904, 0.904 and 0.878 (model); ``slope_mv_per_ns``
  5.36, 4.03, 4.86 and 5.85 (was 4.08, 3.06, 3.62 and 4.70); ``walk_ps`` 84.7, 95.5, 107.6 and
  80.4. At ss_hot_bcs the walk is 144.7 ps (``make crossed``), still over 120 ps: the
  comparator's overdrive delay there follows the gain that its low-value load resistors lose.
- E2 and F1: ``latch_errors`` 0 at every corner, the noise fall ahead of ``arm`` included. The
  latch's delay from ``crossing`` to ``stop`` is 1347, 2024, 1885 and 917 ps (model latch runs).
  ``noisy_chain`` before the new differentiator gave no early, missed or extra stop in 40
  noisy windows of every stop case at ss_hot and 10 at tt, and none with the landed latch
  either, so the noise runs did not reproduce E2. The noisy chain was not repeated on the
  final tree.
- F2: every chain and mismatch chain window after the search, both settings, gave no stop error.
- F4: offset before trim -5.47 to 3.45 mV over 40 seeds, the residual at most 0.229 mV.
- F5: the bench prints each source's density, band and rms in the run against its record.
- F6: CI holds the latch's sequences, and the noisy chain runs as make targets.
- F7: share 0.894 to 0.905 at 10 MHz and 0.903 to 0.912 at 300 MHz; replica margins 76.6 to
  86.5 deg (ss_cold converges with a 1 TOhm node shunt in that deck).

Findings on the released design
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The documents left unstated the photodiode's direction, the code's hold over
       temperature and the search's error under noise.
     - Medium
     - The pin table and README state all three.
     - None; documents only.
   * - G2
     - Input noise 154.0 nA at ff, 1.26 V, 100 C, bcs; no configuration ran it.
     - High
     - ``ff_hot_high`` added. TIA Cf 66 fF, keeper 9.8 kOhm, branch 2.70 pF, delay match 0.5 pF.
     - ``make crossed``; ``tia_noise``, ``chain`` at every corner.
