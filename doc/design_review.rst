Design review
=============

The pump follows the plan as corrected by its first review. This table holds every finding of that review, the cases of the second review of the plan, and the faults we met while building the transistor-level pump. Each row names the failing case, how serious it is, the fix that stands in the tree (or why there is none yet), and the test or run that covers it.

Severity is serious where the fault would leave a limit of the specification unmet or unjudged, and minor where it costs margin.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - M2's gate domain (vdd, n2) leaves 0.58 V of drive at ss_cold and 50 uA, so M2 stays a diode and the output falls to about 2.6 V.
     - serious
     - M2 is pulled down onto its own bottom plate ``plate2`` by ``shifter_standing`` and ``gate_control_iso``, so its drive is C2's span. M1's gate control takes ``switch_b`` directly.
     - ``fast`` at ss_cold (``pump_corners``, 3.41 V) and at tt with 1.08 V (``output_fast``, 3.49 V) in ``signoff run``
   * - 2
     - A latch spanning (n1, n3) cannot both flip on a one-vdd kick and hold across the plate edges at ff_hot and ss_cold.
     - serious
     - No latch spans more than about one vdd. Each 2 vdd gate swing comes from a half-latch hung from the high rail (``shifter_hung``) and one standing on the low rail (``shifter_standing``).
     - ``benches/blocks/shifter.sp`` at ff_hot in the slow range with 2 uA and at ss_cold in the fast range with 50 uA (see the runs below), and ``reverse_charge``
   * - 3
     - Stack midpoints with no DC path start at 0 V, so a MIM of C3 or of a kick stack shows up to 4.7 V and the stress row fails with nothing wrong in the circuit.
     - serious
     - Every steady-state bench sets each midpoint through ``.ic``, from the first pass's state. The stress figure reports each MIM of a stack on its own.
     - ``slow`` at ff_hot and 1.32 V (``stress``, 3.37 V) in ``signoff run``, and ``tests/test_measure_stress.py``
   * - 4
     - From a discharged output at ss_cold no latch domain reaches its threshold, so the pump could stall in diode mode.
     - serious
     - M1 switches from the first cycle with direct drive, M2's drivers run on C2's own voltage, and the latches are skewed to power up off.
     - ``startup`` at every corner with 1.08 V in ``signoff run``, and the project row ``startup_latch_on`` at ss_cold. The stall of the first landing and its repair are R3 below.
   * - 5
     - Windows shorter than the output time constant leave the starting guess in the figures, and a startup bench that takes its settled level from its own run passes a stuck pump.
     - serious
     - Two passes inside each steady-state deck, drift printed, efficiency corrected for the load capacitor's energy, and the startup deck prints its fitted ``settled_v``.
     - the project rows ``drift_fast`` and ``drift_slow`` (within 20 mV) and ``settled_startup`` (at least 2.9 V) in ``signoff run``
   * - 6
     - The CI budget was about twice its time with 450 MOSFETs and 8 separate segments a buffer.
     - serious
     - Buffer segments 1 to 7 are one device group, the logic is tied off in the steady-state benches, and every bench records its CPU time.
     - Each bench's run time in the README. The bench time was cut again at its cause in R1 below.
   * - 7
     - Ron was budgeted at the wrong crossing (ss with the MIM at 0.9x).
     - minor
     - M2 and M3 are sized so that 2 Ron C stays inside the on-time with slow devices and the MIM at 1.1x.
     - The crossing runs below (ss with the MIM at 1.1x among them).
   * - 8
     - ``en`` falling just after a switch phase rises gives runt kicks, and forcing the plates low at once moves a plate while a switch turns off.
     - minor
     - Ordered stop in ``nonoverlap``, no phase shorter than the gap, latches skewed to power up off.
     - The stop and restart case of ``benches/blocks/nonoverlap.sp`` at tt, and the project rows ``restart``, ``stopped_rest``, ``stopped_stress`` and ``stopped_stress_lv``, where ``en`` falls in the middle of a phase.
   * - 9
     - The coupling stacks load the delay chains directly, so plate A moves while M4 is still on at ss_cold.
     - minor
     - A line driver for each switch phase line inside ``nonoverlap``.
     - ``reverse_charge`` at ss_cold in ``signoff run``, and the fall times of ``benches/blocks/nonoverlap.sp``
   * - 10
     - M4 has only r vdd of drive, and the kick stacks were missing from the MIM area.
     - minor
     - M4 is 48 um, twice M2, and the kick stacks are drawn as MIMs in ``shifter_hung`` and ``shifter_hung_gate``.
     - ``output_fast`` at ss_cold in ``signoff run``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - ``stress_v`` is one maximum over all devices, already about 2.64 V from M2 and M3, so an LV transistor across 2 vdd would pass the 3.6 V row unseen.
     - serious
     - The stress script also prints ``stress_lv_v``, the largest pair voltage over LV devices alone, with the device that sets it. The project row ``stress_lv`` holds it to 1.32 V at 1.32 V. Its first run at typical found two real faults, B5 and B6, both fixed. The row is still missed by about 0.15 V (B7) and stands in the pending list.
     - ``stress_lv`` at every corner in ``signoff run``, and ``tests/test_measure_stress.py``
   * - S2
     - Raising ``range_slow`` while the clock still runs at 20 MHz gives a 20 ns gap in a 25 ns half period, so at ss_cold no switch phase is left and the output falls below 2.9 V within 1 us.
     - serious
     - The README's pin table states the order. Slow the clock before raising ``range_slow``. To return, lower ``range_slow`` and wait three clock cycles before raising the clock.
     - ``benches/range.sp`` changes range each way in the stated order with the load stepped between 50 uA and 2 uA, held by the project row ``range_change`` at ss_cold.

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The measured pass started from a state taken at a clock edge. The shifter latches were caught half way through their flip, so M3 stayed on through the first gap and the first period lost 0.4 V of output in the slow range.
     - serious
     - The first pass stops in the middle of phase B, where no line moves, and the measured pass starts there with its clock delayed by a quarter period.
     - ``drift_fast`` and ``drift_slow`` in ``signoff run``
   * - B2
     - The first pass's output sits at the bottom of a sawtooth several times larger than with 100 pF, so the measured pass started low and drifted by 53 mV over its window.
     - minor
     - The first pass runs with 25 pF for 120 periods, and its last sample moves towards the mean of its last period by the ratio of the two capacitors.
     - ``drift_fast`` in ``signoff run``
   * - B3
     - At ss_cold in the fast range M2's gate reaches n2 2.28 ns after ``switch_a`` falls, against 1.5 ns in the plan's timing. The hung latch pulls the pull-up gate only one kick (about 1.05 V) below n2, close to the HV threshold, and the plate edge starts 1.75 ns after the fall, so M2 is still on at its start.
     - serious
     - The fast-range plate edge moved to the middle of the gap, and the shifter bench takes its plate edge from the generator and buffer at each corner. In ``benches/blocks/shifter.sp`` M2 then turned off 3.06 ns after the fall at ss_cold, before the plate moved. That bench drives the stage nodes from ideal sources and carries only the schematic's wire estimates. On the extracted core at ss_cold M2 and M3 were still on when the plates moved, so this fix did not hold. T1 below replaces it.
     - ``benches/blocks/shifter.sp`` at ss_cold (``shifter_pass = 1``), and ``reverse_charge`` at ss_cold in ``signoff run``
   * - B4
     - At every plate edge the hung latch's high node rises up to 0.77 V above its rail, and the standing latch's low node falls up to 0.83 V below its rail, so their drain junctions conduct for a moment. XM2 of ``shifter_hung`` is too small to follow the rail against 0.3 pF of kick stack.
     - minor
     - The standing half of M2 holds. Its NMOS stand on the substrate, body on vss (the low level of plate2), so the node left behind at a plate edge stays at or above its body: its lowest node is 0.02 to 0.03 V below the body in ``shifter.sp`` at the three corners, and 0.05 V at tt on the extracted core. The plan is changed to match and was reviewed (V1 to V6 below). Moving the standing half of M3 onto vdd settled the start at ss_cold at 3.16 V and was undone, so it still falls 1.07 V below n1. The hung half stays open after four attempts, each of which missed a corner: the 50 fF out_n kick stack (the start at ss_cold settled at 2.96 V, 2.43 V from ``latch_on=1``), a 20 um holder (0.56 V, but the turn-off took 1.67 ns at ff_hot), a switched n-well following the higher of n2 and out_n (turn-off 3.37 to 3.79 ns at ss_cold, over 3.3 ns) and a compensation stack from out_n to plate2 (0.48 to 0.75 V, but the on-state margin fell to -0.02 to 0.07 V against at least 0.1). A capacitive network splits out_n's charge between the share that follows the n2 step and the share that takes the kick, and M1 needs enough kick to stay on at ss_cold, which leaves at best about 0.35 of the step followed. ``latch_junctions`` stays listed for the hung halves and the standing half of M3.
     - ``hung_above_v``, ``stand_below_v`` and ``stand_body_v`` of ``benches/blocks/shifter.sp`` at all three corners, and ``settled_latch_on`` in ``signoff run`` for the stall
   * - B5
     - In the slow range the strong leg of each generator delay floated between its off enable and the strong NMOS. The strong gate's fall pushed the leg below ground while the hold node rose to vdd, so an LV NMOS saw 1.45 V at typical.
     - serious
     - The enable sits on top of the leg, and a 0.15 um NMOS holds the idle leg at vss in the slow range.
     - ``stress_lv`` in ``signoff run`` (1.45 V before, 1.34 V after, by ``signoff sim`` of the slow bench at tt and 1.2 V), and the gaps of ``benches/blocks/nonoverlap.sp``
   * - B6
     - In the slow range the NOR and NAND stacks of the plate buffer's segment group left a stack node floating next to a switching gate, which lifted it past the rail (1.34 V across an LV PMOS at typical).
     - minor
     - The enable input is next to the rail in both stacks, so the idle stack node is tied through the switching device to the output.
     - ``stress_lv`` in ``signoff run``
   * - B7
     - In the slow range the gate of the idle segment group's pull-up (154 um) is lifted about 0.15 V above vdd at each rising plate edge, through the device's own gate-drain capacitance. At 1.32 V that puts 1.47 V across the LV devices of its NAND.
     - minor
     - In the slow range the idle group's gates are held at their rails by their own holders. The lift is gone, but ``stress_lv`` is still missed for another cause (F1 below).
     - ``stress_lv`` in ``signoff run``, listed pending with its figure

