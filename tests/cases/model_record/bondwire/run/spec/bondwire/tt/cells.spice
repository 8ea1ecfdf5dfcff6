* The cells of bench bondwire
* eam_core, extracted by the project
* eam_core
.subckt eam_core out1 out2
.ends eam_core
* inbuf
.subckt inbuf inp inn
.ends inbuf
* predrv
.subckt predrv a b
.ends predrv
* bias
.subckt bias nb
.ends bias
