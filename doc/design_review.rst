Design review
=============

This table carries every finding against the plan, with the case that fails, its fix and the test or run that covers it. A finding whose covering test belongs to a part that is not built yet says so.

First review
------------

The eleven findings of the review of the architecture, made before any design work. Findings 1 to 6 were shown then with ngspice runs on single kit devices and short loop models. None has been run again in this project yet.

.. list-table::
   :header-rows: 1
   :widths: 3 18 7 30 24 18

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - The shift resistors put a pole inside the loop.
     - serious
     - A 500 kOhm rppd bar into 60 fF has its -3 dB point at 1.65 MHz. With the pair's gate on that node the phase margin falls to 10 to 20 deg.
     - R is sized from the pole, at 4 times the highest UGB or more (about 50 to 60 kOhm). The shift current grows to about 15 uA a side, so the output stage is class AB.
     - The sizing's ``adapter_pole`` rule. ``tests/test_devices.py::test_pole_matches_ac`` holds the pole formula within 10% of an ngspice ``.ac`` run of a 1 x 210 um bar into its node, and ``tests/test_sizing.py::test_adapter_pole_of_chosen_bar`` does the same for the chosen bar. The sizing now models the bar with its feedforward capacitor as a pole-zero pair (``doc/sizing.md``, Model). In the ``signoff run signoff/buffer.toml`` of this release the schematic meets ``ugb`` (least 6.02 MHz, ff_hot) and ``phase_margin`` (least 58.0 deg, ff_hot) at all seven corners with 110 kOhm bars and a 0.30 pF feedforward capacitor across each (``doc/buffer.md``, Results). The feedforward capacitor replaces the pole rule, see T1. The UGB proof of ``make proof`` applies the adapter's attenuation at the crossing and the nulling zero, and every point lies within 25% (``doc/buffer.md``, UGB prediction; F5).
   * - 2
     - The offset budget dropped a factor of sqrt(2).
     - serious
     - The offset at 1.0 V is 0.65 V times the difference of two independent I x R products. At 0.1% for the resistor and 0.2% for the sink the adapter alone reaches 6.2 mV at 3 sigma.
     - The budget is set on the difference, 0.17% for each product at most and 0.13% as the target.
     - The sizing's ``adapter_offset`` rule takes the difference of the two products. ``tests/test_devices.py::test_offset_matches_monte_carlo`` holds it against a 30-sample Monte Carlo run of one bar and sink, in a window of 0.78 to 1.30 that a missing or an extra sqrt(2) falls outside. The ``offset`` bench of the ``signoff run signoff/buffer.toml`` of this release meets the row at all seven corners on the schematic, worst -5.46 mV at ff_hot and 1.0 V, and ``make offset-shares`` splits it into device groups on 300 samples at every corner (``doc/buffer.md``, Offset). At tt and 1.0 V the sinks with their bars and the shift bars take 2.76 and 1.06 mV of 3 sigma, 2.95 mV together in power, within the plan's 4 mV for the adapter.
   * - 3
     - The input current is large at the ends of the common-mode range.
     - serious
     - At 1.15 V the input node's PMOS source has 50 mV across it and loses 20 to 80% of its current, which flows out of the input.
     - Replica-servoed input-node devices where headroom allows, an ``inbias`` bench and a stretch row.
     - The case holds. The ``inbias`` bench of the ``signoff run signoff/buffer.toml`` of this release gives 1.75 to 3.38 uA against the 250 nA stretch row, worst at ff_hot and 1.15 V (``doc/buffer.md``, Input current). ``tests/test_buffer_benches.py`` holds the bench against a known current source on ``inp``, with its largest magnitude at either end and of either sign. The replica servos are not drawn yet. Row ``miss:input_current`` in ``signoff/pending``. The ``frontend`` bench comes with the front end.
   * - 4
     - The class-A rising slew had about 1% of margin.
     - serious
     - The output source charges 5.9 pF at ss with a current that falls at Vsd = 0.3 V, and 48 uA gives 8.0 to 8.1 V/us.
     - A class-AB output stage, and a budget rule on I(Vsd = 0.3 V) / (CL + Cc + C_par).
     - The sizing predicts ``slew_rise`` and ``slew_fall`` from the output device's current at 0.3 V across it over the load, Cc and its drains (``doc/sizing.md``, Model). ``tests/test_sizing.py::test_rule_just_inside_and_just_past`` tests each slew row at its limit. The ``slew`` bench of the ``signoff run signoff/buffer.toml`` of this release meets both rows at every corner, least 9.41 V/us rising and 9.06 V/us falling, both at ss_hot (``doc/buffer.md``, Slew). The class-AB output was not the limit of the previous netlist, whose rows missed. The first stage and the adapter's common-mode loop were, and F1 and F2 take the case further.
   * - 5
     - The adapter cannot follow a step across Vref.
     - serious
     - A full-scale step needs the sink gates to move at about 1.5 V/us, which a 2 uA error-amplifier output cannot do. The rising slew stalls at about 2 V/us at ss_cold.
     - A class-AB or follower output on the error amplifier, 10 uA peak or more.
     - The buffer's error amplifier drives the sinks' gates through a follower, and review T2 takes the case further. The sizing's ``adapter_settling`` rule estimates each common-mode jump, ``tests/test_sizing.py::test_rule_just_inside_and_just_past`` tests it at its limit, and the ``adapter`` bench measures it (T2). The follower now has a class-AB pull-down, a starvation detector that turns on ``XPN`` once the follower runs out of current (``doc/buffer.md``, The common-mode loop's fast paths). ``python3 -m wrasse.study.slew_plot`` still draws ``vip`` moving by +603 and -499 mV on the two edges at ss_cold, well outside the pair's window, but the pair keeps its drive (F2) and the slew is 9.96 and 9.76 V/us (``doc/buffer.md``, Slew). The ``settle`` bench of the same run takes 389 to 581 ns to settle a 1 V step to 2^-11, against the 500 ns stretch row, and the falling edge's tail is the common-mode loop's slowest jump (``doc/buffer.md``, Settling). Row ``miss:settling``.
   * - 6
     - The shift sinks leave saturation at 125 C.
     - serious
     - A 250 um2 sink at 1.6 uA and Vds = 0.35 V has a vdsat of 0.36 to 0.37 V at ss_hot and ff_hot, and the adapter passes only 0.71 of the signal.
     - Sinks sized for a vdsat of 0.25 V or less at 125 C, or degenerated with rppd, and Vref as high as the pair allows.
     - The sizing's ``sink_saturation`` rule at 125 C, which every point of the sizing map must keep. ``tests/test_sizing.py::test_rule_just_inside_and_just_past`` tests it at its limit. The buffer's sinks are degenerated by rppd, and the rule now reads as in T6. In the ``signoff run signoff/buffer.toml`` of this release the schematic's ``dc_gain`` is 74.5, 76.7 and 70.4 dB at tt_hot, ss_hot and ff_hot, and ``ugb_variation`` is at most 2.15% at any corner (``doc/buffer.md``, Results), so no sink leaves saturation enough to show in gain or UGB.
   * - 7
     - No PMOS mirror primitive.
     - minor
     - The tail, the cascode load, the output source and the adapter's sources are PMOS mirrors, and only NMOS mirrors were planned.
     - NMOS and PMOS mirror arrays at three sizes.
     - ``mirror_p_s``, ``mirror_p_m`` and ``mirror_p_l`` pass drc, lvs and pex and the ``mirror_ratio`` row at all seven corners in ``signoff run signoff/primitives.toml``. ``make check-layout`` finds each inside a closed n-well ring, with a dummy at both ends of every row and coincident centroids. The faults ``guard_ring_deleted`` and ``pair_off_centroid`` below show that the check fails when a ring or a centroid is lost.
   * - 8
     - The front-end chain was reversed.
     - minor
     - The 5 pF load is the hold capacitor after the buffer, not before it.
     - The chain is mux, buffer, switch and 5 pF hold capacitor.
     - Not built yet. The ``frontend`` bench comes with the front end.
   * - 9
     - The noise row cannot close with large shift resistors.
     - minor
     - kT/C on each shifted node gives about 200 uV at the output, over the 155 uV stretch row.
     - A noise line in the sizing budget. The stretch row is measured and, if unmet, recorded with this analysis.
     - The sizing's ``noise`` rule, tested against hand sums in ``tests/test_sizing.py``. For the drawn buffer it predicts 215 to 259 uV over the corners (``doc/sizing.md``). The ``noise`` bench of the ``signoff run signoff/buffer.toml`` of this release gives 256 to 543 uV, and every value misses the stretch row, which stands unmet with this analysis and that of R4 (``doc/buffer.md``, Noise). ``tests/test_buffer_benches.py`` holds the bench against a resistor's 4kTR through a known pole. At 0.6 V the bench gives about twice the model, row ``miss:sizing_noise``. See also case 2 of the second review.
   * - 10
     - Two planted faults could not fail as written.
     - minor
     - A fault entry names one row, not "rise or fall", and the router spacing cut had no routed cell in any signed-off configuration.
     - The tail fault names ``slew_fall``, and the routed test cell ``route_demo`` joins the primitives.
     - ``route_demo`` is signed off in ``signoff/primitives.toml``, and its ``faults`` check catches ``router_spacing`` through the kit's DRC deck on ``route_demo``. The tail fault ``tail_w_quarter`` names ``slew_fall`` and is caught on the buffer's schematic (Planted faults of the buffer).
   * - 11
     - The CI budget had no reserve.
     - minor
     - The stage budgets added up to exactly 60 minutes.
     - The stages add up to 45 minutes, with 15 minutes of reserve.
     - Partly. ``.ci/run`` prints its run time. It has run on an 8-core machine only, not on 2 cores.

