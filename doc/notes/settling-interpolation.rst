Settling figure moved with the time step
========================================

With a 10 ns maximum time step the settling testbench read 0.86 mV of error, and 0.07 mV with a
2 ns step. The figure is read 40 ns into a step, between two time points, and linear
interpolation across a settling tail is not accurate at that spacing. The testbench now runs with
a 1 ns maximum step and a 1 us clock, which keeps its run time at about 4 minutes.
