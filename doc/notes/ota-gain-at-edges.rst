OTA gain fell at the output extremes
====================================

With L of 1 in the PMOS mirror the output source had too little output resistance, so the gain
was 70.6 dB at VCM and 55 dB at 1.4 V at ff, 1.62 V, 105 C. L of 2 at twice the width adds
5.7 dB and costs no crossover.
