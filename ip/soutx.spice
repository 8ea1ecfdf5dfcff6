.include coil.spice
.include inbuf.spice
.include predrv.spice
.include eam_core.spice
.include bias.spice
.subckt soutx inp inn out1 out2 en t1_3 t1_2 t1_1 t1_0 t2_3 t2_2 t2_1 t2_0 iref
+ vbias1 vbias2 vdd12 vss

xin inp inn bufp bufn lp ln hdr hdrg nit nk vci vbias1 vbias2 vss inbuf
xlp lp hdr coil l=150p
xln ln hdr coil l=150p
xpre bufp bufn b2 b1 nb nk vcd1 vpark vbias1 vss predrv
xcore out1 out2 b1 b2 vcas vcd1 vcd2 nb nk t1_3 t1_2 t1_1 t1_0 t2_3 t2_2 t2_1 t2_0
+ vbias1 vbias2 vdd12 vss eam_core
xbias iref en b1 b2 nb nk nit hdrg vcas vci vcd1 vcd2 vpark vbias1 vbias2 vdd12 vss bias

* WIRE LOADS
* estimates for the floorplan: outputs to the pads, the predriver to the pair, buffer to followers
xwo1 out1 vss cparasitic c=10f
xwo2 out2 vss cparasitic c=10f
xwb1 b1 vss cparasitic c=5f
xwb2 b2 vss cparasitic c=5f
xwbp bufp vss cparasitic c=5f
xwbn bufn vss cparasitic c=5f
xwip inp vss cparasitic c=8f
xwin inn vss cparasitic c=8f
xwnb nb vss cparasitic c=50f
.ends soutx
