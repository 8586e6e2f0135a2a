Summing-node residue of 0.4 to 1.6 mV per integration
=====================================================

The summing testbench runs seven integrations with both references at VCM and takes off each
Vo step the half of its S-plate offset that the selected unit carries. What is left is the
residue of the summing node, and its row holds the mean of the worse unit within 0.2 mV. On the
first whole circuit it read -0.43 mV at tt, +0.41 mV at slow_cold and -1.63 mV at fast_hot, with
U4 and U2 on opposite sides at tt and U2 far out at fast_hot.

Where it came from
------------------

We found the events with a copy of the summing deck whose UA, UV and RS taps were stretched by
an RC delay and two inverters, so that Vo settled between the edges of one integration
(schematic, tt and fast_hot, mean over the integrations of each unit). Three things moved Vo.

- The share gates open at the rising edge, after the testbench read S. The S1-S2 gate moves
  both plates by -1.6 mV at tt and -2.2 mV at fast_hot, and S4 hardly moves, so the old figure
  for U2 counted 0.8 to 1.1 mV of charge that the unit never carried.
- RS opened while the selected U plate was still on A, so the reset gates' channel charge went
  through the unit into Cint. That cost -0.37 mV per integration at tt on both units, and
  -0.82 mV (U4) and -1.74 mV (U2) at fast_hot, where the S2 gate's larger NMOS dominates.
- A sits above VSUM for the whole conversion, by 0.93 mV at tt, 1.50 mV at fast_hot and
  0.63 mV at slow_cold. The X switch has no dummy, and the charge it leaves on X when AZ opens
  is stored on Caz. Every U plate that moves from VSUM to A takes about 0.55 times that into
  Cint, which gave +0.35 to +0.65 mV per integration.

The UA and UV edges and the comparator added less than 0.2 mV together.

Fix
---

The testbench now reads S 0.2 ns before the integrate phase rises, after the share gates have
opened and before the U plate leaves VSUM. phase_gen now opens RS only after the U plate has
left A (RS follows the delayed UA selects), so the reset charge stays on S, where the next
share halves it like any other S charge. That left the offset of A alone, at +0.4 to +0.9 mV.
We then widened the UV dummies on U2 and U4 from 0.42 to 0.49 um. They put their surplus charge
onto the U plate as it leaves VSUM, which cancels the offset of A on every integration. Both are
NMOS at the VSUM level driven from VDDD, so they track over the corners.

Attempts
--------

Every figure is from ``signoff sim signoff/sar_adc.toml summing --corner C`` on the schematic,
the row figure first and the U4 and U2 means after it, in mV. Attempt 1 kept the old phase order
and sizes with the corrected testbench.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - tt
     - slow_cold
     - fast_hot
   * - 0
     - first whole circuit, S read at the end of the compare half
     - -0.434 (+0.343, -0.434)
     - +0.406 (+0.262, +0.406)
     - -1.626 (+0.120, -1.626)
   * - 1
     - S read before the integrate phase
     - +0.370 (+0.354, +0.370)
     - ATT1_SC
     - -0.508 (+0.158, -0.508)
   * - 2
     - RS opens after the U plate has left A
     - ATT2_TT
     - ATT2_SC
     - ATT2_FH
   * - 3
     - UV dummies 0.48 um
     - ATT3_TT
     - ATT3_SC
     - ATT3_FH
   * - 4
     - UV dummies 0.49 um
     - -0.009 (+0.008, -0.009)
     - -0.139 (-0.139, -0.139)
     - +0.063 (+0.063, +0.062)

Note that the UV dummies now balance charge from the X switch. If X gets a dummy of its own,
they must go back to half size. The figure moves by 0.4 to 0.7 mV for 0.06 um of dummy width,
so the drawn core needs the row rerun on its extracted netlist.
