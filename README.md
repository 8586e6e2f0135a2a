# sar_adc

sar_adc is an 8-bit successive-approximation ADC hard macro on SKY130 for the diagnostics monitor
of an optical-link chip. It converts at 1 MS/s from a 10 MHz clock (fast mode) or at 100 kS/s from
a 1 MHz clock (slow mode), from -40 to 105 C on a 1.62 to 1.98 V supply. Its DAC is a
switched-capacitor integrator fed by passive charge sharing between 100 fF unit capacitors:
Cint samples VIN and is flipped around the OTA, and in every bit cycle one unit's charge moves
Vo towards VCM by Vref/4, Vref/8 and so on, while the comparator decides on Vo against VCM.

```
 VIN ─1k─ TG ─ F ┤ Cint 2C ├ A ── Caz ── X ──► ota INN          ota OUT = Vo ──► comparator INP
                 F ◄── flip ── OUT             X ◄── Cls ── OUT   (auto-zero)      comparator INN = VCM
   VREFP ─ S1 ═ S2 ─ U2 ─┐                     ota INP ◄── RC ── VSUM
   VREFN ─ S3 ═ S4 ─ U4 ─┴─ VSUM or A          S2, S4 ─ VCM after each integration
 CLK, RST_N, FAST ─► sar_ctrl (ring of 10) ─► phase_gen (sky130_fd_sc_hd) ─► switch phases
 comparator ─► output latch ─► sar_ctrl ─► DATA[7:0], EOC
```

| Block | File | Contents |
|---|---|---|
| dac_core | spice/dac_core.spice, layout/dac_core.py | four units, Cint in two halves, Caz, Cls, edge units, every switch and its dummy; drawn and extracted |
| ota | spice/ota.spice | two-stage Miller OTA, pfet_01v8_lvt pair, two bias settings from IBIAS |
| comparator | spice/comparator.spice | double-tail dynamic comparator with a set-reset output latch |
| phase_gen | spice/phase_gen.spice | non-overlapping, ordered switch phases in sky130_fd_sc_hd cells |
| sar_ctrl | rtl/sar_ctrl.sv | ring of ten flip-flops, decision and output registers, synthesised by Yosys |
| sar_adc | spice/sar_adc.spice | top level with decoupling and estimated wire loads outside the drawn core |

## Results

Every figure below comes from the schematic (transistor netlists with junction areas and
estimated wire loads, no layout yet), simulated in ngspice by `signoff sim` or `signoff run` on
the configuration signoff/sar_adc.toml. Rows not met yet, and parts not built yet, are listed in
signoff/pending.

| Row | Limit | Result | Corner | Run |
|---|---|---|---|---|
| conversion_tt: nine levels, fast mode | 1.5 LSB | 0.71 LSB | tt | conversion_fast |
| conversion_fast | 1.5 LSB | 0.60 LSB at slow_cold, 0.74 LSB at fast_hot | slow_cold, fast_hot | conversion_fast |
| conversion_slow_hot: nine levels, slow mode at 105 C | 1.5 LSB | 0.71 LSB (tt), 1.11 LSB (ss, 1.62 V), 0.66 LSB (ff, 1.98 V) | tt, ss and ff at 105 C | conversion_slow |
| offset: mid-scale transition, 20 mismatch samples | 25 mV at 3 sigma | 12.3 mV (mean 0.5 mV, sigma 3.9 mV) | tt | offset |
| current_fast | 300 uA | 90.5 uA (VDDA 74.7, VDDD 10.8, IBIAS 5.0) | tt | current |
| current_slow (stretch 25 uA) | 40 uA | 15.4 uA (VDDA 9.4, VDDD 1.1, IBIAS 5.0) | tt | current |
| settling: 40 ns after a Vref/4 step | 1 mV | 0.08 mV | slow_cold | settling |
| phase_margin_fast, integrate | 55 deg | 75.1 deg (worst) | all three | stability |
| phase_margin_slow, integrate | 55 deg | 73.7 deg (worst) | all three | stability |
| first_step_down, first_step_up (own rows) | 250 mV +/- 10 mV | -249.5 mV, +250.8 mV | slow_cold | settling |
| sndr_model, model_agreement, logic rows | | not built yet (pending) | | |

The whole-circuit testbenches run with ngspice's truncation-error tolerance tightened to
trtol = 1. With the default, the flip-flops of sar_ctrl missed clock edges at fast_hot
(doc/notes/logic-stall-fast-hot.rst).

Block figures that no row holds, from the same runs: auto-zero phase margin 58.3 to 69.7 deg
and flip margin 70.4 to 77.4 deg (stability), OTA crossover 61 to 64 MHz in fast mode, DC gain
79.9 to 82.4 dB, input-pair tail at 0.49 V at slow_cold (settling). The lowest voltages of A
and X during the nine-level conversions are 0.16 V and 0.19 V (ss, 105 C, slow mode) or
more, so no switch on them conducts through its junction. The summing testbench gives the
residue of each of seven integrations with discharged pairs, which the model will take up.

## Getting started

Two commands on a fresh machine with the tools of the chip image (ngspice, Icarus Verilog, Yosys,
the sky130A PDK under `$PDK_ROOT`, gdstk, and signoff):

```
make demo     # converts the nine levels in fast mode at tt and prints the codes
make check    # pytest, then signoff run on every configuration in signoff/
```

`make demo` synthesises sar_ctrl, compiles its RTL for Icarus, draws and extracts dac_core and
runs the whole circuit at tt, which takes about 12 CPU-minutes. `make check` is what CI runs
(.ci/run installs pytest and gdstk first). `make layout` writes build/gds/dac_core.gds, and
`make crossings` and `make mismatch` repeat the one-off runs recorded in doc/crossings.rst.

