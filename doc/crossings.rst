Corners at the crossings of the ranges
======================================

The sign-off corners put slow transistors with the cold end and the low supply, and fast
transistors with the hot end and the high supply. The ranges of the specification also allow
combinations that pull against each other, so each block's shortest testbench was run once at
those crossings before the corners were taken as closed. The corners are defined in
signoff/oneoff/sar_adc_oneoff.toml, and `make crossings` runs them all. Every figure below comes
from `signoff sim` on that configuration. dac_core is its drawn and extracted layout in every
testbench that holds it; the stability testbench holds the OTA alone, as a schematic. The
whole-circuit testbenches run sar_ctrl as its RTL (README, on how the testbenches simulate the
logic).

.. list-table:: Crossing corners
   :header-rows: 1
   :widths: 26 10 8 8 14 34

   * - Corner
     - Devices
     - Supply
     - Temp.
     - R and C
     - Why
   * - slow_cold
     - ss
     - 1.62 V
     - -40 C
     - high
     - slow and cold (also a sign-off corner)
   * - fast_hot_low_supply
     - ff
     - 1.62 V
     - 105 C
     - low
     - leakage at its worst against the least gate drive
   * - slow_hot
     - ss
     - 1.62 V
     - 105 C
     - high
     - gm/ID of the fixed-bias OTA is lowest hot
   * - fast_devices_slow_passives
     - ff
     - 1.98 V
     - -40 C
     - high
     - fast transistors against slow passives
   * - slow_devices_fast_passives
     - ss
     - 1.62 V
     - 105 C
     - low
     - slow transistors against fast passives

After these runs the PMOS dummy of the S4 reset was widened from 1.0 to 1.05 um (and its copy
on S3), because S4 kept more charge from its reset than S2 (doc/notes/s4-reset-residue.rst). The
settling, summing and halving runs and conversion_slow at fast_hot_low_supply were repeated on
that core, and their tables below give the repeated figures. The stability runs hold the OTA
alone and do not change. The fast-mode nine levels, the top of the span, the long reset and the
mismatch samples are from the core with the 1.0 um dummy and were not repeated.

Summary: every block figure holds at every crossing. The fast-mode nine levels hold at every
crossing. The slow-mode nine levels miss at ff, 1.62 V and 105 C (1.71 LSB against 1.5 LSB);
that case is listed in signoff/pending and explained in the last section. At the skewed corner
fast_nmos_slow_pmos_hot the summing residue misses (+0.36 mV against 0.2 mV), and the halving in
situ misses at every corner, as at the sign-off corners; both are listed in signoff/pending.

Stability
---------

Loop of the OTA schematic with estimated loads in the integrate, flip and auto-zero
configurations (stability testbench). The integrate margins are the rows phase_margin_fast and
phase_margin_slow (55 degrees), and the plan asks 45 degrees of the other two.

.. list-table::
   :header-rows: 1

   * - Corner
     - Crossover fast
     - Integrate fast / slow
     - Flip fast / slow
     - Auto-zero fast / slow
     - DC gain
     - Slew
   * - slow_cold
     - 63.9 MHz
     - 75.1 / 78.9 deg
     - 72.4 / 77.4 deg
     - 58.3 / 69.7 deg
     - 82.4 dB
     - 57 V/us
   * - fast_hot_low_supply
     - 55.8 MHz
     - 75.7 / 73.6 deg
     - 72.0 / 70.3 deg
     - 62.6 / 65.6 deg
     - 76.3 dB
     - 71 V/us
   * - slow_hot
     - 50.8 MHz
     - 77.8 / 75.2 deg
     - 74.4 / 72.6 deg
     - 61.0 / 66.5 deg
     - 78.9 dB
     - 62 V/us
   * - fast_devices_slow_passives
     - 73.2 MHz
     - 82.9 / 83.3 deg
     - 81.5 / 83.1 deg
     - 70.2 / 76.5 deg
     - 83.7 dB
     - 63 V/us
   * - slow_devices_fast_passives
     - 58.0 MHz
     - 72.2 / 70.8 deg
     - 67.2 / 66.7 deg
     - 55.0 / 61.1 deg
     - 78.9 dB
     - 69 V/us

Every margin holds. The lowest, 55.0 degrees in auto-zero at slow_devices_fast_passives, is
10 degrees above the plan's figure for that configuration.

Integrator settling
-------------------

Settling testbench, fast bias: error 40 ns after the Vref/4 step and time of the last exit from
a 1 mV band (row settling, 1 mV), the first steps (own rows first_step_down and first_step_up,
250 mV +/- 10 mV) and the input pair's tail headroom.

