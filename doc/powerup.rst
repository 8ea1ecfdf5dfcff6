Staggered power-up
==================

The rails of the IP come from three supplies that need not rise together. The ``powerup_staggered``
bench ramps VBIAS1 and VBIAS2 in 100 ns each, one ``stagger`` after the other in either order,
with VDD12 and IREF ramping at 0.1 us. EN is either tied to VDD12 or held low until it rises at
1.4 us in 1 ns. The input holds a static '0' and the photocurrent is off, so that nothing opposes
a forward-biased junction. The run lasts 1.6 us with a 1 ns time step, on the schematic at tt and
at the sign-off's ss_cold and ff_cold corners.

Every npn13G2 and lv MOS is found in the netlist and checked over the whole run and, in the
``ramp_`` figures, up to 1.35 us (the ramps, before EN rises in the runs that hold it low). The
EAM's forward current is the current of the load's forward diode.

Run
---

The figures below come from the schematic, made by ``make powerup-staggered`` on 2026-12-20.

Results
-------

An asterisk marks a figure outside its bound.

=========================================  =======  ===============  ==============  ============  ===================  ================
case                                       vce (V)  vcb_forward (V)  lv_voltage (V)  ramp_vce (V)  ramp_lv_voltage (V)  eam_forward (mA)
=========================================  =======  ===============  ==============  ============  ===================  ================
tt, rails together, EN low                 1.617 *  0.874 *          1.729 *         1.617 *       1.2                  7.65e-29        
tt, VBIAS2 first by 100 ns, EN low         1.7 *    1.006 *          1.729 *         1.7 *         1.2                  6.135 *         
tt, VBIAS1 first by 100 ns, EN low         1.719 *  0.8701 *         1.729 *         1.719 *       1.2                  7.65e-29        
tt, VBIAS2 first by 1000 ns, EN low        1.7 *    1.017 *          1.729 *         1.7 *         1.2                  6.136 *         
tt, VBIAS1 first by 1000 ns, EN low        1.855 *  0.914 *          1.729 *         1.855 *       1.2                  7.65e-29        
tt, rails together, EN tied                1.383    0.8582 *         1.2             1.383         1.2                  7.65e-29        
tt, VBIAS2 first by 100 ns, EN tied        1.555 *  1.025 *          1.2             1.555 *       1.2                  5.137 *         
tt, VBIAS1 first by 100 ns, EN tied        1.984 *  1.036 *          1.2             1.984 *       1.2                  7.65e-29        
tt, VBIAS2 first by 1000 ns, EN tied       1.555 *  1.025 *          1.2             1.555 *       1.2                  5.137 *         
tt, VBIAS1 first by 1000 ns, EN tied       2.115 *  1.036 *          1.2             2.115 *       1.2                  7.65e-29        
ss_cold, rails together, EN low            1.684 *  0.8946 *         1.606 *         1.684 *       1.14                 3.196e-29       
ss_cold, VBIAS2 first by 100 ns, EN low    1.683 *  0.9944 *         1.606 *         1.683 *       1.14                 5.039 *         
ss_cold, VBIAS1 first by 100 ns, EN low    1.681 *  0.8913 *         1.606 *         1.681 *       1.14                 3.196e-29       
ss_cold, VBIAS2 first by 1000 ns, EN low   1.683 *  1.005 *          1.603 *         1.683 *       1.14                 5.04 *          
ss_cold, VBIAS1 first by 1000 ns, EN low   1.901 *  0.9121 *         1.607 *         1.901 *       1.14                 3.196e-29       
ss_cold, rails together, EN tied           1.563 *  0.886 *          1.14            1.563 *       1.14                 3.196e-29       
ss_cold, VBIAS2 first by 100 ns, EN tied   1.481    1.023 *          1.14            1.481         1.14                 4.204 *         
ss_cold, VBIAS1 first by 100 ns, EN tied   1.834 *  1.029 *          1.14            1.834 *       1.14                 3.196e-29       
ss_cold, VBIAS2 first by 1000 ns, EN tied  1.481    1.023 *          1.14            1.481         1.14                 4.204 *         
ss_cold, VBIAS1 first by 1000 ns, EN tied  1.954 *  1.029 *          1.14            1.954 *       1.14                 3.196e-29       
ff_cold, rails together, EN low            1.673 *  0.9038 *         1.827 *         1.673 *       1.26                 5.569e-29       
ff_cold, VBIAS2 first by 100 ns, EN low    1.785 *  1.039 *          1.827 *         1.785 *       1.26                 6.922 *         
ff_cold, VBIAS1 first by 100 ns, EN low    1.826 *  0.9103 *         1.827 *         1.826 *       1.26                 5.569e-29       
ff_cold, VBIAS2 first by 1000 ns, EN low   1.785 *  1.049 *          1.827 *         1.785 *       1.26                 6.924 *         
ff_cold, VBIAS1 first by 1000 ns, EN low   1.965 *  0.9494 *         1.827 *         1.965 *       1.26                 5.569e-29       
ff_cold, rails together, EN tied           1.281    0.8412 *         1.26            1.281         1.26                 5.569e-29       
ff_cold, VBIAS2 first by 100 ns, EN tied   1.632 *  1.052 *          1.26            1.632 *       1.26                 5.805 *         
ff_cold, VBIAS1 first by 100 ns, EN tied   2.071 *  1.056 *          1.26            2.071 *       1.26                 5.569e-29       
ff_cold, VBIAS2 first by 1000 ns, EN tied  1.632 *  1.052 *          1.26            1.632 *       1.26                 5.805 *         
ff_cold, VBIAS1 first by 1000 ns, EN tied  2.194 *  1.056 *          1.26            2.194 *       1.26                 5.569e-29       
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

