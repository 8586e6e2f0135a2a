Halving of the drawn core with phase_gen's edges
================================================

The halving testbench of dac_core (benches/halving.sp, row halving of signoff/dac_core.toml)
drove RS, RS_B, SH and SH_B with ideal 0.5 ns edges, each phase and its complement at the same
instant. On that drive the row read 0.124 to 0.178 LSB at the three sign-off corners, and the S4
reset dummy had been sized to it (doc/notes/s4-reset-residue.rst).

In situ the phases are not like that. The steps testbench at tt was run again with the phase
lines written out (second conversion, this core, this phase_gen). Over 10 to 90 %, RS closes in
0.69 ns and opens in 0.20 ns; RS_B follows each edge of RS by 0.28 and 0.37 ns at 50 %, in 0.29
and 0.45 ns; SH closes 0.94 ns after RS opens, in 0.43 ns, and opens 3.67 ns before RS closes
again, in 0.15 ns; SH_B follows SH by 0.18 and 0.27 ns, in 0.19 and 0.31 ns. Each complement is
an inverter behind its phase, so at each reset the NMOS of the switch opens while its PMOS still
conducts, and the dummies see a different charge than on the ideal drive.

With those edges and delays in the testbench (each ramp the 10 to 90 % time over 0.8, and the
tt values at every corner), the row reads:

.. list-table::
   :header-rows: 1

   * - Corner
     - S1-S2 (LSB)
     - S3-S4 (LSB)
   * - tt
     - 0.038
     - 0.259
   * - slow_cold
     - 0.139
     - 0.088
   * - fast_hot
     - 0.219
     - 0.416

(`signoff run -j 3 signoff/dac_core.toml` on commit 7bf0301.) The row misses at tt and fast_hot.

Cause: the reset dummies were sized to a drive that the converter never gives, as review row J
says. The same reset levels set the halving_in_situ row of sar_adc, 2.0 to 2.1 LSB at the
sign-off corners.

Fix: not made yet. The mend is in phase_gen, each complement driven beside its phase and the
reset held until the U plate is back on VSUM, and then the dummies sized in situ; the attempts so
far, and why the phase_gen that did this was taken back, are in doc/notes/phase-order.rst and
doc/notes/reset-dummies-in-situ.rst. The row and the share-dummy fault aimed at it stand in
signoff/pending until then.