.. list-table::
   :header-rows: 1

   * - Corner
     - Error at 40 ns
     - Last exit from 1 mV
     - First steps
     - Tail headroom
   * - slow_cold
     - 0.42 mV
     - 36.6 ns
     - -248.4 / +248.9 mV
     - 0.49 V
   * - fast_hot
     - 0.38 mV
     - 19.7 ns
     - -246.8 / +248.5 mV
     - 1.18 V
   * - fast_hot_low_supply
     - 0.42 mV
     - 21.5 ns
     - -247.1 / +248.9 mV
     - 0.86 V
   * - slow_hot
     - 0.35 mV
     - 23.7 ns
     - -248.1 / +249.1 mV
     - 0.71 V
   * - fast_devices_slow_passives
     - 0.08 mV
     - 22.8 ns
     - -247.7 / +248.6 mV
     - 0.95 V
   * - slow_devices_fast_passives
     - 0.38 mV
     - 20.6 ns
     - -247.6 / +248.7 mV
     - 0.71 V

The slow_cold error grew from 0.09 mV to 0.42 mV when the S2 reset was narrowed from W of 4 to
3 (comment in spice/dac_core.spice): its last exit from the 1 mV band is now 36.6 ns, 3.4 ns
inside the 40 ns of the row.

In slow mode the bias is an eighth and the clock a tenth, so the slow-bias settling testbench
(settling_slow) reads the error 400 ns after the step. At slow_hot (ss, 1.62 V, 105 C, the corner
where the fixed bias gives the least gm) the error was 0.27 mV and the last exit from the 1 mV
band came 159 ns after the step.

Summing node and halving
------------------------

Summing testbench (own row summing_residue, 0.2 mV per integration) and halving testbench
(row halving of the drawn core, 0.2 LSB, worst of the first shares of each pair).

.. list-table::
   :header-rows: 1

   * - Corner
     - Summing residue
     - Halving, S1-S2 / S3-S4
   * - slow_cold
     - -0.187 mV
     - 0.143 / 0.039 LSB
   * - fast_hot_low_supply
     - +0.138 mV
     - 0.165 / 0.168 LSB
   * - fast_devices_slow_passives
     - -0.018 mV
     - 0.066 / 0.134 LSB
   * - slow_devices_fast_passives
     - -0.181 mV
     - 0.076 / 0.081 LSB

Both hold everywhere. The residue at slow_cold and slow_devices_fast_passives uses 90 % or more
of its limit, and the S3-S4 halving at fast_hot_low_supply 84 % (0.100 LSB with the 1.0 um
dummy). These halving figures come from the testbench as it was then, with ideal simultaneous
phases; driven with phase_gen's edges the row misses at tt and fast_hot, and was not run again at
the crossings (doc/notes/halving-with-phase-gen-edges.rst).

Summing node and halving in situ, with the skewed corners
---------------------------------------------------------

The summing testbench and the steps testbench (own rows summing_residue, 0.2 mV, and
halving_in_situ, 0.2 LSB) were run again on the present core at the crossings and at the skewed
corners slow_nmos_fast_pmos_hot (sf) and fast_nmos_slow_pmos_hot (fs), both at 1.62 V and 105 C
(`signoff sim signoff/oneoff/sar_adc_oneoff.toml summing` and `steps`, with the corners of `make
crossings`). The halving in situ is the larger of the nine-level error, the all-code INL and the
all-code DNL that sar/halving.py finds for the measured shares and reset levels; the effective
levels are the levels that S2 and S4 act as if they kept after each reset; the skews are the
dummy's turn-on less the main device's turn-off, at the devices' own thresholds, of the S2 and S4
resets (none where the NMOS main device starts the search already off, at slow_cold).

