OTA input filter resistor
=========================

The first stability testbench used res_xhigh_po for the 10 kohm filter on the OTA input. In
ngspice that model loses its temperature coefficient, is slow, and can converge to a false
operating point of hundreds of volts. The filter is now res_high_po_0p35 with L of 9.5 um
(about 10 kohm at tt) in the top level and in the testbench.