Corner closing and the drawn core
---------------------------------

The review of the first landing found three faults by reading the tree and running its benches (R1 to R3). The rest were met while we closed the corners and drew ``pump_core``. Unless a row says otherwise, a figure is from ``signoff sim`` of one bench on this tree, with ``pump_core`` from its extracted layout and the generator and logic from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ``.ci/run`` took 75 min. 88 % of a fast run was its first pass, 120 periods with 25 pF, and a start-up run took 37 min.
     - serious
     - The fast first pass runs 40 periods with a 1 ns step limit, because its settling error falls by about 0.9 a period from a state that scales with the supply. The slow bench starts from its own slow-range state. The start-up record is 8 us with a 2.5 ns step limit, and the settled level is fitted from its last 3 us. At tt on the schematics the fast figures moved from 3.951253 to 3.950769 V, 44.2877 to 44.2952 %, and a drift of 3.71 to 3.91 mV, and its CPU time fell from about 400 s to 173 s. At ss_cold they moved from 3.410958 to 3.412380 V and 46.69 to 46.68 %.
     - ``drift_fast`` and ``drift_slow`` in ``signoff run``, and the CI time and bench times in the README
   * - R2
     - The slow bench at ff_hot and 1.32 V with no load gave 4.97 V and 3.51 V across ``xgate2.xm2``, drain to gate.
     - serious
     - ``gate_control_iso`` stacks a second HV NMOS under the gate line, so a lagging pull-down gate no longer puts the gate span and the lag across one device. The same case now gives 2.81 V (``stress_v``, 5.10 V at the output).
     - the project row ``stress_unloaded`` at every corner
   * - R3
     - From the opposite latch state at ss_cold and 1.08 V the start stalled at 2.63 V, because M4's gate latch was hung a vdd below its rail and only a 1 um pull-up lifted it back.
     - serious
     - Each node of ``shifter_hung_gate`` is clamped to its rail by two diode-connected HV PMOS. ``shifter_hung`` keeps no clamp, because its low node sits two vdd below its stepping rail in every cycle. The start-up bench takes the latch state, a start with the stage-2 and stage-3 latches flipped, and a charged stop and restart as parameters. On this tree at ss_cold the discharged start takes 3.91 us and ``latch_on=1`` 4.01 us, both settling at 3.46 V. Before the generator changes of F2 and F3 the flipped latches started in 6.42 us. A restart from 2.9 V takes 0.76 us at ss_cold and 1.65 us at ff_hot with 1.32 V.
     - the project rows ``startup_latch_on`` and ``settled_latch_on`` (ss_cold) and ``restart`` (ss_cold, ff_hot). ``make start-cases`` runs every start at every corner. It ran on commits 37a6a2f and 0a1e031, before the stage-2 change of B4, and every case reached 90 % within 6.7 us (the README, section Starts and restarts).
   * - D1
     - The first extraction gave M2 5.32 % of reverse charge at tt, over the 5 % limit. The latch nodes of the M2 and M3 shifters carried 74 to 105 fF of wiring, which slowed the turn-off of M2.
     - serious
     - Stack midpoints are joined on Metal5 beside their capacitors, and the signal straps are narrowed to 0.5 um.
     - ``reverse_charge`` in ``signoff run`` on the extracted core
   * - D2
     - The isolation boxes of the HV NMOS are left out of the LVS netlist and the extraction, so the stress figure sees no isolation-box pair.
     - minor
     - None. Every isolation box sits within about a vdd of its devices by construction, which no run checks.
     - not covered
   * - D3
     - The plate current runs through 0.3 um bars and single vias, whose resistance an extraction with ``parasitics = "c"`` leaves out.
     - minor
     - None needed for the typical figures. We ran the fast bench at tt once on an ``rc`` extraction of commit d7a9de4's core (``parasitics = "rc"`` in a copy of both configurations, 1599 resistors, by ``signoff sim``). It gave 4.010 V, 43.91 % and 16.4 mV of ripple, against 4.014 V, 43.96 % and 17.1 mV with ``parasitics = "c"`` in the ``.ci/run`` of the same design, and its first pass took 378 s against about 168 s. The other corners were not run with resistors.
     - the single ``rc`` run above, outside CI
   * - F1
     - ``stress_lv`` reads 1.56 V at ff_hot and 1.47 V at tt. A plate passes its rail while its own buffer is between its two devices and a neighbouring plate moves by vdd. The generator's rising plate line led the falling one by up to 0.53 ns in the slow range, and each buffer turns on about 0.2 ns later for a rising input than for a falling one.
     - minor
     - None that holds. Both plate lines from one squared copy of the hold line removed the skew (at most 67 ps) but left 1.48 to 1.52 V, and ngspice stopped with too small a step in some slow runs with it, so it is not in the tree. Moving either line ahead gave 1.565 V. The fourth attempt found that segment 0's predriver nets carry 14 to 25 fF of drawn wire, five to eight times the schematic's estimates, so each plate floated for 0.24 to 0.49 ns at every edge, and 4.7 fF of wiring between gate_p0 and release_p0 lifted weakly held nodes past their rails. Balancing the buffer's on-delays alone would move the rising plate still earlier, because the buffer's later turn-on for a rising input partly offsets the generator's skew. Segment 0 sized for its wiring (float under 50 ps) gave 1.499, 1.398 and 1.386 V at tt, ss_cold and ff_hot, but it cost 0.5 points of fast-range efficiency at tt (43.47 %) and raised tt, so it is not in the tree (branch ``buf``). The rising plate line leads the falling one by 0.01 to 0.55 ns across the corners, so no fixed buffer timing lines up both plates at all three.
     - ``stress_lv`` and ``stress_lv_unloaded`` in ``signoff run``, both listed pending with their figures and attempts
   * - F2
     - In the fast range each strong leg of the generator's hold delay floated above vdd less a threshold, and its long NMOS pumped it to 2.47 V at tt and 1.2 V at every phase end (3.38 V at 1.32 V with a 3.1 um strong leg). No row judged the fast range's LV pairs. The stop stress of the first restart run found it.
     - serious
     - Each leg's enable is a full switch (a 0.3 um PMOS beside the NMOS), and the strong legs are 3.0 and 1.6 um long to keep the gap (5.01 ns at tt, 5.08 before). The leg now stays below 1.29 V at 1.2 V.
     - ``benches/blocks/nonoverlap.sp`` with the legs saved (by hand, below), and ``stopped_stress_lv`` in ``signoff run``. The remaining 0.09 V over vdd is judged by ``running_stress_lv`` at ff_hot, which stands pending.
   * - F3
     - While stopped, the plate AOI's NMOS stack floated between its run device at vss and its hold input, and the running clock pumped the stack node to 1.57 V at ff_hot and 1.32 V.
     - serious
     - Run sat next to the output, and the clock device next to vss, so no stack node floats above vdd while stopped. The stack nodes stay below 1.12 V at 1.32 V and the timing did not move. F4 later moved run down the stack.
     - ``stopped_stress_lv`` in ``signoff run``, and the stop case of ``benches/blocks/nonoverlap.sp``
   * - F4
     - While stopped, the clock device of each plate AOI left the stack nodes under run 0.07 to 0.09 V below vss at every falling clock edge. The hold device, on with its gate at vdd, joined them, so the hold and run devices saw 1.41 V at ff_hot (1.42 V in the block stop case at tt and 1.32 V).
     - serious
     - The hold input sits next to the output, run in the middle and the clock device next to vss. Run parts the node near vdd (1.07 to 1.12 V at ff_hot) from the one that the clock pulls down to -0.15 V, and it carries at most 1.27 V. The gaps moved by about 10 ps, earlier. The generator's worst pair while stopped is now 1.33 V, from the overshoot of ordinary clock edges (``clk`` itself reaches 1.327 V). ``stopped_stress_lv`` stays at 1.416 V at ff_hot, set inside the control logic's kit flop ``sg13g2_dfrbpq_1``, whose internal node is kicked to 1.52 V as its reset releases.
     - ``stopped_stress_lv`` in ``signoff run``, listed pending with its figure, and the stop case of ``benches/blocks/nonoverlap.sp``

