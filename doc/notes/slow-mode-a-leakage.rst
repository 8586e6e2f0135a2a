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

Balance tried. At ff, 1.62 V and 105 C with A at 0.4 V the drawn n+ leaks 32.0 pA from A and
22.4 pA from the selected U plate, which is on the island for about half of every slow clock.
An off pfet_01v8 (0.84/0.15) on the node, in an n-well at VDDA with its gate at VDDA, leaks
8.3 pA back in (9.6 pA at 1.98 V, the same within 0.2 % at tt and ss). Two drawn forms were tried,
each DRC- and LVS-clean with the halving row met:

1. Five pfets on A and three on each U plate, in two n-well islands at the ends of the switch row
   above the array. The U groups moved 9.7 um inwards to make room, so the U buses grew (U2 13.8
   to 17.7 fF, U4 13.5 to 16.9 fF), and eight more drops crossed them to A (A 37.7 to 45.1 fF).
   The summing residue reached +0.256 mV at fast_hot, against the 0.2 mV row. The same pfets
   added to the previous extraction, without the new wiring, moved it by less than 0.01 mV.
2. Five pfets on A alone (41.4 pA against the island's 43.2 pA on average), in one island in the
   middle of the row, joined by one strap with a single drop to A. The U buses kept their
   length, A grew to 40.4 fF, and the summing residue stayed within the row (-0.188, -0.149 and
   +0.121 mV at slow_cold, tt and fast_hot). The median drift fell to 0.07 mV/us at 1.62 V and
   0.01 mV/us at 1.98 V. The crossing at 1.62 V gave 1.44 LSB. But conversion_slow at ff,
   1.98 V, 105 C, a sign-off corner, went from
   1.11 to 1.67 LSB, against the 1.5 LSB row.

Neither form was kept, and the core is as it was before them. The second form shows that the
slow mode at 105 C has an error of its own, 1.44 LSB at 1.62 V and 1.67 LSB at 1.98 V, once the
drift is gone. With the pfets taken out of that run's netlist, Vo at 1.98 V drifts by
0.34 mV/us and the levels give 1.11 LSB, the figure of the core as built, so at that corner the
drift happens to bend the levels back towards the line. The balance has to wait until that
error is found and mended. Fast mode at ff, 1.98 V, 105 C gave
1.17 LSB on both cores, and on the balanced core its codes differ from the slow-mode ones by one
code at four levels, so the error is small in volts and lies near several decisions at once.

Step errors. Vo was written out in copies of the nine-level decks (fast mode at tt and fast_hot
on the core as built, slow mode at fast_hot on the second form with and without its pfets), and
the move of each integration was split into up and down steps. Each step misses Vref/2^(k+1)
by a common part c and by a shortfall m in size
(an up step by c - m, a down step by c + m). m is 0.5 to 0.7 % of the step plus about 0.6 mV, so
the last step (3.9 mV) is about 15 % short. c is +0.4 to +0.6 mV per integration at tt and +0.6
to +1.3 mV at fast_hot. Both are the same in fast and slow mode, so they, and not leakage, are
what the slow-mode levels at 105 C are left with once the drift is balanced. The constant parts
of m and c are the next thing to find, before the balance is drawn again.

The step runs of the model testbench then found the likely source of c and of the constant part
of m. After each reset to VCM the transfer unit of the S3-S4 pair keeps 2.0 to 3.7 mV and that of
the S1-S2 pair 0 to 1.7 mV, and a unit that keeps a level moves each of its steps by about half
of it (doc/notes/s4-reset-residue.rst). The S4 reset's dummy was widened as far as the halving
row allows (1.05 um), which lowered the S4 level by up to 0.5 mV. The crossing at ff, 1.62 V,
105 C gave the same codes on that core (1.71 LSB). Aligning RS and RS_B in phase_gen is the mend
at the cause, and the balance of A waits for it.

The extracted netlist counts junction areas twice on nodes with joined-terminal dummies (pending
row extraction_dummy_areas), n+ by 1.75 times and p+ by 1.5 times on A. With the second form,
the drawn areas on A, U2 and U4 in a copy of the deck left the codes as extracted at both
supplies. The case stays in signoff/pending (slow_mode_a_leakage).
