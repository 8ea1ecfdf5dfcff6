device finder case on ngspice, kit cells replaced by resistors
.include devices_top.spice
.include devices_probes.spice

* KIT CELL STAND-INS
.subckt npn13G2 c b e bn params: nx=1
rcb c b 10k
rbe b e 10k
.ends
.subckt sg13_lv_nmos d g s b params: w=1u l=1u
rds d s 10k
rgs g s 10k
.ends
.subckt sg13_lv_pmos d g s b params: w=1u l=1u
rds d s 10k
rgs g s 10k
.ends
.subckt sg13_hv_nmos d g s b params: w=1u l=1u
rds d s 10k
.ends
.subckt rppd a b params: w=1u l=1u
r1 a b 1k
.ends
.subckt cap_cmim a b params: w=1u l=1u
c1 a b 10f
.ends

* PINS
vinp inp 0 0.8
vinn inn 0 0.8
vout1 out1 0 1.0
vout2 out2 0 1.5
ven en 0 1.2
vdd vdd 0 pwl(0 0 1n 0 2n 3.0)
xdut inp inn out1 out2 en vdd 0 soutx

.control
set num_threads=1
tran 10p 3n
set filetype=binary
write devices_bench.raw
.endc
.end