Second review
-------------

Two cases found by reading the plan and the specification, without simulation. The ``noise`` bench of case S2 is built and shows the case. The front end of case S1 is not built yet. The sizing's noise rule now counts the shift sinks of case S2. The rule of each case is written into the part's description below, and the case stands in ``signoff/pending`` as a ``miss:`` row.

.. list-table::
   :header-rows: 1
   :widths: 3 18 7 30 24 18

   * - #
     - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - The front end is never tested switching channels, and the address timing is undefined.
     - serious
     - Channel 0 at 0.1 V and channel 1 at 1.1 V, the address alternating every 1 us. The buffer's input steps by 1 V and its adapter changes mode each time. A 700 ns settling holds a wrong sample in a 500 ns track phase. A 1 Vpp sine near 0.5 MHz never steps the input, so the SNDR bench passes anyway.
     - The address changes just after hold begins. The ``frontend`` bench alternates the two channels every sample in both directions and judges the held error against a limit that is locked with the front end's limits.
     - Not built yet. Row ``miss:frontend_channel_alternation`` in ``signoff/pending``.
   * - S2
     - The noise budget omits the shift sinks, and the bench avoids their worst point.
     - serious
     - At 1.15 V a sink carries 14.5 uA with a vdsat of 0.25 V, so gm is 116 uS. Two sinks through 55 kOhm give 2 x 4kT x 2/3 x gm x R^2 = 7.8e-15 V^2/Hz, about 275 uV over 9.7 MHz, against 133 uV from the resistors. The total of about 305 uV is twice the 155 uV row. The ``noise`` bench runs only at 0.6 V, where the shift current is 4.5 uA.
     - The sizing noise rule counts the sinks' noise. The ``noise`` bench prints ``out_rms_uv`` at 0.05, 0.6 and 1.15 V, each judged against the row, and the front end's SNDR budget takes the worst of the three.
     - The case holds. An ngspice ``.noise`` of one chosen branch (55 kOhm bar and sink) at 1.15 V and tt gives 5.2e-15 V^2/Hz at 1 MHz, where the bar alone gives 0.91e-15 (``tests/test_sizing.py::test_branch_noise_against_ngspice``). The sizing's ``noise`` rule counts the sinks, tested by ``tests/test_sizing.py::test_noise_rule_counts_every_device_on_the_shifted_nodes``. The ``noise`` bench now prints ``out_rms_uv`` at 0.05, 0.6 and 1.15 V, each judged, and every value misses 155 uV, 256 to 279 uV at 1.15 V and 482 to 543 uV at 0.6 V (``doc/buffer.md``, Noise). The front end's SNDR budget is not built yet. Row ``miss:noise_shift_sinks`` in ``signoff/pending``.

