Attempt on latch_junction: a 50 fF out_n kick stack
===================================================

At each plate edge that lowers its rail, the hung latch's high node is held by its 0.3 pF out_n kick stack to a switch line that does not move, so it stays about a vdd above the rail until the latch's 1.5 um PMOS pulls it down (B4 in the design review).

- Change: the out_n kick stack of ``shifter_hung`` cut to 50 fF, so that the latch PMOS can follow the rail.
- Runs: ``benches/blocks/shifter.sp`` at the three corners and the startup bench at ss_cold, before the out_p stack grew to 1.7 pF.
- Result: the discharged start at ss_cold settled at 2.96 V and the start from ``latch_on=1`` at 2.43 V, against at least 2.9 V. Not in the tree.
