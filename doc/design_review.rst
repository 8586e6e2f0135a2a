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
     - conversion_fast and conversion_slow print min_a_v and min_x_v. top_of_range converts
       VIN at 1.40 and 1.45 V in slow mode at ff, 105 C on both supplies (`make crossings`,
       doc/crossings.rst).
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
     - settling row at slow_cold. settling at fast_hot and the crossings, and settling_slow at
       ss, 1.62 V, 105 C (`make crossings`, doc/crossings.rst).
   * - 4
     - A line through the end codes carries their rounding into the middle, so an ideal
       converter with 1 % gain error already showed 0.75 LSB.
     - high
     - Least-squares line through nine levels at the centres of codes 12, 41, 70, 99, 128, 157,
       186, 215 and 244, clear of both ends, and 1.0 LSB of analog error in each mode.
     - tests/test_linearity.py: gain and offset alone give 0 LSB, a bow of 1.2 LSB gives
       0.7 LSB, either order of levels gives the same figure, a missing or garbled level fails.
   * - 5
     - Channel charge of the A and X switches on a 200 fF Caz left 1.2 to 1.55 mV on A, which
       moved the last thresholds by 1.2 to 1.5 LSB.
     - medium
     - Caz of 400 fF, half-size dummies in antiphase on A and on the U plates, and a budget of
       0.2 mV for the residue. X has no dummy. With the first phase order a dummy
       on X made the tt residue worse, and the UV dummies on U2 and U4 now carry a little
       more than half size to cancel the charge that the X switch stores on Caz.
     - Own row summing_residue (see case C below).
   * - 6
     - Noise frozen on Caz and A at the end of sampling reaches the last decision with a gain of
       about five, which cost 3 dB of SNDR.
     - medium
     - The term enters the noise budget and the model. Caz is 400 fF.
     - The conversion_fast bench (benches/conversion_fast.py) prints each noise term as an
       estimate, the noise frozen on Caz and A among them, and the model carries it into every
       integration.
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
     - Every whole-circuit bench, and logic_bench, which checks DECISION in clocks 2 to 8 and
       DATA against the code of VIN.
   * - 10
     - A reset released on a clock edge, or power-up without reset, left the ring all zero or
       two-hot.
     - medium
     - Reset release synchronised by two flip-flops, and bit 0 loads NOR(bits 0 to 8).
     - logic_bench writes each of the 1024 ring states and releases RST_N on, near and between
       both clock edges. logic_reset drives unknown inputs before reset, on the RTL and on the
       synthesised gates.
   * - 11
     - FAST toggled mid-conversion cut the OTA bias while steps were settling.
     - low
     - FAST is registered at the start of sampling.
     - logic_bench toggles FAST in mid-conversion (case fast_mid_conversion), and the model
       counts any change of the bias setting outside sampling.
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
     - logic_bench cases fast_to_slow_after_eoc and slow_to_fast_after_eoc, which change FAST
       and CLK 5 ns after EOC and expect the next EOC withheld.
   * - 15
     - A long reset leaves X with no refresh, so OUT drifts to a rail and the first code after
       release is wrong but marked valid.
     - medium
     - EOC is withheld for the first two conversions after reset. The first refreshes Cls, and
       the auto-zero before the second puts X back at its level.
     - Every whole-circuit bench starts with X at 0 V and OUT at a rail, and its first code is
       the one right after the two dropped conversions. `make long_reset` holds RST_N for 50 slow
       clocks at ff, 105 C on both supplies and gives the codes of a normal run; the reset holds
       X at VSUM (doc/crossings.rst).
   * - 16
     - At ff, 105 C and 1.62 V an off PMOS precharge switch has only 0.22 V of reverse drive,
       so S-node leakage is worst at the low supply.
     - medium
     - The switch table gives off-leakage at ff, 105 C at both 1.62 and 1.98 V.
     - doc/switches.rst, and conversion_slow at ff, 1.62 V, 105 C (`make crossings`,
       doc/crossings.rst).

Review of the first whole circuit
---------------------------------