.. list-table::
   :header-rows: 1

   * - Corner
     - Summing residue
     - Halving in situ (nine-level / INL / DNL)
     - Effective levels S2 sel / idle, S4 sel / idle
     - Reset skews S2 n / p, S4 n / p
   * - slow_cold
     - -0.187 mV
     - 2.03 LSB (1.00 / 1.12 / 2.03)
     - 0.90 / 1.99, 2.75 / 3.16 mV
     - none / -109 / none / -261 ps
   * - fast_hot_low_supply
     - +0.138 mV
     - 2.97 LSB (1.67 / 1.66 / 2.97)
     - 0.78 / 1.29, 4.35 / 4.69 mV
     - 783 / -286 / 796 / -362 ps
   * - fast_devices_slow_passives
     - -0.018 mV
     - 1.50 LSB (0.78 / 0.84 / 1.50)
     - -0.02 / 1.45, 2.58 / 3.01 mV
     - 481 / -78 / 488 / -131 ps
   * - slow_devices_fast_passives
     - -0.181 mV
     - 2.92 LSB (1.67 / 1.48 / 2.92)
     - 1.37 / 1.89, 4.28 / 4.28 mV
     - 1149 / -256 / 1180 / -355 ps
   * - slow_nmos_fast_pmos_hot
     - -0.020 mV
     - 2.32 LSB (0.69 / 1.30 / 2.32)
     - 0.79 / 1.90, 3.54 / 3.67 mV
     - 924 / -188 / 925 / -280 ps
   * - fast_nmos_slow_pmos_hot
     - +0.360 mV
     - 2.33 LSB (1.00 / 1.36 / 2.33)
     - 0.72 / 1.46, 3.17 / 4.01 mV
     - 911 / -315 / 1006 / -394 ps

The residue holds at every crossing and at sf, but at fs it is +0.36 mV for U4 and +0.31 mV for
U2, nearly the same at every integration, against 0.2 mV: the corner with fast NMOS and slow PMOS
puts a constant charge into Cint at each integration. It is listed in signoff/pending
(summing_residue_skewed); its cause has not been looked for yet. The halving in situ misses
everywhere, as at the sign-off corners (signoff/pending, halving_in_situ): the all-code DNL
that the reset levels of the two pairs give sets it at every corner, and it is worst where S4
keeps most (4.3 to 4.7 mV at fast_hot_low_supply and slow_devices_fast_passives).

Whole circuit, fast mode
------------------------

Codes for the levels at the centres of codes 12, 41, 70, 99, 128, 157, 186, 215 and 244, and the
largest error after the least-squares line (row conversion_fast, 1.5 LSB), with the lowest
voltages of A and X. `make crossings` and `make mismatch` run these levels as nine_levels_fast,
the plain deck of conversion_fast without its block runs and the model.

.. list-table::
   :header-rows: 1
   :widths: 26 38 10 12 12

   * - Corner
     - Codes
     - Error
     - Lowest A
     - Lowest X
   * - slow_cold
     - 13 42 71 100 129 159 188 217 246
     - 0.44 LSB
     - 0.196 V
     - 0.218 V
   * - fast_hot_low_supply
     - 13 43 71 101 129 159 190 219 247
     - 1.22 LSB
     - 0.207 V
     - 0.236 V
   * - fast_devices_slow_passives
     - 13 42 71 101 129 159 189 218 247
     - 0.89 LSB
     - 0.211 V
     - 0.230 V
   * - slow_devices_fast_passives
     - 13 43 71 101 129 159 189 218 247
     - 1.00 LSB
     - 0.207 V
     - 0.235 V

The fast_hot_low_supply figure, 1.22 LSB, is the weakest of the fast-mode runs.

Top of the span in slow mode
----------------------------

top_of_range converts VIN at 1.40 V and at 1.45 V in slow mode after two dropped conversions.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code at 1.40 V
     - Code at 1.45 V
     - Lowest A
     - Lowest X
   * - fast_hot
     - 255
     - 255
     - 0.178 V
     - 0.204 V
   * - fast_hot_low_supply
     - 255
     - 255
     - 0.177 V
     - 0.206 V

A stays 0.18 V above ground, so no junction on A or X conducts at the top of the span.

Long reset at 105 C
-------------------

`make long_reset` holds RST_N low for 50 clocks of slow mode from power-up, with X at 0 V and
OUT at a rail as every whole-circuit testbench starts them, and then converts the levels at the
centres of codes 41, 128 and 215 after the two dropped conversions. The sampling phases that the
reset holds keep X at VSUM, so X and OUT were back at their levels when RST_N rose (X at 0.399 V,
OUT at 0.99 V at fast_hot and 1.00 V at fast_hot_low_supply).

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes after the reset
     - Same levels in conversion_slow
     - Lowest A
     - Lowest X
   * - fast_hot
     - 45 131 221
     - 45 131 221 (conversion_slow in the CI run of the README)
     - 0.260 V
     - 0.276 V
   * - fast_hot_low_supply
     - 43 131 219
     - 43 131 219 (the crossing run below)
     - 0.258 V
     - 0.276 V

Every code is that of the same level in a run without the long reset.

Mismatch
--------

`make mismatch` runs the fast-mode nine levels at tt over four fixed-seed mismatch samples
(row conversion_mismatch of signoff/oneoff/sar_adc_oneoff.toml). The kit's MIM model carries
mismatch: its capacitance has a Gaussian term of 0.47 % um over the square root of the area
(sw_mm_cmim), which is 0.066 % for a 100 fF unit.

