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
     - ``startup`` at every corner with 1.08 V in ``signoff run``, and a recorded ss_cold run from the opposite latch state (``latch_on=1``, below). That run stalls at 2.64 V for 5 us and has not settled at 11 us, so the case stays open and listed as ``startup_latch_on``.
   * - 5
     - Windows shorter than the output time constant leave the starting guess in the figures, and a startup bench that takes its settled level from its own run passes a stuck pump.
     - serious
     - Two passes inside each steady-state deck, drift printed, efficiency corrected for the load capacitor's energy, and the startup deck prints its fitted ``settled_v``.
     - the project rows ``drift_fast`` and ``drift_slow`` (within 20 mV) and ``settled_startup`` (at least 2.9 V) in ``signoff run``
   * - 6
     - The CI budget was about twice its time with 450 MOSFETs and 8 separate segments a buffer.
     - serious
     - Buffer segments 1 to 7 are one device group, the logic is tied off in the steady-state benches, and every bench records its CPU time.
     - The sign-off's time (83 min of wall time, 399 min of CPU time) and each bench's run time in the README. Every bench is over its budget, which stays on the pending list as ``bench_budgets``.
   * - 7
     - Ron was budgeted at the wrong crossing (ss with the MIM at 0.9x).
     - minor
     - M2 and M3 are sized so that 2 Ron C stays inside the on-time with slow devices and the MIM at 1.1x.
     - Not run yet. The crossing run stays on the pending list.
   * - 8
     - ``en`` falling just after a switch phase rises gives runt kicks, and forcing the plates low at once moves a plate while a switch turns off.
     - minor
     - Ordered stop in ``nonoverlap``, no phase shorter than the gap, latches skewed to power up off.
     - The stop and restart case of ``benches/blocks/nonoverlap.sp`` at tt. The startup bench has no enable-falling case yet, which stays on the pending list.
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
     - No bench changes range. The case stays on the pending list.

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
     - None yet. A wider pull-up alone reaches 2.0 ns, because its gate lowers the kick ratio. The fix (larger kick stacks with the wider pull-up, or a later plate edge at ss_cold) belongs to the corner closing.
     - ``benches/blocks/shifter.sp`` at ss_cold (``shifter_pass = 0``, a listed miss), and ``reverse_charge`` at ss_cold in ``signoff run``
   * - B4
     - At every plate edge the hung latch's high node rises up to 0.77 V above its rail, and the standing latch's low node falls up to 0.83 V below its rail, so their drain junctions conduct for a moment. XM2 of ``shifter_hung`` is too small to follow the rail against 0.3 pF of kick stack.
     - minor
     - None yet. Both latches keep their state by at least 0.18 vdd (the standing latch at ff_hot). The junction charge is a loss that the corner closing sizes out.
     - ``hung_above_v`` and ``stand_below_v`` of ``benches/blocks/shifter.sp`` at all three corners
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
     - None yet. A holder strong enough to pin a 0.3 pF gate within a nanosecond costs area and drive. The corner closing either strengthens it or clamps the gate.
     - ``stress_lv`` in ``signoff run``, listed pending with its figure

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
