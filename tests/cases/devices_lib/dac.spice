* dac_cell for the device finder case

.subckt dac_cell out sw vp vn
xm1 out casc mid vn sg13_lv_nmos w=1u l=0.13u
xm2 mid sw vn vn sg13_lv_nmos w=1u l=0.13u
XMP casc sw vp vp sg13_LV_pmos w=1u l=0.13u
.ends
