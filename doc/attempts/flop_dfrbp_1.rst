Attempt on running_stress_lv and stopped_stress_lv: flops mapped to sg13g2_dfrbp_1
==================================================================================

A P stack node of the master latch of the control logic's kit flop sg13g2_dfrbpq_1 (net7, between its P5 and P6) goes below vss as the reset releases and as ``en`` rises (K1 in the design review).

- Change: ``rtl/synth.ys`` with ``dfflibmap -dont_use sg13g2_dfrbpq_*``, so the four flops map to sg13g2_dfrbp_1 and ``fast`` comes from a Q_N output. Not in the tree.
- Run: the restart case of the startup bench (``charged=1``, stop in the middle of a phase, restart at 2.9 V) by ``signoff sim`` at ss_cold with 1.08 V and ff_hot with 1.32 V, with ``pump_core`` extracted.
- Result: ``running_stress_lv`` read 1.406 V at ss_cold (1.385 V before) and 1.579 V at ff_hot, and ``stopped_stress_lv`` 1.297 V at ss_cold and 1.416 V at ff_hot. The same stack node (xp6 d-s, net6 to net7) sets the ss_cold and the stopped figures.
