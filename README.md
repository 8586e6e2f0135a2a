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
| dac_core | spice/dac_core.spice | four units, Cint in two halves, Caz, Cls, every switch and its dummy |
| ota | spice/ota.spice | two-stage Miller OTA, pfet_01v8_lvt pair, two bias settings from IBIAS |
| comparator | spice/comparator.spice | double-tail dynamic comparator with a set-reset output latch |
| phase_gen | spice/phase_gen.spice | non-overlapping, ordered switch phases in sky130_fd_sc_hd cells |
| sar_ctrl | rtl/sar_ctrl.sv | ring of ten flip-flops, decision and output registers, synthesised by Yosys |
| sar_adc | spice/sar_adc.spice | top level with decoupling and estimated wire loads |

## Results

Every figure below comes from the schematic (transistor netlists with junction areas and
estimated wire loads, no layout yet), simulated in ngspice by `signoff sim` or `signoff run` on
the configuration signoff/sar_adc.toml. Rows not met yet, and parts not built yet, are listed in
signoff/pending.

RESULTS_TABLE

## Getting started

Two commands on a fresh machine with the tools of the chip image (ngspice, Yosys, the sky130A
PDK under `$PDK_ROOT`, and signoff):

```
make demo     # converts the nine levels in fast mode at tt and prints the codes
make check    # pytest, then signoff run on every configuration in signoff/
```

`make demo` synthesises sar_ctrl, writes its SPICE netlist under build/ and runs the whole
circuit on transistors. `make check` is what CI runs (.ci/run installs pytest first).

signoff is a tool that this project needs: it runs the testbenches at the corners of the
specification and holds every figure to its row. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.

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
auto-zero before the second puts X back at its level. FAST and CLK are changed together between conversions, and the first conversion after
a change of FAST is dropped, because it still ran on the old bias.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, hand-written |
| rtl/ | sar_ctrl and its Yosys script |
| benches/ | ngspice testbenches run by signoff |
| sar/ | Python product code: linearity figure, gm/ID tables, switch table, netlist writer |
| signoff/ | sign-off configuration, the copy of the locked limits, the pending list |
| tests/ | pytest, with test inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | review table, switch table, design notes |

`make tables` writes gm/ID and switch tables under build/tables, and `make switches` regenerates
doc/switches.rst. Both run ngspice and are not part of CI.

## Run time

CPU_TABLE
