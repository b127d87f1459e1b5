Attempt on latch_junction: a lighter out_n stack with a stronger holder
=======================================================================

With the 1.7 pF out_p stack in the tree, the hung latch's high node still rises about a vdd above its rail at each plate edge that lowers the rail, held by its 0.3 pF out_n stack to a switch line that stands still.

- Change: the out_n kick stack cut to two 12 um MIMs (0.11 pF in series), then to two 6 um MIMs, with the latch PMOS that holds out_n widened from 1.5 to 4 um, in both hung latches.
- Runs: the fast bench at ss_cold and ff_hot, by plain ngspice from the run folders of ``signoff sim``, with the sizes edited in the extracted netlist of the drawn core (the core was not drawn again).
- Result: with 12 um MIMs the hung nodes rose 0.83 V above their rails at ss_cold and 1.08 V at ff_hot, with 6 um MIMs 0.71 and 0.96 V, against at most 0.3 V. The stage-3 standing node still fell 0.99 and 1.13 V below n1, which this change does not touch. The 6 um stack cut the turn-off margin at ss_cold to 0.05 ns. Not in the tree.
