Attempt on latch_junction: a compensation stack to the plate
============================================================

The hung latch's high node is held by its kick stack to a switch line that stands still while the rail steps with its plate (B4 in the design review).

- Change: a second MIM stack from out_n of the stage-2 hung latch to plate2, so that part of the node's charge follows the rail's plate.
- Runs: ``benches/blocks/shifter.sp`` at the three corners, before the out_p stack grew to 1.7 pF.
- Result: the node rose 0.48 to 0.75 V above the rail, and the on-state margin of the latch fell to -0.02 to 0.07 vdd against at least 0.1, because the two stacks split out_n's charge between the plate step and the kick. Not in the tree.
