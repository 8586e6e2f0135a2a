Design review
=============

The plan of sar_adc was reviewed before any circuit existed, and a second reading of the plan
and the specification followed. Each row below is a fault that a concrete case showed, with the
fix that is now in the design and the test or run that covers it. Where the covering run is not
built yet, its row is on the pending list (signoff/pending) and the table says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Flip kick. With OUT resting at 0.4 V after auto-zero, closing the flip switch at
       VIN = 1.34 V pulled A to about -0.33 V and X to -0.27 V, so the off NMOS switches on A and
       X conducted through their junctions and channels.
     - high
     - Auto-zero through the level-shift capacitor Cls, refreshed to VCM - VSUM during the
       conversion, so OUT rests near VCM and A stays between 0 and 0.8 V.
     - conversion_fast and conversion_slow print min_a_v and min_x_v. The slow-mode run at ff
       105 C with VIN at 1.40 and 1.45 V is not built yet (pending).
   * - 2
     - Standard transmission gates at mid-rail are off at slow_cold, with 0.4 to 1.8 Mohm at
       VCM.
     - high
     - LVT devices on every gate that passes 0.8 to 1.0 V, sized against the leakage budget.
     - doc/switches.rst (sar/switches.py), conversion_fast, settling and stability at
       slow_cold.
   * - 3
     - A Vref/4 step needs 0.5 V of output travel because the kick first moves Vo the wrong way.
       At 30 MHz, 25 V/us and 55 degrees the last 1 mV was reached after 51 to 53 ns. With a
       fixed bias current, 105 C is slower than -40 C.
     - high
     - Crossover of 40 MHz or more and 40 V/us at the slowest fixed-bias corner, phase margin
       designed for 65 degrees.
     - settling row at slow_cold. The settling runs at fast_hot and at ss 105 C in slow mode
       are not built yet (pending).
   * - 4
     - A line through the end codes carries their rounding into the middle, so an ideal
       converter with 1 % gain error already showed 0.75 LSB.
     - high
     - Least-squares line through the nine points, and 1.0 LSB of analog error in each mode.
     - tests/test_linearity.py: gain and offset alone give 0 LSB, a bow of 1.2 LSB gives
       0.7 LSB, either order of levels gives the same figure, a missing or garbled level fails.
   * - 5
     - Channel charge of the A and X switches on a 200 fF Caz left 1.2 to 1.55 mV on A, which
       moved the last thresholds by 1.2 to 1.5 LSB.
     - medium
     - Caz of 400 fF, half-size dummies in antiphase on A and on the U plates, and a budget of
       0.2 mV for the residue. X has no dummy, because a dummy on X made the tt residue worse.
     - summing prints residue_mv for each of seven integrations.
   * - 6
     - Noise frozen on Caz and A at the end of sampling reaches the last decision with a gain of
       about five, which cost 3 dB of SNDR.
     - medium
     - The term enters the noise budget and the model. Caz is 400 fF.
     - The model bench lists each noise term. Not built yet (pending).
   * - 7
     - With Caz on the output in unity feedback, an OTA with 55 degrees in the integrate
       configuration had about 30 degrees in auto-zero.
     - medium
     - Stability is shown in the integrate, flip and auto-zero configurations, with 45 degrees
       or more in the last two.
     - stability prints pm_fast_deg, pm_slow_deg, pm_flip_*_deg and pm_az_*_deg.
   * - 8
     - A standard PMOS pair at 0.4 V input left the tail 0.05 to 0.17 V at ss, -40 C.
     - medium
     - pfet_01v8_lvt input pair.
     - stability and settling print tail_vds_v.
   * - 9
     - A comparator latch that released at the clock edge where the decision was captured
       raced the flip-flop's clock and hold time.
     - medium
     - The comparator's output latch changes only when it resolves. sar_ctrl registers COMP and
       drives the U selection from that register, and the data register takes
       {D7..D1, COMP}.
     - Every whole-circuit bench. The logic bench is not built yet (pending).
   * - 10
     - A reset released on a clock edge, or power-up without reset, left the ring all zero or
       two-hot.
     - medium
     - Reset release synchronised by two flip-flops, and bit 0 loads NOR(bits 0 to 8).
     - The logic bench is not built yet (pending).
   * - 11
     - FAST toggled mid-conversion cut the OTA bias while steps were settling.
     - low
     - FAST is registered at the start of sampling.
     - The logic bench is not built yet (pending).
   * - 12
     - The CPU budget left out the planted faults, the drawn core and the build, and a search
       of whole conversions would have cost 200 CPU-minutes.
     - medium
     - Faults aimed at short rows, the offset search cut after each D7 decision, long benches
       set their time limit.
     - One whole-circuit conversion timed at each corner, CPU and wall time in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 13
     - Levels at the centres of codes that are all multiples of 4 leave D1 and D0 untested, so
       a converter whose last two decisions are stuck still shows 0 LSB.
     - high
     - The levels are the centres of codes 12, 41, 70, 99, 128, 157, 186, 215 and 244, which
       take every value of the last two bits. Either stuck case gives 1.73 LSB.
     - tests/test_linearity.py (stuck low bits), conversion_fast and conversion_slow.
   * - 14
     - A FAST change right after EOC is registered only at the end of the next conversion, so
       a 10 MHz conversion runs on the slow bias and is still marked valid.
     - high
     - At the clock 9 edge, EOC is withheld when the FAST pin differs from the registered
       value. One result is dropped after a mode change.
     - rtl/sar_ctrl.sv. The logic bench case is not built yet (pending).
   * - 15
     - A long reset leaves X with no refresh, so OUT drifts to a rail and the first code after
       release is wrong but marked valid.
     - medium
     - EOC is withheld for the first two conversions after reset. The first refreshes Cls, and
       the auto-zero before the second puts X back at its level.
     - Every whole-circuit bench starts with X at 0 V and OUT at a rail, and its first code is
       the one right after the two dropped conversions. A run after a long reset at 105 C is
       not built yet (pending).
   * - 16
     - At ff, 105 C and 1.62 V an off PMOS precharge switch has only 0.22 V of reverse drive,
       so S-node leakage is worst at the low supply.
     - medium
     - The switch table gives off-leakage at ff, 105 C at both 1.62 and 1.98 V.
     - doc/switches.rst. The slow-mode conversion at ff, 1.62 V, 105 C is not run yet
       (pending).
