* Lumped shunt-peaking coil. The kit has no inductor model, so the coil is L with the series R
* that gives Q = 10 at 20 GHz.
.subckt coil a b l=200p
lcoil a mid {l}
rcoil mid b {2*3.14159265*20e9*l/10}
.ends coil
