* nine test levels, one a conversion after two dropped ones

* test levels, at code centres
.param lsb = {(vrefp - vrefn) / 256}
.param warm = {vcm}
.param lev128 = {vcm + (128 - 127.5) * lsb}
.param lev12 = {vcm + (12 - 127.5) * lsb}
.param lev244 = {vcm + (244 - 127.5) * lsb}
.param lev41 = {vcm + (41 - 127.5) * lsb}
.param lev215 = {vcm + (215 - 127.5) * lsb}
.param lev70 = {vcm + (70 - 127.5) * lsb}
.param lev186 = {vcm + (186 - 127.5) * lsb}
.param lev99 = {vcm + (99 - 127.5) * lsb}
.param lev157 = {vcm + (157 - 127.5) * lsb}

* reset, released between two clock edges
* RST_N starts high for a nanosecond, because the RTL's asynchronous reset acts on its falling edge.
Vrst rst_source 0 PWL(0 {vddd} 1n {vddd} {1n + edge} 0 {1.3 * period} 0 {1.3 * period + edge} {vddd})
Rrst rst_source rst_n 100

* input through 1 kohm
* Conversion n samples from (10n - 7.5) to (10n - 6) periods, so each level is set half a
* conversion earlier. Conversions 1 and 2 are dropped by the logic and run at VCM.
Vin vin_source 0 PWL(0 {warm}
+ {15 * period} {warm} {15 * period + edge} {lev128}
+ {25 * period} {lev128} {25 * period + edge} {lev12}
+ {35 * period} {lev12} {35 * period + edge} {lev244}
+ {45 * period} {lev244} {45 * period + edge} {lev41}
+ {55 * period} {lev41} {55 * period + edge} {lev215}
+ {65 * period} {lev215} {65 * period + edge} {lev70}
+ {75 * period} {lev70} {75 * period + edge} {lev186}
+ {85 * period} {lev186} {85 * period + edge} {lev99}
+ {95 * period} {lev99} {95 * period + edge} {lev157})
Rin vin_source vin 1k

