S plates coupled to the phase lines along their stubs
=====================================================

In the first cut of the drawn core the S rows sat in the middle of each channel, and the rows
aligned their diffusions on the side away from the channel. A narrow S switch in the 8 um tall
PMOS row therefore ran its S stub up to 7 um beside its own gate stub at 0.14 um. Magic gave every
S plate 4 to 7 fF to the phase lines, and S2 saw 1.85 fF from RS against 1.69 fF from RS_B, which
is about 2 mV on S2 each time the reset opens. Each S row now lies beside its device row, the
diffusions are aligned on the channel side, and one lane joins the two S rows of a node. The
couplings fell to about 0.5 fF a line, balanced within 0.03 fF (extracted dac_core).
