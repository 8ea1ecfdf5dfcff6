vt13 t1_3 0 {vdd12}
vt12 t1_2 0 0
vt11 t1_1 0 0
vt10 t1_0 0 0
vt23 t2_3 0 {vdd12}
vt22 t2_2 0 0
vt21 t2_1 0 0
vt20 t2_0 0 0
