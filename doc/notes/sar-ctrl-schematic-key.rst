Nine-level rows stopped on a missing sar_ctrl schematic
=======================================================

The first whole `signoff run` stopped conversion_fast at slow_cold and fast_hot, and all of
conversion_slow, with "no file spice/sar_ctrl.spice". The tt-only row ran, because it used the
[[cell]] netlist key, but the rows held at every corner ask for each cell's schematic, and the
library's pattern points at spice/. sar_ctrl has no hand-drawn schematic: its transistor netlist
is the one that sar/spice_netlist.py writes from the Yosys result. The [[cell]] entry now names
build/sar_ctrl.spice as its schematic too.
