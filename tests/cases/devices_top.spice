* Device finder case: three levels, includes from a subfolder, continuations, comments, mixed case

.include devices_lib/core.spice

.subckt soutx INP INN OUT1 OUT2 EN VDD VSS
XCORE inp inn Out1 out2 en vdd VSS core_cell GAIN = 2
XQ9 vdd bias out1 VSS
+ npn13G2 Nx=1   ; follower at the top
XR1 vdd bias rppd w=1u l=2u $ bias resistor
XM9 bias en 0 0 sg13_lv_nmos w=1u l=0.13u
.ends soutx
