Wrong codes with a coarse time step
===================================

A nine-level run at tt with an early comparator netlist and a 2 ns maximum time step gave codes
3 to 4 high, and level 41 came out as 127. The same netlist with a 0.5 ns step was right to
within one code. With the final comparator, 0.5, 1 and 2 ns steps agree within 0.1 mV on Vo and
X after three conversions, so the benches use 2 ns. The cause turned out to be ngspice's default
truncation-error tolerance, which let flip-flops of sar_ctrl step through their transitions and
miss clock edges. The whole-circuit testbenches now set trtol = 1 (see the note on the logic
stall at fast_hot).
