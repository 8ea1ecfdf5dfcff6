stab: balanced input, 20 mV 5 ps differential kick; ringing at the junction 1 to 3 ns later
.include ip/soutx.spice
.include bench/lib/eam_load.spice
.include bench/lib/rails.spice
.include bench/lib/mid_code.spice

ven en 0 {vdd12}
vip inpe vbias2 pwl(0 0 0.5n 0 0.501n 0.01 0.506n 0.01 0.507n 0)
vin inne vbias2 pwl(0 0 0.5n 0 0.501n -0.01 0.506n -0.01 0.507n 0)
rip inpe inp 50
rin inne inn 50
xdut inp inn out1 out2 en t1_3 t1_2 t1_1 t1_0 t2_3 t2_2 t2_1 t2_0 iref vbias1 vbias2 vdd12 0 soutx
xload out1 out2 ctl eam_load
vctl ctl 0 2

.options method=gear reltol=1e-4
.save v(xload.kc) v(xload.ka)
.control
tran 0.5p 3.6n 0 1p
let vj = v(xload.kc) - v(xload.ka)
meas tran vjmax max vj from=1.5n to=3.5n
meas tran vjmin min vj from=1.5n to=3.5n
let ring_mv = 1000 * (vjmax - vjmin)
echo "ring_mv = $&ring_mv"
.endc
.end
