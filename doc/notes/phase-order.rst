Complement lag and the reset race
=================================

This change was made in commit f7bfb9c and taken back in the same landing. With it, the
clean-clone run of 6ea7b52 ran past the time limits of conversion_fast, conversion_slow, offset,
current and overrange: the nine levels of conversion_fast at tt reached 5.95 of 11.35 us in
21 minutes, where a run with the earlier phase_gen had finished in 20.5 minutes beside fewer
other runs. Each phase line now carried a buffer, an inverter and a cross-coupled inv_1 pair,
and we take that as the likely cause, without a run that separates it from the load of the
machine. The block and step figures below are from that phase_gen. The next try should keep
the orders (RS held until UV_D, SH from RS_D, AZT), align the complements more cheaply, and
time one whole-circuit run before anything is sized to it.

Every phase of phase_gen drives one or more main switches and their half-size dummies, so a
phase and its complement must change together, and some phases must change in a fixed order.
Two of these orders were left to chance.

Cause
-----

Each complement was an inverter after the buffer of its phase, so it lagged by one loaded
inverter delay. We read the skew in the integrator fixture (extracted core, first conversion,
tt) where each device changes state: V(S) + Vtn for an NMOS gate and V(S) - |Vtp| for a PMOS
gate, with the thresholds of the models at the node's level and body bias. For a transmission
gate the figure is the PMOS opening minus the NMOS opening. For a single NMOS with an NMOS dummy
it is the dummy closing minus the main device opening. Positive means the complement is later.

.. list-table::
   :header-rows: 1

   * - Phase
     - Before, at 50 % (ps)
     - Before, at the thresholds (ps)
     - After, at 50 % (ps)
     - After, at the thresholds (ps)
   * - SMP
     - +495
     - +436
     - +79
     - -5
   * - AZ
     - +509
     - +693
     - -50
     - -9
   * - RS
     - +369
     - +335
     - +45
     - -39
   * - SH
     - +267
     - +239
     - +9 to +17
     - -28 to -36
   * - UA2, UA4
     - +64 to +69
     - +93 to +99
     - +12 to +13
     - +41 to +44
   * - UV2, UV4
     - +61 to +63
     - +89 to +93
     - +34 to +35
     - +61 to +64
   * - AZT (new)
     -
     -
     - +57
     - -22

The reset NMOS therefore opened a third of a nanosecond before its PMOS, and the S4 reset kept
2 to 4 mV (see S4 kept charge from its reset). The closing edges lagged by 0.05 to 0.33 ns
as well.

The reset itself raced the U plate. RS was the OR of the delayed A selects, so it opened on the
edge of UA_D that also closed UV, and the selected unit's S plate was released while its U plate
was still floating.

Fix
---

Each phase and its complement now come from the same internal node, through a buffer and an
inverter with the same output stage, with a cross-coupled inv_1 pair across the two lines. The
lines that cross the core take buf_4 and inv_4, and the A selects keep buf_2 and inv_2. Apart
from UV (see below), the opening edges, which leave charge on a floating node, now agree within
50 ps at the thresholds. The closing edges still differ by 50 to 150 ps at tt, the complement
first, because the buffer's rising output waits for its first stage.

RS is also held closed from the end of each request until that unit's UV_D is back, so it opens
only once the U plate is on VSUM again. SH now follows RS_D low rather than UV_D, so the share
never overlaps the reset. The T switches have a phase of their own (AZT), which closes with AZ
and opens after AZ_D, and RF follows AZT_D. B is therefore held while the X switch opens, which
aligned complements would otherwise not ensure, since T's PMOS opens about a quarter into its
edge, before X.

The UV dummy
------------

The UV dummy is wider than half size, and the surplus is meant to reach the U plate after the
UV switch has opened. With UV_B aligned, part of it went to VSUM through the closing main
device, and the summing residue rose to +0.20 mV at tt and +0.37 mV at fast_hot. With UV_B
driven from UV alone, as before, it fell to -0.37 mV at both, because the other changes moved
the residue as well. UV_B is now driven from both sides of the UV buffer and rises about 35 ps
after UV falls at tt. A retrim of the UV dummies would let UV_B align as the other complements do.

Results
-------

The summing testbench (extracted core) now gives, in mV per integration:

.. list-table::
   :header-rows: 1

   * - Corner
     - Before
     - After
   * - slow_cold
     - -0.187
     - -0.136
   * - tt
     - -0.145
     - -0.094
   * - fast_hot
     - +0.155
     - +0.035

The steps testbench at tt shows the pairs keeping nearly the same level after their resets. A
fit of each pair's chain a[j + 1] = level + ratio * (a[j] - level) gives:

.. list-table::
   :header-rows: 1

   * - Pair
     - Level before (mV)
     - Level after (mV)
   * - S1, S2
     - +0.33
     - -2.45
   * - S3, S4
     - +2.50
     - -2.19

The difference between the pairs falls from 2.2 to 0.3 mV, but both now keep about -2.3 mV.
That common level is no offset, because each pair's charge tends towards it and the thresholds
move with bit position. The reset dummies (the S4 PMOS dummy is still 1.05 um) are therefore
to be sized again against the steps testbench.