.. list-table::
   :header-rows: 1

   * - Sample
     - Codes, levels 12 to 244
     - Error
   * - none
     - 12 42 71 101 129 159 189 217 247
     - 0.70 LSB
   * - 1
     - 13 42 71 101 129 159 189 218 247
     - 0.89 LSB
   * - 2
     - 14 43 72 102 130 159 189 218 247
     - 0.69 LSB
   * - 3
     - 13 42 71 101 129 159 189 218 247
     - 0.89 LSB
   * - 4
     - 11 41 70 99 128 158 187 216 246
     - 0.46 LSB

Every sample holds 1.5 LSB with at least 0.61 LSB to spare.

Whole circuit, slow mode at ff, 1.62 V and 105 C
------------------------------------------------

conversion_slow at fast_hot_low_supply gave codes 15 43 73 103 131 159 191 219 249, an error of
1.71 LSB against 1.5 LSB (worst at the level of code 157), with A no lower than 0.214 V and X no
lower than 0.238 V. The core with the 1.05 um S4 dummy gave the same codes and the same lowest
levels of A and X. The same corner in fast mode gave 1.22 LSB. The miss is listed in
signoff/pending (slow_mode_a_leakage) and stays there until it is mended.

The runs below were made on copies of that run's deck, or with a drawn balance of A that was not
kept, to find the cause and to try mends. They are diagnoses and attempts, not product runs.

.. list-table::
   :header-rows: 1
   :widths: 50 34 16

   * - Run
     - Codes
     - Error
   * - slow mode as built (the crossing run)
     - 15 43 73 103 131 159 191 219 249
     - 1.71 LSB
   * - the same with a 2 ns maximum time step instead of 10 ns
     - 15 43 73 103 131 159 191 219 249
     - 1.71 LSB
   * - fast OTA bias with the slow clock
     - 14 43 71 102 129 159 191 219 249
     - 1.78 LSB
   * - junction areas of dac_core's shorted dummies set to their drawn size (see below)
     - 15 43 73 103 131 159 191 219 249
     - 1.71 LSB
   * - no junction area on A, U2, U4 and X
     - 13 43 71 102 129 159 190 219 248
     - 1.44 LSB
   * - attempt: comparator fired 128 ns into the share half through an RC delay and buf_1
     - 16 44 71 95 130 159 183 219 245
     - 5.29 LSB
   * - attempt: comparator input through 5 kohm with 400 fF at the comparator
     - 15 43 72 103 130 159 191 219 249
     - 1.52 LSB
   * - attempt: both, with an ideal clean firing edge at 130 ns
     - 14 43 71 103 129 159 191 219 249
     - 1.89 LSB
   * - attempt, in the netlist only: off pfet_01v8 diffusions on A (36.6 um of edge) and on U2 and
       U4 (25.3 um each), their n-well at VDDA
     - 13 43 71 102 129 159 190 219 248
     - 1.44 LSB
   * - attempt, drawn: five off pfets on A in an n-well at VDDA (the second form of the note)
     - 13 43 71 102 129 159 190 219 248
     - 1.44 LSB
   * - the same, drawn areas on A, U2 and U4
     - 13 43 71 102 129 159 190 219 248
     - 1.44 LSB
   * - the same, drawn areas on every other node
     - 14 43 72 103 130 159 191 219 249
     - 1.48 LSB
   * - the same, drawn areas on every node
     - 14 43 72 103 129 159 191 219 249
     - 2.00 LSB
   * - the same core, conversion_slow at fast_hot (ff, 1.98 V, 105 C, a sign-off corner)
     - 14 43 73 103 131 159 191 219 249
     - 1.67 LSB
   * - conversion_slow at fast_hot on the core as built (the CI run of the README)
     - 15 45 73 103 131 161 191 221 249
     - 1.11 LSB

"Drawn areas" means that every joined-terminal device on the named nodes has its own drawn source
and drain area instead of the node total that the extraction gives one of them (pending row
extraction_dummy_areas). The cause of the miss, the balance that was drawn and why it was not
kept are described in doc/notes/slow-mode-a-leakage.rst. In short, the junctions on A leak
charge out of Cint and Vo drifts by 0.33 mV/us. Balancing them brings this crossing to 1.44 LSB,
but the sign-off corner at 1.98 V then misses at 1.67 LSB, because the drift had been hiding an
error of the slow mode at 105 C whose cause is not found yet. The case stays in signoff/pending
(slow_mode_a_leakage).
