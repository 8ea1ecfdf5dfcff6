enable: EN rises at 1.5 ns; PRBS7 from 6 to 26 ns and from 251.5 to 261.5 ns, balanced between
.include ip/soutx.spice
.include bench/lib/eam_load.spice
.include bench/lib/src_prbs7_40g_enable.spice
.include bench/lib/rails.spice
.include bench/lib/mid_code.spice

* EN from the 1.2 V domain, 50 ps edge behind 200 Ohm
vens ens 0 pwl(0 0 1.5n 0 1.55n {vdd12})
ren ens en 200
xsrc inp inn vbias2 src_prbs7_40g_enable
xdut inp inn out1 out2 en t1_3 t1_2 t1_1 t1_0 t2_3 t2_2 t2_1 t2_0 iref vbias1 vbias2 vdd12 0 soutx
xload out1 out2 ctl eam_load
* photocurrent ramps in while disabled: the disabled operating point with 2 mA in the junction
* does not converge at ss_hot
vctl ctl 0 pwl(0 0 1n 2)

.options method=gear reltol=1e-4
.save v(xload.kc) v(xload.ka) v(en) v(xdut.b1) v(xdut.b2)
.control
tran 1p 261.5n 0 50p
let vj = v(xload.kc) - v(xload.ka)
write enable.raw vj v(en)

* lowest pair-base common mode after EN against its level over the last 5 ns
let bcm = (v(xdut.b1) + v(xdut.b2)) / 2
meas tran bfinal avg bcm from=256.5n to=261.5n
meas tran blow min bcm from=1.5n to=261.5n
let b_dip_mv = 1000 * (bfinal - blow)
echo "b_dip_mv = $&b_dip_mv"
.endc
.end