Review of the added rules
-------------------------

The rules that the second review's cases add to the plan were read by one fresh reviewer, who saw only the requirements, the plan and the two rules. Its cases are hand calculations. Nothing was simulated.

.. list-table::
   :header-rows: 1
   :widths: 3 18 7 30 24 18

   * - #
     - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - The address rule sets no budget for the full-scale step onto the hold capacitor.
     - serious
     - During hold the buffer settles unloaded to the new channel, and at the start of tracking the 5 pF capacitor still holds the other channel. The whole 1 V step settles in the tracking phase. A buffer that passes ``settling`` at 450 ns with 375 ns of tracking and a 5 MHz UGB is 75 ns short, about 5 mV or 4.8 LSB on every sample.
     - The front end fixes its tracking window and non-overlap time. A loaded-step settling limit follows from them, and a case steps a pre-charged 5 pF capacitor onto the settled output through the switch.
     - Not built yet. Row ``miss:frontend_loaded_step`` in ``signoff/pending``.
   * - R2
     - The address change has no lower bound in time.
     - minor
     - A change at 0 ns after hold begins overlaps the switch's turn-off. At about 10 V/us the output moves about 10 mV for each nanosecond of overlap.
     - The address changes at least a stated time after the switch is fully off, and the bench tests both ends of the allowed window.
     - Not built yet. Part of row ``miss:frontend_channel_alternation``.
   * - R3
     - The alternating case judges only the held error.
     - minor
     - About 1 V stands across the open switch for most of each hold. Each 1 fF of off-state coupling gives 0.2 mV, and leakage is highest at 0.1 V and 1.1 V.
     - The pedestal, droop and feedthrough figures are judged in this case too, ff_hot included.
     - Not built yet. Part of row ``miss:frontend_channel_alternation``.
   * - R4
     - The sink noise cannot be sized away within the supply current.
     - serious
     - With gm/ID of about 8 and R = 55 kOhm at 1.15 V and 27 C, the sinks give about 247 uV and the resistors 120 uV, 274 uV in all (316 uV at 125 C). Since gm x R^2 = (gm/ID) x V_shift x R, meeting 155 uV needs R of 17.5 kOhm or less and 2 x 46 uA of shift current, against the 80 uA ``supply_current`` row.
     - None in the plan. ``noise`` is a stretch row, so it is measured and printed. The sizing (issue 5) records this analysis as the first attempt on the row, and the front end's SNDR budget carries about 274 to 316 uV.
     - For the drawn buffer with 110 kOhm bars the sizing predicts 215 to 259 uV over the corners (``doc/sizing.md``). The ``noise`` bench gives 256 to 543 uV, highest at 0.6 V where both adapter paths conduct, and the analysis stands beside the unmet row (``doc/buffer.md``, Noise). Rows ``miss:noise`` and ``miss:noise_shift_sinks``.
   * - R5
     - Below Vref the rule counts the wrong devices.
     - serious
     - Below Vref the extra path reverses the shift current, and the PMOS sources' drains sit on ``vip`` and ``vin``. At 0.05 V with 5.5 uA and a PMOS gm/ID of 10 the true figure is about 207 uV, where the rule predicts about 120 uV.
     - The rule counts every device with a drain on ``vip`` or ``vin`` in both adapter modes, standing current included, each adding 4kT x gamma x gm x R^2.
     - The sizing's ``noise`` rule counts the PMOS sources below Vref, tested at 0.05 V by ``tests/test_sizing.py::test_noise_rule_counts_every_device_on_the_shifted_nodes``. The ``noise`` bench runs the whole netlist at 0.05 V, below Vref, and gives 259 to 299 uV, against the 120 uV that the case's old rule predicted and its 207 uV. Row ``miss:noise_both_modes``.
   * - R6
     - The noise formula needs its terms qualified.
     - minor
     - A sink degenerated by rppd has an effective Gm of gm / (1 + gm Rs), and bare gm overstates its noise by about 35% at Rs = 6.9 kOhm. At 125 C the noise power is 33% higher than at 27 C. The hold switch adds kT/C of 29 to 33 uV, which no buffer bench includes.
     - The rule uses the effective Gm and the corner temperature, and the front end's SNDR budget adds the hold switch's kT/C.
     - The sizing's ``noise`` rule uses Gm / (1 + gm Rs) and the corner's temperature, tested with degenerated sinks by ``tests/test_sizing.py::test_noise_rule_divides_a_degenerated_sink``. The front end's SNDR budget is not built yet. Part of row ``miss:noise_shift_sinks``.

