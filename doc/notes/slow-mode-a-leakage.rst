Slow-mode drift from the junctions on A
=======================================

conversion_slow at ff, 1.62 V and 105 C (a crossing corner, doc/crossings.rst) missed the nine
levels: 1.71 LSB against 1.5 LSB, where fast mode at the same corner gave 1.22 LSB.

Cause. Between switching events Vo rose at a steady 0.33 mV/us at every level. Over the 10 us of
a slow conversion the last decisions saw Vo about 2.5 mV higher than the first, so levels whose
last residues fell inside that band came out one or two codes high. The n+ junctions on A leak
to the substrate at 105 C, and while a U plate is selected its junctions leak from the same
island. That charge is made up through Cint. With those junction areas set to zero in a copy of
the deck, the drift fell to 0.025 mV/us and the levels met 1.5 LSB. A 2 ns step, the fast bias
and a later comparator firing did not help (doc/crossings.rst has each run).

Fix. Five off pfet_01v8 (0.84/0.15) sit on A in an n-well at VDDA, gate at VDDA. Their p+
junctions leak into A while the n+ leaks out. At ff, 1.62 V and 105 C the drawn n+ leaks 32.0 pA
from A and 22.4 pA from the selected U plate. A U plate is on the island for about half of every
slow clock, so the island loses 43.2 pA on average, against 41.4 pA from the five pfets. The U
plates get no balance of their own, so Vo still moves a little within each clock, up while a U
plate is on A and down in the other half. The kit gives the same n+ and p+ currents at tt and
ss. At 1.98 V the pfets give 48 pA, so the high supply is over-balanced by about a tenth.

The crossing on the drawn core gave 1.44 LSB, the same codes as with no junctions on the island.
The extracted netlist counts junction areas twice on nodes with joined-terminal dummies (pending
row extraction_dummy_areas), n+ by 1.75 times and p+ by 1.5 times on A. As extracted, Vo moved
by +0.150 mV/us in the half clocks with a U plate on A and by -0.041 mV/us in the others (median
0.072 mV/us). With the drawn areas on A, U2 and U4 in a copy of the deck it moved by +0.077 and
-0.029 mV/us (median 0.004 mV/us), and the codes were the same.

First drawn form, not kept. It had a balance on each U plate as well, in two n-well islands at
the ends of the switch row above the array. The U4 and U2 groups moved 9.7 um inwards to make
room. DRC, LVS and the halving row passed. The summing residue then reached +0.256 mV at
fast_hot, against the 0.2 mV row, and moved by +0.06 to +0.10 mV at every corner. The same
pfets added to the previous extraction, without any new wiring, moved it by less than 0.01 mV.
The wiring was therefore the cause. The U buses grew by 9.7 um (U2 13.8 to 17.7 fF, U4 13.5 to
16.9 fF), and eight more drops crossed them to A (A 37.7 to 45.1 fF). The form that was kept
leaves the U groups where they were, which keeps U2 and U4 at 13.8 and 13.5 fF. It joins the
five pfets on one met1 strap with a single drop to A, which gives 40.4 fF. The residue is now
-0.188, -0.149 and +0.121 mV at slow_cold, tt and fast_hot.
