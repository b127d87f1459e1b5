Attempt on latch_junction: a 20 um holder on the hung latch
===========================================================

The hung latch's high node rises about a vdd above its rail at each plate edge that lowers the rail, because the 1.5 um latch PMOS cannot move the 0.3 pF out_n kick stack in the plate's 0.1 to 0.3 ns edge (B4 in the design review).

- Change: the latch PMOS that holds out_n at the rail widened to 20 um.
- Runs: ``benches/blocks/shifter.sp`` at the three corners, before the out_p stack grew to 1.7 pF.
- Result: the node rose 0.56 V above the rail, still over 0.3 V, and the turn-off took 1.67 ns at ff_hot. Not in the tree.
