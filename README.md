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
| sar_ctrl | rtl/sar_ctrl.sv, flow/ | ring of ten flip-flops, decision and output registers, synthesised by Yosys and placed and routed by the OpenROAD flow |
| sar_adc | spice/sar_adc.spice | top level with decoupling and estimated wire loads outside the drawn core |
| model | model/sar_adc_model.sv | real-number SystemVerilog model of the analog core, driven by sar_ctrl |

The datasheet (doc/datasheet.rst) gives the converter's function, ports, speed settings, area,
noise budget and known limits, with every row's result and its source.

## Results

Every figure below comes from the clean-clone run of `.ci/run` recorded under Run time, that is
`signoff run` on signoff/sar_adc.toml and signoff/dac_core.toml. In every testbench that holds
dac_core it is the drawn layout, extracted with its wiring capacitance; the OTA, the comparator,
phase_gen and the kit cells are their transistor netlists, with estimated wire loads. sar_ctrl is
its RTL in Icarus except in the current testbench, which runs its synthesised transistors. Rows
not met yet, and parts not built yet, are listed in signoff/pending.

| Row | Limit | Result | Corner | Run |
|---|---|---|---|---|
| conversion_tt: nine levels, fast mode | 1.5 LSB | 0.70 LSB | tt | conversion_fast |
| conversion_fast | 1.5 LSB | 0.44 LSB at slow_cold, 0.70 LSB at tt, 1.17 LSB at fast_hot | all three | conversion_fast |
| conversion_slow_hot: nine levels, slow mode at 105 C | 1.5 LSB | 1.06 LSB (tt), 1.00 LSB (ss, 1.62 V), 1.11 LSB (ff, 1.98 V) | all three at 105 C | conversion_slow |
| offset: mid-scale transition, 20 mismatch samples | 25 mV at 3 sigma | -8.9 to +3.1 mV at mean +/- 3 sigma (samples -7.5 to -0.5 mV) | tt | offset |
| current_fast | 300 uA | 94.6 uA (VDDA 74.7, VDDD 14.8, IBIAS 5.0) | tt | current |
| current_slow (stretch 25 uA) | 40 uA | 16.2 uA (VDDA 9.8, VDDD 1.5, IBIAS 5.0) | tt | current |
| settling: 40 ns after a Vref/4 step | 1 mV | 0.42 mV (last exit from 1 mV at 36.6 ns) | slow_cold | settling |
| phase_margin_fast, integrate (OTA schematic) | 55 deg | 75.1 deg (worst) | all three | stability |
| phase_margin_slow, integrate (OTA schematic) | 55 deg | 73.7 deg (worst) | all three | stability |
| first_step_down, first_step_up (own rows) | 250 mV +/- 10 mV | -248.4 mV, +248.9 mV | slow_cold | settling |
| summing_residue (own row) | 0.2 mV | -0.181 mV (slow_cold), -0.144 mV (tt), +0.153 mV (fast_hot) per integration | all three | summing |
| current_code_fast, current_code_slow (own rows, transistor logic) | 136 to 140 | 139, 140 | tt | current |
| overrange_high, overrange_low, overrange_recovery (own rows) | 255, 0, 1 code | 255, 0, 0 codes | fast_hot | overrange |
| halving (dac_core, own row) | 0.2 LSB | 0.143 LSB (worst, 0.116 to 0.143) | all three | halving |
| s_node_spread (dac_core, own row) | 1 % | 0.55 % | one extraction | s_nodes |
| sndr_model, model_agreement, logic rows | | not built yet (pending) | | |

dac_core is DRC- and LVS-clean in the same run, and its planted fault (S lanes swapped) is caught
by LVS. current_code_slow sits on its upper bound, 140, one code above the fast-mode code of the
same run; the cause of that code has not been looked into.

Block figures that no row holds, from the same runs: auto-zero phase margin 58.3 deg or more and
OTA crossover 61 to 64 MHz in fast mode (stability), input-pair tail at 0.49 V at slow_cold
(settling). The lowest voltages of A and X during the nine-level conversions were 0.196 V and
0.218 V (slow_cold, fast mode) or more, so no switch on them conducts through its junction.

At the crossings of the specification's ranges (`make crossings`, doc/crossings.rst) every block
figure holds, and so do the fast-mode nine levels. The slow-mode nine levels at ff, 1.62 V and
105 C give 1.71 LSB against 1.5: the n+ junctions on A take charge from Cint over the 10 us of a
slow conversion (doc/notes/slow-mode-a-leakage.rst). That case is listed in signoff/pending, as
is the extraction's double count of some junction areas.

## Getting started

Two commands on a fresh machine with the tools of the chip image (ngspice, Icarus Verilog, Yosys,
the sky130A PDK under `$PDK_ROOT`, gdstk, and signoff):

```
make demo     # converts the nine levels in fast mode at tt and prints the codes
make check    # pytest, then signoff run on every configuration in signoff/
```

