blevel: operating point of the B-level loop; pair-base common mode against VBIAS2 - 0.45 V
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

.control
op
let b_offset_mv = 1000 * ((v(xdut.b1) + v(xdut.b2)) / 2 - v(vbias2) + 0.45)
let tail_ma = 1000 * @n.xdut.xin.xmt.nsg13_lv_nmos[ids]
echo "b_offset_mv = $&b_offset_mv"
echo "tail_ma = $&tail_ma"
.endc
.end
