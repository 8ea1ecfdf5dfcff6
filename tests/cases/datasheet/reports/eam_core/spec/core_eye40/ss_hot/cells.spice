* The cells of bench core_eye40
* eam_core, extracted by Magic
.subckt eam_core out1 out2 b1 b2
.ends eam_core
