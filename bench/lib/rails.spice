vdd vbias1 0 {vdd}
vb2 vbias2 0 {vbias2}
v12 vdd12 0 {vdd12}
iref vdd12 iref 50u