`make demo` synthesises sar_ctrl, compiles its RTL for Icarus, draws and extracts dac_core and
runs the whole circuit at tt, which takes about 10 CPU-minutes. `make check` is what CI runs
(.ci/run installs pytest and gdstk first). `make layout` writes build/gds/dac_core.gds, and
`make crossings`, `make mismatch` and `make long_reset` repeat the one-off runs recorded in
doc/crossings.rst.

signoff is a tool that this project needs: it runs the testbenches at the corners of the
specification and holds every figure to its row. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.

## How the testbenches simulate the logic

Every analog block, phase_gen and the drawn core's extraction run as transistors in every
testbench. sar_ctrl runs in one of two forms:

| Form | Testbenches | Why |
|---|---|---|
| RTL in Icarus through ngspice's d_cosim (benches/sar_ctrl_cosim.inc) | conversion_fast, conversion_slow, offset, overrange, top_of_range, and the nine levels inside the model testbench | the 1400 transistors of the synthesised logic took two thirds of the CPU time of a whole-circuit run |
| synthesised sky130_fd_sc_hd netlist (build/sar_ctrl.spice) | current | the supply current must include the logic, and its own rows check the codes it converts |
| RTL in Icarus around the real-number model (model/) | model (its sine and its nine levels), logic_bench | the model's SNDR needs a long record, and the logic's cases need thousands of conversions |
| RTL and synthesised gates in Icarus | logic_reset | unknown inputs before reset must leave no unknown output in either form |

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
| model/ | the real-number model of the analog core and its testbench around sar_ctrl |
| flow/ | the OpenROAD flow's configuration and constraints for sar_ctrl, and the script that runs it |
| layout/ | the gdstk script that draws dac_core, and the script of its picture |
| benches/ | ngspice testbenches and fixtures run by signoff; benches/model/ the model testbench, benches/logic/ the logic testbench and reset test |
| sar/ | Python product code: linearity figure, sharing noise, mismatch bound, spectrum, area estimate, extracted S-node capacitances, gm/ID tables, switch table, netlist writer |
| signoff/ | sign-off configurations, the copy of the locked limits, the pending list, and the one-off corners in signoff/oneoff/ |
| tests/ | pytest, with test inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | datasheet and its plots (doc/plots.py), review table, switch table, crossings, layout picture, design notes |

`make tables` writes gm/ID and switch tables under build/tables, and `make switches` regenerates
doc/switches.rst. Both run ngspice and are not part of CI. `make plots` redraws the datasheet's
plots from the run folders that `make check` leaves in build/signoff/sar_adc (it needs
matplotlib, 3.10.8 was used), and `make area` prints the area estimates of the blocks that are
not drawn.

## Run time

Measured on a clean clone of main with a copy of shared/ beside it: `git clone`, then
`HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run` on the 8-core machine, alone on it.
The run below is of commit dec5811, which differs from this README's commit in documents and the
text of one row of signoff/pending only.
signoff runs eight testbench runs at a time, one ngspice thread each. Wall and CPU time are
/usr/bin/time's elapsed time and its user plus system time of all children. The time of a run
is from its command file to the last write of its log, with eight runs sharing the machine.

| Bench | Runs in `signoff run` | Time per run |
|---|---|---|
| conversion_fast | 3 corners | 10.8 min (tt), 10.4 min (slow_cold), 10.0 min (fast_hot) |
| conversion_slow | 3 corners at 105 C | 10.9 min (tt), 10.3 min (ss), 11.2 min (ff) |
| current | 1 (both modes, transistor logic) | 12.2 min |
| offset | 20 samples at tt | 1.4 to 2.3 min, 38.0 min in all |
| overrange | 1 (fast_hot) | 4.7 min |
| settling | 1 (slow_cold) | 6.3 min |
| summing | 3 corners | 2.5 to 2.6 min |
| stability | 3 corners | 0.1 min |
| planted fault (summing at 3 corners) | 3 | 2.4 to 2.5 min |
| dac_core: DRC, LVS, extraction, halving at 3 corners, s_nodes, planted fault | | under 0.2 min in all |

The whole `.ci/run` took 27.1 minutes of wall time and 138 CPU-minutes (8232 s user and 54 s
system). No run took more than 15 minutes and the wall time is within the plan's 30 minutes on 8
cores, but the CPU time is over the plan's 130 CPU-minutes (pending row ci_cpu_budget). The
budget is meant for a machine that may have only 2 cores: there the same 138 CPU-minutes need at
least 69 minutes of wall time if its cores match this machine's, within CI's 120 minutes but with
less room than the budget leaves. The CPU time varies from run to run on this machine. Other
clean-clone runs of the same testbenches took 121, 126, 127, 128, 133, 133, 148 and 155
CPU-minutes (24.0 to 29.6 minutes of wall time). Eight runs at once each take about 1.6 times the
CPU time of a run alone, and cheaper tolerances moved codes (doc/notes/whole-circuit-run-time.rst).
