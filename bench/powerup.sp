powerup: rails and IREF ramp from zero in 100 ns with EN tied high; input '0', then '1' at 300 ns
.include ip/soutx.spice
.include bench/lib/eam_load.spice

vdd vbias1 0 pwl(0 0 100n {vdd})
vb2 vbias2 0 pwl(0 0 100n {vbias2})
v12 vdd12 0 pwl(0 0 100n {vdd12})
iref vdd12 iref pwl(0 0 100n 50u)
vt13 t1_3 0 pwl(0 0 100n {vdd12})
vt12 t1_2 0 0
vt11 t1_1 0 0
vt10 t1_0 0 0
vt23 t2_3 0 pwl(0 0 100n {vdd12})
vt22 t2_2 0 0
vt21 t2_1 0 0
vt20 t2_0 0 0

vip inpe vbias2 pwl(0 -0.1 300n -0.1 300.01n 0.1)
vin inne vbias2 pwl(0 0.1 300n 0.1 300.01n -0.1)
rip inpe inp 50
rin inne inn 50
xdut inp inn out1 out2 vdd12 t1_3 t1_2 t1_1 t1_0 t2_3 t2_2 t2_1 t2_0 iref vbias1 vbias2 vdd12 0 soutx
xload out1 out2 ctl eam_load
vctl ctl 0 2

.options method=gear reltol=1e-4
.save v(xload.kc) v(xload.ka)
.control
tran 1n 310n 0 1n
let vj = v(xload.kc) - v(xload.ka)
meas tran vj_before find vj at=299n
meas tran vj_after find vj at=302n
let step_v = vj_after - vj_before
echo "step_v = $&step_v"
.endc
.end
