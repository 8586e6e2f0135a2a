S1-S2 share gate left both plates 2 to 2.9 mV low
=================================================

Each time the S1-S2 gate opened, at the rising edge before an integration, S1 and S2 both
dropped by 2.0 to 2.9 mV between 0.9 and 1.4 V, and every U2 step came out 1 to 1.5 mV short.
Both plates moved together, so it was not the split of the channel charge but the dummies not
matching the main devices' charge. Two half-width dummies hold more charge than one device of
the full width, and the balance between the NMOS and PMOS sides shifts with the level. We sized
the dummies on a deck with the gate alone between two 100 fF plates, driven by buf_2 and inv_2
as in phase_gen (schematic). With NMOS dummies of 0.61/0.35 and PMOS dummies of 0.96/1 the
plates move as follows, in mV:

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.9 V
     - 1.025 V
     - 1.15 V
     - 1.4 V
   * - tt, half-size dummies
     - -2.01
     - -2.47
     - -2.67
     - -2.88
   * - tt
     - +0.16
     - -0.24
     - -0.29
     - +0.07
   * - fast_hot
     - +0.60
     - +0.50
     - +0.51
     - +0.71
   * - slow_cold
     - +0.48
     - -0.55
     - -0.80
     - -0.29

The S3-S4 gate keeps its half-size dummies. In the summing testbench at tt it moves S3 by about
-0.7 mV and S4 by less than 0.05 mV, so a quarter of the S3 drop reaches the next U4 step.
