Summing-node residue of 0.4 to 1.6 mV per integration
=====================================================

The summing testbench runs seven integrations with both references at VCM. From each Vo step it
takes off half the S-plate offset that the selected unit carries, and what is left is the
residue of the summing node. Its row holds the mean of the worse unit within 0.2 mV. On the
first whole circuit it read -0.43 mV at tt, +0.41 mV at slow_cold and -1.63 mV at fast_hot.
U4 and U2 were on opposite sides at tt, and U2 was far out at fast_hot.

Where it came from
------------------

To find the events we used a copy of the summing deck with an RC delay and two inverters added
to the UA, UV and RS taps of phase_gen, so that Vo settled between the edges of one integration
(schematic, tt and fast_hot, mean over the integrations of each unit). Three things moved Vo.

- The share gates open at the rising edge, after the testbench read S. The S1-S2 gate moved
  both plates by -1.6 mV at tt and -2.2 mV at fast_hot, while S4 hardly moved. The old figure
  for U2 therefore counted 0.8 to 1.1 mV of charge that the unit never carried.
- RS opened while the selected U plate was still on A, so the reset gates' channel charge went
  through the unit into Cint. That cost -0.37 mV per integration at tt on both units, and
  -0.82 mV (U4) and -1.74 mV (U2) at fast_hot. This was the difference between the units.
- A sits above VSUM for the whole conversion, by 0.93 mV at tt, 1.50 mV at fast_hot and
  0.63 mV at slow_cold. The X switch has no dummy, and the charge it leaves on X when AZ opens
  is stored on Caz. Every U plate that moves from VSUM to A takes about 0.55 times that offset
  into Cint, which came to +0.35 to +0.65 mV per integration.

The UA edges and the comparator added up to +0.3 mV more.

Fix
---

phase_gen now opens RS only after the U plate has left A (RS follows the delayed UA selects).
The reset charge stays on S, where the next share halves it like any other S charge. That left
the offset of A alone, at +0.3 to +0.9 mV. We then widened the UV dummies on U2 and U4 from
0.42 um to a little over half size. They put their surplus charge onto the U plate as it leaves
VSUM, which cancels the offset of A on every integration. Both they and the X switch are NMOS at
the VSUM level driven from VDDD, so they track over the corners.

The testbench now reads the unit's charge from the voltage across it as UV starts to fall,
after the share gates have opened and before the U plate leaves VSUM. With the phase lines
loaded as on the top level, S and U are still settling from the share gates' opening until then,
and a read 0.2 ns before the integrate phase put -0.4 mV into the slow_cold figure. The
testbench also runs at reltol = 1e-4, because at the default the figure moved by up to 0.15 mV
with the time step.

Attempts
--------

Every figure is from ``signoff sim signoff/sar_adc.toml summing --corner C`` on the schematic,
the row figure first and the U4 and U2 means after it, in mV. Attempts 1 to 5 read S 0.2 ns
before the integrate phase at the default reltol, so they carry up to 0.15 mV of numerical
scatter. The attempt 3 figures at slow_cold and fast_hot come from the probing deck, not from
signoff. Attempt 5 is described in the note on the share gate and was undone in attempt 7,
which is also the first run with the phase-line loads in the integrator fixture.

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
     - S read 0.2 ns before the integrate phase
     - +0.370 (+0.354, +0.370)
     - +0.625 (+0.203, +0.625)
     - -0.508 (+0.158, -0.508)
   * - 2
     - RS opens after the U plate has left A
     - +0.565 (+0.511, +0.565)
     - +0.288 (+0.288, +0.213)
     - +0.908 (+0.908, +0.850)
   * - 3
     - UV dummies 0.48 um
     - +0.086 (+0.086, +0.072)
     - about 0 (+0.01, -0.05)
     - about +0.2 (+0.21, +0.20)
   * - 4
     - UV dummies 0.49 um
     - -0.009 (+0.008, -0.009)
     - -0.139 (-0.139, -0.139)
     - +0.063 (+0.063, +0.062)
   * - 5
     - S1-S2 share dummies 0.61 and 0.96 um
     - -0.131 (-0.131, +0.082)
     - -0.072 (-0.054, -0.072)
     - +0.089 (+0.089, +0.053)
   * - 6
     - reltol = 1e-4 in the testbench
     - -0.029 (-0.029, -0.018)
     - -0.106 (-0.099, -0.106)
     - +0.070 (+0.070, +0.069)
   * - 7
     - share dummies back to half size, phase-line loads in the fixture
     - -0.092 (-0.092, -0.083)
     - -0.531 (-0.531, -0.504)
     - -0.033 (-0.033, -0.010)
   * - 8
     - charge read across the unit as UV starts to fall
     - -0.140 (-0.140, -0.122)
     - -0.096 (-0.064, -0.096)
     - -0.120 (-0.120, -0.119)
   * - 9
     - UV dummies 0.48 um
     - -0.060 (-0.060, -0.044)
     - -0.037 (-0.005, -0.037)
     - +0.013 (+0.013, -0.010)

Note that the UV dummies now balance charge from the X switch. If X gets a dummy of its own,
they must go back to half size. The figure moves by 0.4 to 0.7 mV for 0.06 um of dummy width,
so the drawn core needs the row rerun on its extracted netlist.
