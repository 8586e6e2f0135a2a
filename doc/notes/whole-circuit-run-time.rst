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
   * - offset sample 1, bypass of converged devices (bypass=1)
     - 20 % less CPU time; Vo at the D7 decisions moved by up to 0.21 mV and one time point did
       not converge
     - no

The CI runs after that still took 126 to 155 CPU-minutes. Most of a whole-circuit run goes into
evaluating its transistors at each time point, about 790 in the RTL form, and about 640 of them
are kit cells (404 in phase_gen, 224 in the loads and buffers around the RTL). About 85 % of the
time points fall in the 10 ns after each clock edge, where the logic switches, so the maximum
step hardly matters outside slow mode and the settling testbench. Eight runs at once also take
about 1.6 times the
CPU time of one run alone on this machine (copies of one offset sample took 58 s alone and 95 s
each with eight at once).

ngspice's floor on the charge tolerance (chgtol, 1e-14 C by default) sets the truncation-error
tolerance of the kit cells' small node charges. Raising it was tried on conversion_fast at tt and
fast_hot, this time against a tight reference run (reltol 2e-4, chgtol 2e-15, 1 ns maximum step),
with Vo compared at the end of every half clock after the two dropped conversions:

.. list-table::
   :header-rows: 1
   :widths: 26 24 25 25

   * - Setting
     - CPU time, tt alone
     - tt against the reference
     - fast_hot against the reference
   * - reference
     - 2000 s
     - codes 129 12 247 42 217 71 188 101 159
     - codes 131 14 248 43 219 72 190 102 159
   * - settings in use (chgtol 1e-14)
     - 770 s
     - level 186 gives 189, Vo within 0.28 mV
     - same codes, Vo within 0.16 mV
   * - chgtol 3e-14
     - 516 s
     - same codes, Vo within 0.49 mV
     - level 12 gives 13, Vo apart by 6.6 mV after it
   * - chgtol 5e-14
     - 423 s
     - levels 12, 186 and 215 move, Vo apart by 5.3 mV
     - levels 12, 244, 70 and 99 move

None of them was kept, because each moves a code at one of the two corners. The settings in use
miss the reference by one code at tt as well: level 186 sits within a fraction of a millivolt of
a decision there, and its row figure is 0.70 LSB against 0.73 LSB for the reference. The CPU
budget stays open (pending row ci_cpu_budget).

The run-time table of the README gives the CI run that followed.

With the model testbench
------------------------

The model testbench runs the transistor nine levels itself at each corner, with its block runs
(integrator steps, comparator, OTA noise) two ngspice runs at a time beside them. It took 12.2 to
12.7 minutes a corner in CI. The first clean-clone run with it took 207 CPU-minutes and
32.3 minutes, and the current testbench, which then ran beside the three model runs, was stopped
at its 15-minute limit. With 20 minutes for the current testbench the next run passed in 205
CPU-minutes and 32.9 minutes, the current testbench taking 15.4 minutes (README, run time). A
run of the next commit, with documents changed only, took 204 CPU-minutes and 35.9 minutes and
gave the same figures. In the run after that every testbench took a quarter to a third longer
than before with the same decks (current 18.9 minutes, settling 10.8, summing 6.0 to 6.4), and
the model testbench was stopped at its 15-minute limit at all three corners, so the current and
model testbenches now have 25 minutes each.

The comparator run of the model testbench was cut from a 120-clock ramp at a 0.05 ns step to
60 clocks at 0.1 ns, which took it from about 2 minutes to under one, and moved the comparator's
offset from 0.13 to 0.00 mV (within the 0.27 mV of its ramp) and its preamp gain by 0.6 %.

signoff runs the rows in the order of the locked limits, so the model runs start after the
whole-circuit runs and set the end of the run. A count of the same runs with their measured
times and a machine that slows each run by up to 1.6 times when eight share it gave 32.8
minutes at eight runs at a time and 34 to 39 minutes at seven to five, with less CPU time, so
neither the wall time nor the CPU time of the plan is met by the number of runs at a time alone.

