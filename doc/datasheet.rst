Kohva charge pump datasheet
===========================

Kohva is a three-stage, four-times PMOS linear charge pump on IHP SG13G2. It lifts the core supply ``vdd`` (1.08 to 1.32 V) to a rail ``vout`` of up to four times the supply, for high-side gate drivers and bias circuits that sit on the supply. A fast range serves full load (50 uA from a 20 MHz clock) and a slow range serves standby (2 uA from a 1 MHz clock).

Design
------

We build the pump as a Dickson chain of four HV transfer PMOS (M1 to M4) between ``vdd``, the stage nodes ``n1``, ``n2`` and ``n3``, and ``vout``. Three MIM flying capacitors of 12 pF sit on the stage nodes. The bottom plates of C1 and C3 swing together on one plate phase and that of C2 on the other, so each stage node steps up by one ``vdd`` from its predecessor. C3 holds three times the supply and is made of two MIMs in series.

In the usual gate-controlled linear pump a transfer switch is still on while its bottom plate moves, and charge flows back into the previous stage. We cure this reversion loss with four-phase clocking. The two switch phases (``switch_a`` for M2 and M4, ``switch_b`` for M1 and M3) never overlap and are both low for a dead gap at every clock edge. The two plate phases (``plate_a`` and ``plate_b``) toggle in the middle of that gap, so every transfer switch is off whenever a bottom plate moves. This is the driving sequence of *High-efficiency linear charge pump with improved gate control strategy*, sections 2.2 and 2.3. The fast bench measures it on the whole pump with the extracted core: every transfer switch's source-gate voltage is below 0.3 V at least 1 ns before any plate passes 10 % of its swing, at every corner.

Each transfer PMOS is sized so that 2 Ron (Cfly + Cpar) fits within the on-time of its phase, which is half the period less the dead gap, with slow devices at 1.08 V and -20 C and the MIM at 1.1x. The gate of each switch swings between its off level (its later node) and its on level through a gate-control pair. Capacitively coupled half-latch level shifters, each spanning about one ``vdd`` and referenced to the adjacent stage nodes, drive those pairs from the ground-domain switch phases. M1 takes ``switch_b`` directly. Every device whose terminals can see more than 1.32 V is an ``sg13_hv`` device.

The blocks are:

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Block
     - Cell
     - Netlist in the results
   * - Control logic
     - ``kohva_ctrl``
     - kit standard cells after synthesis
   * - Non-overlap generator (cross-coupled NANDs)
     - ``nonoverlap``
     - schematic with estimated wire loads
   * - Level shifters
     - ``shifter_hung``, ``shifter_hung_gate``, ``shifter_standing``
     - extracted layout, in ``pump_core``
   * - Gate controls
     - ``gate_control``, ``gate_control_iso``
     - extracted layout, in ``pump_core``
   * - Segmented bottom-plate buffers (8 segments)
     - ``plate_buffer``
     - extracted layout, in ``pump_core``
   * - Transfer chain and flying capacitors
     - ``transfer_chain``
     - extracted layout, in ``pump_core``

