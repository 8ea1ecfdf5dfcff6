stab: balanced input, 20 mV 5 ps differential kick, then a 1 mA common-mode step into the pair bases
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

* COMMON-MODE STEP
* 1 mA into each pair base at 4 ns with a 10 ps edge. The B-level loop takes about 18 ns to absorb
* it, so the late window opens 20 ns after the step.
ikick1 0 xdut.b1 pwl(0 0 4n 0 4.01n 1m)
ikick2 0 xdut.b2 pwl(0 0 4n 0 4.01n 1m)

.options method=gear reltol=1e-4
.save v(xload.kc) v(xload.ka) v(xdut.b1) v(xdut.b2)
.control
tran 0.5p 34n 0 2p
let vj = v(xload.kc) - v(xload.ka)
let bcm = (v(xdut.b1) + v(xdut.b2)) / 2

* differential kick, 1 to 3 ns after
meas tran vjmax max vj from=1.5n to=3.5n
meas tran vjmin min vj from=1.5n to=3.5n
let ring_mv = 1000 * (vjmax - vjmin)

* common-mode step, 1 to 3 ns after
meas tran cmmax max vj from=5n to=7n
meas tran cmmin min vj from=5n to=7n
let ring_cm_mv = 1000 * (cmmax - cmmin)

* both, once the loop has settled
meas tran latemax max vj from=24n to=34n
meas tran latemin min vj from=24n to=34n
meas tran bmax max bcm from=24n to=34n
meas tran bmin min bcm from=24n to=34n
let ring_late_mv = 1000 * (latemax - latemin)
let bcm_late_mv = 1000 * (bmax - bmin)

echo "ring_mv = $&ring_mv"
echo "ring_cm_mv = $&ring_cm_mv"
echo "ring_late_mv = $&ring_late_mv"
echo "bcm_late_mv = $&bcm_late_mv"
.endc
.end
