Attempt on running_stress_lv and stopped_stress_lv: flops mapped to sg13g2_dfrbpq_2
===================================================================================

The same stack node of the kit flop as in the attempt with sg13g2_dfrbp_1 (K1 in the design review).

- Change: ``rtl/synth.ys`` with ``dfflibmap -dont_use sg13g2_dfrbpq_1 -dont_use sg13g2_dfrbp_*``, so the four flops map to sg13g2_dfrbpq_2. Not in the tree.
- Run: the restart case of the startup bench by ``signoff sim`` at ss_cold with 1.08 V and ff_hot with 1.32 V, ``pump_core`` extracted.
- Result: ``running_stress_lv`` read 1.359 V at ss_cold, now set by plate buffer 1's gate_n0 0.28 V below vss, and 1.579 V at ff_hot, set by plate buffer 1's gate_p0. ``stopped_stress_lv`` read 1.303 V at ss_cold and 1.416 V at ff_hot, set by the flop's stack node.
