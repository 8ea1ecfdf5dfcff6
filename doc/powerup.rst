Staggered power-up
==================

The rails of the IP come from three supplies that need not rise together. The ``powerup_staggered``
bench ramps VBIAS1 and VBIAS2 in 100 ns each, one ``stagger`` after the other in either order,
with VDD12 and IREF ramping at 0.1 us. EN is either tied to VDD12 or held low until it rises at
1.4 us in 1 ns. The input holds a static '0' and the photocurrent is off, so that nothing opposes
a forward-biased junction. The run lasts 1.6 us with a 1 ns time step, at tt and at the
sign-off's ss_cold and ff_cold corners, on the netlist that the sign-off simulates (the drawn
eam_core extracted, the other blocks as schematics).

Every npn13G2 and lv MOS is found in the netlist and checked over the whole run and, in the
``ramp_`` figures, up to 1.35 us (the ramps, before EN rises in the runs that hold it low). The
EAM's forward current is the current of the load's forward diode.

Run
---

The figures below come from that netlist, made by ``make powerup-staggered`` on 2026-12-21.

Results
-------

An asterisk marks a figure outside its bound.

=========================================  =======  ===============  ==============  ============  ===================  ================
case                                       vce (V)  vcb_forward (V)  lv_voltage (V)  ramp_vce (V)  ramp_lv_voltage (V)  eam_forward (mA)
=========================================  =======  ===============  ==============  ============  ===================  ================
tt, rails together, EN low                 2.222 *  0.8826 *         1.211           2.222 *       1.2                  1.668e-29       
tt, VBIAS2 first by 100 ns, EN low         2.222 *  0.9263 *         1.211           2.222 *       1.204                6.135 *         
tt, VBIAS1 first by 100 ns, EN low         2.357 *  0.8712 *         1.211           2.357 *       1.2                  1.668e-29       
tt, VBIAS2 first by 1000 ns, EN low        2.221 *  0.9263 *         1.21            2.221 *       1.204                6.136 *         
tt, VBIAS1 first by 1000 ns, EN low        2.372 *  0.8299 *         1.211           2.372 *       1.2                  1.668e-29       
tt, rails together, EN tied                1.625 *  0.8736 *         1.2             1.625 *       1.2                  1.668e-29       
tt, VBIAS2 first by 100 ns, EN tied        1.7 *    0.9308 *         1.2             1.7 *         1.2                  5.144 *         
tt, VBIAS1 first by 100 ns, EN tied        2.154 *  1.097 *          1.201           2.154 *       1.201                1.668e-29       
tt, VBIAS2 first by 1000 ns, EN tied       1.7 *    0.9308 *         1.2             1.7 *         1.2                  5.144 *         
tt, VBIAS1 first by 1000 ns, EN tied       2.135 *  1.097 *          1.201           2.135 *       1.201                1.668e-29       
ss_cold, rails together, EN low            2.096 *  0.9023 *         1.149           2.096 *       1.14                 8.83e-29        
ss_cold, VBIAS2 first by 100 ns, EN low    2.096 *  0.9 *            1.149           2.096 *       1.144                5.039 *         
ss_cold, VBIAS1 first by 100 ns, EN low    2.302 *  0.8859 *         1.149           2.302 *       1.14                 8.83e-29        
ss_cold, VBIAS2 first by 1000 ns, EN low   2.096 *  0.9 *            1.149           2.096 *       1.144                5.04 *          
ss_cold, VBIAS1 first by 1000 ns, EN low   2.28 *   0.8411 *         1.149           2.28 *        1.14                 8.83e-29        
ss_cold, rails together, EN tied           1.61 *   0.9008 *         1.14            1.61 *        1.14                 8.83e-29        
ss_cold, VBIAS2 first by 100 ns, EN tied   1.615 *  0.9006 *         1.14            1.615 *       1.14                 4.159 *         
ss_cold, VBIAS1 first by 100 ns, EN tied   2.101 *  1.087 *          1.141           2.101 *       1.141                8.83e-29        
ss_cold, VBIAS2 first by 1000 ns, EN tied  1.615 *  0.9005 *         1.14            1.615 *       1.14                 4.159 *         
ss_cold, VBIAS1 first by 1000 ns, EN tied  2.067 *  1.087 *          1.143           2.067 *       1.143                8.83e-29        
ff_cold, rails together, EN low            2.352 *  0.9161 *         1.274           2.352 *       1.26                 8.325e-29       
ff_cold, VBIAS2 first by 100 ns, EN low    2.353 *  0.9778 *         1.274           2.353 *       1.264                6.922 *         
ff_cold, VBIAS1 first by 100 ns, EN low    2.495 *  0.9025 *         1.274           2.495 *       1.26                 8.325e-29       
ff_cold, VBIAS2 first by 1000 ns, EN low   2.354 *  0.9778 *         1.274           2.354 *       1.264                6.924 *         
ff_cold, VBIAS1 first by 1000 ns, EN low   2.495 *  0.8515 *         1.274           2.495 *       1.26                 8.325e-29       
ff_cold, rails together, EN tied           1.648 *  0.8854 *         1.26            1.648 *       1.26                 8.325e-29       
ff_cold, VBIAS2 first by 100 ns, EN tied   1.785 *  0.9811 *         1.26            1.785 *       1.26                 5.829 *         
ff_cold, VBIAS1 first by 100 ns, EN tied   2.412 *  1.118 *          1.261           2.412 *       1.261                8.325e-29       
ff_cold, VBIAS2 first by 1000 ns, EN tied  1.785 *  0.9811 *         1.26            1.785 *       1.26                 5.829 *         
ff_cold, VBIAS1 first by 1000 ns, EN tied  2.302 *  1.118 *          1.261           2.302 *       1.261                8.325e-29       
=========================================  =======  ===============  ==============  ============  ===================  ================

