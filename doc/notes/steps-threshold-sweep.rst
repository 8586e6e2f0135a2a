Threshold sweep of the steps testbench
======================================

The steps testbench reads each switch's skew where the device crosses its threshold, so it needs
the threshold of every switch size at the levels of its source. Its first form found them with
a DC sweep of the gate of probe copies, 361 points from 0 to 1.8 V. ngspice solves the whole
netlist at every point of a DC sweep, so each point was an operating point of the whole
converter as well. At tt that cost little, but at fast_hot, with the phase_gen of commit
f7bfb9c, the operating point needed gmin stepping at every point and the run had not finished
after 27 minutes.

A ramp of the probes' gates inside the transient was tried next. Its criterion, the log of the
drain current, varied over ten decades in a few steps, and the time step collapsed: the run was
slower than the DC sweep.

The probes are now static. Each probe holds its gate 0.5 V past its source and its drain 0.1 V
away, and the deck reads the model's own threshold (vth of the BSIM4 instance) at the first
point of the transient. At fast_hot the lvt NMOS thresholds came out about 35 mV above those of
the constant-current criterion (0.1 uA per square), which moves a skew by a few picoseconds.
The deck now takes 7 to 9 minutes at each sign-off corner beside five other runs.
