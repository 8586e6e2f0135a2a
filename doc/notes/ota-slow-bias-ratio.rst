OTA slow bias left its range at slow_cold
=========================================

The first OTA took its slow leg from a 2 um device beside a 16 um reference and a 14 um fast
leg. The narrow-width shift of the threshold made the slow/fast ratio 1/10.6 at slow_cold,
outside the 1/5 to 1/10 range. Every leg is now built from the same 2/2 unit, which gives
1/7.9 at every corner.
