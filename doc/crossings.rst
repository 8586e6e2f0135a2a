Corners at the crossings of the ranges
======================================

The sign-off corners put slow transistors with the cold end and the low supply, and fast
transistors with the hot end and the high supply. The ranges of the specification also allow
combinations that pull against each other, so each block's shortest testbench was run once at
those crossings before the corners were taken as closed. The corners are defined in
signoff/oneoff/sar_adc_oneoff.toml and `make crossings` runs them all. Every figure below comes
from `signoff sim` on that configuration, on the schematic unless the table says otherwise.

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

Stability
---------

OTA loop in the integrate, flip and auto-zero configurations (stability bench, schematic). The
integrate margins are the rows phase_margin_fast and phase_margin_slow (55 degrees), and the plan
asks 45 degrees of the other two.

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

Settling testbench, fast bias, error 40 ns after the Vref/4 step and the time of the last exit
from a 1 mV band (row settling, 1 mV at slow_cold), and the first steps (own rows, 250 mV
+/- 10 mV). These runs used the schematic of dac_core with its first phase order, before the
reset of S2 and S4 was moved behind the U selects (note on the summing-node residue).

.. list-table::
   :header-rows: 1

   * - Corner
     - Error at 40 ns
     - Last exit from 1 mV
     - First steps
     - Tail headroom
   * - fast_hot
     - 0.23 mV
     - 18.8 ns
     - -248.2 / +251.1 mV
     - 1.17 V
   * - fast_hot_low_supply
     - 0.26 mV
     - 20.2 ns
     - -248.7 / +251.5 mV
     - 0.86 V
   * - slow_hot
     - 0.23 mV
     - 23.3 ns
     - -249.2 / +251.3 mV
     - 0.71 V
   * - fast_devices_slow_passives
     - 0.07 mV
     - 21.1 ns
     - -248.6 / +250.8 mV
     - 0.95 V
   * - slow_devices_fast_passives
     - 0.22 mV
     - 19.7 ns
     - -248.9 / +251.5 mV
     - 0.71 V

In slow mode the bias is an eighth and the clock a tenth, so the slow-bias settling testbench
(settling_slow) reads the error 400 ns after the step. At slow_hot (ss, 1.62 V, 105 C, the corner
where the fixed bias gives the least gm) the error was 0.12 mV and the last exit from the 1 mV
band came 149 ns after the step, well inside the 400 ns window and the plan's 20 % margin.

Whole circuit
-------------

sar_ctrl ran as its RTL (d_cosim) in these runs, with the schematic of dac_core and its first
phase order. Codes are for the levels at the centres of codes 12, 41, 70, 99, 128, 157, 186, 215
and 244, and the error is the largest after the least-squares line (rows conversion_fast and
conversion_slow_hot, 1.5 LSB).

.. list-table::
   :header-rows: 1
   :widths: 22 14 38 10

   * - Corner
     - Testbench
     - Codes
     - Error
   * - fast_hot_low_supply
     - conversion_fast
     - 13 43 71 101 129 159 189 217 247
     - 0.89 LSB
   * - fast_devices_slow_passives
     - conversion_fast
     - 13 43 72 101 130 159 188 217 246
     - 0.62 LSB
   * - slow_devices_fast_passives
     - conversion_fast
     - 13 43 71 101 129 158 187 217 246
     - 0.71 LSB
   * - fast_hot_low_supply
     - conversion_slow
     - 13 43 71 101 129 159 189 217 247
     - 0.89 LSB

conversion_slow at ff, 1.62 V and 105 C is the case of the S-node leakage over its 10 pA
budget (doc/switches.rst): the nine levels hold with 0.6 LSB of margin there, against 0.71 LSB
at tt and 105 C. The lowest voltages of A and X in that run were 0.18 V and 0.21 V.

The runs of conversion_fast at fast_hot_low_supply also drew four mismatch samples (the
mismatch row below was in force for that run): 1.12, 1.67, 1.89 and 0.89 LSB. Two of the four
miss 1.5 LSB. Mismatch is not part of the conversion rows, which the specification states at
the corners without it, but this is the weakest case found, and the mismatch run at tt below
has little margin too.

Top of the span in slow mode
----------------------------

top_of_range converts VIN at 1.40 V and at 1.45 V in slow mode, after two dropped conversions
(RTL logic, schematic core).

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
     - 0.144 V
     - 0.175 V
   * - fast_hot_low_supply
     - 255
     - 255
     - 0.142 V
     - 0.175 V

A stays 0.14 V above ground, so no junction on A or X conducts at the top of the span.

Mismatch
--------

`make mismatch` runs the fast-mode nine levels at tt over four fixed-seed mismatch samples
(row conversion_mismatch of signoff/oneoff/sar_adc_oneoff.toml). The kit's MIM model carries
mismatch: its capacitance has a Gaussian term of 0.47 % um over the square root of the area
(sw_mm_cmim), which is 0.066 % for a 100 fF unit. The run used the schematic of dac_core with
the final phase order and UV dummies of 0.48 um.

.. list-table::
   :header-rows: 1

   * - Sample
     - Codes, levels 12 to 244
     - Error
   * - none
     - 13 42 71 101 129 158 187 217 246
     - 0.77 LSB
   * - 1
     - 13 42 71 101 128 158 188 217 246
     - 1.33 LSB
   * - 2
     - 14 43 72 102 129 159 188 218 247
     - 1.22 LSB
   * - 3
     - 13 43 72 102 129 159 188 218 247
     - 1.11 LSB
   * - 4
     - 13 42 71 101 128 158 187 217 246
     - 1.22 LSB

Every sample holds 1.5 LSB, but mismatch takes 0.35 to 0.55 LSB of the margin, mostly at the
mid-scale code (128 against 129 for the others' common shift).
