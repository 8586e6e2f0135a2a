Noise frozen on Caz at the end of auto-zero
===========================================

The model used to draw the noise that Caz keeps when auto-zero opens as kT/Caz alone, 0.10 mV
at tt and 0.11 mV at fast_hot for Caz = 400 fF. Caz also keeps the OTA's own noise over the
auto-zero loop's bandwidth, and no testbench measured it.

Measurement
-----------

conversion_fast now runs benches/model/az_noise.sp beside its other block decks. The deck holds
the converter in sampling with its phases at their DC levels (extracted dac_core, OTA, INP
filter, comparator in reset, top-level wire loads) and integrates the .noise of X against A
from 1/(pi t) to 10 GHz, where t is the time from auto-zero to the decisions (1 us in fast
mode, 10 us in slow mode). The switches make their own noise at their on-resistance, so kT/C
is part of the figure, and the model takes it once as az_noise_v.

========== ============ ============ ==============
Corner     Fast bias    Slow bias    sndr_model
========== ============ ============ ==============
tt         0.222 mV     0.216 mV     43.64 dB
slow_cold  0.169 mV     0.175 mV     45.10 dB
fast_hot   0.280 mV     0.259 mV     42.23 dB
========== ============ ============ ==============

These come from `signoff sim signoff/sar_adc.toml conversion_fast` at each corner. With kT/Caz
alone, the clean-clone run of 7bf0301 gave 44.4, 45.3 and 43.1 dB. At tt the noise power across Caz comes from
the OTA's first-stage NMOS mirror (55 %), its input pair (20 %), the INP filter resistor (7 %),
its second stage (7 %) and the A and X switches (8 %). The auto-zero loop closes through Cls
onto X with a feedback factor Cls / (Cls + Caz + C_X) of about 0.45, and its closed-loop
bandwidth is 68 to 83 MHz in fast bias.

Attempts
--------

The model needs about 0.15 mV or less at fast_hot for 43 dB, and gives only 43.18 dB even at
0.10 mV, because the reset levels of the two pairs and the OTA's output noise at each decision
take the rest. Figures below marked as model estimates come from the model rerun with the
block figures of the fast_hot run above and the new noise figure.

1. Cls of 50 fF (one 4.9 um plate, the other three units made edge units), drawn, DRC and LVS
   clean and extracted. The deck gave 0.111, 0.090 and 0.134 mV, about 43.1 dB at fast_hot as a
   model estimate, and the loop kept 10.6 MHz of bandwidth at ss, 1.62 V, 105 C. But the
   summing testbench failed with +89.6 mV (tt) and +58.2 mV (slow_cold) per integration, and
   the steps fits that the model reads broke with it. Both testbenches start as after a long
   reset, with X near 0 V and OUT at the rail, and read the second conversion. To bring X back
   to its level, one auto-zero must move the charge C_X times about 0.4 V through Cls, and OUT
   has well under 1 V of swing for it, so Cls must stay near C_X. The whole-circuit
   testbenches, which read from the third conversion, still converted the nine levels within
   their rows, but the converter drops only two conversions after reset, and the second must
   leave X at its level.
2. Cls of 100 fF with 1 or 2 pF from B to VSS (schematic core in the noise and summing decks).
   The extra capacitance lowers the feedback factor further, and B, refreshed to VSUM, pulls X
   towards its level at each auto-zero. The deck gave 0.138 and 0.128 mV at fast_hot, but the
   summing testbench at slow_cold still read +41.7 and +25.5 mV, because the charge that OUT
   must move through Cls does not depend on B's load.
3. The OTA's Miller capacitor, tail and input pair doubled in the noise deck (mirror and
   second stage left as they are), which keeps the crossover and the slew rate and halves the
   OTA's part of the noise. The deck gave 0.202 mV at fast_hot, about 42.7 dB as a model
   estimate, for 24 uA more. It was not carried further, because it still misses 43 dB.

On the schematic core at slow_cold, Cls of 300 fF still recovered in the summing testbench
(-0.23 mV) and 200 fF did not (+28 mV), and 300 fF lowers the term by only 7 %. The feedback
factor is bounded by the auto-zero's range and the OTA's crossover by the settling row, so
the term can only fall much further with an OTA whose white noise is lower at the same
crossover, which means a new first stage. The circuit is unchanged. sndr_model stays in
signoff/pending with 42.23 dB at fast_hot, and so does the own row az_noise, which holds the
figure to 0.13 mV, the level that leaves the model about 0.1 dB over 43 dB at fast_hot.
