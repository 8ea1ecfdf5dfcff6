dac_capacitance: the DAC2 path alone
.include ip/dac4.spice
xsink2 out2 vcd2 t3 t2 t1 t0 nb nk vdd12 0 dacsink2
.end
