sar_ctrl stalls in the whole circuit at fast_hot
================================================

The nine-level runs give no EOC after reset at fast_hot (ff, 1.98 V, 105 C) in either mode, and
only one at ss, 1.62 V, 105 C in slow mode. Tracing a 3.6 us fast-mode run at fast_hot showed two
things. With a 2 ns maximum time step, the second flip-flop of the reset synchroniser failed to
take its stable high input at three clock edges in a row. With a 0.5 ns step the synchroniser
worked, but after the first conversion the ring ran a three-clock cycle instead of ten, so some
ring flip-flops stopped taking data and the NOR restarted bit 0. With the gear method and a 2 ns
step the ring ran one clock early and then irregularly. The clock buffer output was clean in every
case, with one edge each half period. sar_ctrl alone, with the same
netlist, corner and time step, converts and raises EOC on time, also behind the clkbuf_4 and a
1 ohm supply. In the 0.5 ns trace the second ring flip-flop missed a high input that had been
stable for 100 ns, which no real flip-flop does.

The same 3.6 us run with the truncation-error tolerance tightened from ngspice's default
(trtol = 7) to trtol = 1, at the 2 ns step, released the synchroniser on time, ran the ring with
a ten-clock period and raised EOC after the third conversion. So we take the stall to be a
numerical failure of the time-step control on the flip-flops' regenerative nodes, not a fault of
the circuit. The nine-level and current testbenches now set trtol = 1. Every nine-level run then
gives its codes at all three corners in both modes, and the tt figure moved from 1.13 to
0.71 LSB, so the default tolerance had also been corrupting the runs that did finish. Each
nine-level run now takes about 28 minutes instead of 12.
