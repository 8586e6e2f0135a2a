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

With sar_ctrl as its RTL (README, on how the testbenches simulate the logic) a nine-level run
took 11 to 12 minutes on the loaded machine, and the clean-clone CI took 29.6 minutes of wall
time and 155 CPU-minutes, over the 130 CPU-minutes of the plan. Cheaper settings were then tried
against the settings in use, each on a copy of the same run's deck, one ngspice run each:

.. list-table::
   :header-rows: 1
   :widths: 36 40 24

   * - Setting
     - Against the settings in use
     - Kept
   * - conversion_fast, 4 ns maximum step instead of 2 ns
     - same CPU time; code of level 186 at tt 188 instead of 189
     - no
   * - conversion_fast, reltol 2e-3 instead of 1e-3
     - 17 % less CPU time; three codes at tt and six at fast_hot moved by one
     - no
   * - offset, 2 ns maximum step instead of 1 ns
     - samples 2 to 4 moved by 1 to 4 mV (-6.5, -3.5, -0.5 against -2.5, -4.5, -2.5 mV)
     - no
   * - summing, 0.5 ns maximum step instead of 0.2 ns
     - row figure within 0.001 mV and each integration's residue within 0.005 mV at tt, slow_cold
       and fast_hot, about a third less time
     - yes

The run-time table of the README gives the CI run that followed.
