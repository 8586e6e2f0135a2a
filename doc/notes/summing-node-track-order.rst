A beside AZ in the switch channel
=================================

The channel tracks were first in alphabetical order, which put the A track next to AZ. The
extracted core had 9.3 fF from A to AZ against 6.8 fF to AZ_B, and 2.8 fF from X to AZ. The
tracks of a channel half now run phases first, each beside its complement, then supplies and
references, then every signal between VSS guard tracks, and the met3 lines beside the array have
VSS lines between them. A dummy also had two stubs beside its gate stub where its switch has one,
which doubled its coupling to the complementary phase (A saw 0.82 fF from UA2 and 1.64 fF from
UA2_B). A dummy's ends now meet behind the gate and only one stub leaves it, and the U4 select
group is drawn as the mirror of the U2 group. A now sees 0.77 and 0.90 fF from AZ and AZ_B, and
1.41 and 1.61 fF from UA2 and UA2_B (extracted dac_core). The summing bench has not yet been run
on the extracted core.
A, X, B and the U plates have since left this channel for the switch row above the array (see
the note on the summing residue of the channel-routed core).
