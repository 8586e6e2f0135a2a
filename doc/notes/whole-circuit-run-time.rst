Whole-circuit runs over their time limit
========================================

The first nine-level runs took 23 minutes at tt alone and ran past their 30-minute limit at
slow_cold and fast_hot when eight runs shared the machine. Nearly all of the time goes into
about 1400 transistors of logic, evaluated at every time point. Three changes brought a
whole-circuit conversion to about a minute: KLU as the matrix solver (a third less time,
identical waveforms), a 2 ns maximum time step in fast mode and 10 ns in slow mode (the 0.5 ns
step cost 1.5 times as much and moved Vo by 0.1 mV after three conversions at tt), and two
dropped conversions after reset instead of four. The tighter truncation-error tolerance that
the flip-flops need (see the note on the logic stall at fast_hot) then took back most of that
gain: a nine-level run takes about 28 minutes with eight runs sharing the machine.
