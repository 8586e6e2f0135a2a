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
`signoff run` on signoff/sar_adc.toml and signoff/dac_core.toml. Source says whether a figure was
simulated on transistors or on the model. In every testbench that holds dac_core it is the drawn
layout, extracted with its wiring capacitance, and the OTA, the comparator, phase_gen and the kit
cells are their transistor netlists with estimated wire loads (extracted core). sar_ctrl is its
RTL in Icarus except in the current testbench, which runs its synthesised transistors. The model
rows come from the real-number model, whose parameters conversion_fast takes from its own block
runs of the extracted core at the same corner. Rows not met yet, and parts not built yet, are
listed in signoff/pending.

conversion_fast runs the transistor nine levels once a corner, with the block runs beside them
and the model after them, so the model's codes and the transistors' come from the same command.
The nine levels are the centres of codes 12, 41, 70, 99, 128, 157, 186, 215 and 244. A conversion
row gives the largest distance of a code from the least-squares line through the nine, which
removes offset and gain.

| Row | Limit | Result | Corner | Source | Run |
|---|---|---|---|---|---|
| conversion_tt: nine levels, fast mode | 1.5 LSB | 0.73 LSB | tt | extracted core | conversion_fast |
| conversion_fast | 1.5 LSB | 0.44 LSB at slow_cold, 0.73 LSB at tt, 1.13 LSB at fast_hot | all three | extracted core | conversion_fast |
| conversion_slow_hot: nine levels, slow mode at 105 C | 1.5 LSB | 0.81 LSB (tt), 1.00 LSB (ss, 1.62 V), 1.00 LSB (ff, 1.98 V) | all three at 105 C | extracted core | conversion_slow |
| offset: mid-scale transition, 20 mismatch samples | 25 mV at 3 sigma | -9.0 to +3.3 mV at mean +/- 3 sigma | tt | extracted core | offset |
| current_fast | 300 uA | 94.4 uA (VDDA 74.7, VDDD 14.7, IBIAS 5.0) | tt | extracted core, transistor logic | current |
| current_slow (stretch 25 uA) | 40 uA | 16.2 uA (VDDA 9.8, VDDD 1.5, IBIAS 5.0) | tt | extracted core, transistor logic | current |
| settling: 40 ns after a Vref/4 step | 1 mV | 0.42 mV | slow_cold | extracted core | settling |
| phase_margin_fast, integrate | 55 deg | 75.1 deg (worst) | all three | OTA schematic | stability |
| phase_margin_slow, integrate | 55 deg | 73.7 deg (worst) | all three | OTA schematic | stability |
| sndr_model, -0.5 dBFS (stretch 46 dB), unmet at fast_hot | 43 dB | 43.6 dB (tt), 45.1 dB (slow_cold), 42.2 dB (fast_hot) | all three | model, parameters from the extracted core | conversion_fast |
| model_agreement | 1 LSB | 1 LSB at every corner | all three | model against extracted core | conversion_fast |
| logic_bench | 0 failures | 0 | none | RTL in Icarus | logic_bench |
| logic_reset | 0 unknown outputs | 0 | none | RTL and synthesised gates in Icarus | logic_reset |
| logic_route | 0 | 0 | none | OpenROAD flow | logic_flow |
| logic_setup_slack, logic_hold_slack (5 % derate) | 0 ns | 0.47 ns, 0.149 ns | ss_n40C_1v60 and ff_n40C_1v95 | routed sar_ctrl | logic_flow |
| first_step_down, first_step_up (own rows) | 250 mV +/- 10 mV | -248.4 mV, +248.9 mV | slow_cold | extracted core | settling |
| summing_residue (own row) | 0.2 mV | -0.187 mV (slow_cold), -0.145 mV (tt), +0.155 mV (fast_hot) per integration | all three | extracted core | summing |
| az_noise (own row, unmet): noise frozen on Caz as auto-zero opens, .noise estimate | 0.13 mV | 0.222 mV (tt), 0.169 mV (slow_cold), 0.280 mV (fast_hot) | all three | extracted core | conversion_fast |
| current_code_fast, current_code_slow (own rows, transistor logic) | 136 to 140 | 139, 139 | tt | extracted core, transistor logic | current |
| overrange_high, overrange_low, overrange_recovery (own rows) | 255, 0, 1 code | 255, 0, 0 codes | fast_hot | extracted core | overrange |
| halving_in_situ (own row, unmet) | 0.2 LSB | 2.11 LSB (tt), 2.03 LSB (slow_cold), 2.07 LSB (fast_hot), all-code DNL | all three | extracted core | steps |
| halving (dac_core, own row, unmet) | 0.2 LSB | 0.26 LSB (tt), 0.14 LSB (slow_cold), 0.42 LSB (fast_hot), with phase_gen's edges from tt | all three | extracted core alone | halving |
| s_node_spread (dac_core, own row) | 1 % | 0.55 % | one extraction | extracted core | s_nodes |