Review of the standing latch body
---------------------------------

Standing M2's half-latch on the substrate changes the plan, whose table had put it in an isolated p-well on plate2. A reviewer who was given only the specification and the changed plan hunted faults in it with about 170 runs of small stand-in decks on the kit's devices (one latch, its kick MIM, a pull-down and an ideal 0.3 pF gate, no transfer chain and no layout). Its findings, with our runs on the extracted core where we made them:

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - With its body on vss, the latch's low node is lifted only by the latch NMOS, to a raised threshold below the high node, not clamped by its junction near plate2. In the stand-in the pull-down's gate-to-drain pair rose from 3.23 to 3.43 V in the slow range and from 3.34 to 3.52 V in the fast range at 1.32 V.
     - minor
     - None needed on the core. The slow bench at ff_hot and 1.32 V gives 2.604 V loaded and 2.749 V unloaded, both set by M1's pull-up, so the pull-down stays below them. The fast range had no stress row, so ``running_stress`` now judges the restart and the fast range after it.
     - ``stress`` and ``stress_unloaded`` in ``signoff run``, and the new project rows ``running_stress`` and ``running_stress_lv`` (ss_cold, ff_hot)
   * - V2
     - The standing half of M3 keeps its body on n1, its rail, so its low node still falls a vdd below its body at each plate1 rise. Its junction charge in the stand-in is at most 4.5 fC a cycle (ff, 1.32 V, fast range), against 28 fC for M2 as it was.
     - minor
     - None. A body on vss would put 3 vdd across a pair, and on vdd the start at ss_cold settled at 3.16 V. It stays in ``latch_junctions``.
     - ``stand_below_v`` of ``benches/blocks/shifter.sp`` and ``benches/blocks/shifter3.sp``, and ``latch_junction`` in ``signoff run`` (T4)
   * - V3
     - With the rail a vdd above the body, the body effect might keep the latch from holding or flipping at ss_cold and 1.08 V.
     - none
     - The latch flips only while plate2 is at 0 V, and regenerates each time plate2 falls, in every stand-in run.
     - ``shifter_pass`` of ``benches/blocks/shifter.sp`` at ss_cold, and ``startup`` and ``startup_latch_on`` at ss_cold in ``signoff run``
   * - V4
     - After a long stop, an empty latch or one with both nodes high is kicked up to 0.99 V below vss at the first ``switch_a`` edge, so its n+ junction injects about 6 fC into the substrate once a start. In steady state the nodes go at most 0.13 V below vss.
     - minor
     - None. The charge is small, and the latch sits within the core's substrate ties (LU.b of the rule script).
     - ``scripts/layout_rules.py`` in CI for the ties. No run prints the latch's lowest node at a start
   * - V5
     - From the wrong latch state (out_p high) at ss_cold the pull-down stays on in the gap until plate2 rises, and in the stand-in the latch needed 12 to 13 cycles to recover. This holds with either body tie.
     - minor
     - None in the cell. On the core the start from the flipped latches is a start-up case.
     - ``startup_latch_on`` and ``settled_latch_on`` in ``signoff run``, and ``hung_flip`` in ``make start-cases``
   * - V6
     - The latch's nodes must stay within the HV limits and the LVS must map the new body pin to the substrate.
     - none
     - The stand-in's nodes stayed below 2.54 V, and ``pump_core.toml`` passes DRC and LVS with stage 2 on vss and stage 3 on n1.
     - ``signoff run signoff/pump_core.toml``

