powerup_staggered: VBIAS1 and VBIAS2 ramp apart in either order, in 100 ns or 10 us, EN low until the rails are up or tied high
.include ip/soutx.spice
.include bench/lib/eam_load.spice
.include bench/lib/probes.spice

* ORDER AND ENABLE
* vbias1_first = 1 ramps VBIAS1 at 0.1 us and VBIAS2 stagger later, 0 the reverse. VDD12 and IREF
* ramp at 0.1 us. en_tied = 1 ties EN to VDD12, 0 holds EN low until it rises at 1.4 us, or 1 us
* after the last rail is up with 10 us ramps. The run ends 200 ns after that.
.param vbias1_first=1 en_tied=0 stagger=1u ramp=100n
.param early=100n gap={stagger}
.param late={early + gap}
.param start1={vbias1_first ? early : late}
.param start2={vbias1_first ? late : early}
.param slow={ramp > 1u ? 1 : 0}
.param enable={slow ? late + ramp + 1u : 1400n}
.param start_en={en_tied ? early : enable}
.param rise_en={en_tied ? ramp : 1n}
.csparam stop={enable + 200n}
.csparam tmax={slow ? 20n : 1n}

vdd vbias1 0 pwl(0 0 {start1} 0 {start1 + ramp} {vdd})
vb2 vbias2 0 pwl(0 0 {start2} 0 {start2 + ramp} {vbias2})
v12 vdd12 0 pwl(0 0 {early} 0 {early + ramp} {vdd12})
iref vdd12 iref pwl(0 0 {early} 0 {early + ramp} 50u)
ven en 0 pwl(0 0 {start_en} 0 {start_en + rise_en} {vdd12})

* MID CODE
vt13 t1_3 0 pwl(0 0 {early} 0 {early + ramp} {vdd12})
vt12 t1_2 0 0
vt11 t1_1 0 0
vt10 t1_0 0 0
vt23 t2_3 0 pwl(0 0 {early} 0 {early + ramp} {vdd12})
vt22 t2_2 0 0
vt21 t2_1 0 0
vt20 t2_0 0 0

* static '0' behind 50 Ohm per side, photocurrent off so that nothing opposes forward bias
vip inpe vbias2 dc -0.1
vin inne vbias2 dc 0.1
rip inpe inp 50
rin inne inn 50
xdut inp inn out1 out2 en t1_3 t1_2 t1_1 t1_0 t2_3 t2_2 t2_1 t2_0 iref vbias1 vbias2 vdd12 0 soutx
xload out1 out2 ctl eam_load
vctl ctl 0 0

* TIME STEP AT EN
* the pulses only place breakpoints, which hold the step to 25 ps for 60 ns from EN with 10 us ramps
vtick tick 0 pulse(0 1 {enable} 25p 25p 25p 100p {slow ? 600 : 1})
rtick tick 0 1k

.options method=gear reltol=1e-4
.save v(vbias1) v(xload.kc) v(xload.ka) @d.xload.dfwd[id]
.control
tran 1n $&stop 0 $&tmax
let forward = v(xload.ka) - v(xload.kc)
let current = 1000 * @d.xload.dfwd[id]
meas tran eam_forward_v max forward
meas tran eam_forward_ma max current
write powerup_staggered.raw
.endc
.end
