Summing residue of the channel-routed core
==========================================

In the first drawn core every switch sat in the rows below the array, and every net had a
full-length track in their channel. X, A, B and T ran there beside the phase lines and reached
the array through met3 bundles down its sides. Magic gave X 62 fF, with 0.45 fF from AZ against
0.14 fF from AZ_B and 2.2 fF from T, and A 112 fF. The summing testbench on the extracted core
moved Vo by +8.2 mV on every integration at tt, against -0.01 mV on the schematic. Charge that
reaches X between the end of auto-zero and an integration moves A by -dq/Caz, and every U plate
that then moves from VSUM to A carries that error into Cint. Moving the X couplings of that
netlist to VSS took 3.3 mV off the figure, and moving there every coupling between two signal
nets, apart from those across Caz and Cint, took it to 0.2 mV.

Fix
---

The switches on A, X, B and the U plates now sit in one NMOS row above the array, and only the
S switches, the flip and input gates and the T gates stay in the rows below. Caz fills the top
row of the array and Cls its east column, so the X and A plates and the B riser reach short
met2 buses between the array and the switch row, each between VSS guards at 1.2 um pitch. The
U plates rise beside the array to the same buses. In that row the A, X, B and U ends leave each
device from the far end of its contact column and drop to the buses, while the gates and VSUM
go up into the row's own channel. These nets therefore never run beside a gate stub or cross a
phase track. Two smaller couplings showed up on the way. The lowest phase track passed over the
A contacts of the row (A saw 0.054 fF from AZ against 0.015 fF from AZ_B), so a VSS track now
lies under the phases. A dummy's met1 strap crossed its poly end (0.041 fF from UA2_B against
0.009 fF from UA2), so a dummy on a dropped net now gets a drop at each end instead.

The extracted wiring, from ``signoff extract signoff/dac_core.toml dac_core``, in fF:

.. list-table::
   :header-rows: 1

   * - Node
     - Channel-routed core
     - Switch row above the array
   * - X
     - 62
     - 14.4
   * - A
     - 112
     - 37.7
   * - B
     - 67
     - 18.9
   * - T
     - 116
     - 60.8
   * - F
     - 99.5
     - 58.0
   * - U2, U4
     - 55, 53
     - 13.8, 13.5
   * - S1 to S4
     - 52.6 to 53.0
     - 48.2 to 48.6

Every phase now couples less than 0.014 fF onto A, X and B. On A each phase matches its
complement within 0.002 fF, and X sees 0.007 fF from AZ, whose switch has no dummy. T still has
its tracks in the lower channel, where it sees 1.14 and 1.35 fF from AZ and AZ_B and 1.95 and
2.12 fF from RF and RF_B. Moving the T couplings of the netlist to VSS changed the summing
figure by 0.01 mV.

Share and reset lines
---------------------

With the signal nodes clean, the summing testbench still gave +0.65 mV at tt and +2.0 mV at
fast_hot on the extracted core, against -0.09 and -0.03 mV on the schematic (testbench at
reltol = 1e-4 with the phase-line estimates of sar_adc.spice, share dummies 0.5 and 1 um, UV
dummies 0.49 um). Taking capacitance out of that extracted netlist showed where it came from.
Without the phase-to-VSS capacitance of SH and SH_B the tt figure fell to +0.25 mV, while the
same for RS, or for AZ and RF, changed it by less than 0.02 mV. The SH lines carried 77 fF,
because the halves of each channel joined at its far west end and the two channels at the far
east end. The likely mechanism is that the slower SH edge lets part of the share gates' charge
arrive after the testbench has read the S plate, but this was not traced. The share and reset
phases now join beside the S3 and S4 lanes, which took SH from 77 to 46 fF and RS from 73 to
45 fF.

The summing testbench now gives, in mV (``signoff sim`` of the summing bench with dac_core
taken from build/gds/dac_core.gds at parasitics = "c", against the schematic run of the same
netlists, UV dummies 0.48 um):

.. list-table::
   :header-rows: 1

   * - Corner
     - Extracted core
     - Schematic
   * - tt
     - +0.234
     - -0.060
   * - slow_cold
     - +0.070
     - -0.037
   * - fast_hot
     - +0.562
     - +0.013

Note that the extracted runs still carry the wire-load estimates of sar_adc.spice on top of the
extraction. The extracted core stays 0.29 mV above the schematic at tt, 0.11 mV at slow_cold
and 0.55 mV at fast_hot. A settles 1.12 mV above VSUM after auto-zero at tt, against 0.98 mV
on the schematic. Taking the SMP, RS and SH capacitance out together gave the same tt figure as
SH alone, so what is left has not been traced yet.

Trim of the UV dummies on the extracted core
--------------------------------------------

The UV dummies set how much charge each U plate brings back from VSUM, so their width moves the
figure at every corner in the same direction, by about -0.2 mV for 0.02 um. The runs below are
the summing testbench on the extracted core (``signoff sim signoff/sar_adc.toml summing``), in
mV, the worse of the two units. The last two rows have the share gates of one switch type
(note on the first share of the halving row).

.. list-table::
   :header-rows: 1

   * - UV dummies
     - tt
     - slow_cold
     - fast_hot
   * - 0.48 um
     - +0.216
     - +0.073
     - +0.641
   * - 0.50 um
     - +0.057
     - -0.092
     - +0.425
   * - 0.52 um
     - -0.125
     - -0.177
     - +0.210
   * - 0.54 um
     - -0.288
     - -0.322
     - -0.010
   * - 0.52 um, share gates of one type
     - -0.128
     - -0.158
     - +0.206
   * - 0.525 um, share gates of one type
     - -0.145
     - -0.182
     - +0.153

The figure spreads by about 0.35 mV from slow_cold to fast_hot at any width, against a window of
0.4 mV, so the width leaves little room: 0.525 um holds the row at the three corners with
0.018 mV to spare at slow_cold. The spread over the corners is what a later design step should
take down, for example with a dummy on the X switch and the UV dummies back at half size
(with the first phase order such a dummy made the tt figure worse on the schematic, and it
has not been tried since).
