Attempt on stopped_stress_lv: run next to the output in the plate AOI
=====================================================================

While stopped, the plate AOI's NMOS stack floated between its run device at vss and its hold input, and the running clock pumped the stack node to 1.57 V at ff_hot and 1.32 V (F3 in the design review).

- Change: run next to the output and the clock device next to vss in each plate AOI stack of ``nonoverlap``. This change is in the tree, later moved on by F4.
- Run: the restart case of the startup bench by ``signoff sim`` at ss_cold and ff_hot, and the stop case of ``benches/blocks/nonoverlap.sp``.
- Result: the stack nodes stay below 1.12 V at 1.32 V, and ``stopped_stress_lv`` fell from 1.57 to 1.41 V at ff_hot (at most 1.32 V), then set elsewhere.
