stress: enable, long runs, photocurrent 0 to 2 mA, trims 8, 0, 15, disable; all npn and lv MOS
.include ip/soutx.spice
.include bench/lib/eam_load.spice
.include bench/lib/src_runs_40g_long.spice
.include bench/lib/rails.spice
.include bench/lib/probes.spice

* SEQUENCE
* EN up at 0.5 ns, photocurrent ramps in at 7.5 ns, trims 0 at 19.5 ns and 15 at 33.5 ns, EN down at
* 49.5 ns. At ss the B-level loop comes within a millivolt of its level only 33 ns after EN, and Q2's
* VCE at trims 0 peaks once it has. DAC2 takes 13 ns to reach code 15, and Q2's forward VCB peaks in
* the long runs after that. The disable edge peaks up to 6 ns after EN falls (ss_hot).
vens ens 0 pwl(0 0 0.5n 0 0.55n {vdd12} 49.5n {vdd12} 49.55n 0)
ren ens en 100
vctl ctl 0 pwl(0 0 7.5n 0 9.5n 2)
vmsbs t3s 0 pwl(0 {vdd12} 19.5n {vdd12} 19.55n 0 33.5n 0 33.55n {vdd12})
vlsbs t0s 0 pwl(0 0 33.5n 0 33.55n {vdd12})
rt13 t3s t1_3 100
rt23 t3s t2_3 100
rt12 t0s t1_2 100
rt11 t0s t1_1 100
rt10 t0s t1_0 100
rt22 t0s t2_2 100
rt21 t0s t2_1 100
rt20 t0s t2_0 100

xsrc inp inn vbias2 src_runs_40g_long
xdut inp inn out1 out2 en t1_3 t1_2 t1_1 t1_0 t2_3 t2_2 t2_1 t2_0 iref vbias1 vbias2 vdd12 0 soutx
xload out1 out2 ctl eam_load

.options method=gear reltol=1e-4
.save v(xload.kc) v(xload.ka) v(xdut.hdr) v(xdut.hdrg)
.control
tran 1p 56.5n 0 4p
write stress.raw
.endc
.end
