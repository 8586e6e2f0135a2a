sar_adc datasheet
=================

sar_adc is an 8-bit successive-approximation ADC hard macro on SKY130 for the diagnostics
monitor of an optical-link chip. It digitises slow sense voltages (laser bias, received power,
supply, temperature) at 1 MS/s from a 10 MHz clock, or at 100 kS/s from a 1 MHz clock at about a
tenth of the current. It works from -40 to 105 C on a 1.62 to 1.98 V supply.

Its DAC is a switched-capacitor integrator. Cint (two 100 fF units) samples VIN and is then
flipped around the OTA, so the OTA output Vo starts at VIN. Two pairs of 100 fF units are
precharged to VREFP and VREFN. In every bit cycle the comparator compares Vo with VCM, the
decision selects one transfer unit, and its charge is moved onto Cint, which pulls Vo towards
VCM by Vref/4, Vref/8 and so on. Both pairs then share their charge passively, so each step is
half the one before. Eight decisions take seven integrations and ten clocks a conversion.

Block diagram
-------------

::

   VIN ─1k─ TG ─ F ┤ Cint 2C ├ A ── Caz ── X ──► ota INN        ota OUT = Vo ──► comparator INP
                   F ◄── flip ── OUT             X ◄── Cls ── OUT (auto-zero)   comparator INN = VCM
     VREFP ─ S1 ═ S2 ─ U2 ─┐                     ota INP ◄── RC ── VSUM
     VREFN ─ S3 ═ S4 ─ U4 ─┴─ VSUM or A          S2, S4 ─ VCM after each integration
   CLK, RST_N, FAST ─► sar_ctrl (ring of 10) ─► phase_gen (sky130_fd_sc_hd) ─► switch phases
   comparator ─► output latch ─► sar_ctrl ─► DATA[7:0], EOC

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - dac_core
     - four units, Cint in two halves, Caz (400 fF), Cls, six edge units, every switch and its
       dummy, drawn in layout/dac_core.py
   * - ota
     - two-stage Miller OTA, pfet_01v8_lvt input pair, fast and slow bias mirrored from IBIAS
   * - comparator
     - double-tail dynamic comparator with a set-reset output latch
   * - phase_gen
     - non-overlapping, ordered switch phases in sky130_fd_sc_hd cells
   * - sar_ctrl
     - ring of ten flip-flops, reset synchroniser, decision and output registers (rtl/sar_ctrl.sv)

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Use
   * - VDDA, VDDD
     - supply
     - 1.62 to 1.98 V
     - analog and digital supplies
   * - VSS
     - ground
     - 0 V
     - one ground for both
   * - VIN
     - input
     - 0.4 to 1.4 V
     - signal, to be driven through 1 kohm or less
   * - VREFP, VREFN
     - input
     - 1.4 V, 0.4 V
     - DAC references, Vref = 1 V, 1 LSB = 3.906 mV
   * - VCM
     - input
     - 0.9 V
     - comparator reference and the level the S plates return to
   * - VSUM
     - input
     - 0.4 V
     - OTA input level and rest level of the U plates
   * - IBIAS
     - input
     - 5 uA into the pin
     - OTA bias
   * - CLK
     - input
     - 10 MHz or 1 MHz, 50 %
     - one clock a bit cycle, ten a conversion
   * - RST_N
     - input
     - active low
     - holds the ring at its sampling clock
   * - FAST
     - input
     - 1 fast, 0 slow
     - OTA bias setting, taken at the start of sampling
   * - DATA[7:0]
     - output
     -
     - code, 128 for VIN just above VCM
   * - EOC
     - output
     -
     - high for one clock when DATA is new

Operation
---------

Conversion n samples VIN during clock 9 and the high half of clock 0, decides D7 to D0 in clocks
1 to 8, and loads DATA at the rising edge that starts the next clock 9, where EOC goes high for
one clock. DATA then holds until the next EOC. VIN beyond the span, up to either rail, gives
code 0 or 255, and the next conversion is unaffected.

EOC stays low for the first two conversions after reset, because the first refreshes Cls and the
auto-zero before the second puts X back at its level. FAST and CLK are changed together between
conversions. FAST is taken at the start of sampling, and the conversion that ends after a change
of FAST gives no EOC, because it still ran on the old bias.

