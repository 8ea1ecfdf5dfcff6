enable_data: PRBS7 throughout from a balanced operating point, EN rising at 1.5 ns from the settled disabled state (off = 0) or after the settled IP is disabled at 1 ns for off ns, until 253.5 ns after EN
.include ip/soutx.spice
.include bench/lib/eam_load.spice
.include bench/lib/src_prbs7_40g_repeat.spice
.include bench/lib/rails.spice
.include bench/lib/mid_code.spice

* SEQUENCE
.param off=0
.param rise={off > 0 ? off * 1n + 1n : 1.5n}
.param en0={off > 0 ? vdd12 : 0}
* EN from the 1.2 V domain, 50 ps edge behind 200 Ohm
vens ens 0 pwl(0 {en0} 1n {en0} 1.05n 0 {rise} 0 {rise + 50p} {vdd12})
ren ens en 200
xsrc inp inn vbias2 src_prbs7_40g_repeat
xdut inp inn out1 out2 en t1_3 t1_2 t1_1 t1_0 t2_3 t2_2 t2_1 t2_0 iref vbias1 vbias2 vdd12 0 soutx
xload out1 out2 ctl eam_load
* from the disabled state the photocurrent ramps in, because the disabled operating point with
* 2 mA in the junction does not converge at ss_hot
vctl ctl 0 pwl(0 {off > 0 ? 2 : 0} 1n 2)

.options method=gear reltol=1e-4
.tran 1p {rise + 253.5n} 0 50p
.save v(xload.kc) v(xload.ka) v(en)
.control
run
let vj = v(xload.kc) - v(xload.ka)
write enable_data.raw vj v(en)
.endc
.end
