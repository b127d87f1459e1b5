Attempt on stress_lv and running_stress_lv: segment 0 sized for its wiring
==========================================================================

Segment 0's predriver nets carry 14 to 25 fF of drawn wire, five to eight times the schematic's estimates, so each plate floated for 0.24 to 0.49 ns at every edge, and 4.7 fF between gate_p0 and release_p0 lifted weakly held nodes past their rails (F1 in the design review).

- Change: segment 0 of ``plate_buffer`` sized for its drawn wiring, so that a plate floats for under 50 ps (branch ``buf``).
- Runs: the slow bench at tt, ss_cold and ff_hot with 1.32 V, the fast bench at tt, and the restart case of the startup bench at ff_hot, all by ``signoff sim`` with ``pump_core`` drawn and extracted again.
- Result: ``stress_lv`` read 1.499, 1.398 and 1.386 V at tt, ss_cold and ff_hot, and ``running_stress_lv`` 1.488 V at ff_hot, then set inside the control logic's kit flop. Fast-range efficiency at tt fell by 0.5 points to 43.47 %. Not in the tree.