.. list-table:: Speed settings
   :header-rows: 1

   * - Setting
     - FAST
     - CLK
     - Rate
     - OTA bias (tail)
     - Supply current at tt (current testbench)
   * - fast
     - 1
     - 10 MHz
     - 1 MS/s
     - full, mirrored from IBIAS
     - 94.4 uA (VDDA 74.7, VDDD 14.7, IBIAS 5.0)
   * - slow
     - 0
     - 1 MHz
     - 100 kS/s
     - an eighth of the fast bias
     - 16.2 uA (VDDA 9.8, VDDD 1.5, IBIAS 5.0)

Results
-------

Every figure comes from the clean-clone run of `.ci/run` recorded in the README (commit d9c2a9b),
that is `signoff run` on signoff/sar_adc.toml and signoff/dac_core.toml. Source says which view of
the circuit made it. In every testbench that holds dac_core the drawn layout is simulated,
extracted with its wiring capacitance, and the OTA, the comparator, phase_gen and the kit cells are
their transistor netlists with estimated wire loads (extracted core). The stability testbench holds
the OTA schematic alone. sar_ctrl is its RTL in Icarus through ngspice's d_cosim in every
whole-circuit testbench except current, which runs the synthesised gates as transistors
(transistor logic). The model rows come from the real-number model around the same RTL. The
conversion_fast testbench runs the transistor nine levels and the block runs of the extracted
core at one corner, then takes the model's parameters from those block runs and compares the
model's codes with the transistors'. The logic rows come from RTL simulation in Icarus and the
OpenROAD flow.

Every conversion testbench, and the model beside conversion_fast, converts nine levels at the
centres of codes 12, 41, 70, 99, 128, 157, 186, 215 and 244. A conversion row gives the largest
distance of a code from the least-squares line through the nine, which removes offset and gain.

