Switch table showed 22 uA of precharge leakage
==============================================

The first switch table gave 22,000,000 pA of off-leakage for the S1 and S2 precharge switch and
"open" for its on-resistance. The table script inverted the gate level for every phase named
``*_B``, so the PMOS gated by SMP_B was measured on when it should have been off, and the other
way round. Each row now names the phase that closes its switch, drives that phase high for on,
and sets the complement opposite.
