bloop: 1 mA current step into each follower output; response of the pair-base common mode
.include ip/soutx.spice
.include bench/lib/eam_load.spice
.include bench/lib/rails.spice
.include bench/lib/mid_code.spice

ven en 0 {vdd12}
vip inpe vbias2 dc -0.1
vin inne vbias2 dc 0.1
rip inpe inp 50
rin inne inn 50
xdut inp inn out1 out2 en t1_3 t1_2 t1_1 t1_0 t2_3 t2_2 t2_1 t2_0 iref vbias1 vbias2 vdd12 0 soutx
xload out1 out2 ctl eam_load
vctl ctl 0 2

* equal steps into both pair bases, 10 ps edge at 1 ns
ikick1 0 xdut.b1 pwl(0 0 1n 0 1.01n 1m)
ikick2 0 xdut.b2 pwl(0 0 1n 0 1.01n 1m)

.options method=gear reltol=1e-4
.save v(xdut.b1) v(xdut.b2)
.control
tran 2p 40n 0 5p
let bcm = (v(xdut.b1) + v(xdut.b2)) / 2
write bloop.raw bcm
.endc
.end
