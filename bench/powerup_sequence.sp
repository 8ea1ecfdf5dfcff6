powerup_sequence: the supported power-up in 10 us ramps; 1 rails together and 2 VBIAS1 ahead by 1.5 V with EN low until 16 us, 3 rails together with EN tied to VDD12
.include ip/soutx.spice
.include bench/lib/eam_load.spice
.include bench/lib/probes.spice

* SEQUENCE
* VDD12 and IREF ramp with VBIAS1. In sequence 2 VBIAS2 starts once VBIAS1 is 1.5 V ahead, follows
* at VBIAS1's slope until VBIAS1 is up, then completes at its own 10 us slope.
.param sequence=1
.param ramp=10u rise_en=50p start_en=16u
.param lead={sequence == 2 ? 1.5 : 0}
.param start2={lead / vdd * ramp}
.param middle2={lead > 0 ? vdd - lead : vbias2}
.param end2={ramp * (1 + (vbias2 - middle2) / vbias2)}
.param tied={sequence == 3 ? 1 : 0}

vdd vbias1 0 pwl(0 0 {ramp} {vdd})
vb2 vbias2 0 pwl(0 0 {start2} 0 {ramp} {middle2} {end2} {vbias2})
v12 vdd12 0 pwl(0 0 {ramp} {vdd12})
iref vdd12 iref pwl(0 0 {ramp} 50u)
vens ens 0 pwl(0 0 {ramp} {tied * vdd12} {start_en} {tied * vdd12} {start_en + rise_en} {vdd12})
ren ens en 100

* MID CODE
vt13 t1_3 vdd12 0
vt12 t1_2 0 0
vt11 t1_1 0 0
vt10 t1_0 0 0
vt23 t2_3 vdd12 0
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
* The pulses only place breakpoints, which hold the step to 25 ps for 60 ns from EN, where the
* 20 ns step of the ramps would be far too coarse.
vtick tick 0 pulse(0 1 {start_en} 25p 25p 25p 100p 600)
rtick tick 0 1k

.options method=gear reltol=1e-4
.save v(vbias1) v(xload.kc) v(xload.ka) @d.xload.dfwd[id]
.control
tran 1n 16.1u 0 20n
* reverse leakage counts as no forward current
let current = 1000 * @d.xload.dfwd[id]
let forward = (current + abs(current)) / 2
meas tran eam_forward_ma max forward
write powerup_sequence.raw
.endc
.end
