Attempt on stress_lv: both plate lines from one squared hold line
=================================================================

The generator's rising plate line led the falling one by up to 0.53 ns in the slow range, and a plate passed its rail while its buffer sat between its two devices and a neighbouring plate moved (F1 in the design review).

- Change: both plate lines taken from one squared copy of the hold line in ``nonoverlap``.
- Run: the slow bench by ``signoff sim`` at the three corners with 1.32 V, ``pump_core`` extracted.
- Result: the skew fell to at most 67 ps, and ``stress_lv`` read 1.48 to 1.52 V. ngspice stopped with too small a time step in some slow runs. Not in the tree.
