First share of the halving row misses at tt
===========================================

The halving row holds the Vo-step error of seven shares to 0.2 LSB. On the extracted core pair
34 reaches 0.226 LSB at tt (0.196 for pair 12), while slow_cold gives 0.088 and fast_hot 0.113.
The schematic misses by more: 0.317 at tt and 0.569 at fast_hot. The error starts at the first
share, where |a1| comes out 1.5 to 1.8 mV short of a0 / 2 on both pairs. Each later share carries
half of the error before it and adds less than 0.05 LSB of its own. The pairs match within
0.006 fF and couple by 0.14 fF, which accounts for about 0.05 LSB. The likely cause is the channel
charge of the share gates at the high level of the first share, which the dummies do not cancel
there. This has not been traced device by device. The fix belongs to the share switches or their
dummies in the schematic, and the row stays at 0.2 LSB.
