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
netlist, corner and time step, converts and raises EOC on time. The cause is not found yet: a
numerical failure of the time step on the regenerative flip-flop nodes and a real interaction with
the clock buffer or supply in the whole circuit are both still open. Both rows stay on the
pending list until this is understood.
