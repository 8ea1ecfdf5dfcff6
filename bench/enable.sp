enable: EN rises after 7.3 ns with PRBS7 running; time until the junction eye has settled
.include ip/soutx.spice
.include bench/lib/eam_load.spice
.include bench/lib/src_prbs7_40g_long.spice
.include bench/lib/rails.spice
.include bench/lib/mid_code.spice

* EN from the 1.2 V domain, 50 ps edge behind 100 Ohm
vens ens 0 pwl(0 0 7.3n 0 7.35n {vdd12})
ren ens en 100
xsrc inp inn vbias2 src_prbs7_40g_long
xdut inp inn out1 out2 en t1_3 t1_2 t1_1 t1_0 t2_3 t2_2 t2_1 t2_0 iref vbias1 vbias2 vdd12 0 soutx
xload out1 out2 ctl eam_load
* photocurrent ramps in while disabled: the disabled operating point with 2 mA in the junction
* does not converge at ss_hot
vctl ctl 0 pwl(0 0 2n 2)

.options method=gear reltol=1e-4
.save v(xload.kc) v(xload.ka) v(en) v(xdut.b1) v(xdut.b2)
.control
tran 1p 32.3n 0 2p
let vj = v(xload.kc) - v(xload.ka)
write enable.raw vj v(en)

* lowest pair-base common mode after EN against its level over the last 5 ns; a B that is
* still coming down from above at the end only makes the figure larger
let bcm = (v(xdut.b1) + v(xdut.b2)) / 2
meas tran bfinal avg bcm from=27.3n to=32.3n
meas tran blow min bcm from=7.3n to=32.3n
let b_dip_mv = 1000 * (bfinal - blow)
echo "b_dip_mv = $&b_dip_mv"
.endc
.end
