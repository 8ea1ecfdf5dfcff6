reenable: the settled IP disabled for off ns and enabled again, static input, 2 mA photocurrent; all npn and lv MOS
.include ip/soutx.spice
.include bench/lib/eam_load.spice
.include bench/lib/rails.spice
.include bench/lib/mid_code.spice
.include bench/lib/probes.spice

* SEQUENCE
* EN falls at 1 ns and rises again off ns later
.param off=5
.param rise={off * 1n + 1n}
vens ens 0 pwl(0 {vdd12} 1n {vdd12} 1.05n 0 {rise} 0 {rise + 50p} {vdd12})
ren ens en 200

* static INP - INN = +100 mV at the pins, behind 50 Ohm per side
vip inpe vbias2 dc 0.1
vin inne vbias2 dc -0.1
rip inpe inp 50
rin inne inn 50
xdut inp inn out1 out2 en t1_3 t1_2 t1_1 t1_0 t2_3 t2_2 t2_1 t2_0 iref vbias1 vbias2 vdd12 0 soutx
xload out1 out2 ctl eam_load
vctl ctl 0 2

.options method=gear reltol=1e-4
.tran 1p {rise + 20n} 0 10p
.save v(xload.kc) v(xload.ka) v(xdut.hdr) v(xdut.hdrg) v(xdut.xbias.hxf) v(xdut.xbias.hx) v(xdut.nit) v(xdut.xbias.eout)
.control
run
write reenable.raw
.endc
.end