Third review round
------------------

The plan's design review carries a third round, T1 to T7, on the adapter as redrawn after the first sizing. Each finding is shown here by the buffer's netlist (``cells/buffer.spice``) and the run or test named. T3 is covered by the offset bench.

.. list-table::
   :header-rows: 1
   :widths: 3 18 7 30 24 18

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - The feedforward capacitor adds a slow pole-zero pair that no phase rule sees.
     - serious
     - With 55 kOhm and 1 pF the pair lies at 2.4 and 2.9 MHz, and a behavioural follower settled a 10 mV step to 2^-11 in 307 ns against 125 ns with no bars.
     - Cf is chosen by the unity-gain small-step settling, at most 1.5 times that of the core with the bars shorted.
     - ``python3 -m wrasse.study.feedforward`` (``make studies``) on the transistor netlist. At 110 kOhm the settling grows with Cf, from 1.06 to 1.52 times the shorted bars at 0.3 pF to 1.96 to 2.49 times at 1 pF over tt, ss_cold and ff_hot, which shows the case. The chosen 0.30 pF settles within 1.14 times at tt and ss_cold, but 1.53 times at ff_hot, against 1.5 (``doc/buffer.md``, Feedforward capacitor). Row ``miss:feedforward_settling`` in ``signoff/pending``. ``tests/test_studies.py`` holds the study's deck against a one-pole follower. The ``settle`` bench of the ``signoff run signoff/buffer.toml`` of this release measures the 1 V step, 389 to 581 ns, beside the study's small step (``doc/buffer.md``, Settling).
   * - T2
     - The common-mode loop cannot settle in 150 ns on a small class-A output.
     - serious
     - Cf moves the loop's pole to 1 / (2 pi R (Cf + Cn)), and a 3 uA class-A output takes about 130 ns to move the sinks' gates by 0.2 V.
     - A class-AB or follower output of at least 10 uA peak, and the loop budgeted with R (Cf + Cn).
     - The ``adapter`` bench in ``signoff run signoff/buffer.toml``. The error amplifier drives the sinks' gates through a class-AB follower: the NMOS follower pulls up, and a starvation detector turns on a pull-down once the follower starves. A deck outside the project, the bench's four jumps with the follower's device currents saved, gave peaks of 10.4 uA or more into and out of ``gx`` at every corner. A series RC at the amplifier's output places the loop's zero near the shifted node's pole, and kick plates from ``inp`` and ``inn`` move the integrator and the up sources' gate with each jump. The case holds for the 0.6 to 0.1 V jump only. In the ``signoff run signoff/buffer.toml`` of this release the jumps take 59 to 298 ns, and 7 of 28 miss 150 ns, all of them the 0.6 to 0.1 V jump, which the up sources hold, and no run is void. The loop's margin is at least 63.4 deg. This is the row's third recorded attempt, row ``miss:cm_settling`` (``doc/buffer.md``, Common-mode loop; ``doc/sizing.md``, Closure).
   * - T3
     - The offset budget does not close at 1.0 V and -40 C.
     - serious
     - The kit's card gives sigma(Vt) = 0.31 mV for a 40/4 um sink. At 1.0 V the threshold term sigma(Vt) / (I x Rs + I / gm) is 0.14% a sink, and with the bars about 5.2 mV in all.
     - The rule is written at 1.0 V and -40 C with sigma(Vt) / (I x Rs + I / gm), and for the up-shift through the sources at 0.2 V.
     - The ``offset`` bench of the ``signoff run signoff/buffer.toml`` of this release meets the row at every corner. At tt_cold its 30 samples give a sigma of 1.76 mV at 1.0 V and 1.60 mV at 0.2 V, from the mean less and plus three sigma in ``doc/buffer.md``, Results. ``python3 -m wrasse.study.offset`` at tt puts 2.96 mV of 3 sigma in the sinks and their bars and 1.30 mV in the shift bars at 1.0 V, and 1.88 mV in the up sources at 0.2 V (``doc/buffer.md``, Offset). The sizing model, which uses the rule's threshold term for the sinks and the degenerated up sources, predicts a sigma at tt_cold of 1.45 mV at 1.0 V and 1.35 mV at 0.2 V for the whole buffer, 1.23 mV for the sinks and bars at 1.0 V and 0.70 mV for the up sources at 0.2 V. Against 300 bench samples of the offset study that is 0.97, 0.98, 0.95 and 0.97 times the bench, within the 13% of a 30-sample sigma. Against the row's own 30 seeds the whole offset reads 0.83 and 0.84 times the bench, because those seeds now draw high (``doc/sizing.md``, Offset against the bench). ``tests/test_sizing.py::test_offset_model_against_the_bench`` holds the model to 13% of the measured figures, and a halved, doubled or swapped figure fails.
   * - T4
     - The supply margin is gone at the ff corners.
     - serious
     - The bcs resistors raise the shift current, and the budget had dropped the input-node replicas, about 80.3 uA before any rise of the class-AB current.
     - Every branch is tabulated at ff, bcs and a 1.15 V input before the rows are run.
     - ``python3 -m wrasse.study.branches`` (``make studies``) tabulates every device fed from ``vdd`` at ff_cold and ff_hot, 75.6 and 75.6 uA in all (``doc/buffer.md``, Branch currents at ff). The 110 kOhm bars halve the shift current of the case, and ``supply_current`` is met at all seven corners, greatest 78.0 uA at ff_hot, over the whole input range, within the 79 uA design margin. ``tests/test_studies.py`` holds the table's sum against the supply current.
   * - T5
     - The ``adapter`` bench's figures were ill-defined.
     - minor
     - Two steps in two modes printed each figure once, both from 0.6 V, and a probe near Vref finds no crossover.
     - Four jumps, each printed once, to 10 mV of the final value; the margin at 0.05, 0.2, 1.0 and 1.15 V.
     - ``benches/buffer/adapter.sp`` prints ``cm_settle_ns`` for the jumps 0.1 to 0.6, 0.6 to 1.1, 1.1 to 0.6 and 0.6 to 0.1 V and ``cm_pm_deg`` at the four inputs, each judged by its row. ``tests/test_buffer_benches.py`` holds both against an RC of known time constant and a two-pole loop of known margin, and voids a run whose common mode is still moving at the end of a hold.
   * - T6
     - The sink saturation rule ignored the degeneration.
     - minor
     - I x Rs takes about 0.2 V of a 0.40 V Vref, and the rule allowed vdsat up to 0.25 V.
     - Vref less I x Rs less vdsat at least 0.1 V at 125 C and a 1.2 V input.
     - The sizing's ``sink_saturation`` rule, which the drawn design misses: it predicts 0.4, 1.9 and -1.2 mV at tt_hot, ss_hot and ff_hot against 100 mV (``doc/sizing.md``), so the case holds on paper. On the schematic ``openloop`` at the hot corners gives ``dc_gain`` of 70.4 to 76.7 dB and ``ugb_variation`` of at most 2.15% (``doc/buffer.md``, Results), so the sinks' loss of margin does not yet show in a row. The sink's loss of margin is not split out of the offset bench's figures.
   * - T7
     - Vref 0.40 V narrows the pair's window.
     - minor
     - At ss and -40 C the window above Vref shrinks from about 120 mV to 85 mV.
     - Vref between 0.35 and 0.40 V, chosen by the ``openloop`` and ``adapter`` benches.
     - Vref is about 0.375 V from the divider's ratio, so it keeps its value at every resistor corner. With it, ``openloop`` and ``adapter`` at ss_cold give 82.7 dB, 13.0 MHz and the four jumps' settling of 81 to 253 ns (``doc/buffer.md``, Results). The sizing's ``pair_range`` rule predicts 136 mV between the pair's highest input and Vref at ss_cold and 144 mV at ss_hot (``doc/sizing.md``). No sweep of Vref was run, so the choice is shown sufficient, not best.

