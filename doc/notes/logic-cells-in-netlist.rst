Logic cells missing from the sign-off runs
==========================================

The first whole-circuit run stopped with an unknown subcircuit, sky130_fd_sc_hd__nor3_1. The
sign-off tool supplies only the kit cells that a deck names, and the cells inside the
synthesised sar_ctrl are not named there. sar/spice_netlist.py now appends the definition of
every kit cell that the netlist uses. A cell that a deck also names is then defined twice, and
ngspice keeps the first of the two identical definitions with a warning.