The first converter on transistors was read block by block and its CI run repeated. These rows
continue the numbering of the plan's review with letters.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - A
     - CI cost. The clean-clone run took 45 minutes of wall time and about 250 CPU-minutes on
       8 cores, with each nine-level run near 28 minutes, so a 2-core machine would miss the
       120-minute CI limit.
     - high
     - sar_ctrl runs as its RTL in Icarus through d_cosim in the nine-level, offset and
       overrange testbenches, with kit cells loading its inputs and buffering its outputs. The
       current testbench keeps the synthesised transistor netlist and has its own rows on its
       codes.
     - The README's run-time table, from one clean-clone run. conversion_fast at tt gave the
       same nine codes in both forms.
   * - B
     - Loose tolerance. At ngspice's default trtol the whole circuit's Vo moved 4.4 mV at tt
       and 11 mV at fast_hot, and the offset, settling and summing testbenches ran at the
       default.
     - high
     - trtol = 1 is set once in benches/adc_fixture.inc and once in benches/integrator.inc,
       and in the halving testbench of the drawn core.
     - Every such testbench prints the tolerance it ran with (trtol = 1 in each log).
   * - C
     - The summing testbench had no row, so no CI run measured the residue of the summing node.
     - medium
     - Own row summing_residue at every corner, 0.2 mV per integration. The testbench now takes
       the charge that the selected unit carried off each step, because the single-device
       precharge switches cannot pass VCM and left a few millivolts on the S plates.
     - summing_residue.
   * - D
     - The kit's cell netlists have no junction areas, and the phase lines and logic ports had
       no wire loads.
     - medium
     - Estimated loads on every phase line and logic port (phase_loads and logic_loads in
       spice/sar_adc.spice), and a note on what the cell netlists leave out
       (doc/notes/kit-cell-netlists.rst).
     - Every sar_adc testbench.
   * - E
     - The CPU table was short by about 40 CPU-minutes, and an eight-step offset search cost
       2.3 minutes a sample.
     - medium
     - Offset search in six steps, which still resolves 0.5 mV against 25 mV, and a run-time
       table rebuilt from measured runs.
     - offset, and the README's run-time table.
   * - F
     - With S1 beside S2 and S3 only corner to corner with S4, a 0.2 to 0.3 % coupling from S2
       to S1 would shrink every positive step by 0.13 to 0.20 LSB.
     - medium
     - Grounded met3 and met4 shields between the units, and S lanes of equal length with
       grounded flanks.
     - The s_nodes testbench of signoff/dac_core.toml prints each S capacitance and every
       S-to-S coupling, with the rows halving and s_node_spread on the extracted core.
   * - G
     - VIN beyond the span was only checked on the model. At 1.98 V the flip drives A towards
       -0.46 V and forward-biases the NMOS junctions on A and X at 105 C.
     - low
     - The overrange testbench converts VIN at VDDA and at 0 V on transistors, then an in-range
       level that was converted before.
     - Own rows overrange_high, overrange_low and overrange_recovery at fast_hot.

Found in our own runs
---------------------

These two faults were found in our runs after that review, and continue the plan's numbering.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 17
     - Slow mode at ff, 1.62 V and 105 C. The n+ junctions on A and the U plates take charge
       from Cint, so Vo drifts by 0.33 mV/us (0.20 mV/us with the drawn areas) and the last
       decisions of a 10 us conversion see it 2.5 mV higher. The nine levels give 1.71 LSB.
     - high
     - Not mended yet. A drawn balance of p+ on A brought this case to 1.44 LSB but the slow
       mode at ff, 1.98 V, 105 C to 1.67 LSB, so it was not kept. With the drift balanced, the
       slow mode at 105 C keeps the step errors of the S4 reset (row 18), whose mend in
       phase_gen comes first (doc/notes/slow-mode-a-leakage.rst).
     - conversion_slow at fast_hot_low_supply in `make crossings` (doc/crossings.rst); pending
       row slow_mode_a_leakage.
   * - 18
     - The model's first runs. S4 kept 2 to 3.7 mV after each reset to VCM in situ, against 0
       to 1.7 mV on S2, because RS falls one inverter delay before RS_B rises. The difference
       between the pairs moves U4 steps against U2 steps and took the model's SNDR at fast_hot
       to 42.7 dB at -0.5 dBFS.
     - medium
     - The S4 reset's PMOS dummy at 1.05/0.35 (doc/notes/s4-reset-residue.rst). The mend at the
       cause, RS and RS_B switching together, is row J below and is not in the design yet.
     - sndr_model at every corner, and halving_in_situ on the steps testbench.

