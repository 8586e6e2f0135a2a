* test levels, one a conversion after two dropped ones
* The deck sets level_1 to level_9, the codes whose centres it converts in that order, and
* levels_run, how many of them it converts. A level past levels_run lies beyond the run's end.

.param lsb = {(vrefp - vrefn) / 256}
.param warm = {vcm}
.param input_1 = {vcm + (level_1 - 127.5) * lsb}
.param input_2 = {vcm + (level_2 - 127.5) * lsb}
.param input_3 = {vcm + (level_3 - 127.5) * lsb}
.param input_4 = {vcm + (level_4 - 127.5) * lsb}
.param input_5 = {vcm + (level_5 - 127.5) * lsb}
.param input_6 = {vcm + (level_6 - 127.5) * lsb}
.param input_7 = {vcm + (level_7 - 127.5) * lsb}
.param input_8 = {vcm + (level_8 - 127.5) * lsb}
.param input_9 = {vcm + (level_9 - 127.5) * lsb}

* reset, released between two clock edges
* RST_N starts high for a nanosecond, because the RTL's asynchronous reset acts on its falling edge.
Vrst rst_source 0 PWL(0 {vddd} 1n {vddd} {1n + edge} 0 {1.3 * period} 0 {1.3 * period + edge} {vddd})
Rrst rst_source rst_n 100

* input through 1 kohm
* Conversion n samples from (10n - 7.5) to (10n - 6) periods, so each level is set half a
* conversion earlier. Conversions 1 and 2 are dropped by the logic and run at VCM.
Vin vin_source 0 PWL(0 {warm}
+ {15 * period} {warm} {15 * period + edge} {input_1}
+ {25 * period} {input_1} {25 * period + edge} {input_2}
+ {35 * period} {input_2} {35 * period + edge} {input_3}
+ {45 * period} {input_3} {45 * period + edge} {input_4}
+ {55 * period} {input_4} {55 * period + edge} {input_5}
+ {65 * period} {input_5} {65 * period + edge} {input_6}
+ {75 * period} {input_6} {75 * period + edge} {input_7}
+ {85 * period} {input_7} {85 * period + edge} {input_8}
+ {95 * period} {input_8} {95 * period + edge} {input_9})
Rin vin_source vin 1k