dac_core is DRC- and LVS-clean in the same run. Three planted faults are caught: the S lanes
swapped (LVS), the S2 and S4 resets before the U select (summing) and a warm-up count one short in
sar_ctrl (logic_bench). The fourth, the S2 share dummy at full size, is aimed at dac_core's
halving row, which since the halving testbench takes phase_gen's edges fails without it, so it
stands in signoff/pending. With ideal simultaneous phases that row gave 0.124 to 0.178 LSB. The datasheet
(doc/datasheet.rst) gives the same rows with the noise budget and the known limits.

Both modes of the current testbench convert the centre of code 138 as 139 with the synthesised
logic, one code above, as the nine-level runs at tt sit 1 to 2 codes above their levels before
offset and gain are removed.

Block figures that no row holds, from the same runs: in the stability testbench, which holds
the OTA schematic with estimated loads, the auto-zero phase margin is 58.3 deg or more and the
crossover 61 to 64 MHz in fast mode. The input-pair tail sits at 0.49 V at slow_cold (settling).
The lowest voltages of A and X during the nine-level conversions were 0.196 V and 0.218 V
(slow_cold, fast mode) or more, so no switch on them conducts through its junction.

The noise that Caz freezes when auto-zero opens (az_noise) is a .noise estimate of the converter
in sampling, which the model takes. It takes sndr_model below 43 dB at fast_hot. Both rows
stand in signoff/pending with three recorded attempts (doc/notes/auto-zero-frozen-noise.rst).

At the crossings of the specification's ranges (`make crossings`, doc/crossings.rst) every block
figure holds, and so do the fast-mode nine levels. At the skewed corner fast_nmos_slow_pmos_hot
(fs, 1.62 V, 105 C) the summing residue is +0.36 mV against its 0.2 mV. The slow-mode nine levels at ff, 1.62 V and
105 C give 1.71 LSB against 1.5: the n+ junctions on A take charge from Cint over the 10 us of a
slow conversion, and once that drift is balanced the step errors of the S4 reset remain
(doc/notes/slow-mode-a-leakage.rst, doc/notes/s4-reset-residue.rst). That case is listed in
signoff/pending, as is the extraction's double count of some junction areas.

## Getting started

Two commands on a fresh machine with the tools of the chip image (ngspice, Icarus Verilog, Yosys,
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the sky130A PDK under `$PDK_ROOT` and
signoff):

```
make demo     # converts the nine levels in fast mode at tt and prints the codes
make check    # pytest, then signoff run on every configuration in signoff/
```

Both first run `make setup`, which installs the pinned Python packages of requirements.txt
(pytest, gdstk, NumPy) with `$(PYTHON) -m pip`. `make demo` then synthesises sar_ctrl, compiles
its RTL for Icarus and draws dac_core. signoff extracts the core and runs the nine levels at tt
as a plain deck (nine_levels_fast in signoff/oneoff/sar_adc_oneoff.toml), without the block runs
and the model of conversion_fast. In a fresh clone of 7dca462 with an empty HOME that took
10.5 minutes, all of it on one core, and left its run folder in build/demo. `make check` is what CI runs, with signoff running three testbench runs at a time (section Run time), and
.ci/run prints signoff/pending after it, whatever the verdict. `make layout` writes
build/gds/dac_core.gds, and `make crossings`, `make mismatch` and `make long_reset` repeat the
one-off runs recorded in doc/crossings.rst. The logic's own checks also run alone: `python3 benches/logic/run.py bench`
or `reset` after `make logic`, and `python3 flow/run.py`, which works in build/flow.

signoff is a tool that this project needs: it runs the testbenches at the corners of the
specification and holds every figure to its row. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.

## How the testbenches simulate the logic

Every analog block, phase_gen and the drawn core's extraction run as transistors in every
ngspice testbench. sar_ctrl runs in one of these forms:

