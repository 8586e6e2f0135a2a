Reset dummies sized in situ
===========================

These sizes were found on the phase_gen of commit f7bfb9c, which was taken back because the
whole-circuit runs ran past their time limits with it (see Complement lag and the reset race). The
core keeps its earlier dummies (1.5 um on S2, 1.05 um on S4), and the sets below are the record
of the attempts on the halving_in_situ row.

With each complement beside its phase and the resets held until the U plate is back on VSUM
(see Complement lag and the reset race), both pairs still kept a level after their resets, and
the halving_in_situ row read 1.89 LSB at tt and 0.42 LSB at slow_cold. We sized the reset dummies
of S2 and S4, with their static copies on S1 and S3, against the steps testbench, which runs the
extracted core with phase_gen, the OTA and the comparator. Each set below was run once at each
sign-off corner (`signoff sim signoff/sar_adc.toml steps`). The levels are the effective levels
of S2 and S4, selected / idle, in mV. The last column is the halving_in_situ figure.

.. list-table::
   :header-rows: 1

   * - S2 NMOS dummy, S4 NMOS / PMOS dummy (um)
     - Corner
     - S2 (mV)
     - S4 (mV)
     - halving_in_situ (LSB)
   * - 1.5, 0.5 / 1.05
     - tt / slow_cold
     - -2.72 / -3.27, -0.56 / +0.01
     - -1.06 / -1.91, -0.44 / -0.33
     - 1.89, 0.42
   * - 1.7, 0.5 / 0.85
     - tt / slow_cold / fast_hot
     - -0.12 / -0.78, +0.92 / +1.41, +0.23 / -0.52
     - -0.14 / -0.82, -0.12 / +0.09, -0.76 / -1.60
     - 0.46, 0.89, 0.86
   * - 1.65, 0.5 / 0.8
     - tt / slow_cold / fast_hot
     - -0.75 / -1.39, +0.56 / +1.08, -0.75 / -1.50
     - +0.08 / -0.56, -0.05 / +0.19, -0.31 / -1.13
     - 0.65, 0.89, 0.57
   * - 1.65, 0.7 / 0.9
     - tt / slow_cold / fast_hot
     - -0.75 / -1.37, +0.57 / +1.05, -0.73 / -1.50
     - +1.75 / +1.05, +1.02 / +1.23, +2.08 / +1.23
     - 0.82, 0.79, 0.97
   * - 1.65, 0.9 / 1.05
     - tt / slow_cold / fast_hot
     - -0.74 / -1.38, +0.57 / +1.06, -0.72 / -1.50
     - +3.08 / +2.28, +1.89 / +2.09, +3.82 / +2.92
     - 1.65, 1.28, 2.08
   * - 1.7, 0.5 / 0.75 (kept)
     - tt / slow_cold / fast_hot
     - -0.13 / -0.76, +0.93 / +1.42, +0.23 / -0.52
     - +0.31 / -0.28, +0.05 / +0.30, +0.16 / -0.64
     - 0.21, 0.89, 0.26

The S4 NMOS dummy moves S4 by about 1 mV per 0.1 um at every corner, twice as much as the PMOS
dummy, so the PMOS dummy is the finer knob. The S2 NMOS dummy moves S2 by 1.3 mV per 0.1 um at
tt but only 0.7 mV at slow_cold, where the NMOS of the S2 reset barely conducts and the PMOS
does the work. So S2 cannot be brought to VCM at all three corners by that dummy alone, and the
kept set leaves +0.9 to +1.4 mV at slow_cold, where the nine levels flip one code (0.89 LSB)
and the DNL is 0.82 LSB. The selected and idle units still differ by 0.5 to 0.8 mV at every
corner, and the asymmetry of the two pairs' precharge alone gives 0.18 to 0.24 LSB, so the row
needs more than the reset dummies. The S2 PMOS dummy cannot be made smaller, because 0.42 um
is the narrowest width of the kit's pfet_01v8_lvt.

The halving row of dac_core, which drives the block alone with phase_gen's order and its edge
times at tt, disagrees with the whole circuit. With the earlier dummies it reads 0.10 to 0.14 LSB,
and with the kept set 0.26 to 0.54 LSB. The whole circuit does more to the S plates between a
reset and the next share than the block alone (the U plate's return, the share one delay after
the reset, the summing node's own impedance), so we keep the sizes of the whole circuit and list
the block's row as unmet.
