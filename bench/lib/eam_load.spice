.subckt eam_load out1 out2 ctl lbond=200p

* PAD AND ESD
cpad1 out1 0 30f
cesd1 out1 0 20f
cpad2 out2 0 30f
cesd2 out2 0 20f

* BONDWIRES
lbond1 out1 wc {lbond}
lbond2 out2 wa {lbond}

* SERIES RESISTANCE
* The 40 Ohm of the device is split into 20 Ohm per lead so that the load stays symmetric.
rs1 wc kc 20
rs2 wa ka 20

* JUNCTION
* Cathode kc on the out1 side, anode ka on the out2 side, so reverse bias is v(kc) - v(ka) > 0.
* IPH is v(ctl) at 1 mA/V, and ctl draws no current. The photocurrent flows inside from kc to ka.
cj kc ka 20f
bph kc ka i = v(ctl) * 1m * (0.7 + 0.3 * tanh((v(kc) - v(ka)) / 0.6))
dfwd ka kc eam_fwd
.model eam_fwd d is=1e-14 n=1.2

.ends eam_load