================================  ============================================================================================================================================
sequence                          missed                                                                                                                                      
================================  ============================================================================================================================================
rails together, EN low            tt: vce, lv_voltage, ramp_vce; ss_cold: vce, lv_voltage, ramp_vce; ff_cold: vce, lv_voltage, ramp_vce                                       
VBIAS2 first by 100 ns, EN low    tt: vce, lv_voltage, ramp_vce, eam_forward; ss_cold: vce, lv_voltage, ramp_vce, eam_forward; ff_cold: vce, lv_voltage, ramp_vce, eam_forward
VBIAS1 first by 100 ns, EN low    tt: vce, lv_voltage, ramp_vce; ss_cold: vce, lv_voltage, ramp_vce; ff_cold: vce, lv_voltage, ramp_vce                                       
VBIAS2 first by 1000 ns, EN low   tt: vce, lv_voltage, ramp_vce, eam_forward; ss_cold: vce, lv_voltage, ramp_vce, eam_forward; ff_cold: vce, lv_voltage, ramp_vce, eam_forward
VBIAS1 first by 1000 ns, EN low   tt: vce, lv_voltage, ramp_vce; ss_cold: vce, lv_voltage, ramp_vce; ff_cold: vce, lv_voltage, ramp_vce                                       
rails together, EN tied           ss_cold: vce, ramp_vce                                                                                                                      
VBIAS2 first by 100 ns, EN tied   tt: vce, ramp_vce, eam_forward; ss_cold: eam_forward; ff_cold: vce, ramp_vce, eam_forward                                                   
VBIAS1 first by 100 ns, EN tied   tt: vce, ramp_vce; ss_cold: vce, ramp_vce; ff_cold: vce, ramp_vce                                                                           
VBIAS2 first by 1000 ns, EN tied  tt: vce, ramp_vce, eam_forward; ss_cold: eam_forward; ff_cold: vce, ramp_vce, eam_forward                                                   
VBIAS1 first by 1000 ns, EN tied  tt: vce, ramp_vce; ss_cold: vce, ramp_vce; ff_cold: vce, ramp_vce                                                                           
================================  ============================================================================================================================================

None of these sequences is supported at every corner.