The model's nine codes at tt (12 42 71 101 128 159 188 217 247) match the transistor run of the
same CI run except at level 128, where the transistors give 129. The tight reference run above,
made on the core with the 1.0 um S4 dummy, also gave 129 there.
The nine levels inside conversion_fast
--------------------------------------

When the model testbench was merged into conversion_fast, the nine levels moved from a plain
deck that signoff assembles into a deck that benches/conversion_fast.py assembles itself. In the
clean-clone run of 4fdb5a4 the nine levels in the command reached the 25-minute limit at every
corner, where the plain deck had taken 13 to 14 minutes a corner in the run of 188d6ef.

The command is not the cause. A copy of the command's assembled tt deck from that run and the
plain deck (nine_levels_fast of the one-off configuration, through signoff sim) were run side by
side with one other run on the machine: 13.6 and 13.3 minutes. The machine itself had become
slower: the offset deck, unchanged since 188d6ef, took 1.8 to 3.3 minutes a sample in the run of
188d6ef and 3.3 to 5.0 in the run of 4fdb5a4. In that run, too, the three commands each ran two
ngspice at once, so eleven runs shared eight cores for the first quarter of an hour.

A full machine
--------------

One deck of 33.5 clock periods (two dropped conversions and one conversion at tt) was run as one,
four and eight copies at once on the idle machine: 173 s alone, 242 to 247 s each with four, and
306 to 309 s each with eight. Eight runs at once thus do the work of 4.5 runs alone, and four
runs that of 2.8. A check runs about 190 minutes of such work (each run's time alone, from runs
on this machine on this day), so the machine is full for most of it whatever the number of runs
at a time, and each run takes 1.4 to 1.8 times its time alone, more once commands add runs of
their own.

A count of the check's runs with those times and that slowing (each run's time alone, signoff
starting the runs in the order of the locked rows, each command run taking a share of the
machine) gave, with eight runs at a time, conversion_fast 27 to 30 minutes against 25, and the
slow-mode nine levels 17 against 15; the clean-clone run of 4fdb5a4 stopped conversion_fast
at its limit and took 14.8 minutes for two of the slow-mode runs. With
three runs at a time, the slow-mode nine levels as two decks beside each other and
conversion_fast as before, it gave conversion_fast 16 minutes, the slow-mode nine levels 10,
current 12 and an offset sample 2, with about 60 minutes of wall time for the sign-off of
sar_adc. `make check` therefore runs signoff with three runs at a time (fewer on a machine with
fewer cores), and conversion_slow is a command that runs the first five levels and the last four
as two decks beside each other, each after two dropped conversions of its own. One `signoff sim`
of it at tt took 9.4 minutes with five runs on the machine and gave the same nine codes as the
one-deck run at tt of the same day (0.81 LSB).

What else was tried on the same 33.5-period deck or on the steps deck, and not kept:

- The run makes 11711 accepted and 4667 rejected time points and 69341 Newton iterations;
  device evaluation takes 76 % of its time. About 200 time points fall in the 5 to 10 ns after
  each clock edge, as the kit cells of phase_gen switch one after another, against about 100
  in the rest of the period.
- method=gear took 28 % longer; itl4=40 changed nothing.
- KLU on the steps deck gave the same figures within 0.013 mV and took 4 to 8 % less time.
- Without its threshold probes the steps deck took 8 % less time.
- reltol 1e-3 on the steps deck took half the time, but moved the kept reset levels by up to
  0.29 mV and the chain fit's residual from 0.02 to 0.14 mV; 3e-4 took 30 % less and moved them
  by up to 0.39 mV.

The nine levels at tt with the withdrawn phase_gen (doc/notes/phase-order.rst), run through signoff
sim while up to nine other runs shared the machine, took 20.0 minutes, against 13.3 minutes for the
present phase_gen with two other runs. The two were not run under the same load, so the share of
the extra cells in that difference is not known.

The clean-clone run of 7dca462 with three runs at a time took 73.7 minutes of wall time and 241
CPU-minutes, every run inside its limit: conversion_fast 13.8 to 15.0 minutes, the slow-mode
nine levels 10.2 to 10.7, current 14.7, an offset sample 2.1 to 2.4 (README, run time).
