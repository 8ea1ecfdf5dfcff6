blevel: operating point of the B-level loop, the tail and sink currents at mid code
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

* B LEVEL
let b_offset_mv = 1000 * ((v(xdut.b1) + v(xdut.b2)) / 2 - v(vbias2) + 0.45)
let ref_offset_mv = 1000 * (v(xdut.xbias.ref) - v(vbias2) + 0.45)
let tail_ma = 1000 * @n.xdut.xin.xmt.nsg13_lv_nmos[ids]
let header_mv = 1000 * (v(vbias1) - v(xdut.hdr))
let vci_v = v(xdut.vci) - v(vbias2)
echo "b_offset_mv = $&b_offset_mv"
echo "ref_offset_mv = $&ref_offset_mv"
echo "tail_ma = $&tail_ma"
echo "header_mv = $&header_mv"
echo "vci_above_vbias2_v = $&vci_v"

* MIRRORS
* error of each current against its design value at mid code, in percent
let core = @n.xdut.xcore.xmt.nsg13_lv_nmos[ids]
let dac1 = @n.xdut.xcore.xdac1.xmu3.nsg13_lv_nmos[ids] + @n.xdut.xcore.xdac1.xmu2.nsg13_lv_nmos[ids] + @n.xdut.xcore.xdac1.xmu1.nsg13_lv_nmos[ids] + @n.xdut.xcore.xdac1.xmu0.nsg13_lv_nmos[ids]
let dac2 = @n.xdut.xcore.xdac2.xmu3.nsg13_lv_nmos[ids] + @n.xdut.xcore.xdac2.xmu2.nsg13_lv_nmos[ids] + @n.xdut.xcore.xdac2.xmu1.nsg13_lv_nmos[ids] + @n.xdut.xcore.xdac2.xmu0.nsg13_lv_nmos[ids]
let sinkp = @n.xdut.xpre.xmsp.nsg13_lv_nmos[ids]
let sinkn = @n.xdut.xpre.xmsn.nsg13_lv_nmos[ids]
let core_err_pct = 100 * (core / 9m - 1)
let dac1_err_pct = 100 * (dac1 / 0.8m - 1)
let dac2_err_pct = 100 * (dac2 / 3.2m - 1)
let sinkp_err_pct = 100 * (sinkp / 4m - 1)
let sinkn_err_pct = 100 * (sinkn / 4m - 1)
let sink_err_pct = sinkp_err_pct
if abs(sinkn_err_pct) > abs(sinkp_err_pct)
  let sink_err_pct = sinkn_err_pct
end
echo "core_err_pct = $&core_err_pct"
echo "dac1_err_pct = $&dac1_err_pct"
echo "dac2_err_pct = $&dac2_err_pct"
echo "sink_err_pct = $&sink_err_pct"
print v(xdut.xin.tail) v(xdut.xpre.vcg) v(xdut.xbias.eout) v(xdut.nit) v(xdut.hdrg) v(xdut.xbias.hx) v(xdut.vci) v(xdut.vpark) v(xdut.nb) v(xdut.xcore.te) v(xdut.xpre.sp) v(xdut.xcore.dn2)
.endc
.end
