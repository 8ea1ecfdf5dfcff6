Staggered power-up
==================

The rails of the IP come from three supplies that need not rise together. The ``powerup_staggered``
bench ramps VBIAS1 and VBIAS2 in 100 ns each, one ``stagger`` after the other in either order,
with VDD12 and IREF ramping at 0.1 us. EN is either tied to VDD12 or held low until it rises at
1.4 us in 1 ns. The input holds a static '0' and the photocurrent is off, so that nothing opposes
a forward-biased junction. The run lasts 1.6 us with a 1 ns time step, on the schematic at tt.

Every npn13G2 and lv MOS is found in the netlist and checked over the whole run and, in the
``ramp_`` figures, up to 1.35 us (the ramps, before EN rises in the runs that hold it low). The
EAM's forward current is the current of the load's forward diode.

Run
---

The figures below come from the schematic, made by ``make powerup-staggered`` on 2026-12-20.

Results
-------

An asterisk marks a figure outside its bound.

====================================  =======  ===============  ==============  ============  ===================  ================
case                                  vce (V)  vcb_forward (V)  lv_voltage (V)  ramp_vce (V)  ramp_lv_voltage (V)  eam_forward (mA)
====================================  =======  ===============  ==============  ============  ===================  ================
tt, rails together, EN low            1.617 *  0.874 *          1.729 *         1.617 *       1.2                  7.65e-29        
tt, VBIAS2 first by 100 ns, EN low    1.7 *    1.006 *          1.729 *         1.7 *         1.2                  6.135 *         
tt, VBIAS1 first by 100 ns, EN low    1.719 *  0.8701 *         1.729 *         1.719 *       1.2                  7.65e-29        
tt, VBIAS2 first by 1000 ns, EN low   1.7 *    1.017 *          1.729 *         1.7 *         1.2                  6.136 *         
tt, VBIAS1 first by 1000 ns, EN low   1.855 *  0.914 *          1.729 *         1.855 *       1.2                  7.65e-29        
tt, rails together, EN tied           1.383    0.8582 *         1.2             1.383         1.2                  7.65e-29        
tt, VBIAS2 first by 100 ns, EN tied   1.555 *  1.025 *          1.2             1.555 *       1.2                  5.137 *         
tt, VBIAS1 first by 100 ns, EN tied   1.984 *  1.036 *          1.2             1.984 *       1.2                  7.65e-29        
tt, VBIAS2 first by 1000 ns, EN tied  1.555 *  1.025 *          1.2             1.555 *       1.2                  5.137 *         
tt, VBIAS1 first by 1000 ns, EN tied  2.115 *  1.036 *          1.2             2.115 *       1.2                  7.65e-29        
====================================  =======  ===============  ==============  ============  ===================  ================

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

These runs missed a bound or did not give a figure:

- tt, rails together, EN low: vce, vcb_forward, lv_voltage, ramp_vce
- tt, VBIAS2 first by 100 ns, EN low: vce, vcb_forward, lv_voltage, ramp_vce, eam_forward
- tt, VBIAS1 first by 100 ns, EN low: vce, vcb_forward, lv_voltage, ramp_vce
- tt, VBIAS2 first by 1000 ns, EN low: vce, vcb_forward, lv_voltage, ramp_vce, eam_forward
- tt, VBIAS1 first by 1000 ns, EN low: vce, vcb_forward, lv_voltage, ramp_vce
- tt, VBIAS2 first by 100 ns, EN tied: vce, vcb_forward, ramp_vce, eam_forward
- tt, VBIAS1 first by 100 ns, EN tied: vce, vcb_forward, ramp_vce
- tt, VBIAS2 first by 1000 ns, EN tied: vce, vcb_forward, ramp_vce, eam_forward
- tt, VBIAS1 first by 1000 ns, EN tied: vce, vcb_forward, ramp_vce
- tt, rails together, EN tied: vcb_forward

Sequence
--------

No run met every bound.
Leaving out forward VCB, which the stress sequence misses as well, these runs met every other bound, so these are the sequences that the results support:

- tt, rails together, EN tied
