S2 reset injected 0.5 fC into Cint
==================================

The S2 reset opens while U2 still sits on A, so its injected charge goes straight into Cint. The
first transmission gate (NMOS 3/0.35) left -0.50 fC. A 4/0.5 NMOS balances the PMOS side and
brings it to +0.008 fC, and the wider device also settles the first reset faster at slow_cold.

That sizing was made when the reset opened with U2 still on A. phase_gen now opens RS only after
the U plate has left A, so the reset charge stays on S2 and the next share halves it (see the
note on the summing-node residue).
