* core_cell for the device finder case; dac.spice is found beside this file

.include "dac.spice"

.subckt core_cell a b y1 y2 en vp vn params: gain=1
xq1 y1 a tail vn npn13G2 Nx=2
xq2 y2 b
* comment between continuation lines
+ tail vn
+ npn13G2 Nx={2*gain}
XMTAIL tail en vn gnd sg13_lv_nmos w=2u l=0.13u
XDAC1 y1 en vp vn dac_cell
xhv y2 en vn vn sg13_hv_nmos w=1u l=0.45u
xcn y1 b cap_cmim w=5u l=5u
.ends core_cell