The logic synchronises ``en`` and ``range_slow`` to ``clk`` and starts the generator two clock cycles after ``en`` rises. The generator passes each ``clk`` edge on only once the switch phase of the ending half has run for its minimum width (7.07 ns at ff_hot, 9.85 ns at ss_cold at the least, from the generator's block bench with capacitor loads in the ``.ci/run`` of commit 24bcebf, not yet from a runt clock on the whole pump). A ``run`` that falls still stops both switch phases at once. The plates move only once both the LV hold delay and an HV replica of the gate controls' pull-up have run from the end of a switch phase, so the plate edge moves later where the HV devices are slow. While the pump is stopped every bottom plate is held at ``vss`` and every transfer switch is off. In the fast range all eight buffer segments run with a 5 ns dead gap. In the slow range one segment runs with a 20 ns gap.

The generator is designed to the following timing. These are design values, and the results below give the measured figures.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Fast range
     - Slow range
   * - Clock period
     - 50 ns
     - 1000 ns
   * - Dead gap at each clock edge
     - 5 ns
     - 20 ns
   * - Plate edge after the switch phase falls
     - 2.5 ns
     - 10 ns
   * - Switch on-time
     - 20 ns
     - 480 ns

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 14 64

   * - Pin
     - Direction
     - Level
     - Function
   * - ``vdd``
     - supply
     - 1.08 to 1.32 V
     - Core supply and pump input.
   * - ``vss``
     - ground
     - 0 V
     - Substrate and ground.
   * - ``clk``
     - input
     - ``vdd``
     - Pump clock, 20 MHz in the fast range and 1 MHz in the slow range. A switch phase that has started runs for its minimum width even if its ``clk`` half ends first, and the next phase waits for it, so a short high or low time stretches the clock inside the generator instead of leaving a runt phase.
   * - ``en``
     - input
     - ``vdd``
     - Enable, asynchronous. Low stops the pump at once and clears the logic. The pump starts two clock cycles after it rises.
   * - ``range_slow``
     - input
     - ``vdd``
     - Low selects the fast range and high the slow range. Slow the clock to 1 MHz before raising it. To return, lower it and wait three clock cycles before raising the clock to 20 MHz, because the 20 ns gap leaves no switch phase in a 25 ns half period.
   * - ``vout``
     - output
     - up to 4 ``vdd``
     - Pumped rail.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 10 20

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Note
   * - Supply ``vdd``
     - 1.08
     - 1.2
     - 1.32
     - V
     -
   * - Temperature
     - -20
     - 27
     - 85
     - C
     -
   * - Clock, fast range
     -
     - 20
     -
     - MHz
     - ``range_slow`` low
   * - Clock, slow range
     -
     - 1
     -
     - MHz
     - ``range_slow`` high
   * - Load current, fast range
     -
     -
     - 50
     - uA
     - current sink, 100 pF
   * - Load current, slow range
     -
     -
     - 2
     - uA
     - current sink, 100 pF

Every figure is given with a current-sink load and 100 pF on ``vout``. The clock and the controls enter through a kit inverter with real edges. The results are given at three corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - MIM capacitance
   * - tt
     - typical
     - 1.2 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 1.08 V
     - -20 C
     - 0.9x
   * - ff_hot
     - fast
     - 1.32 V
     - 85 C
     - 1.1x

The fast bench also runs a fixed-seed mismatch run of 10 samples at tt, and the generator's block bench 30 samples at tt.

Results
-------

Every figure below and in the plots comes from one run of ``signoff run signoff/kohva.toml``, whose folder ``build/signoff/kohva`` the tables name. ``scripts/datasheet.py`` writes the tables and the plots from that folder (``make datasheet``), and the tables are included here unedited.

The run is the ``signoff run signoff/kohva.toml`` inside the ``.ci/run`` on a clean clone of commit 0daa365 on 2026-12-25, which ended SIGNOFF OPEN (``signoff/pump_core.toml`` SIGNOFF PASS). Later commits add the attempt records and documents, not the design.

A row marked (project) is a row of our own that holds a figure the specification's rows lean on. A stretch row is printed and gates nothing. The limits are the specification's. The model's agreement row holds the model to the transistors at 50 uA in the fast range (at most 3 %).

.. include:: datasheet_results.rst

Plots
-----

.. figure:: datasheet_output.png
   :alt: Output voltage against load current in both ranges

   Output against load current at each corner and its own supply. The lines are the model. The points are transistor runs with ``pump_core`` extracted and the generator from its schematic, from the model bench's whole-pump run in the fast range (50 uA on 100 pF, 75, 25 and 10 uA on 10 pF) and from the slow bench at 2 uA in the slow range. Run ``build/signoff/kohva``.

.. figure:: datasheet_efficiency.png
   :alt: Efficiency against load current in both ranges

   Efficiency against load current at each corner and its own supply. The lines are the model. The points are the fast bench's efficiency at 50 uA, with ``pump_core`` extracted and the generator from its schematic. The slow range has no transistor point. Run ``build/signoff/kohva``.

.. figure:: datasheet_startup.png
   :alt: Start-up of vout at ss_cold from a discharged output

   Start-up at ss_cold and 1.08 V from a discharged output, fast range, 50 uA, from ``en`` rising. The transistor waveform comes from the startup bench (run folder ``spec/startup/ss_cold_vdd_1.08``) with ``pump_core`` extracted and the generator and logic from their schematics. The model's start-up at the same corner is drawn beside it. Each dashed line is 90 % of the settled output of its own curve. Run ``build/signoff/kohva``.

Layout
------

.. figure:: pump_core.png
   :alt: Layout of pump_core

   ``pump_core`` as drawn by ``layout/pump_core.tcl``, picture made by ``make layout-png`` from the built GDS.

The pump core holds the transfer chain, the flying capacitors and kick stacks, the plate buffers, the level shifters and the gate controls. Each buffer and each transfer switch with its shifters and gate control is placed as a pair of transistor rows around one channel, and the MIM units sit right of the Metal3 spines. The generator and the logic are not drawn. The core's own configuration (``signoff/pump_core.toml``) holds its DRC, LVS and extraction.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Area
     - 125,184 um2
   * - Devices and ports
     - 154 devices and 10 ports match the schematic (LVS)
   * - Kit DRC
     - no violation (density and antenna rules not run)
   * - Extracted wiring
     - 2462 fF, capacitance only
   * - Core row ``core_output``
     - 3.98 V at tt, 3.41 V at ss_cold and 4.49 V at ff_hot (at least 2.9 V)

These come from ``signoff run signoff/pump_core.toml`` in the same ``.ci/run``.

Estimates and open items
------------------------

We do not simulate noise. The devices of ngspice are silent in a transient run and ngspice has no periodic noise analysis, so any noise figure of this clocked circuit would be an estimate from a ``.noise`` analysis. We give none.

Wire loads are estimated on the schematic generator and the logic. Their schematics give each MOSFET its width, length and fingers only, so the kit computes the junction areas, and each net carries an estimated wire capacitance. The drawn core is extracted with capacitance only and no wire resistance. One fast run at tt with wire resistance extracted moved the output by 4 mV (Design review, findings D2 and D3). The isolation boxes of the HV NMOS are not extracted.

The model's own figures (start-up, restart, hold-up, the efficiency and supply curves, and the slow range's output and supply) come from the model alone. Its parameters are taken from block simulations at each corner, and only its output voltage in the fast range is compared with the transistors. The hold-up figures assume that the stopped pump draws only its measured leakage.

