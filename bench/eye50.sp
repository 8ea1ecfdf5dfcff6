eye50: 50 Gb/s PRBS7 eye across the junction, 2 mA photocurrent, trims at mid code
.include ip/soutx.spice
.include bench/lib/eam_load.spice
.include bench/lib/src_prbs7_50g.spice
.include bench/lib/rails.spice
.include bench/lib/mid_code.spice

ven en 0 {vdd12}
xsrc inp inn vbias2 src_prbs7_50g
xdut inp inn out1 out2 en t1_3 t1_2 t1_1 t1_0 t2_3 t2_2 t2_1 t2_0 iref vbias1 vbias2 vdd12 0 soutx
xload out1 out2 ctl eam_load
vctl ctl 0 2

.options method=gear reltol=1e-4
.save v(xload.kc) v(xload.ka)
.control
tran 0.4p 10.16n 0 0.8p
let vj = v(xload.kc) - v(xload.ka)
write eye50.raw vj
.endc
.end
