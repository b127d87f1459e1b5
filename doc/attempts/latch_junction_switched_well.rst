Attempt on latch_junction: a switched n-well
============================================

A drain junction of the hung latch conducts because its node rises above the n-well, which sits on the rail (B4 in the design review).

- Change: the latch's n-well switched so that it follows the higher of n2 and out_n.
- Runs: ``benches/blocks/shifter.sp`` at the three corners, before the out_p stack grew to 1.7 pF.
- Result: the turn-off took 3.37 to 3.79 ns at ss_cold, over the 3.3 ns that the plate edge left. Not in the tree.
