* The cells of bench powerup_sequence
* eam_core, extracted by the project
* eam_core
.subckt eam_core out1 out2 b1 b2
.ends eam_core
* inbuf
.subckt inbuf inp inn outp outn
.ends inbuf