| Form | Testbenches | Why |
|---|---|---|
| RTL in Icarus through ngspice's d_cosim (benches/sar_ctrl_cosim.inc) | conversion_fast (its transistor nine levels), conversion_slow, offset, overrange, top_of_range | the 1400 transistors of the synthesised logic took two thirds of the CPU time of a whole-circuit run |
| synthesised sky130_fd_sc_hd netlist (build/sar_ctrl.spice) | current | the supply current must include the logic, and its own rows check the codes it converts |
| RTL in Icarus around the real-number model (model/) | conversion_fast (the model's sine and nine levels), logic_bench | the model's SNDR needs a long record, and the logic's cases need thousands of conversions |
| RTL and synthesised gates in Icarus | logic_reset | unknown inputs before reset must leave no unknown output in either form |

In the RTL form an adc_bridge reads the logic's inputs and a dac_bridge with 0.3 ns edges drives
its outputs. Each output reaches phase_gen and the pins through a kit buf_1, and each input is
loaded by the kit cells that take it in the synthesised netlist. The clock-to-output time is
0.37 ns against 0.31 ns on transistors. At tt conversion_fast gave the same nine codes in both
forms, in a third of the CPU time. The logic's timing over the corners is left to the static
timing of the routed block (logic_flow): at the kit's slow and fast Liberty corners every output
that phase_gen gates with its delayed clock settles within that delay, with 0.47 ns of setup
slack and 0.149 ns of hold slack at the worst of the two.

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
| benches/ | ngspice testbenches and fixtures run by signoff; benches/conversion_fast.py the command that runs the transistor nine levels, the block decks (steps.sp and those in benches/model/) and the model; benches/conversion_slow.py the command that runs the slow-mode nine levels as two decks beside each other; benches/logic/ the logic testbench and reset test |
| sar/ | Python product code: linearity figure, sharing noise, mismatch bound, spectrum, area estimate, extracted S-node capacitances, gm/ID tables, switch table, netlist writer, and the deck runs of the command testbenches |
| signoff/ | sign-off configurations, the copy of the locked limits, the pending list, and the one-off corners in signoff/oneoff/ |
| tests/ | pytest, with test inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | datasheet and its plots (doc/plots.py), review table, switch table, crossings, layout picture, design notes |

`make tables` writes gm/ID and switch tables under build/tables, and `make switches` regenerates
doc/switches.rst. Both run ngspice and are not part of CI. `make plots` redraws the datasheet's
plots from the run folders that `make check` leaves in build/signoff/sar_adc (it needs
matplotlib, 3.10.8 was used), and `make area` prints the area estimates of the blocks that are
not drawn.

## Run time

Measured on a clean clone of main at commit d9c2a9b, with a copy of shared/ beside it: `git
clone`, then `HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run` on the 8-core machine,
alone on it. `make check` runs signoff with three testbench runs at a time (`signoff run -j 3`,
fewer on a machine with fewer cores), one ngspice thread a run, and the two command testbenches
run two decks each beside each other, so at most six ngspice runs share the machine. Wall and
CPU time are /usr/bin/time's elapsed time and its user plus system time of all children. The
time of a run is from its command file to the last write of its log.

| Bench | Runs in `signoff run` | Time per run |
|---|---|---|
| conversion_fast (nine levels beside the steps, comparator, OTA and sampling noise decks, then the model) | 3 corners | 12.1 min (tt), 12.3 min (slow_cold), 11.5 min (fast_hot) |
| conversion_slow (first five and last four levels beside each other) | 3 corners at 105 C | 7.7 min (tt), 7.8 min (ss), 7.8 min (ff) |
| offset | 20 samples at tt | 1.8 to 2.8 min, 47.7 min in all |
| current | 1 (both modes, transistor logic) | 16.5 min |
| overrange | 1 (fast_hot) | 8.1 min |
| settling | 1 (slow_cold) | 7.2 min |
| steps | 3 corners | 4.3 to 5.5 min |
| summing | 3 corners | 3.3 to 3.9 min |
| stability | 3 corners | 0.1 to 0.2 min |
| logic_bench, logic_reset, logic_flow | 1 each | 0.0, 0.0 and 1.2 min |
| planted faults of sar_adc | summing at 3 corners, logic_bench | 13.5 min in all |
| dac_core: DRC, LVS, extraction, halving at 3 corners, s_nodes, two planted faults | | under 0.5 min in all |

The whole `.ci/run` took 73.1 minutes of wall time and 216 CPU-minutes (12901 s user and 81 s
system) and ended with exit status 0: dac_core SIGNOFF OPEN (its halving row and the share-dummy
fault aimed at it, both in signoff/pending) and sar_adc SIGNOFF OPEN on the rows of
signoff/pending alone. Every run stayed inside its time limit, but the plan's 30 minutes of wall
time on 8 cores and 180 CPU-minutes (its budget for a machine that may have 2 cores, 90 minutes
there) are not met (pending row ci_cpu_budget). On a 2-core machine the same CPU time needs
about 108 minutes if its cores match this machine's, inside CI's 120. Three more clean-clone runs
on the same machine, of 58225ac, 726a6ce and d96a1f3 (which differ from d9c2a9b only in documents
and the text of pending rows), gave the same verdicts and figures. They took 84.9, 93.5 and 104.4
minutes, and 257, 274 and 319 CPU-minutes (15352, 16352 and 19061 s user, 93, 92 and 103 s
system), which would be about 128, 137 and 160 minutes on 2 cores, over CI's 120. In the run of
d96a1f3 conversion_fast took 18 to 20 minutes a corner against its 25 and conversion_slow 11 to
12 against its 15. The decks are the same, so the CPU time of one check varies by half on this
machine.

On this machine a run takes 1.4 times its time alone with four runs at once and 1.8 times with
eight, and a check holds about 190 minutes of runs counted alone, so the machine is full for
most of a check whatever the number of runs at a time. With eight runs at a time (the clean-clone
run of 4fdb5a4, with the slow-mode nine levels as one deck) conversion_fast reached its
25-minute limit at every corner, two slow-mode runs took 14.8 minutes against 15, and CI failed
after 48.7 minutes. The
same decks had taken 13 to 14 minutes a run in the clean-clone run of 188d6ef (32.9 minutes and
205 CPU-minutes in all), when the unchanged offset deck took 1.8 to 3.3 minutes a sample against
3.3 to 5.0 in the run of 4fdb5a4, so the machine itself ran slower than then
(doc/notes/whole-circuit-run-time.rst).
