First SNDR of the model
=======================

The first model run at tt gave 40.9 dB against 43 dB. Two of the causes were in the model
testbench itself.

The OTA's noise was taken whole, as the follower's integrated output noise scaled up by the
feedback factor, and frozen into Vo at every integration. That is 0.62 mV seven times over, or
1.6 mV at the last decision. The noise that stays in Cint is only the part on A as each U plate
leaves it, which the unit passes on at Cu/Cint, and the rest of the output noise is seen afresh by
the comparator at each decision. Split that way (0.17 mV frozen per integration, 0.62 mV at each
decision at tt) the figure rose to 41.7 dB. Both terms are estimates from .noise, and the
testbench prints them as such.

A full-scale sine (0.499 V) clipped. Every step is 0.6 to 0.7 % short of a/2 (step runs of the
model testbench), so the span ends about 3 mV inside the references and the peaks of the sine
fall beyond it. The testbench now drives -0.5 dBFS (0.472 V), where an ideal 8-bit quantiser
gives 49.4 dB. Done that way the half-size S4 dummy gave 43.3 to 44.1 dB at tt and 42.7 dB at
fast_hot. What was left was the charge that S4 keeps from its reset (see the note on that
residue).