.. list-table::
   :header-rows: 1
   :widths: 24 12 24 14 16 10

   * - Row
     - Limit
     - Result
     - Corner
     - Source
     - Run
   * - conversion_tt: nine levels, fast mode
     - 1.5 LSB
     - 0.73 LSB
     - tt
     - extracted core
     - conversion_fast
   * - conversion_fast
     - 1.5 LSB
     - 0.44 (slow_cold), 0.73 (tt), 1.13 LSB (fast_hot)
     - all three
     - extracted core
     - conversion_fast
   * - conversion_slow_hot: nine levels, slow mode
     - 1.5 LSB
     - 0.81 (tt), 1.00 (ss, 1.62 V), 1.00 LSB (ff, 1.98 V)
     - all three at 105 C
     - extracted core
     - conversion_slow
   * - offset: mid-scale transition, 20 mismatch samples
     - 25 mV at 3 sigma
     - -9.0 to +3.3 mV (mean +/- 3 sigma)
     - tt
     - extracted core
     - offset
   * - current_fast
     - 300 uA
     - 94.4 uA
     - tt
     - extracted core, transistor logic
     - current
   * - current_slow (stretch 25 uA)
     - 40 uA
     - 16.2 uA
     - tt
     - extracted core, transistor logic
     - current
   * - settling: 40 ns after a Vref/4 step
     - 1 mV
     - 0.42 mV
     - slow_cold
     - extracted core
     - settling
   * - phase_margin_fast, integrate configuration
     - 55 deg
     - 75.1 deg (worst, slow_cold)
     - all three
     - OTA schematic
     - stability
   * - phase_margin_slow, integrate configuration
     - 55 deg
     - 73.7 deg (worst, fast_hot)
     - all three
     - OTA schematic
     - stability
   * - sndr_model at -0.5 dBFS (stretch 46 dB)
     - 43 dB
     - 43.6 (tt), 45.1 (slow_cold), 42.2 dB (fast_hot, unmet)
     - all three
     - model, parameters from the extracted core
     - conversion_fast
   * - model_agreement: model against transistors, nine levels
     - 1 LSB
     - 1 LSB at every corner
     - all three
     - model and extracted core
     - conversion_fast
   * - logic_bench: failures around the model
     - 0
     - 0
     - none
     - RTL in Icarus
     - logic_bench
   * - logic_reset: unknown outputs after reset
     - 0
     - 0
     - none
     - RTL and synthesised gates in Icarus
     - logic_reset
   * - logic_route: routing violations
     - 0
     - 0
     - none
     - OpenROAD flow, sky130hd
     - logic_flow
   * - logic_setup_slack, 5 % derate
     - 0 ns
     - 0.47 ns (worst of ss_n40C_1v60 and ff_n40C_1v95)
     - flow's own
     - routed sar_ctrl
     - logic_flow
   * - logic_hold_slack, 5 % derate
     - 0 ns
     - 0.149 ns (worst of the two)
     - flow's own
     - routed sar_ctrl
     - logic_flow
   * - first_step_down, first_step_up (own rows)
     - 250 mV +/- 10 mV
     - -248.4, +248.9 mV
     - slow_cold
     - extracted core
     - settling
   * - summing_residue (own row)
     - 0.2 mV
     - -0.145 (tt), -0.187 (slow_cold), +0.155 mV (fast_hot)
     - all three
     - extracted core
     - summing
   * - az_noise: noise frozen on Caz, .noise estimate (own row, unmet)
     - 0.13 mV
     - 0.222 (tt), 0.169 (slow_cold), 0.280 mV (fast_hot)
     - all three
     - extracted core
     - conversion_fast
   * - current_code_fast, current_code_slow (own rows)
     - 136 to 140
     - 139, 139
     - tt
     - extracted core, transistor logic
     - current
   * - overrange_high, overrange_low, overrange_recovery (own rows)
     - 255, 0, 1 code
     - 255, 0, 0 codes
     - fast_hot
     - extracted core
     - overrange
   * - halving (drawn core's own row, unmet)
     - 0.2 LSB
     - 0.26 (tt), 0.14 (slow_cold), 0.42 LSB (fast_hot), with phase_gen's edges from tt
     - all three
     - extracted core alone
     - halving
   * - s_node_spread (drawn core's own row)
     - 1 %
     - 0.55 %
     - one extraction
     - extracted core
     - s_nodes

sndr_model misses 43 dB at fast_hot by 0.8 dB, and az_noise misses its 0.13 mV at every
corner. Both stand in signoff/pending (Known limits).
The stretch rows: sndr_model_stretch (46 dB) is missed at every corner, by 0.9 dB at
slow_cold and 3.8 dB at fast_hot, and current_slow_stretch (25 uA) is met. dac_core is DRC- and
LVS-clean in the same run. Three planted faults are caught: the S1 and S2 lanes swapped in the
layout (LVS), the S2 and S4 resets closing before the U select (summing row), and a warm-up count
one short in sar_ctrl (logic_bench). The fourth, the S2 share dummy at full size, is aimed at the
halving row of the drawn core, which fails without it since its testbench takes phase_gen's
edges, so it is listed in signoff/pending.

For a full-scale sine (0.499 V amplitude) the model gives 42.0 (tt), 43.5 (slow_cold) and
39.2 dB (fast_hot), because the steps' gain error of 0.6 to 0.7 % shortens the span and the peaks
clip (model rerun at that amplitude on block runs of this core made before the comparator
block run's ramp was shortened).

With the S2 share dummy at full size the model's SNDR was 43.15 dB at tt against 44.2 dB
without it, and its codes then differed from the transistors' by 3 LSB. Both are single runs of
the model and its block runs at tt, on a copy with that fault and on the core as built, made
before the comparator ramp was shortened.

Area
----

The drawn core is measured from its layout. The other blocks are estimated from their devices
by sar/area.py: each transistor and resistor takes its channel and contacts, four times over for
wiring and wells, each MIM its plate, and kit cells their Liberty area at 70 % utilisation.
sar_ctrl is the placed block of the OpenROAD flow.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - How
   * - dac_core
     - 16 552 um2 (103.0 x 160.7 um)
     - drawn, its layout's bounding box
   * - ota
     - 3 630 um2
     - estimate from its devices
   * - comparator
     - 330 um2
     - estimate from its devices
   * - phase_gen
     - 620 um2
     - estimate from its 60 kit cells
   * - sar_ctrl
     - 4 900 um2 (70 x 70 um)
     - die of the OpenROAD flow, 47 % of its core used after routing
   * - top level (decoupling, the OTA input filter)
     - 4 630 um2
     - estimate from its devices
   * - total
     - about 0.031 mm2
     - without the wiring between blocks

The estimates come from `make area`. The decoupling capacitors of the top level are MIM and can
sit over the other blocks, so the total is an upper bound for the blocks themselves.

Noise budget
------------

ngspice has no periodic noise analysis and its devices are silent in transient, so every noise
figure below is an estimate. The conversion_fast testbench prints each term at its corner and
draws it from fixed seeds in the model.

.. list-table:: Input-referred noise, rms
   :header-rows: 1

   * - Term
     - How it reaches the last decision
     - tt
     - fast_hot
   * - quantisation
     - 1 LSB over the square root of 12
     - 1.128 mV
     - 1.128 mV
   * - sampling and sharing kT/C
     - recursion 0.75 k + 2^-(k+1) of kT/C for a 100 fF unit, 6.00 kT/C at clock 8 (sar/noise.py)
     - 0.50 mV
     - 0.56 mV
   * - noise frozen on Caz and A
     - .noise of the converter in sampling across Caz, from 318 kHz (1/(pi x 1 us)) to 10 GHz:
       the OTA within the auto-zero loop's bandwidth, the INP filter and the A and X switches
       (0.222 mV at tt, 0.280 mV at fast_hot), on Vo at sampling and half of it at each of 7
       integrations (gain 4.5)
     - 1.00 mV
     - 1.26 mV
   * - OTA noise frozen as each U plate leaves A
     - follower's .noise, scaled to the integrate configuration's feedback factor 0.55 and by
       Cu/Cint, over 7 integrations
     - 0.45 mV
     - 0.55 mV
   * - OTA output noise and comparator noise at each decision
     - follower's .noise scaled up by 1/sqrt(0.55), and the comparator's integrating preamp,
       4 kT / (preamp gain x 20 fF)
     - 0.66 mV
     - 0.80 mV
   * - total
     -
     - 1.78 mV (SNR 45.5 dB at -0.5 dBFS)
     - 2.03 mV (SNR 44.3 dB)

The rest of the gap to the model's SNDR is static: the step gain error, the reset levels of the two
pairs (doc/notes/s4-reset-residue.rst) and the halving errors, each taken from the steps deck that
conversion_fast runs. Capacitor mismatch of the units (cap_mim_m3_1, 0.066 % for 100 fF) is drawn
once with a fixed seed. By the bound of the reference paper (Section 3.2, equation 17, |e|/Vref of
about 0.676 sigma_u/C_u, sar/mismatch.py) it is worth 0.45 mV, and 0.66 mV with every deviation at
its worst against the code (1.008 times the largest deviation at 8 bits).

Known limits
------------

- Slow mode at ff, 1.62 V and 105 C, a crossing of the specification's ranges outside the
  sign-off corners, converts the nine levels with 1.71 LSB against 1.5 LSB (doc/crossings.rst).
  The junctions on A leak charge out of Cint, and the step errors of the S4 reset remain once
  that drift is balanced (doc/notes/slow-mode-a-leakage.rst).
- The S1-S2 share gate and the S2 reset leak 45.7 and 36.5 pA at ff, 105 C and 1.62 V, above the
  plan's 10 pA for an S node (doc/switches.rst).
- The model's SNDR at fast_hot is 42.2 dB against 43 dB. Caz freezes 0.28 mV rms of the OTA's
  noise there (.noise estimate), with a gain of 4.5 to the last decision. A smaller Cls
  narrows the auto-zero loop's band and took the term to 0.13 mV, but then one auto-zero
  could no longer bring X back to its level from near 0 V, so Cls stays at 400 fF
  (doc/notes/auto-zero-frozen-noise.rst).
- S4 keeps more charge from its reset than S2, because RS falls before RS_B rises. Turned into
  the converter's linearity by the steps testbench, the levels that both pairs keep give 2.0 to
  2.1 LSB of all-code DNL against the 0.2 LSB of the halving budget line (row halving_in_situ,
  unmet).
- The model's block runs in conversion_fast use the fast bias only. The model carries a leakage
  drift of Vo, but the testbench gives it none, so the model says nothing of the slow mode.
- The model agrees with the transistors within 1 LSB on the nine levels, which is the limit of
  its row, at every corner.
- The logic's timing uses the kit's nearest Liberty corners, ss at -40 C and 1.60 V and ff at
  -40 C and 1.95 V, with no 105 C or 1.98 V file in the kit.
- The extraction gives one joined-terminal dummy on a node the whole node's diffusion area, which
  counts some junction areas twice on A (doc/crossings.rst).
- Every result assumes VIN driven through 1 kohm or less, the references and VCM through 20 ohm,
  and IBIAS at 5 uA.

Plots
-----

The plots are made by doc/plots.py (`make plots`) from the run folders of the same
`signoff run`, and the layout picture by layout/plot.py from the drawn core. The first shows each
nine-level code against the least-squares line (conversion_fast), the second the first
integration of the settling testbench at slow_cold, the third the OTA's loop gain in the
integrate configuration (stability), and the fourth the model's spectrum at fast_hot, its worst
corner.

.. image:: nine_levels.png
.. image:: settling.png
.. image:: loop_gain.png
.. image:: model_spectrum.png
.. image:: dac_core_layout.png
