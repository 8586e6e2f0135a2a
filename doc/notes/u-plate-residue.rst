Residue of -3.3 mV per integration from the U selects
=====================================================

With dummies on A only, the summing-node residue was -3.3 mV per integration at tt. The UA
switch draws its channel charge from A when it closes and leaves half of it on the U plate,
which then goes to VSUM when UV closes, so the dummy on A cannot cancel it. Half-size dummies on
U2 and U4, clocked by UA2_B and UA4_B, brought it below 0.06 mV in the block testbench.