===============  =========
row              bound    
===============  =========
vce              <= 1.5 V 
vcb_forward      <= 0.3 V 
lv_voltage       <= 1.32 V
ramp_vce         <= 1.5 V 
ramp_lv_voltage  <= 1.32 V
eam_forward      <= 1 mA  
===============  =========

Failures
--------

The figures marked with an asterisk above missed their bounds, and the next section lists them by sequence.

Sequence
--------

Forward VCB is left out here, because the stress sequence misses it as well. A sequence is supported when it meets every other bound at every corner run (tt, ss_cold, ff_cold).

================================  ========================================================================================================
sequence                          missed                                                                                                  
================================  ========================================================================================================
rails together, EN low            tt: vce, ramp_vce; ss_cold: vce, ramp_vce; ff_cold: vce, ramp_vce                                       
VBIAS2 first by 100 ns, EN low    tt: vce, ramp_vce, eam_forward; ss_cold: vce, ramp_vce, eam_forward; ff_cold: vce, ramp_vce, eam_forward
VBIAS1 first by 100 ns, EN low    tt: vce, ramp_vce; ss_cold: vce, ramp_vce; ff_cold: vce, ramp_vce                                       
VBIAS2 first by 1000 ns, EN low   tt: vce, ramp_vce, eam_forward; ss_cold: vce, ramp_vce, eam_forward; ff_cold: vce, ramp_vce, eam_forward
VBIAS1 first by 1000 ns, EN low   tt: vce, ramp_vce; ss_cold: vce, ramp_vce; ff_cold: vce, ramp_vce                                       
rails together, EN tied           tt: vce, ramp_vce; ss_cold: vce, ramp_vce; ff_cold: vce, ramp_vce                                       
VBIAS2 first by 100 ns, EN tied   tt: vce, ramp_vce, eam_forward; ss_cold: vce, ramp_vce, eam_forward; ff_cold: vce, ramp_vce, eam_forward
VBIAS1 first by 100 ns, EN tied   tt: vce, ramp_vce; ss_cold: vce, ramp_vce; ff_cold: vce, ramp_vce                                       
VBIAS2 first by 1000 ns, EN tied  tt: vce, ramp_vce, eam_forward; ss_cold: vce, ramp_vce, eam_forward; ff_cold: vce, ramp_vce, eam_forward
VBIAS1 first by 1000 ns, EN tied  tt: vce, ramp_vce; ss_cold: vce, ramp_vce; ff_cold: vce, ramp_vce                                       
================================  ========================================================================================================

None of these sequences is supported at every corner.
