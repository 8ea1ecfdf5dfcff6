idle: disabled, static input, photocurrent iph in mA (off unless set); rail current and device stress after 80 ns
.include ip/soutx.spice
.include bench/lib/eam_load.spice
.include bench/lib/rails.spice
.include bench/lib/mid_code.spice
.include bench/lib/probes.spice

ven en 0 0
* static '0' behind 50 Ohm per side
vip inpe vbias2 dc -0.1
vin inne vbias2 dc 0.1
rip inpe inp 50
rin inne inn 50
xdut inp inn out1 out2 en t1_3 t1_2 t1_1 t1_0 t2_3 t2_2 t2_1 t2_0 iref vbias1 vbias2 vdd12 0 soutx
xload out1 out2 ctl eam_load
* the photocurrent ramps in, because the disabled operating point with 2 mA does not converge
* at every corner
.param iph = 0
vctl ctl 0 pwl(0 0 2n {iph})

.options method=gear reltol=1e-4
.save i(vdd) i(vb2) i(v12)
.control
tran 1n 100n
let rails = 1e6 * (abs(i(vdd)) + abs(i(vb2)) + abs(i(v12)))
meas tran current_ua avg rails from=80n to=100n
write idle.raw
.endc
.end
