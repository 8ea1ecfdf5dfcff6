drift: junction drift over runs of 31 identical bits, 2 mA photocurrent
.include ip/soutx.spice
.include bench/lib/eam_load.spice
.include bench/lib/src_runs_40g.spice
.include bench/lib/rails.spice
.include bench/lib/mid_code.spice

ven en 0 {vdd12}
xsrc inp inn vbias2 src_runs_40g
xdut inp inn out1 out2 en t1_3 t1_2 t1_1 t1_0 t2_3 t2_2 t2_1 t2_0 iref vbias1 vbias2 vdd12 0 soutx
xload out1 out2 ctl eam_load
vctl ctl 0 2

.options method=gear reltol=1e-4
.save v(xload.kc) v(xload.ka)
.control
tran 0.5p 5.6n 0 1p
let vj = v(xload.kc) - v(xload.ka)
write drift.raw vj
.endc
.end