Fourth review round
-------------------

The plan's design review carries a fourth round, F1 to F7, on the slew closure, the offset on 300 samples and the buffer layout. Each finding is shown here by the buffer's netlist (``cells/buffer.spice``) and the run or test named. The serious findings F1, F2 and F5 are covered by this release's runs, F3 by ``make offset-shares``, and F4 waits for the layout.

.. list-table::
   :header-rows: 1
   :widths: 3 18 7 30 24 18

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - The internal slew rule rejects a design that meets the slew rows.
     - serious
     - At ss_hot the closure netlist's first stage carries 9.3 to 9.8 uA rising and 8.8 to 9.7 uA falling over 1.198 pF, 7.95 and 7.85 V/us against the rule's 10, while the output slews at 9.74 and 9.08 V/us.
     - Each edge is judged by the ``slew`` figure against the 8.5 V/us design margin, and I / Cc is a diagnostic.
     - The ``slew`` bench of the ``signoff run signoff/buffer.toml`` of this release gives at least 9.41 V/us rising and 9.06 V/us falling, both at ss_hot, above the design margin at every corner. The ``drive`` bench echoes the first stage's net current during each slope. At ss_hot it averages 10.39 uA rising and 11.26 uA falling, about 8.6 and 9.3 V/us over the drawn 1.21 pF, so the case shows again, the diagnostic lying under the output's own slew on the rising edge (``doc/buffer.md``, Slew). The sizing reports the tail over Cc as a diagnostic beside the slew rows (``doc/sizing.md``).
   * - F2
     - The pair window rule bounds the wrong voltage.
     - serious
     - ``vin`` moves by +214 and -276 mV at ss_hot on the closure netlist while every edge passes. The drive is set by the tail's voltage on the rising edge and by the pair's split on the falling edge.
     - The Pair drive rule: during each slope the tail keeps at least 80% of its current at rest, and the off device carries at most 20% of the tail.
     - ``benches/buffer/drive.sp`` runs the slew steps with zero-volt probes in the tail and both pair drains, and the rows ``pair_tail`` and ``pair_split`` of ``signoff/buffer.toml`` judge it. In the ``signoff run signoff/buffer.toml`` of this release the tail keeps at least 80.5% (ss_hot, rising edge) and the off device carries at most 11.7% (ff_hot, falling edge), while ``vip`` moves by 0.45 to 0.59 V on each edge at tt and ss_cold (``doc/buffer.md``, Slew). ``tests/test_buffer_benches.py`` holds the deck against a pair of known split with its off device on either side, cases just inside and past 80% and 20%, void runs, and the tail current at rest against an operating point of the netlist, within 0.1% at tt.
   * - F3
     - The 300-sample target does not protect the 30-sample row.
     - serious
     - 0.5 mV plus 3 x 1.4 mV is 4.7 mV, not the 5.4 mV written, and a design at 5.4 mV fails a 30-sample row about 18% of the time at each judged point.
     - A mean within 0.5 mV and a sigma of at most 1.4 mV on 300 samples at every corner and input, so at most 4.7 mV.
     - ``make offset-shares`` runs the ``offset`` bench on 300 samples at seven corners and both inputs on the netlist of this release, whose shift sinks have 1.5 times the area of the previous one. Means lie from -0.43 to +0.33 mV and sigmas from 1.259 to 1.364 mV, so every point meets the rule, and the worst figure is -4.52 mV at ff_hot and 1.0 V (``doc/buffer_offset_shares.md``, ``doc/buffer.md``, Offset). The run also gives each device group's share of the variance. The row's 30 samples pass at every corner, worst -5.46 mV.
   * - F4
     - The tail fault cannot be drawn in a shared PMOS array.
     - serious
     - With 4 um units the tail is 10 of the array's 17 units, and a quarter is 2.5 units. Quartering the unit shrinks the reference too, and ``slew_fall`` passes.
     - The array's unit is small enough that a quarter of the tail is whole units, and the patch removes three quarters of the tail's units and nothing else.
     - Not built yet: the layout comes with the next issue. On the schematic ``tests/faults/tail_w_quarter.patch`` quarters the tail's finger width alone, and in the ``signoff run signoff/buffer.toml`` of this release the planted copy's ``slew_fall`` fails, which it could not while the row missed on the clean design.
   * - F5
     - The UGB proof with the nulling zero holds with little headroom.
     - moderate
     - With one plate's Cc in wz the closure netlist gives 1.18 to 1.24 times the ``.ac`` result, within 1.2% of the 25% tolerance, and a 10% change of gm1 moves the prediction by 17 to 19%.
     - wz = 1 / (Cplate (Rz - 1 / gm2)) is written out, and the proof reports each corner's ratio and headroom.
     - ``make proof`` solves the two-pole, one-zero model at seven corners and three inputs on this netlist. Every point lies within 25%, at 1.11 to 1.20 times the ``.ac`` figure, and the least headroom is 4.8% at ff_hot (``doc/buffer_ugb_proof.md``, ``doc/buffer.md``, UGB prediction). ``tests/test_ugb_proof.py`` holds the solver against hand cases and its one- and two-pole limits, and fails a halved gm1. Doubled Miller plates move the ratio by only 12%, row ``miss:ugb_prediction_doubled_miller``.
   * - F6
     - The offset paragraph quoted a sigma that the log does not print.
     - minor
     - The log of the closure's 300 samples prints sigma 1.90 mV and -7.38 mV, not 1.97 mV.
     - The paragraph quotes the log.
     - The plan's text. This project quotes its own 300-sample run of this release (``doc/buffer.md``, Offset).
   * - F7
     - The closure section claimed every binding row.
     - minor
     - The offset row is open on 300 samples, and a near-identical netlist fails it on 30 samples (-7.16 mV).
     - The section says every binding row except the offset.
     - The ``offset`` row of the ``signoff run signoff/buffer.toml`` of this release, on this netlist, whose folding sinks, shift sinks and fold degeneration differ from the closure netlist, passes at every corner on 30 samples (``doc/buffer.md``, Results).

