* Device finder case: an lv nmos whose bulk is a node of its own

.subckt soutx OUT1 SUB EN VSS
xq1 out1 en mid vss npn13G2 Nx=1
xm1 out1 en mid sub sg13_lv_nmos w=1u l=0.13u
.ends soutx
