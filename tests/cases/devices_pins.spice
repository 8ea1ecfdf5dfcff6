* Device finder case: an npn13G2 drawn with three terminals

.subckt soutx INP OUT VSS
xq1 out inp 0 npn13G2
xm1 out inp 0 0 sg13_lv_nmos w=1u l=0.13u
.ends