Supply rejection near vdd
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 18 7 30 24 18

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - The ``psrr`` bench stopped at 1.0 V.
     - minor
     - At 1.15 V the stretch row gives 36.5 dB at ff_hot.
     - The bench also runs 1.1 and 1.15 V. Three circuit attempts each broke a binding row.
     - Row ``miss:psrr_near_vdd``.

Planted faults of the layout check
----------------------------------

Extraction sees neither a lost guard ring nor a device off its centroid, so the layout check is their gate. Each fault is a patch in ``tests/faults/`` and a ``[[fault]]`` entry in ``signoff/primitives.toml``. The ``faults`` check of ``signoff run signoff/primitives.toml`` plants it in a copy, runs ``make layouts`` and then ``make check-layout``, which must fail and print the expected line.

.. list-table::
   :header-rows: 1
   :widths: 14 30 30 26

   * - Fault
     - What it plants
     - What the check prints
     - Covers
   * - ``guard_ring_deleted``
     - ``pair_cc_m`` is drawn without its n-well ring.
     - ``0 of 1 groups inside a closed ring``
     - Finding 7: a mirror or pair that loses its ring fails the ring rule.
   * - ``pair_off_centroid``
     - The lower row of ``pair_cc_m`` starts B A B A, so one A unit of two fingers changes places with its B neighbour.
     - ``1380.0 nm between g1(d1,s) and g2(d2,s)``, half a unit pitch of 2.76 um, as a calculation from the unit positions gives.
     - Finding 7: the centroid rule that every pair and mirror passes.