Review of the drawn core, the model and the logic
-------------------------------------------------

The landing with the drawn core, the model and the logic was reviewed again, part by part. The
rows below carry that review's letters. Its other cases (the model's noise terms and seeds, the
logic and the layout script) are taken up with the noise model and the logic and layout repairs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - H
     - Caz froze 0.28 mV rms of OTA noise at fast_hot, not the 0.11 mV of kT/Caz.
     - high
     - The model takes the .noise figure. A smaller Cls broke auto-zero recovery, so sndr_model
       stays unmet.
     - Own row az_noise and sndr_model, both from conversion_fast.
   * - J
     - Every complement in phase_gen was an inverter after its phase's buffer, so it lagged by
       0.1 to 0.5 ns. At the S4 reset the NMOS opened while the PMOS still conducted, and S4
       kept 2.5 to 3.7 mV at fast_hot. The halving row of dac_core drove ideal phases and
       saw far less, and the S4 reset dummy had been sized to that row. The halving testbench
       now takes phase_gen's edges and delays from the steps testbench at tt, and the row
       reads 0.26, 0.14 and 0.42 LSB at tt, slow_cold and fast_hot (unmet, pending).
     - high
     - Not in the design yet. A phase_gen that drove each phase and its complement from the same
       node, with a cross-coupled pair across the two lines, brought the complements within
       50 ps at the devices' thresholds, but the whole-circuit runs ran past their time limits with
       it, and it was taken back (doc/notes/phase-order.rst, doc/notes/reset-dummies-in-situ.rst).
     - steps at every corner prints the skew of each main switch and its dummy at the devices'
       thresholds, and the levels S2 and S4 keep, selected and idle; pending row
       halving_in_situ.
   * - K
     - The halving row held the worst single unsigned step, which is not what the 0.2 LSB budget
       line limits: signed errors of both pairs combine into a larger nine-level error.
     - medium
     - sar/linearity.py turns the signed share errors, the kept levels and the drifts of both
       pairs into the converter's transfer function, from which the nine-level error and the
       all-code INL and DNL follow.
     - Row halving_in_situ on steps at every corner (unmet, pending); tests/test_halving.py.
   * - N
     - Neither circuit fault moved a figure that the model reads.
     - medium
     - The model reads its step and halving figures from the steps deck, the deck of the row
       halving_in_situ. The share-dummy fault moves to that row once the row passes without
       it; until then it stays on the dac_core halving row, and the move is on the pending
       list (share_dummy_fault_in_situ).
     - [[fault]] share_dummy_full_size in signoff/dac_core.toml.
   * - U
     - The transistor nine levels ran twice at every corner, in conversion_fast and in the model
       testbench.
     - medium
     - conversion_fast is one command testbench that runs the nine levels once a corner, the
       block decks beside them, and the model after them. The locked rows sndr_model and
       model_agreement read it.
     - The README's run-time table.
   * - V
     - The selected unit's reset opened on the edge that put its U plate back on VSUM, so the
       selected and idle units kept levels 0.4 to 1.3 mV apart. Aligned complements alone would
       also let T's PMOS open before the X switch at the end of auto-zero.
     - high
     - Not in the design yet. The withdrawn phase_gen held RS closed until the selected unit's
       delayed UV was back, derived SH from the delayed RS, and gave the T switches a phase of
       their own (AZT) that opens after the delayed AZ, with RF after the delayed AZT. The
       selected and idle levels then came within 0.5 to 0.8 mV of each other.
     - steps and summing at every corner; `make crossings` runs both at the crossings and at sf
       and fs at 105 C. Those crossing runs were not made.
   * - W
     - A level that both pairs keep after their resets is no offset. Each pair's charge tends
       towards it, so the thresholds move with bit position. 2 mV on all four levels gives an
       all-code INL of 1.04 LSB and a DNL of 1.28 LSB with an LSB of Vref/256, while the nine
       levels at code centres convert to their codes.
     - high
     - One row, halving_in_situ, on the largest of the nine-level error and the all-code INL
       and DNL that the measured shares and levels give.
     - tests/test_halving.py (the case above), and halving_in_situ at every corner.
