First share of the halving row missed at tt
===========================================

The halving row holds the Vo-step error of seven shares to 0.2 LSB. With both switch types in
each share gate it missed at tt on every form of the core, while the other two corners held:

.. list-table:: Worst step of pair 12 / pair 34, in LSB (``signoff sim signoff/dac_core.toml halving``)
   :header-rows: 1

   * - Core
     - tt
     - slow_cold
     - fast_hot
   * - schematic
     - 0.317
     - (not recorded)
     - 0.569
   * - first drawn core (channel-routed)
     - 0.226
     - 0.088
     - 0.113
   * - switch row above the array
     - 0.209 / 0.278
     - 0.036 / 0.128
     - 0.152 / 0.118

The error starts at the first share, where |a1| came out 1.6 mV (pair 12) and 2.2 mV (pair 34)
short of a0 / 2 at tt on the extracted core, and each later share carried half of it. Raising
reltol to 1e-4 and to 1e-5 with tighter absolute tolerances moved the figures by less than
0.001 LSB, so it is not a numerical error.

Cause
-----

A probe of the extracted core at tt read the plates of pair 34 through the first period: after
the reset S3 held 0.4017 V and S4 0.8995 V, whose mean is 0.6506 V, but while the gate was
closed both read 0.6532 V. The charge came from the switches' channels. In the idle state every
dummy of the share gate is on, and its channel charge follows the level of its own plate. For
pair 34 the PMOS dummy on S3 sits at 0.4 V, at threshold, while the one on S4 at 0.9 V is well
on; for pair 12 the NMOS dummies behave the same way near 1.4 V. That channel charge is not
linear in the level, so it does not average out when the plates meet, and the main device of
the other type forms its channel at the shared level. Every share therefore added a little
charge in proportion to the difference between the plates, which is largest at the first share.

Fix
---

Each pair now shares through the one switch type that is well on over its whole range: the
NMOS for S3 and S4 (0.4 to 0.9 V), the PMOS for S1 and S2 (0.9 to 1.4 V). The other type and its
dummies stay in the rows with their gates on the rail that holds them off, so the drawn rows,
lanes and junction loads of both plates of a pair are unchanged.

On the schematic with the other type removed, tt gave 0.193 LSB and slow_cold 0.176, but
fast_hot 0.634: there the error grows share by share, because the S2 reset leaves S2 4.9 mV
above VCM at fast_hot (S4 2.2 mV below), and a share carries half of that each time. The
extracted core does not show that reset error; its phase lines are slower than the testbench's
ideal 0.5 ns edges through 100 ohm.

The extracted core with this fix (``signoff run signoff/dac_core.toml``) gave 0.159 / 0.124 LSB
at tt, 0.079 / 0.029 at slow_cold and 0.168 / 0.121 at fast_hot.

The S2 reset at the low supply
------------------------------

The crossing runs (doc/crossings.rst) then found pair 12 at 0.226 LSB at ff, 1.62 V, 105 C,
again at the first share and decaying after it. The same mechanism is at work in the S2 reset:
its NMOS dummy (on whenever RS is low) and the copy of that dummy on S1 have their gates at VDDA,
so at 1.62 V their channel charge vanishes as the plate rises from 0.9 to 1.4 V. The reset NMOS
sets their size, so the reset NMOS and its copy on S1 came down from W of 4 to a smaller W, with
dummies at half of it. The reset NMOS must still take S2 from 1.4 V to VCM in the first reset at
slow_cold. Halving row on the extracted core, pair 12 / pair 34 in LSB
(``signoff sim signoff/oneoff/sar_adc_oneoff.toml halving``):

.. list-table::
   :header-rows: 1

   * - Reset NMOS
     - tt
     - slow_cold
     - fast_hot
     - ff, 1.62 V, 105 C
     - ss, 1.62 V, 105 C, low R and C
     - ff, 1.98 V, -40 C, high R and C
   * - W = 4
     - 0.159 / 0.124
     - 0.079 / 0.029
     - 0.168 / 0.121
     - 0.226 / 0.100
     - 0.139 / 0.079
     - 0.165 / 0.131
   * - PMOS alone
     - 0.806 / 0.131
     - 3.61 / 0.028
     - 0.138 / 0.105
     - 0.115 / 0.096
     - 0.882 / 0.084
     - 0.622 / 0.142
   * - W = 2
     - 0.041 / 0.125
     - 0.326 / 0.029
     - 0.030 / 0.114
     - 0.094 / 0.098
     - 0.051 / 0.079
     - 0.062 / 0.135
   * - W = 3
     - 0.108 / 0.125
     - 0.143 / 0.029
     - 0.046 / 0.116
     - 0.166 / 0.100
     - 0.076 / 0.079
     - 0.066 / 0.133

The first three figures of the W = 4 row are from the run before the UV dummies went from 0.52
to 0.525 um, which do not touch the S plates. With W of 2 and with the PMOS alone, S2 was left above VCM after the first reset at slow_cold
(a1 2.4 mV long with W of 2). W of 3 holds the row at every corner with at least 0.034 LSB to
spare, the least at ff, 1.62 V, 105 C. A reset NMOS whose dummies carry no charge at the top of
the range, for example one with a boosted gate, would take the rest of this error off.
