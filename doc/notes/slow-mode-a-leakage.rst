Slow-mode drift from the junctions on A
=======================================

conversion_slow at ff, 1.62 V and 105 C (a crossing corner, doc/crossings.rst) missed the nine
levels: 1.71 LSB against 1.5 LSB, where fast mode at the same corner gave 1.22 LSB.

Cause. Between switching events Vo rose at a steady 0.33 mV/us at every level. Over the 10 us of
a slow conversion the last decisions saw Vo about 2.5 mV higher than the first, so levels whose
last residues fell inside that band came out one or two codes high. The n+ junctions on A leak
to the substrate at 105 C, and while a U plate is selected its junctions leak from the same
island; that charge leaves Cint. With those junction areas set to zero in a copy of the deck,
the drift fell to 0.025 mV/us and the levels met 1.5 LSB. A 2 ns step, the fast bias and a
later comparator firing did not help (doc/crossings.rst has each run).

The extracted netlist counts part of those junctions twice (pending row extraction_dummy_areas),
but with the drawn areas the drift is still 0.20 mV/us and the codes are the same, so the drawn
core has this fault too. The S-node leakage of the switch table is not the cause.

Fix, not drawn yet: balance the n+ on A and on the U plates with p+ diffusion in an n-well at
VDDA, whose reverse current flows the other way, or draw less n+ on A by sharing each switch's
diffusion with its dummy. Off pfet_01v8 diffusions added to the extracted netlist (36.6 um of
edge on A, 25.3 um on each U plate) cut the drift to 0.007 mV/us and gave 1.44 LSB, which meets
the row with only 0.06 LSB to spare. The case stays in signoff/pending (slow_mode_a_leakage)
until the crossing run on the drawn mend meets the row.
