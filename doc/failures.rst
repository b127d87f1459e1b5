Design failures
===============

Each entry is a failure met while building the pump, with its cause and the fix that stands in the tree.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The steady-state decks stopped with a failed operating point, or started with latches half way between states.
     - ngspice falls back to a transient operating point when the DC one fails, and that fallback drops every ``.ic``. A stack midpoint or a latch node left out of ``.ic`` has no DC path, so the first solve failed.
     - Every stateful node of the pump (stage nodes, C3's midpoint, each latch node and each kick-stack midpoint) has an ``.ic`` in ``benches/pump_state.inc``.
   * - The reverse charge of every transfer switch read zero.
     - The PSP model reports the channel current ``ids`` as a magnitude, whichever way it flows.
     - The fast deck gives each switch current the sign of the voltage across the switch before it writes the waveforms.
   * - The fast deck's ``vout`` figure was the waveform's vector, not the mean.
     - ``meas tran vout`` makes a vector called ``vout``, which then shadows the node in every later expression.
     - The mean of the output is measured last, after every other figure.
   * - The second pass lost the window bounds and the saved nodes.
     - Each ``tran`` makes a new plot, so vectors made by ``let`` before it are out of scope, and ``reset`` clears the save list.
     - The deck makes its vectors again after the measured pass and repeats its ``save`` after ``reset``.
   * - A corner run with ideal phase sources stopped with "timestep too small".
     - Ideal sources gave edges of a few picoseconds into the HV gate capacitances at ff_hot.
     - Every phase comes from transistors or a kit inverter with real edges, and ``[spice]`` sets ``method=gear reltol=1e-4``.
   * - M2 and M3 turned off late, so charge flowed back through them at the start of each gap.
     - The first gate controls had 4 um pull-ups, which take several nanoseconds to lift a 24 um HV gate.
     - ``gate_control`` has a 16 um PMOS and a 4 um NMOS, ``gate_control_iso`` 10 um and 3 um.
   * - The fast deck printed a drift of 53 mV over its window at typical, and a ripple that held the drift.
     - 40 periods with a 5 pF output were too few for the 12 pF stage capacitors to settle, and the ripple was taken over the whole window.
     - The first pass runs 120 periods, and the ripple is taken over the last period alone.
   * - The slow bench's ``stress_lv_v`` read 1.45 V at typical, above the 1.32 V of the project row ``stress_lv``, on the strong leg of the generator's hold delay.
     - In the slow range the leg's enable was off, so the node between it and the strong NMOS floated. The strong NMOS's gate fell at every phase end and pushed the floating node below ground while the hold node rose to vdd.
     - The enable now sits on top of the leg and a 0.15 um NMOS holds the idle leg at vss in the slow range, in the hold and in the wait delays of both phases. The strong devices were shortened to bring the fast-range gap back to 5.1 ns (``benches/blocks/nonoverlap.sp`` at tt).
   * - The benches set no state on the drawn core. Its stage nodes and stack midpoints started at 0 V and the first pass failed.
     - The extraction flattens ``pump_core``, so an inner net is ``xchain_mid3``, not ``xchain.mid3``, and an ``.ic`` on the old name sets nothing.
     - Every bench names inner nets as the extraction does, ``benches/pump_state.inc`` among them.
   * - The fast bench summed the wrong devices as M1 to M4 on the drawn core.
     - The extraction renumbers devices and draws each switch as several fingers.
     - ``measure/switches.py`` finds each switch's fingers by their nets and writes ``build/switches.inc``, and the post script fails if that list is not the simulated netlist's own.
   * - The first extraction gave M2 5.32 % of reverse charge at tt.
     - The M2 and M3 shifters' latch nodes carried 74 to 105 fF of wiring, which slowed M2's turn-off.
     - Stack midpoints are joined on Metal5 beside their capacitors and the signal straps are narrower (D1 of the design review).
   * - The planted weak switch (M2 at a hundredth of its width) could not be drawn.
     - A hundredth of M2's width is below the kit's smallest device.
     - The fault patch makes M2 a hundred times longer, which the layout script draws.
   * - With the planted weak M2 drawn and extracted, the fast run at tt stopped at 0.72 us with too small a time step, so the fault gave no figure.
     - The first pass allowed 1 ns steps, and the step control lost a switch line's edge (``xdut.switch_a_out``) while the weak switch left its stage nodes far from their rest.
     - The first pass allows 0.5 ns. At tt the fast figures moved by 0.17 mV and 0.003 points and the run time did not move. The patched tree then gave 2.05 V by ``signoff sim`` on commit 37a6a2f, but in the ``.ci/run`` of commit d7a9de4 it stopped 66 ns into the measured pass, which had no step limit. That pass now has the same 0.5 ns limit. Run by plain ngspice from the CI run's decks at tt, the patched tree then gives 2.095 V, and the unpatched one moves by 0.03 mV with 77 s of measured pass against 95 s.
   * - After run moved next to the output, a plate AOI stack node still fell about 0.09 V below vss while stopped, so the hold and run devices saw 1.41 V at ff_hot.
     - The on hold device joined the nodes under run, and the clock device's falling gate left them below vss at every clock fall, facing a hold gate and an output at vdd.
     - The hold input sits next to the output, run in the middle and the clock device next to vss (F4 of the design review).
   * - At each rise of plate2 the stage-2 standing latch's low node fell 0.85 to 1.09 V below plate2, its p-well, so an NMOS drain junction conducted.
     - Both latch nodes are held by kick capacitors on lines that do not move at that moment, and the holder cannot move 0.22 pF in 0.3 ns.
     - The latch's body is a pin. Stage 2 stands on vss, plate2's low level, so the node left behind stays within 0.03 V of its body. Moving stage 3 onto vdd settled the start at 3.16 V and was undone.
   * - Three more attempts on the hung latch's high node (B4) each missed a corner in ``benches/blocks/shifter.sp``. A 20 um holder left 0.56 V above n2 but turned off in 1.67 ns at ff_hot. A switched n-well following the higher of n2 and out_n turned off in 3.37 to 3.79 ns at ss_cold, over 3.3 ns. A compensation stack from out_n to plate2 left 0.48 to 0.75 V but cut the on-state margin to -0.02 to 0.07 V, under 0.1 V.
     - out_n's charge is split between the share that follows the n2 step and the share that takes the kick, and M1 needs enough kick to stay on at ss_cold, so at best about 0.35 of the step is followed.
     - None is in the tree. The hung halves stay listed as ``latch_junctions``.
   * - The slow bench's ``stress_lv_v`` read 1.56 V at ff_hot and 1.32 V on the drawn core.
     - A plate passes its rail while its buffer is between its two devices and a neighbour plate moves. The generator's rising plate line leads the falling one, and the buffer turns on later for a rising input.
     - Not fixed. Both plate lines from one squared hold line removed the skew but left 1.48 to 1.52 V, and it made ngspice stop with too small a step in some slow runs, so it is not in the tree. Segment 0 of the plate buffer sized for its drawn wiring, whose nets carry five to eight times the schematic's estimates, gave 1.499 V at tt and 1.386 V at ff_hot but cost 0.5 points of efficiency, so it is not in the tree either. ``stress_lv`` stays pending.
   * - With a 50 fF out_n kick stack in ``shifter_hung`` the start at ss_cold settled at 2.96 V, and at 2.43 V from the opposite latch state, while ``startup_latch_on`` still passed on its time alone.
     - The smaller stack kept the hung node near its rail in steady state, but from a start the kick no longer flips the latch at ss_cold. The start-up time is taken to 90 % of whatever level the output settles at, so a low level passes it.
     - The 0.3 pF stack is back, so B4's hung half is open again, and ``settled_latch_on`` holds the opposite start's settled level to 2.9 V.
   * - The first stop and restart run showed 2.35 V across an LV NMOS of the generator at ff_hot.
     - In the fast range the strong leg of each hold delay floated above vdd less a threshold, and the long NMOS under it pumped it up as its channel formed at every phase end.
     - Each leg's enable is a full switch, and the strong legs are slightly longer to keep the gap.
   * - While stopped, a plate AOI stack node rose to 1.57 V at ff_hot and 1.32 V.
     - Run sat at the bottom of the stack, so a stop left the nodes above it floating while the clock device kept switching.
     - Run moved next to the output and the clock device next to vss. The hold input later took the place next to the output (F4 of the design review).
   * - ``make start-cases`` stopped after its first case.
     - ``signoff sim`` exits non-zero on a missed row, and the loop ran under ``set -e``, so the missed ``stopped_stress_lv`` of the first case ended it.
     - Every case runs, and the target fails after the last one if any case missed a row or crashed.
   * - The model read 3.7 % below the transistors at ss_cold.
     - Its block simulation held the stage nodes on their unloaded waveforms, where M2, still turning off as the plates moved, carried charge back from n2 to n1 between two stiff sources.
     - The stage nodes are forced onto their loaded levels, flat between plate steps (M1 in the design review).
   * - The model read up to 6.5 % low at 75 uA on 10 pF.
     - The mean output took the ripple as a triangle below the level at the end of M4's on-time.
     - The output is followed through a period in pieces, and its mean and ripple come from that waveform (M2 in the design review).
   * - The first gate-level Icarus run found no compiled image ("Unable to open input file").
     - The kit's cell models give 68 "sorry: ifnone with an edge-sensitive path" messages for cells the netlist does not use. The compiler's output was piped into ``head``, which closed the pipe after ten lines and stopped the compiler before it wrote the image.
     - ``scripts/logic_bench.py`` writes each compile's output to a log in the run folder and judges iverilog and vvp by their exit codes.
   * - The flow stopped at the floorplan with PDN-0185.
     - The platform's grid puts TopMetal stripes at 75.6 um, wider than the logic's 26 um core.
     - ``flow/pdn.tcl`` keeps the ring and the Metal1 rails only.
   * - The flow script's corner commands were not found.
     - This OpenROAD has scenes in place of corners: ``sta::find_corner`` and ``worst_slack_corner`` are gone.
     - ``flow/final_checks.tcl`` uses ``sta::find_scene`` and ``sta::worst_slack_scene``.
   * - The flow wrote outside its run folder (``~/.klayout`` and a Qt runtime folder under /tmp).
     - KLayout and the final report's pictures take HOME and XDG_RUNTIME_DIR.
     - ``scripts/flow.sh`` gives the run a HOME and runtime folder of its own inside its output folder.
   * - The stage-3 driver's block bench misses its hold check at ff_hot in the slow range.
     - At the plate edge from phase A to phase B plate1 pulls n1, the standing half's rail and body, down by 1.27 V. The half comes in with a weak off state, its low node is left 1.01 V above n1, and both pull-down NMOS conduct, so g3 dips 0.136 V below n3 for about 1 ns. With the stack's lower gate tied to n1, or the body on vss, the dip is gone in two copies of the deck that are not in the tree.
     - With the 0.87 pF out_p stack and the 3 um holder of T1 and T5 in the design review, the standing half holds: ``hold_ab_vdd`` is -0.053 at ff_hot in the slow range (at least -0.1), and ``shifter_pass = 1`` at the three corners.
   * - Mapping the control logic's flops to the kit's other reset flops left ``stopped_stress_lv`` at 1.416 V at ff_hot.
     - sg13g2_dfrbp_1 and sg13g2_dfrbpq_2 share the master latch of sg13g2_dfrbpq_1, whose P stack node goes below vss as the reset releases. With sg13g2_dfrbpq_2 ``running_stress_lv`` at ss_cold fell from 1.385 to 1.359 V and was then set by plate buffer 1's gate_n0.
     - None. sg13g2_dfrbpq_1 stays, and both rows stand out of reach with their records in ``doc/attempts/`` (K1 in the design review).
   * - A clk high or low time a little longer than the dead gap gave a runt switch pulse (0.55 V at tt with clk high for 5.5 ns, 0.60 V at ss_cold with 8 ns) and a plate edge 0.45 ns after it, and so did ``run`` rising just before a phase would start (0.64 V, plate edge 0.38 ns later).
     - A switch phase lasted only as long as the clk half that requested it, and the hold capacitor charged only while the request lasted, so a short phase also cut the hold delay short.
     - The generator runs on ``clk_r``, which a latch moves only once the ending half's switch phase has run for its minimum width (T3 of the design review). Every runt row is met at every corner.
   * - At ss_cold on the extracted core M2 and M3 were still on when the plates moved (T1 in the design review), although the stage-3 block bench turned M3 off in 2.5 ns.
     - The hung latch kicked the pull-up's gate 0.85 V below its rail, so the pull-up ran below threshold, and the block bench lacked the drawn wiring on the latch nodes, which takes about 0.1 V of kick.
     - The out_p stack is 0.87 pF and the pull-up 14 um. ``switch_off_margin`` holds the turn-off on the whole pump at every corner.
   * - Doubling the gate control's pull-up to 20 um sped up ``g2`` but left ``g3`` at 0.2 V/ns at ss_cold.
     - The wider gate took 35 mV of kick from the latch node, and below threshold that costs as much current as the width gives.
     - The kick was deepened instead, with a 14 um pull-up.
   * - Growing the out_n stack together with the out_p stack slowed the turn-off at ss_cold (margin 0.37 ns against 1.16 ns without it).
     - Not traced further. The out_p holder's gate is out_n, so a slower out_n leaves the holder on against the kick for longer, which fits the figures.
     - Only the out_p stack grew.
   * - With the deeper out_p stack the start at ss_cold stalled near 2.8 V for 6 us (T5 in the design review).
     - The 1 um holder could not lift the 0.87 pF stack as the rail grew, so the pull-up stayed on while its transfer switch should conduct.
     - The holder is 3 um.
   * - The turnoff block bench read about 1.3 ns more margin than the whole pump at ss_cold.
     - The schematic cells carry only their wire estimates, about 5 fF on each latch node against 35 to 50 fF drawn.
     - The bench puts the drawn wiring of M3's path back as capacitors, rounded from the extraction.
   * - A timer that held each started switch phase for its minimum width pulled its own timing leg 0.42 to 0.51 V below vss at ff_hot, and the stopped pump's operating point failed at tt (the ``.ci/run`` of commit aebbcb5).
     - The leg's 0.4 um by 9 um NMOS couples its gate edge onto the leg, which only a 0.15 um device holds. The cause of the failed operating point was not traced, beyond that the same deck solves with the generator before the timer.
     - That timer was taken out. The timers in the tree now charge a MIM through a long PMOS from the line's complement and have no floating leg.
   * - With the deeper out_p stacks the planted weak M2 stopped the fast run at tt with too small a time step, 0.42 us into its first pass, on a switch line (``xdut.switch_a_out``), so the fault gave no figure in the ``.ci/run`` of commit cd67ff2.
     - The same step control that lost a line edge with a 1 ns limit (an entry above) lost it again at 0.5 ns. With 0.25 ns the first pass ran through and the measured pass stopped 0.37 us in.
     - At each plate edge n1 rose 1.65 V above M2's well, and the kit's junction resistance, 5000 l/w ohms a finger and so about 37.5 kohm at 45 um, let M2's internal junction nodes jump 0.4 to 0.5 V within a 2 ps step, where gear's step collapsed. The node ngspice named is only the first in its order to fail. The fast bench runs with trapezoidal integration, damped by xmu=0.48. The faulted run at tt reads 2.080 V and misses ``pump_typical``, and the clean run at tt moves by 0.05 mV and 0.011 points of efficiency against gear (``signoff sim`` on this tree, with a finer gear run as reference). Plain trapezoidal made the line currents ring, which moved the generator's supply current from 11.5 to 6.9 uA.
   * - A latch held ``clk_r`` while the phase's own request and its timer said the phase had started but not run its width. With ``clk`` falling just as ``ready_a`` rose, ``switch_a`` still rose to 0.27 V at tt and fell again.
     - The hold came from the request's pre-driver, two gates after the request, while the falling ``clk`` reached ``clk_r`` through two gates too. The two raced.
     - The latch now holds each ``clk`` edge until the ending half's phase has run its width, so the start of a phase races nothing.
   * - With the clock latch in place, the operating point of the turnoff bench failed in 24 of its 30 mismatch samples at ss_cold (gmin and source stepping both failed).
     - The latch and the phase timers close a loop through the whole generator, and Newton's search from zero did not find its one consistent state. With ``clk_r`` driven straight from ``clk`` the same samples solved.
     - The latch starts from ``clk_r`` low by an ``.ic`` in the cell, and a ``.nodeset`` starts the search from phase B, where every bench starts. A guess of ``clk_r`` alone did not help. A guess of ``clk_r`` and ``clk_r_n`` solved the 30 samples until the HV replica of T1 was added, and then one sample in 30 failed, a different one with the requests added to the guess. With the ``.ic`` every sample solved. A bench that starts with ``clk`` high would get a full phase B first.
   * - With the clock latch in place, ``stress_lv`` read 1.570 V at tt in ``signoff sim`` of the slow bench (1.471 V before), across the latch's set stack.
     - The stack node between the ``clk`` and ``rise_ok`` devices floats while both are off, and the falling ``clk`` kicked it 0.2 V below vss. The fall stack's node went as far above vdd. Swapping the two devices of each stack moved the figure by 10 mV.
     - Each node carries a 0.6 um by 0.6 um gate as a capacitor, and the latch's worst drops to under 1.46 V in the generator's block bench at 1.32 V, below the generator's own request stack.
   * - With the HV replica of T1 in the generator, the model's stopped-output deck (``model/blocks.py``) failed its operating point at ss_cold.
     - The deck never had a DC solution by Newton's search, because the core's stack midpoints have no DC path (the singular-matrix warnings). It had fallen back on ngspice's transient search, which gave 6.6 nA at ss_cold without reaching DC, and with the replica that search stopped too. An LV PMOS in the replica's place, or another size, passed by chance.
     - The deck gives every node 1 Tohm to ground, so the search is well posed. The operating point then solves at once and gives 0.52 nA at ss_cold, with about 4 pA from the shunt at the output.
   * - In the ``.ci/run`` of commit 24bcebf ``stress_lv`` read 1.518 and 1.540 V at tt and ss_cold (1.471 and 1.463 V before), set on the generator's timer node in the slow range.
     - The timer's 0.15 um by 4.5 um PMOS holds its channel charge while the long phase lasts, and as the phase ends that charge goes onto the 9 fF timer node, 0.22 V above vdd at ss_cold, before the 0.3 um reset device pulls it down. The block bench at tt in the fast range, where it was checked, showed only 0.14 V.
     - None yet. The row stands out of reach in the pending list with the new figures. A timer device with less gate area, or a reset that turns on before the PMOS turns off, is the next step.
   * - The first minimum-width hold sat in the request gate itself: the NAND3 became an AOI, with the request held low by its own pre-driver and the timer. In plain ngspice runs of the generator's block bench it added 0.18 pF of own charge a period at tt (1.39 to 1.57 pF) and slowed the switch line's fall from 0.316 to 0.348 ns.
     - The hold's two 8 um series PMOS sat in the request's pull-up, the path that turns the switch off, and their gates and the node between them switched every phase.
     - Taken out before the tree. The hold moved to a small latch on the clock, ahead of both requests.
   * - A clock latch that was transparent whenever either phase had run its width, a D latch with one enable, still failed the turnoff bench's operating point in a mismatch sample at ss_cold. The transient fallback then left the hung latch of M3 in another state, and that sample read -0.26 ns of turn-off margin in its first period.
     - The loop through the phases and the timers stayed, so Newton's search failed as before. The latch form was not the cause.
     - Not in the tree. The set and reset latch stayed, with the defined start of the entry above.
   * - An HV NMOS in place of the hold's LV strong leg tracked the corners too far. In plain ngspice runs of the generator's block bench the plate lead fell to 1.63 ns at ff_hot and the dead gap to 3.72 ns, under the 4 ns of ``model_dead_gap``.
     - Replacing the LV delay lets the HV device shorten the gap where it is fast, as well as lengthen it where it is slow.
     - Not in the tree. The HV replica of T1 runs beside the LV hold, and the later of the two moves the plates, so the LV hold stays the floor.
