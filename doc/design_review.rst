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
     - The sizing's ``adapter_pole`` rule. ``tests/test_devices.py::test_pole_matches_ac`` holds the pole formula within 10% of an ngspice ``.ac`` run of a 1 x 210 um bar into its node, and ``tests/test_sizing.py::test_adapter_pole_of_chosen_bar`` does the same for the chosen bar. In the ``make sizing`` run of this release the chosen point misses the rule by 17.1 MHz at ss_cold (``doc/sizing.md``). The ``openloop`` and ``loop`` benches come with the buffer.
   * - 2
     - The offset budget dropped a factor of sqrt(2).
     - serious
     - The offset at 1.0 V is 0.65 V times the difference of two independent I x R products. At 0.1% for the resistor and 0.2% for the sink the adapter alone reaches 6.2 mV at 3 sigma.
     - The budget is set on the difference, 0.17% for each product at most and 0.13% as the target.
     - The sizing's ``adapter_offset`` rule takes the difference of the two products. ``tests/test_devices.py::test_offset_matches_monte_carlo`` holds it against a 30-sample Monte Carlo run of one bar and sink, in a window of 0.78 to 1.30 that a missing or an extra sqrt(2) falls outside. The ``offset`` bench comes with the buffer.
   * - 3
     - The input current is large at the ends of the common-mode range.
     - serious
     - At 1.15 V the input node's PMOS source has 50 mV across it and loses 20 to 80% of its current, which flows out of the input.
     - Replica-servoed input-node devices where headroom allows, an ``inbias`` bench and a stretch row.
     - Not built yet. The ``inbias`` and ``frontend`` benches come with the buffer and the front end.
   * - 4
     - The class-A rising slew had about 1% of margin.
     - serious
     - The output source charges 5.9 pF at ss with a current that falls at Vsd = 0.3 V, and 48 uA gives 8.0 to 8.1 V/us.
     - A class-AB output stage, and a budget rule on I(Vsd = 0.3 V) / (CL + Cc + C_par).
     - The sizing predicts ``slew_rise`` and ``slew_fall`` from the output device's current at 0.3 V across it over the load, Cc and its drains (``doc/sizing.md``, Model). ``tests/test_sizing.py::test_rule_just_inside_and_just_past`` tests each slew row at its limit. The ``slew`` bench at the ss corners comes with the buffer.
   * - 5
     - The adapter cannot follow a step across Vref.
     - serious
     - A full-scale step needs the sink gates to move at about 1.5 V/us, which a 2 uA error-amplifier output cannot do. The rising slew stalls at about 2 V/us at ss_cold.
     - A class-AB or follower output on the error amplifier, 10 uA peak or more.
     - The sizing's ``adapter_slew`` rule compares the error amplifier's 10 uA peak with the current that the sinks' gates need. ``tests/test_sizing.py::test_compared_rule_just_inside_and_just_past`` tests it at its limit. In the ``make sizing`` run of this release the chosen point misses it by 29.1 uA at ff_hot. The ``slew`` and ``settle`` benches at ss_cold come with the buffer.
   * - 6
     - The shift sinks leave saturation at 125 C.
     - serious
     - A 250 um2 sink at 1.6 uA and Vds = 0.35 V has a vdsat of 0.36 to 0.37 V at ss_hot and ff_hot, and the adapter passes only 0.71 of the signal.
     - Sinks sized for a vdsat of 0.25 V or less at 125 C, or degenerated with rppd, and Vref as high as the pair allows.
     - The sizing's ``sink_saturation`` rule at 125 C, which every point of the sizing map must keep. ``tests/test_sizing.py::test_compared_rule_just_inside_and_just_past`` tests it at its limit. The chosen point keeps 11.7 mV at ff_hot. ``openloop`` at the hot corners comes with the buffer.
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
     - The sizing's ``noise`` rule, tested against hand sums in ``tests/test_sizing.py``. It predicts 414 uV at ss_cold for the chosen point, so the stretch row stands unmet (``doc/sizing.md``). The ``noise`` bench comes with the buffer. See also case 2 of the second review.
   * - 10
     - Two planted faults could not fail as written.
     - minor
     - A fault entry names one row, not "rise or fall", and the router spacing cut had no routed cell in any signed-off configuration.
     - The tail fault names ``slew_fall``, and the routed test cell ``route_demo`` joins the primitives.
     - Partly. ``route_demo`` is signed off in ``signoff/primitives.toml``, and its ``faults`` check catches ``router_spacing`` through the kit's DRC deck on ``route_demo``. The tail fault is not built yet and comes with the buffer.
   * - 11
     - The CI budget had no reserve.
     - minor
     - The stage budgets added up to exactly 60 minutes.
     - The stages add up to 45 minutes, with 15 minutes of reserve.
     - Partly. ``.ci/run`` prints its run time. It has run on an 8-core machine only, not on 2 cores.

