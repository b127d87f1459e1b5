Attempt on latch_junction: the stage-3 standing latch on vdd
============================================================

The stage-3 standing latch stands on n1 with its body on n1. When plate1 rises, n1 rises by a vdd while the latch's low node is held by its kick capacitor to switch_b, so the node falls about a vdd below its body (B4 in the design review).

- Change: the body of the stage-3 standing latch moved to vdd, the low level of n1 in steady state.
- Runs: the startup bench at ss_cold with the extracted core.
- Result: the start at ss_cold settled at 3.16 V, against 3.46 V with the body on n1. The stage-2 standing latch did move onto vss (plate2's low level) and holds within 0.05 V of its body. Not in the tree for stage 3.
