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

* starting guesses for the loop's nodes, without which some mismatch samples and rail crossings
* find no operating point
.nodeset v(xdut.b1)={vbias2 - 0.45} v(xdut.b2)={vbias2 - 0.45} v(xdut.nit)=0.6 v(xdut.xbias.eout)=1.35
.nodeset v(xdut.nb)=0.6 v(xdut.hdrg)=0.3

* copy of a 50 Ohm load
isense 0 rsense 5m
xrsense rsense 0 0 rppd w=10u l=1.65u

.control
op
let high = v(vdd12)
let rload = v(rsense) / 5m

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
* error of each current against its design value, in percent. The drawn core's devices are not
* reachable by name, so the tail and DAC currents are read from the 50 Ohm loads with the
* photocurrent off: trims at 0 for the tail (collector currents, 1 % under the tail's own), then
* one DAC at a time at mid code. The loads' resistance comes from a copy of them in the bench.
print v(xdut.xin.tail) v(xdut.vcd1) v(xdut.xbias.eout) v(xdut.nit) v(xdut.hdrg) v(xdut.xbias.hx) v(xdut.vci) v(xdut.vpark) v(xdut.nb) v(xdut.xpre.sp)
let sinkp_err_pct = 100 * (@n.xdut.xpre.xmsp.nsg13_lv_nmos[ids] / 4m - 1)
let sinkn_err_pct = 100 * (@n.xdut.xpre.xmsn.nsg13_lv_nmos[ids] / 4m - 1)
let sink_err_pct = sinkp_err_pct
if abs(sinkn_err_pct) > abs(sinkp_err_pct)
  let sink_err_pct = sinkn_err_pct
end
echo "sink_err_pct = $&sink_err_pct"

* each operating point is a plot of its own, so the figures carry over as variables
set rload = "$&rload"
set high = "$&high"
alter vctl dc = 0
alter vt13 dc = 0
alter vt23 dc = 0
op
let idle1 = (v(vbias1) - v(out1)) / $rload
let idle2 = (v(vbias2) - v(out2)) / $rload
let core_err_pct = 100 * ((idle1 + idle2) / 9m - 1)
echo "core_err_pct = $&core_err_pct"
set idle1 = "$&idle1"
set idle2 = "$&idle2"
alter vt13 dc = $high
op
let dac1_err_pct = 100 * (((v(vbias1) - v(out1)) / $rload - $idle1) / 0.8m - 1)
echo "dac1_err_pct = $&dac1_err_pct"
alter vt13 dc = 0
alter vt23 dc = $high
op
let dac2_err_pct = 100 * (((v(vbias2) - v(out2)) / $rload - $idle2) / 3.2m - 1)
echo "dac2_err_pct = $&dac2_err_pct"
.endc
.end
