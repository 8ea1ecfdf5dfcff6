* Behavioural view of soutx with the ports of the transistor netlist; the .model card soutx_fit holds
* the fitted parameters of one corner.
.subckt soutx_model inp inn out1 out2 en t1_3 t1_2 t1_1 t1_0 t2_3 t2_2 t2_1 t2_0 iref
+ vbias1 vbias2 vdd12 vss
nmodel inp inn out1 out2 en t1_3 t1_2 t1_1 t1_0 t2_3 t2_2 t2_1 t2_0 iref vbias1 vbias2 vdd12 vss soutx_fit
.ends soutx_model