The model, the logic and the planted faults
-------------------------------------------

The model, the logic's benches and flow follow the plan, so they had no review of their own. This table holds each planted fault and each fault we met while building them. The model figures are from ``signoff sim signoff/kohva.toml model`` at the three corners, with ``pump_core`` extracted and the generator schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Planted: M2 a hundred times longer (``tests/faults/weak_transfer.patch``), drawn and extracted again. The output at tt falls to 1.90 V.
     - serious
     - M2 is 24 um by 0.45 um, as in ``cells/transfer_chain.sch``.
     - the fault ``weak_transfer`` on ``pump_typical`` in ``signoff run``. Since the deeper out_p stacks of T1 its fast run stopped with too small a time step under gear, so the fast bench runs with damped trapezoidal integration, and the faulted run reads 2.080 V at tt
   * - P2
     - Planted: the TopVia1 that drops each capacitor's top plate to its Metal5 island is left out of the layout script (``tests/faults/top_plate_via.patch``), so the top plates of n1 to n3 and of the kick stacks are cut off.
     - serious
     - ``layout/pump_core.tcl`` draws the via.
     - the LVS of ``signoff/pump_core.toml`` with that fault
   * - P3
     - Planted: the strong leg of each wait delay in the generator drawn 0.16 um long in place of 1.6 um (``tests/faults/short_dead_time.patch``), a slipped decimal point. The next switch phase rises soon after the plate edge, and the nonoverlap bench's gap falls from 4.78 to 4.00 ns at tt and from 4.44 to 3.39 ns at ff_hot.
     - serious
     - 1.6 um, as in ``cells/nonoverlap.sch``. Its size comment said 1.45 um and now says 1.6 um.
     - the fault ``short_dead_time`` on the new project row ``model_dead_gap`` (the dead gap that the model's forced-core simulation prints, at least 4 ns, the bar of ``dead_gap_mismatch``). Unpatched it reads 4.78, 6.46 and 4.30 ns
   * - P4
     - Planted: ``run`` taken from the first flop of the enable synchroniser (``tests/faults/logic_slip.patch``), a synchroniser of one stage.
     - serious
     - Two stages, ``run = en_sync[1]``.
     - the fault ``logic_slip`` on ``logic_bench``: 798 failed checks patched, 0 without
   * - M1
     - The first forced-core simulation held each stage node on its unloaded waveform (k vdd plus its plate). At ss_cold M2 then carried 0.4 pC a period back from n2 to n1 at the plate edges, the stage parasitic of n2 read 0.70 pF, and the model read 3.7 % below the transistors (3.320 against 3.449 V).
     - serious
     - Each node is forced onto its loaded level with the ideal model's stage step, so the switch that is on joins two equal levels, and the gate controls swing as far as they do at the load. The flying capacitor's charge at each plate step is taken out of the supply and node charges. The error at ss_cold fell to 1.05 %.
     - ``model_agreement`` in ``signoff run``
   * - M2
     - The mean output was the level at the end of M4's on-time less half a triangular ripple. At 75 uA on 10 pF the model read 2.7 % low at tt and 6.5 % low at ss_cold.
     - minor
     - The output is followed through one period (Cout alone while M4 is off, then C3 and Cout together with the step decaying through Ron), and its mean and peak-to-peak come from that waveform. Every load is now within 1.6 %.
     - the model table in the README, and ``tests/test_model.py``
   * - M3
     - The forced core's first operating point failed ("timestep too small" on the forcing source of n3).
     - minor
     - The run starts in the middle of phase B with an ``.ic`` on every latch node, gate and stack midpoint, each set from the node its shifter rides on.
     - every model run
   * - L1
     - The platform's power grid puts TopMetal stripes at a 75.6 um pitch, which the 26 um core of the logic cannot hold (PDN-0185).
     - minor
     - ``flow/pdn.tcl`` keeps the platform's ring and Metal1 rails without the TopMetal stripes.
     - ``flow_violations`` in ``signoff run``
   * - L2
     - ORFS reports only the overall worst slack, not each corner's.
     - minor
     - ``flow/final_checks.tcl`` runs in the final report step and writes the worst setup and hold slack of each corner from the routed design with its extracted parasitics.
     - ``flow_setup_slack`` and ``flow_hold_slack`` in ``signoff run``, and ``tests/test_flow_report.py``
   * - K1
     - At ff_hot and 1.32 V a P stack node of the master latch of the control logic's kit flop (net7 between its P5 and P6) goes 0.1 V below vss as the reset releases, so ``stopped_stress_lv`` reads 1.416 V, and at ss_cold the same node sets ``running_stress_lv`` (1.385 V) as ``en`` rises.
     - minor
     - None. Mapped to sg13g2_dfrbp_1 the rows read 1.416 and 1.406 V, mapped to sg13g2_dfrbpq_2 1.416 and 1.359 V (the latter then set by plate buffer 1's gate_n0), so sg13g2_dfrbpq_1 stays. Both rows stand out of reach in the pending list with their attempts.
     - ``stopped_stress_lv`` and ``running_stress_lv`` in ``signoff run``, by ``signoff sim`` of the restart case at ss_cold and ff_hot on this tree with each mapping

The turn-off on the drawn core
------------------------------

A reading of the tree and its waveforms found that the four-phase clocking did not hold on the extracted core at ss_cold, and three faults that share its cause or its timing (T1 to T4). T5 was met while fixing T1. Unless a row says otherwise, a figure is from ``signoff sim`` of one bench on this tree, with ``pump_core`` extracted and the generator schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - In the fast bench at ss_cold, after ``switch_b`` falls ``g3`` rose at 0.18 V/ns and ``g2`` at 0.28 V/ns. ``plate1`` passed 10 % of its swing 4.15 ns after the line fell, with M3's source-gate voltage still 1.1 V and M2's 0.85 V. M3 passed 2.10 % of its charge back, M2 0.81 %. The hung latch kicked the pull-up's gate only 0.85 V below its rail, so the pull-up ran below threshold. B3 had claimed the opposite from a block bench.
     - serious
     - Below threshold the pull-up's current grows about threefold for every 30 mV of kick, while a wider pull-up takes kick away with its gate. Doubling the pull-up alone left ``g3`` at 0.2 V/ns. So the kick is deepened. The out_p stack of ``shifter_hung`` is two 34 um MIMs (0.87 pF in series, against 0.3 pF), which kick the pull-up's gate 0.95 vdd below its rail, and the pull-up of ``gate_control_iso`` is 14 um (10 um before). The deeper stack draws little more charge from the line, because the line sees it in series with the node. The plate edge now also waits for a replica of that pull-up in the generator. For each phase a 0.3 um by 0.45 um HV PMOS, with a vdd of gate drive as the pull-up has from its kick, charges 6 fF from the end of the phase, and the plates move only once both it and the LV hold delay have run. In the generator's block bench the replica sets the plate edge at every corner (2.63, 4.33 and 2.49 ns after the line at tt, ss_cold and ff_hot, against 2.51, 3.25 and 2.32 ns from the hold alone), so the edge follows the HV devices over corner, temperature and supply. It does not see the kick's depth or the mismatch of any one switch's path, which ``switch_off_mismatch`` holds. In ``signoff sim`` of the fast bench on top of T3's latch it costs 0.13 points of efficiency at tt and 0.16 at ff_hot (42.92 and 39.28 %), and the margin at ss_cold grows from 1.50 to 2.40 ns. An earlier quarter-scale replica of the whole path (a kick MIM from the line, an HV pull-up, an HV gate as load and an LV detector), set against the old core, held the plates 15.4 ns after the line at ss_cold and cost 2.1 points of efficiency at ff_hot, and was taken out.
     - the project rows ``switch_off_margin`` at every corner (2.37, 2.17 and 2.25 ns at ss_cold, tt and ff_hot) and ``switch_off_mismatch`` (30 samples at ss_cold, worst 2.267 ns), and ``reverse_charge`` (at most 0.049 %), all in the ``.ci/run`` of commit 24bcebf. Before the replica the ``.ci/run`` of commit cd67ff2 gave 1.51, 2.03 and 2.09 ns and a worst sample of 1.415 ns
   * - T2
     - No row measured the turn-off on the core. ``dead_gap_mismatch``, ``plate_lead_mismatch``, ``plate_lag_mismatch`` and ``model_dead_gap`` measure the generator's outputs into capacitors, so T1 passed every row.
     - serious
     - The fast bench prints ``switch_off_margin_ns`` (``measure/turnoff.py``), the shortest time from a transfer switch's source-gate voltage falling below 0.3 V to the next plate passing 10 % of its swing. ``benches/blocks/turnoff.sp`` runs the generator, M3's turn-off path and the plate buffers for the 30 mismatch samples at ss_cold. Without the drawn wiring on M3's path it read about 1.3 ns more than the whole pump, so the bench puts that wiring back from the extraction. Before the holder of T5 grew, it then read 1.64 ns at ss_cold against 1.78 ns for M3 in the fast bench, so it now errs slightly low.
     - ``switch_off_margin`` and ``switch_off_mismatch``, and ``tests/test_measure_turnoff.py``
   * - T3
     - In the generator's block bench at tt, ``clk`` high for 5.5 ns gave a 0.55 V ``switch_a`` pulse and a plate edge 0.45 ns later. At ss_cold ``clk`` high for 8 ns gave a 0.60 V pulse and a plate edge 0.53 ns after the line fell. ``run`` rising 0.3 ns before a phase started gave a 0.64 V pulse and a plate edge 0.38 ns later.
     - serious
     - A latch passes each ``clk`` edge on as ``clk_r`` only once the switch phase of the ending half has run for its minimum width, and the generator runs on ``clk_r``. Each phase has a timer, a 0.15 um by 4.5 um PMOS charging 9 fF from the fall of its complement line and cleared as the phase ends, so the width is at least 7.07 ns at ff_hot and 9.85 ns at ss_cold (the runt rows in the ``.ci/run`` of commit 24bcebf, generator block bench). A phase that has started can no longer be cut, and its hold capacitor charges fully. ``run`` still stops both phases at once. A first cut that held ``clk_r`` from the phase's own request lost the race at the ``clk`` edge and left a 0.27 V pulse at tt. An earlier timer in the tree (the ``.ci/run`` of commit aebbcb5) had pulled its leg below vss and was taken out. The new one has no floating leg, and its operating point needs a guess of the phase-B state in which every bench starts, which the cell carries. In ``signoff sim`` of the fast bench it costs 0.33 points of efficiency at tt and 0.41 at ff_hot (43.04 and 39.44 %). The pin table no longer bounds the ``clk`` high and low times.
     - the project rows ``runt_*`` (``benches/blocks/nonoverlap.sp`` with ``runt_case`` 1 to 3) at every corner, and ``switch_off_mismatch``, whose bench runs the generator from an operating point
   * - T4
     - On the extracted core the stage-3 standing node falls 0.99, 1.07 and 1.13 V below its body ``n1`` at every rise of ``plate1`` (ss_cold, tt, ff_hot), and the hung nodes rise about 1.1 V above ``n2`` and ``n3`` at every plate edge that lowers them. The MOS models carry no parasitic bipolars, so the injection is never simulated.
     - serious
     - None. Each latch node is held by its kick capacitor to a ground-referenced switch line while its rail steps with its plate. A kick referenced to the stepping rail needs a line of three levels (the plate plus a vdd of switch phase), which no driver on the ground-referenced lines makes, and a holder strong enough to follow a 0.1 to 0.3 ns plate edge takes kick from the turn-off (T1). Six attempts are recorded in ``doc/attempts/``.
     - the project row ``latch_junction``, out of reach in the pending list (0.987 to 1.220 V in the ``.ci/run`` of commit 24bcebf, at most 0.3 V)
   * - T5
     - With the deeper out_p stack of T1 the start at ss_cold (``signoff sim`` of the startup bench on commit 74dbeec) crept to 2.84 V by 5.5 us and was still rising at 8 us, so no settled level could be fitted. In runs with the sizes edited in the extracted netlist, the same held with the pull-up back at 10 um, and not with the old stack.
     - serious
     - The 1 um latch PMOS that holds out_p at its rail could not lift 0.87 pF as the rail grows at start-up, so the pull-up stayed on in the wrong phase. It is 3 um. out_n's stack is a third of out_p's and its holder half as wide, so out_n still follows the rising rail first and the latch powers up in the off state. The turn-off margin at ss_cold rose from 1.34 to 1.51 ns with it.
     - ``startup``, ``startup_latch_on`` and ``settled_latch_on`` at ss_cold in ``signoff run``

Recorded runs
-------------

The block runs below are plain ngspice runs of the decks in ``benches/blocks``, on the schematic netlists.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Result
   * - ``shifter.sp``, slow range, 2 uA
     - ff_hot, 1.32 V
     - flips in 1.05 ns, turns off in 1.20 ns, both half-latches hold, ``shifter_pass = 1``
   * - ``shifter.sp``, fast range, 50 uA
     - ss_cold, 1.08 V
     - flips in 0.89 ns, turns off in 2.28 ns, M2 on at the plate edge (``hold_ab_vdd = -0.95``), ``shifter_pass = 0``
   * - ``shifter.sp``, fast range, 50 uA
     - tt, 1.2 V
     - flips in 0.69 ns, turns off in 1.37 ns, ``shifter_pass = 1``
   * - ``nonoverlap.sp``, fast range
     - tt, 1.2 V
     - gaps 5.14 ns, plates move 2.05 ns after a switch line falls and 3.02 ns before the next rises, shortest phase 19.8 ns
   * - ``nonoverlap.sp``, slow range
     - tt, 1.2 V
     - gaps 20.2 ns, plates move 8.98 ns after a switch line falls and 11.0 ns before the next rises
   * - ``nonoverlap.sp``, stop and restart
     - tt, 1.2 V
     - switches low 0.49 ns after ``run`` falls, plates 2.10 ns later, every line at rest while stopped, first phase after the restart 21.5 ns
   * - ``logic.sp``
     - tt, 1.2 V
     - ``run`` and ``long_dead`` follow their inputs after two rising clock edges, and ``en`` low clears both in 0.27 ns, ``logic_pass = 1``
   * - ``startup.sp`` by ``signoff sim``, ``latch_on=1``
     - ss_cold, 1.08 V
     - the output rises to 2.64 V by 6 us, stays there to 9.5 us, then climbs to 3.01 V at 11 us. The post reports 0.40 V of movement over the last 3 us, so no ``startup_us``
   * - ``fast.sp`` by ``signoff sim`` with M2 at a tenth of its width
     - tt, 1.2 V
     - 3.77 V, so ``pump_typical`` still holds and the planted fault is a hundredth of the width instead
   * - ``fast.sp`` by ``signoff sim`` with M2 at a hundredth of its width
     - tt, 1.2 V
     - 1.90 V, ``pump_typical`` missed as the ``weak_transfer`` fault expects
   * - ``shifter.sp``, fast range, 50 uA, after the corner closing
     - ss_cold, 1.08 V
     - turns off in 3.23 ns, flips in 0.94 ns, hung node 0.93 V above n2, standing node 0.85 V below plate2, ``shifter_pass = 1``
   * - ``shifter.sp`` with the 50 fF out_n stack, taken out again
     - tt, ss_cold, ff_hot
     - hung node 0.34, 0.35 and 0.36 V above n2, standing node 1.00, 0.85 and 1.09 V below plate2, ``shifter_pass = 1`` at all three
   * - ``startup.sp`` by ``signoff sim`` with the 50 fF out_n stack (``.ci/run`` of that tree)
     - ss_cold, 1.08 V
     - settles at 2.96 V from a discharged start and 2.43 V with ``latch_on=1``, against 3.46 V for both without it
   * - ``nonoverlap.sp`` with the delay legs saved, fast range, before F2
     - tt, 1.2 and 1.32 V
     - hold leg 2.47 V at 1.2 V, and 2.96 and 3.38 V at 1.2 and 1.32 V with a 3.1 um strong leg
   * - ``nonoverlap.sp`` with the delay legs saved, fast range, after F2
     - tt, 1.2 V
     - hold leg 1.29 V, hold node 1.27 V, gap 5.01 ns, plate lead 2.51 ns and lag 2.46 ns
   * - ``nonoverlap.sp`` stop case with the AOI stack nodes saved
     - tt, 1.32 V
     - stack nodes 1.45 V before F3 and 1.12 V after, every line at rest, first phase after the restart 22.4 ns
   * - ``nonoverlap.sp`` by ``signoff sim``, both ranges, after F2 and F3
     - tt, ss_cold, ff_hot
     - fast range gap 5.01, 6.83 and 4.44 ns, slow range 20.3, 24.7 and 20.3 ns. Shortest plate lead 2.47, 3.20 and 2.32 ns, lag 2.46, 3.47 and 2.04 ns in the fast range
   * - ``shifter3.sp``, slow range, 2 uA
     - ff_hot, 1.32 V
     - flips in 1.00 ns, turns off in 1.04 ns, g3 dips 0.136 V below n3 at the plate edge from phase A to phase B (``hold_ab_vdd = -0.103``), hung nodes 1.06 V above n3, standing node 1.00 V below n1, ``shifter_pass = 0``, a listed miss
   * - ``shifter3.sp``, fast range, 50 uA
     - ss_cold, 1.08 V
     - flips in 0.74 ns, turns off in 2.53 ns, hung nodes 0.90 V above n3, standing node 0.87 V below n1, ``shifter_pass = 1``
   * - ``shifter3.sp``, fast range, 50 uA
     - tt, 1.2 V
     - flips in 0.84 ns, turns off in 1.14 ns, hung nodes 0.98 V above n3, standing node 0.94 V below n1, ``shifter_pass = 1``

Crossing runs
-------------

Each block's shortest bench ran once at three crossings, by ``scripts/crossing.sh`` from a copy of its deck: slow devices and cold with 1.32 V (ss_cold_hi), fast devices and hot with 1.08 V (ff_hot_lo), and slow devices with the MIM at 1.1x, cold, with 1.08 V (ss_mim_hi). The core ran on its extracted layout, the others on their schematics. These runs came before F2 and F3 changed the generator's delay legs and plate stacks, so its columns show the generator as it was. Every block worked at every crossing, so nothing was mended for them.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_cold_hi
     - ff_hot_lo
     - ss_mim_hi
   * - ``shifter.sp``
     - pass, turns off in 1.61 ns, flips in 0.64 ns
     - pass, turns off in 2.18 ns, flips in 1.77 ns (slow range)
     - pass, turns off in 2.89 ns, flips in 0.97 ns
   * - ``nonoverlap.sp``
     - gap 4.33 ns, plate lead 2.10 ns, lag 2.16 ns
     - gap 6.00 ns, lead 3.07 ns, lag 2.90 ns
     - gap 7.71 ns, lead 3.60 ns, lag 3.90 ns
   * - ``plate_buffer.sp``
     - edges 0.47 and 0.46 ns, 11.1 ohm
     - edges 0.56 and 0.62 ns, 11.1 ohm
     - edges 0.83 and 0.81 ns, 14.5 ohm
   * - ``logic.sp``
     - pass, clear in 0.26 ns
     - pass, clear in 0.27 ns
     - pass, clear in 0.43 ns
   * - ``core.sp`` (extracted)
     - 4.387 V
     - 3.590 V
     - 3.586 V
