Attempt on stress_lv: idle group's gates held
=============================================

In the slow range the gate of each plate buffer's idle segment group was lifted about 0.15 V above vdd at each rising plate edge, through the 154 um pull-up's own gate-drain capacitance (B7 in the design review).

- Change: in the slow range the idle group's gates are held at their rails by their own holders. This change is in the tree.
- Run: the slow bench by ``signoff sim`` at tt, ss_cold and ff_hot with 1.32 V, ``pump_core`` extracted.
- Result: the lift is gone, and ``stress_lv`` still reads 1.47 V at tt and 1.56 V at ff_hot (at most 1.32 V), set by a plate passing its rail (F1 in the design review).
