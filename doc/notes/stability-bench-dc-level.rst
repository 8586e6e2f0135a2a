Auto-zero bench lost its DC level to gmin
=========================================

The stability testbench set the DC level of X in the auto-zero configuration through a 1 Tohm
resistor. gmin across the junctions of the X switch was stronger, so OUT sat at 1.70 V and the
margins were taken at the wrong operating point. The bench now uses 1 Gohm and stops with an
error when any OUT is more than 0.15 V from VCM.