Planted fault of the router
---------------------------

A router that spaces its wires too closely passes extraction and lvs, so the kit's DRC deck is its gate. ``tests/faults/router_spacing.patch`` makes ``wrasse.route.rules`` return half of every spacing rule of the kit, which brings the track pitch to 410 nm. Its ``[[fault]]`` entry in ``signoff/primitives.toml`` rebuilds ``route_demo`` with ``make route`` and expects ``drc`` to fail on it. In the run of this release drc failed on the planted copy with spacing errors on Metal2 to Metal4 (``M2.b``, ``M2.e``, ``M3.b``, ``M4.b``) and with area errors on Metal2 and Metal3 (``M2.d``, ``M3.d``), since a lone via landing shrinks with the pitch. The clean build passed. It covers finding 10.

Planted faults of the buffer
----------------------------

``tests/faults/cc_quarter.patch`` cuts each Miller capacitor in ``wrasse/sizing/chosen.py`` from 20 x 20 um to 10 x 10 um, a quarter of the compensation capacitance, and its ``[[fault]]`` entry in ``signoff/buffer.toml`` rebuilds ``cells/buffer.spice`` and expects ``spec:phase_margin`` to fail. In the ``signoff run signoff/buffer.toml`` of this release the planted copy's phase margin fell to 8.9 to 24.9 deg over the seven corners, against 57.8 deg or more on the clean schematic, and the fault was caught.

