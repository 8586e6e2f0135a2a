.subckt dac_core S1 S2 S3 S4 VSS
Cw0 S1 VSS ten
Cw1 S2 VSS 1f
Cw2 S3 VSS 1f
Cw3 S4 VSS 1f
.ends dac_core
