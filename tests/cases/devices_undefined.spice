* Device finder case: an instance of a subcircuit that is nowhere defined

.subckt soutx INP OUT VSS
xq1 out inp 0 0 npn13G2
xm1 out inp 0 0 sg13_lv_nmos w=1u l=0.13u
xbuf inp out VSS buffer_cell
.ends
