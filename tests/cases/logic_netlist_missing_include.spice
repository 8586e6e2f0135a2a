* The cells of bench logic_bench
.include "logic_netlist_absent.spice"
