.subckt coil a b l=200p
* the kit has no inductor model: L with the series R for Q = 10 at 20 GHz
lcoil a mid {l}
rcoil mid b {2*3.14159265*20e9*l/10}
.ends coil