``tests/faults/tail_w_quarter.patch`` cuts each finger of the input pair's tail from 4 um to 1 um wide, and its entry expects ``spec:slew_fall`` to fail. In the same run the planted copy's falling slew fell to 1.89 to 2.71 V/us, against 9.06 V/us or more on the clean schematic, and the fault was caught. The ``slew`` bench's voids had to allow the planted copy's own offset for that. At ff_hot its output sat 10.0 mV above 0.1 V before the rising edge, and the bench used to void any run more than 10 mV off, which left the row without a value there. The bench now asks for the output within 50 mV of its level and moving by less than 1 mV over the last 200 ns before each edge, which is what a settled start needs. It covers finding 10 and, on the schematic, F4.

Rules for parts not built yet
-----------------------------

These rules extend the plan for the parts that are not built. Each part takes its rule when it is built.

- ``mux4`` and ``frontend``: the address changes early in the hold phase, never during tracking, and no sooner than a stated time after the hold switch is fully off. The decode and the sample-and-hold use this one timing. The front end fixes its tracking window and non-overlap time.
- ``frontend``: a case alternates channel 0 at 0.1 V and channel 1 at 1.1 V every sample, in both directions, at both ends of the address window. The held error, pedestal, droop and feedthrough of each sample are judged, ff_hot included.
- ``frontend``: a case steps a 5 pF capacitor pre-charged to the other channel onto the settled buffer output through the switch, and the error at the end of tracking is judged.
- Sizing, noise rule: the input-referred noise adds 4kT x gamma x Gm x R^2 for every device with a drain on ``vip`` or ``vin`` in both adapter modes, with Gm reduced by any degeneration and T at the corner's temperature.
- ``noise`` bench: ``out_rms_uv`` is printed at input common modes of 0.05, 0.6 and 1.15 V. The front end's SNDR budget takes the worst of them and adds the hold switch's kT/C.
