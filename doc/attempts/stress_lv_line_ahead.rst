Attempt on stress_lv: either plate line ahead
=============================================

The plate overshoot of F1 in the design review depends on which plate line moves first.

- Change: the rising plate line delayed behind the falling one, and the other way round, in ``nonoverlap``.
- Run: the slow bench by ``signoff sim`` at ff_hot with 1.32 V, ``pump_core`` extracted.
- Result: ``stress_lv`` read 1.565 V either way (at most 1.32 V). Not in the tree.
