S4 kept charge from its reset
=============================

The first model runs gave 41.7 dB at tt and 38.8 dB at fast_hot for a full-scale sine, and the
model's own terms showed why. The step runs of the model bench (the deck that is now
benches/steps.sp, extracted core, phases from phase_gen) read the charge of both transfer units
before every integration, and a fit of each pair's chain a[j + 1] = level + ratio * (a[j] - level)
gave the level that the unit keeps after its reset to VCM:

.. list-table::
   :header-rows: 1

   * - Corner
     - S2, selected / idle
     - S4, selected / idle
   * - slow_cold
     - -0.09 / +0.35 mV
     - +2.54 / +3.07 mV
   * - tt
     - -0.12 / +1.17 mV
     - +1.98 / +3.16 mV
   * - fast_hot
     - +0.73 / +1.71 mV
     - +2.94 / +3.73 mV

An earlier version of this note said that a level common to both pairs only offsets the code.
That is wrong. After each reset the unit shares its level with the plate that holds the pair's
charge, so each pair's charge tends towards the level instead of halving towards zero, and every
later step is off by an amount that grows with its bit position. With 2 mV on all four levels
(S2 and S4, selected and idle) the transfer function of sar/linearity.py gives an all-code INL of
1.04 LSB and a DNL of 1.28 LSB (tests/test_halving.py), while the nine levels at code centres
still convert to their codes, so the nine-level figure alone cannot see it. The difference
between the pairs adds to this, because it moves every U4 step against every U2 step. In the
model the levels cost 3 to 4 dB, and with the levels of both pairs set to zero the model gave
45.2 dB at tt for a full-scale sine. The steps testbench now turns the levels, with the other
share errors, into the row halving_in_situ.

The cause is the order of the reset edges. RS falls one inverter delay before RS_B rises, so the
NMOS of the S4 reset opens while its PMOS still holds S4 at VCM, and the half-size dummies no
longer cancel the two channels. The halving row of dac_core drives RS and RS_B without skew and
saw S4 within about 1 mV of VCM. A skew of 0.1 to 0.2 ns put into that row's phases did not
reproduce the in-situ level, so edge rate and order together set it.

Widening the S4 reset's PMOS dummy (and its static copy on S3) moved S4 down. The model's SNDR
below is at -0.5 dBFS, with the parameters of each step run and the other block runs of the same
corner on the half-size design, seeds 1 to 3. The halving row is that of signoff/dac_core.toml at
the same corner.

.. list-table::
   :header-rows: 1

   * - PMOS dummy W (um)
     - S4 level at fast_hot, selected / idle
     - SNDR tt / slow_cold / fast_hot (dB)
     - Halving at fast_hot (LSB)
   * - 1.0 (half size)
     - +2.94 / +3.73 mV
     - 43.3 to 44.1 / 44.7 to 45.3 / 42.7
     - 0.12
   * - 1.05
     - +2.48 / +3.26 mV
     - 43.5 to 44.2 / 44.7 to 45.4 / 43.1 to 43.2
     - 0.18
   * - 1.1
     - +2.02 / +2.79 mV
     - 43.9 to 44.6 / 44.8 to 45.4 / 43.6 to 43.7
     - 0.24
   * - 1.2
     - +1.09 / +1.86 mV
     - 44.2 to 45.0 / 45.0 to 45.6 / 44.3 to 44.7
     - 0.37
   * - 1.4
     - -0.80 / -0.08 mV
     - 45.1 to 45.7 / 45.6 to 46.2 / 45.6 to 45.9
     - 0.63

1.05 um is kept, because it is the widest that holds the halving row. It meets 43 dB at every
corner with little margin at fast_hot. The mend at the cause is in phase_gen: RS and RS_B must
change together, so that the dummies cancel in situ as they do in the halving row.

The same levels are the likely cause of the step errors found in the slow mode at 105 C (see the
note on the slow-mode leakage of A), because a unit that keeps a level moves each of its steps
by about half of it. The slow-mode runs have not been repeated on this core.
