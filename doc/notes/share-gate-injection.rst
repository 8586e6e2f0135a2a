S1-S2 share gate moves both plates when it opens
================================================

When the S1-S2 gate opens at the rising edge before an integration, S1 and S2 both drop by
2.0 to 2.9 mV between 0.9 and 1.4 V. Both plates move together, so the cause is not the split of
the channel charge. It is the half-width dummies, which hold more charge than the main devices.
When the gate closes they give the same charge back, so over a whole share the unit loses much
less than the opening step suggests. The summing testbench used to read S before the opening
and counted the step as a residue of U2 (see the note on the summing-node residue).

We tried dummies of 0.61/0.35 (NMOS) and 0.96/1 (PMOS), sized on a deck with the gate alone
between two 100 fF plates, driven by buf_2 and inv_2 as in phase_gen (schematic). They bring the
opening step to within 0.8 mV at tt, fast_hot and slow_cold. Over a whole share, however, they
changed S2 by 0.17 mV at most, as the table shows. In the summing testbench the charge that U2
carried moved by less than 0.02 mV, and the halving row on the schematic went from 0.246 to
0.267 LSB for pair 12 at tt. The dummies therefore stayed at half size.

.. list-table:: S2 error after one share from S1 to S2 at 0.9 V (mV)
   :header-rows: 1

   * - Corner, dummies
     - S1 at 1.4 V
     - S1 at 1.15 V
     - S1 at 1.025 V
   * - tt, half size
     - +0.41
     - +0.32
     - +0.15
   * - tt, 0.61 and 0.96 um
     - +0.24
     - +0.28
     - +0.14
   * - slow_cold, half size
     - +2.03
     - +1.25
     - +0.53
   * - slow_cold, 0.61 and 0.96 um
     - +1.88
     - +1.18
     - +0.50
