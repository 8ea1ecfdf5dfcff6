core_eye40: 40 Gb/s PRBS7 eye across the junction with eam_core alone, driven as the predriver drives it
.include ip/eam_core.spice
.include bench/lib/eam_load.spice
.include bench/lib/src_prbs7_40g.spice
.include bench/lib/mid_code.spice

* RAILS
vdd vbias1 0 {vdd}
vb2 vbias2 0 {vbias2}
v12 vdd12 0 {vdd12}

* PREDRIVER STAND-IN
* The PRBS source runs unloaded (its 50 Ohm carries no current) and is scaled to the follower
* swing, then fed through the followers' output impedance at 5 to 10 GHz. INP drives B2, as in soutx.
vbcm bcm 0 {bcm}
xsrc sp sn bcm src_prbs7_40g
ebp ebp bcm sp bcm {bswing / 0.2}
ebn ebn bcm sn bcm {bswing / 0.2}
rbp ebp b2 {rdrive}
rbn ebn b1 {rdrive}

* BIAS LINES
* levels of the whole IP at this corner, behind the bias block's resistors and decoupling
vvcas svcas 0 {vcas}
rvcas svcas vcas 1.3k
cvcas vcas vbias1 0.6p
vvcd1 svcd1 0 {vcd1}
rvcd1 svcd1 vcd1 5.5k
cvcd1 vcd1 0 150f
vvcd2 svcd2 0 {vcd2}
rvcd2 svcd2 vcd2 5k
cvcd2 vcd2 0 150f
vnb snb 0 {vnb}
rnb snb nb 500
cnb nb 0 50f
vnk snk 0 {vnk}
rnk snk nk 1k
cnk nk 0 40f

xdut out1 out2 b1 b2 vcas vcd1 vcd2 nb nk t1_3 t1_2 t1_1 t1_0 t2_3 t2_2 t2_1 t2_0
+ vbias1 vbias2 vdd12 0 eam_core
xload out1 out2 ctl eam_load
vctl ctl 0 2

.options method=gear reltol=1e-4
.save v(xload.kc) v(xload.ka)
.control
tran 0.5p 12.7n 0 1p
let vj = v(xload.kc) - v(xload.ka)
write core_eye40.raw vj
.endc
.end
