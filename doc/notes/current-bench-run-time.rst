Current testbench over its time limit
=====================================

The current testbench keeps sar_ctrl as its synthesised transistors, so the supply current
includes the logic. It ran three conversions in fast mode, then a second reset and three
conversions in slow mode, 67 clock periods in all. On the loaded 8-core machine it took
15.9 CPU-minutes at tt (signoff sim, schematic), over the 15-minute limit of a single run.
The cost follows the clock edges rather than the time step: a 20 ns maximum step in slow mode
instead of 10 ns saved 3 %.

The testbench now changes FAST and CLK together right after the first fast conversion with
EOC, as the datasheet allows, and averages the slow-mode current over the next conversion with
EOC. That is 53 periods in all, and the run took 13.9 CPU-minutes. The averaged conversion
starts on the slow bias at its sampling, so it still holds the OTA's settling to that bias.
The slow-mode figure rose from 15.7 to 16.1 uA (VDDA 9.4 to 9.8 uA) with the same netlists,
which errs on the safe side of the current rows. Both codes stay within one code of 138.

With the model testbench in CI the current testbench ran beside its three runs, which use two
ngspice runs each for a while, and it was stopped at its 15-minute limit. The locked rows set the
order in which signoff starts the runs, so the current testbench cannot be moved ahead of them.
Its limit was raised to 20 minutes, and it took 15.4 minutes in the next clean-clone run. In a
later run the whole machine ran about a third slower, the current testbench took 18.9 minutes and
the model testbench was stopped at its 15-minute limit at every corner, so both now have 25
minutes. The plan's 15 minutes a run is missed, and the pending row ci_cpu_budget says so.
