What the kit's logic-cell netlists leave out
=============================================

The SPICE netlists of sky130_fd_sc_hd in the PDK (libs.ref/sky130_fd_sc_hd/spice) are schematic
netlists. Their transistors carry W and L only, with no ad, as, pd or ps, so ngspice takes every
source and drain junction as zero area and zero perimeter. The cells also carry no wiring, so
the poly, li1 and met1 inside a cell add nothing either. In simulation a kit cell therefore
switches a little faster than its layout, and its outputs and internal nodes leak no junction
current. The Liberty tables were characterised on the extracted cells, so the flow's static
timing does not share this gap.

We do not edit the kit's netlists. The nets between cells carry estimated wire loads in
spice/sar_adc.spice instead, and those figures also cover the missing output junctions of the
driver and the gate-side wiring of the loads, about 1 to 2 fF a pin:

| Subcircuit | Nets | Load |
|---|---|---|
| phase_loads | every switch phase and its complement | 6 fF |
| phase_loads | clk_core | 40 fF |
| phase_loads | track, integrate_en, compare_en, decision | 10 fF |
| logic_loads | rst_core, fast_core | 10 fF |
| logic_loads | fast_bias | 25 fF |
| logic_loads | DATA[7:0], EOC | 15 fF |
| core_loads | cmp, comp | 5 fF |

Inside the drawn dac_core the phase lines are extracted, so a phase line's estimate covers only
the 30 um or so of met2 from phase_gen to the core's edge, with 0.2 fF/um counting its
neighbours in the bus as ground. The internal nodes of the cells stay unloaded. That
matters most in the delay cells (dlygate4sd3_1), whose delay sets the non-overlap of the phases,
so the non-overlap times from the schematic are the short side of the real ones. A block
testbench that drives phase_gen can instantiate phase_loads too, so its phases see the same
loads as the whole circuit.