signoff is a tool that this project needs: it runs the testbenches at the corners of the
specification and holds every figure to its row. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.

## How the testbenches simulate the logic

Every analog block, phase_gen and the drawn core's extraction run as transistors in every
testbench. sar_ctrl runs in one of two forms:

| Form | Testbenches | Why |
|---|---|---|
| RTL in Icarus through ngspice's d_cosim (benches/sar_ctrl_cosim.inc) | conversion_fast, conversion_slow, offset, overrange, top_of_range | the 1400 transistors of the synthesised logic took two thirds of the CPU time of a whole-circuit run |
| synthesised sky130_fd_sc_hd netlist (build/sar_ctrl.spice) | current | the supply current must include the logic, and its own rows check the codes it converts |

In the RTL form an adc_bridge reads the logic's inputs and a dac_bridge with 0.3 ns edges drives
its outputs. Each output reaches phase_gen and the pins through a kit buf_1, and each input is
loaded by the kit cells that take it in the synthesised netlist. The clock-to-output time is
0.37 ns against 0.31 ns on transistors. At tt conversion_fast gave the same nine codes in both
forms, in a third of the CPU time. The logic's timing over the corners is left to the static
timing of the flow, which is not built yet.

d_cosim prints "XSPICE time is behind vtime" 5 to 67 times in a nine-level run. In the runs read
for this (the crossing runs of doc/crossings.rst), Icarus was ahead of ngspice by at most 4.2 ps
each time, below the 10 ps precision of the Icarus image and small against the 0.3 ns edges of
the bridges. d_cosim's source prints it when an accepted step ends at or before the time that
Icarus has already reached, so it is taken as harmless.

ngspice forces trtol = 1 whenever an XSPICE device is present, and the integrator needs that
tolerance anyway: with the default, Vo of the whole circuit moved 4 to 11 mV. Every testbench
that integrates charge sets it once in its fixture (benches/adc_fixture.inc,
benches/integrator.inc, benches/halving.sp) and prints it.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| VDDA, VDDD | supply | 1.62 to 1.98 V | analog and digital supplies |
| VSS | ground | 0 V | one ground for both |
| VIN | input | 0.4 to 1.4 V | signal |
| VREFP, VREFN | input | 1.4 V, 0.4 V | DAC references, Vref = 1 V, 1 LSB = 3.906 mV |
| VCM | input | 0.9 V | comparator reference and the S-plate reset level |
| VSUM | input | 0.4 V | OTA input level and rest level of the U plates |
| IBIAS | input | 5 uA into the pin | OTA bias |
| CLK | input | 10 MHz or 1 MHz, 50 % | one clock per bit cycle, ten per conversion |
| RST_N | input | active low | holds the ring at its sampling clock |
| FAST | input | 1 fast, 0 slow | OTA bias setting, taken at the start of sampling |
| DATA[7:0] | output | | code, 128 for VIN just above VCM |
| EOC | output | | high for one clock when DATA is new |

EOC stays low for the first two conversions after reset: the first refreshes Cls, and the
auto-zero before the second puts X back at its level. FAST and CLK are changed together
between conversions, and the first conversion after a change of FAST is dropped, because it
still ran on the old bias.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, hand-written |
| rtl/ | sar_ctrl, its Yosys script and the timescale for Icarus |
| layout/ | the gdstk script that draws dac_core, and the script of its picture |
| benches/ | ngspice testbenches and fixtures run by signoff |
| sar/ | Python product code: linearity figure, extracted S-node capacitances, gm/ID tables, switch table, netlist writer |
| signoff/ | sign-off configurations, the copy of the locked limits, the pending list, and the one-off corners in signoff/oneoff/ |
| tests/ | pytest, with test inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | review table, switch table, crossings, layout picture, design notes |

`make tables` writes gm/ID and switch tables under build/tables, and `make switches` regenerates
doc/switches.rst. Both run ngspice and are not part of CI.

## Run time

The figures below are the elapsed times of single runs on the 8-core machine with eight runs
sharing it, one ngspice thread each. One whole-circuit conversion after reset (1.35 us of
simulated time with a 0.5 ns step) was timed first at each corner: 2.4 minutes at tt (from a
three-conversion run), 2.5 minutes at slow_cold and 2.4 minutes at fast_hot, which set the time
steps and limits of the nine-level testbenches.

| Bench | Runs in `signoff run` | Time per run |
|---|---|---|
| conversion_fast | 3 corners | 27.9 min (tt), 27.2 min (slow_cold), 28.8 min (fast_hot) |
| conversion_slow | 3 corners at 105 C | 30.2 min (tt), 28.2 min (ss), 31.2 min (ff) |
| offset | 20 samples at tt | 2.3 to 3.7 min |
| current | 1 (both modes) | 14.0 min |
| settling | 1 (slow_cold) | 4.8 min |
| stability | 3 corners | 0.1 to 0.2 min |
| summing | not run by `signoff run` (no row) | 1.1 min |
| planted fault (settling at slow_cold) | 1 | 4.2 min |

The whole `.ci/run` on a clean clone, with the build, pytest and `signoff run` of
signoff/sar_adc.toml (planted fault included), took 45 minutes of wall time and 250 CPU-minutes on
the 8-core machine. On a machine with two cores the same runs would take over two hours, past
the CI limit of 120 minutes, so the run time must come down before CI moves to such a machine.