The following items stand open in ``signoff/pending``. Each is printed in the results with its figure. The four LV stress rows and ``latch_junction`` name the records of three or more attempts that show them out of reach, and only such rows may stand at a release. The figures are from the ``.ci/run`` of commit 24bcebf, extracted core.

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - Item
     - State and figure
     - Limit
   * - ``stress_lv`` (project)
     - 1.518, 1.540 and 1.525 V at tt, ss_cold and ff_hot (1.32 V supply). At tt and ss_cold the generator's minimum-width timer node passes its rail as a slow-range phase ends. At ff_hot a plate passes its rail while its buffer is between its two devices and a neighbouring plate moves. Out of reach after four recorded attempts (``doc/attempts/``).
     - at most 1.32 V
   * - ``stress_lv_unloaded`` (project)
     - 1.516, 1.540 and 1.524 V with the load removed, the same overshoots. Out of reach with the same attempts.
     - at most 1.32 V
   * - ``running_stress_lv`` (project)
     - 1.359 V at ss_cold and 1.579 V at ff_hot after a restart. At ss_cold plate buffer 1's predriver gate ``gate_n0``, at ff_hot its ``gate_p0`` is kicked past its rail. Out of reach after three recorded attempts.
     - at most 1.32 V
   * - ``stopped_stress_lv`` (project)
     - 1.300 V at ss_cold and 1.373 V at ff_hot while stopped, set inside the control logic's kit flop as its reset releases. Out of reach after three recorded attempts, two of them the kit's other reset flops.
     - at most 1.32 V
   * - ``latch_junction`` (project)
     - 1.108, 0.987 and 1.220 V at tt, ss_cold and ff_hot. At each plate edge that lowers its rail a hung latch node rises about a vdd above ``n2`` or ``n3``, and the stage-3 standing node falls as far below ``n1`` when ``plate1`` rises. Out of reach after six recorded attempts.
     - at most 0.3 V
   * - ``efficiency_typical`` (stretch)
     - 42.93 % at tt.
     - at least 45 %
   * - Regulated mode
     - ``reg_typical``, ``reg_corners``, ``reg_slow``, ``reg_phase_margin_fast``, ``reg_phase_margin_slow`` and ``reg_startup`` are in the limits and not built yet.
     -
