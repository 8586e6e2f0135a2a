Summing residue at fast NMOS and slow PMOS
==========================================

The summing testbench (own row summing_residue, 0.2 mV per integration) was run once at the
skewed corners of signoff/oneoff/sar_adc_oneoff.toml, both at 1.62 V and 105 C, on the present
core (`signoff sim signoff/oneoff/sar_adc_oneoff.toml summing`, doc/crossings.rst):

- slow_nmos_fast_pmos_hot (sf): -0.020 mV (U4) and -0.020 mV (U2), every integration within
  -0.012 to -0.024 mV.
- fast_nmos_slow_pmos_hot (fs): +0.360 mV (U4) and +0.308 mV (U2), every integration within
  +0.30 to +0.39 mV.

At fs every integration adds nearly the same charge to Cint, whichever unit it uses, so the
residue is a constant offset per integration and not a share or settling error, which would
scale with the charge the unit carries (the references sit at VCM in this testbench).

Cause: not found yet. Only the NMOS select and rest switches and their NMOS dummies act on A
and the U plates during an integration, and the residue moves with the PMOS, so the candidates
are the devices whose PMOS part acts at the same edges: the OTA's PMOS input pair against its
auto-zeroed level, and the S-plate reset and share gates through the unit.

Fix: not made. The corner is a one-off one, not a sign-off corner; the miss stands in
signoff/pending (summing_residue_skewed) until the cause is found.