Second review
-------------

Two cases found by reading the plan and the specification, without simulation. The benches that they concern are not built, so no simulation has shown them yet. The sizing's noise rule now counts the shift sinks of case S2, and its prediction confirms the size of that case. The rule of each case is written into the part's description below, and the case stands in ``signoff/pending`` as a ``miss:`` row.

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
     - The case holds. An ngspice ``.noise`` of one chosen branch (55 kOhm bar and sink) at 1.15 V and tt gives 5.2e-15 V^2/Hz at 1 MHz, where the bar alone gives 0.91e-15 (``tests/test_sizing.py::test_branch_noise_against_ngspice``). The sizing's ``noise`` rule counts the sinks, tested by ``tests/test_sizing.py::test_noise_rule_counts_every_device_on_the_shifted_nodes``. The bench is not built yet. Row ``miss:noise_shift_sinks`` in ``signoff/pending``.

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
     - The sizing predicts 358 to 414 uV over the corners at its chosen point (``doc/sizing.md``), and the map records this as the first attempt on the rows that it cannot close. The bench is not built yet. Row ``miss:noise_shift_sinks``.
   * - R5
     - Below Vref the rule counts the wrong devices.
     - serious
     - Below Vref the extra path reverses the shift current, and the PMOS sources' drains sit on ``vip`` and ``vin``. At 0.05 V with 5.5 uA and a PMOS gm/ID of 10 the true figure is about 207 uV, where the rule predicts about 120 uV.
     - The rule counts every device with a drain on ``vip`` or ``vin`` in both adapter modes, standing current included, each adding 4kT x gamma x gm x R^2.
     - The sizing's ``noise`` rule counts the PMOS sources below Vref, tested at 0.05 V by ``tests/test_sizing.py::test_noise_rule_counts_every_device_on_the_shifted_nodes``. The bench is not built yet. Row ``miss:noise_both_modes``.
   * - R6
     - The noise formula needs its terms qualified.
     - minor
     - A sink degenerated by rppd has an effective Gm of gm / (1 + gm Rs), and bare gm overstates its noise by about 35% at Rs = 6.9 kOhm. At 125 C the noise power is 33% higher than at 27 C. The hold switch adds kT/C of 29 to 33 uV, which no buffer bench includes.
     - The rule uses the effective Gm and the corner temperature, and the front end's SNDR budget adds the hold switch's kT/C.
     - The sizing's ``noise`` rule uses Gm / (1 + gm Rs) and the corner's temperature, tested with degenerated sinks by ``tests/test_sizing.py::test_noise_rule_divides_a_degenerated_sink``. The front end's SNDR budget is not built yet. Part of row ``miss:noise_shift_sinks``.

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

Rules for parts not built yet
-----------------------------

These rules extend the plan for the parts that are not built. Each part takes its rule when it is built.

- ``mux4`` and ``frontend``: the address changes early in the hold phase, never during tracking, and no sooner than a stated time after the hold switch is fully off. The decode and the sample-and-hold use this one timing. The front end fixes its tracking window and non-overlap time.
- ``frontend``: a case alternates channel 0 at 0.1 V and channel 1 at 1.1 V every sample, in both directions, at both ends of the address window. The held error, pedestal, droop and feedthrough of each sample are judged, ff_hot included.
- ``frontend``: a case steps a 5 pF capacitor pre-charged to the other channel onto the settled buffer output through the switch, and the error at the end of tracking is judged.
- Sizing, noise rule: the input-referred noise adds 4kT x gamma x Gm x R^2 for every device with a drain on ``vip`` or ``vin`` in both adapter modes, with Gm reduced by any degeneration and T at the corner's temperature.
- ``noise`` bench: ``out_rms_uv`` is printed at input common modes of 0.05, 0.6 and 1.15 V. The front end's SNDR budget takes the worst of them and adds the hold switch's kT/C.
