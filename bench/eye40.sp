eye40: 40 Gb/s PRBS7 eye across the junction, 2 mA photocurrent, trims at mid code
.include ip/soutx.spice
.include bench/lib/eam_load.spice
.include bench/lib/src_prbs7_40g.spice
.include bench/lib/rails.spice
.include bench/lib/mid_code.spice

ven en 0 {vdd12}
xsrc inp inn vbias2 src_prbs7_40g
xdut inp inn out1 out2 en t1_3 t1_2 t1_1 t1_0 t2_3 t2_2 t2_1 t2_0 iref vbias1 vbias2 vdd12 0 soutx
xload out1 out2 ctl eam_load
vctl ctl 0 2

.options method=gear reltol=1e-4
.save v(xload.kc) v(xload.ka) v(vbias1) v(vbias2) v(vdd12) i(vdd) i(vb2) i(v12)
.control
tran 0.5p 12.7n 0 1p
let vj = v(xload.kc) - v(xload.ka)
write eye40.raw vj
* power over the three measured PRBS7 periods
let supply = -1000 * (v(vbias1) * i(vdd) + v(vbias2) * i(vb2) + v(vdd12) * i(v12))
meas tran power_mw avg supply from=3.175n to=12.7n
.endc
.end
