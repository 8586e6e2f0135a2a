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
     - Supply current at tt (schematic, current testbench)
   * - fast
     - 1
     - 10 MHz
     - 1 MS/s
     - @current_fast@
   * - slow
     - 0
     - 1 MHz
     - 100 kS/s
     - @current_slow@

Results
-------

Every figure comes from @ci_run@. Source says which view of the circuit made it: in every
testbench that holds dac_core the drawn layout is simulated, extracted with its wiring
capacitance, and the OTA, the comparator, phase_gen and the kit cells are their transistor
netlists with estimated wire loads (extracted core). The stability testbench holds the OTA
schematic alone. The model rows come from the real-number model, whose parameters the model
testbench takes from its own runs of the extracted core at the same corner. The logic rows come
from RTL simulation in Icarus and the OpenROAD flow.

@results@

Area
----

The drawn core is measured from its layout. The other blocks are estimated from their devices
by sar/area.py: each transistor and resistor takes its channel and contacts, four times over for
wiring and wells, each MIM its plate, and kit cells their Liberty area at 70 % utilisation.
sar_ctrl is the placed block of the OpenROAD flow.

@area@

Noise budget
------------

ngspice has no periodic noise analysis and its devices are silent in transient, so every noise
figure below is an estimate. The model testbench prints each term at its corner and draws it
from fixed seeds in the model.

@noise@

Known limits
------------

@limits@

Plots
-----

The plots are made by doc/plots.py (`make plots`) from the run folders of `signoff run`.

.. image:: nine_levels.png
.. image:: settling.png
.. image:: loop_gain.png
.. image:: model_spectrum.png
.. image:: dac_core_layout.png
