Attempt on stopped_stress_lv: hold input next to the output in the plate AOI
============================================================================

With run next to the output, the clock device left the stack nodes under run 0.07 to 0.09 V below vss at every falling clock edge while stopped, so the hold and run devices saw 1.41 V at ff_hot (F4 in the design review).

- Change: the hold input next to the output, run in the middle and the clock device next to vss. This change is in the tree.
- Run: the restart case of the startup bench by ``signoff sim`` at ss_cold and ff_hot, and the stop case of ``benches/blocks/nonoverlap.sp``.
- Result: the generator's worst pair while stopped fell from 1.41 to 1.33 V, and ``stopped_stress_lv`` stayed at 1.416 V at ff_hot, set inside the control logic's kit flop sg13g2_dfrbpq_1.
