Comparator offset sigma over budget
===================================

The first comparator showed 6.0 mV of offset sigma over 20 samples at tt against 5 mV. The pair
was W 4, L 0.5, and the latch PMOS (3/0.35) and release devices (1/0.35) added to it. The pair
is now W 8 and the latch devices have L 0.7, which gives 2.7 mV over 40 samples at tt.
