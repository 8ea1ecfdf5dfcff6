Crossings
=========

The sign-off corners move process, rails and temperature together. Here each block's shortest
bench is run once at the crossings that the specification's ranges allow, outside CI. The
netlist is the one the sign-off simulates: the schematic of inbuf, predrv and bias with
estimated wire loads, and the drawn eam_core extracted with its capacitance.

The whole IP is simulated in every bench, so the benches are chosen by the block that they
exercise:

- bias: ``blevel`` (B level and mirror currents, an operating point), ``lstb`` (loop gain and
  phase margin of the B-level loop), ``bloop`` (B-level loop overshoot) and ``idle`` (disabled
  current and the parked levels, with and without photocurrent)
- inbuf, predrv and eam_core: ``eye40`` (40 Gb/s PRBS7 eye and bit errors with 2 mA of
  photocurrent) and ``stab`` (ringing after a differential kick and after a common-mode step)
- the DACs: ``trim`` (codes that restore the junction bias at 2 mA of photocurrent)

The crossings are listed below. VDD12 sits at its low end (1.14 V) at the ss and ff crossings.
The passive crossings keep the MOS devices typical at nominal rails and 27 C, and move the
capacitors with the resistors, since both are passives.

================  ===  ====  =======  =======  ==========  =======
case              MOS  temp  VBIAS1   VBIAS2   rppd, cmim  npn13G2
================  ===  ====  =======  =======  ==========  =======
ss_cold_low_high  ss   0 C   2.375 V  1.785 V  wcs         wcs    
ss_cold_high_low  ss   0 C   2.625 V  1.615 V  wcs         wcs    
ff_hot_low        ff   95 C  2.375 V  1.615 V  bcs         bcs    
res_bcs_hbt_wcs   tt   27 C  2.5 V    1.7 V    bcs         wcs    
res_wcs_hbt_bcs   tt   27 C  2.5 V    1.7 V    wcs         bcs    
================  ===  ====  =======  =======  ==========  =======

Run
---

The figures below come from that netlist, made by ``make crossings`` on 2026-12-21.

Results
-------

======================  ===================  =======  ====  ===============  ======
case                    row                  value    unit  bound            status
======================  ===================  =======  ====  ===============  ======
ss_cold_low_high        b_level              -16.76   mV    >= -50 and <= 0  met   
ss_cold_high_low        b_level              -15.24   mV    >= -50 and <= 0  met   
ff_hot_low              b_level              -29.15   mV    >= -50 and <= 0  met   
res_bcs_hbt_wcs         b_level              3.974    mV    >= -50 and <= 0  missed
res_wcs_hbt_bcs         b_level              -86.86   mV    >= -50 and <= 0  missed
ss_cold_low_high        mirror_core          -12.35   %     >= -5 and <= 5   missed
ss_cold_high_low        mirror_core          -12.78   %     >= -5 and <= 5   missed
ff_hot_low              mirror_core          3.072    %     >= -5 and <= 5   met   
res_bcs_hbt_wcs         mirror_core          -3.662   %     >= -5 and <= 5   met   
res_wcs_hbt_bcs         mirror_core          -2.562   %     >= -5 and <= 5   met   
ss_cold_low_high        mirror_dac2          -13.24   %     >= -5 and <= 5   missed
ss_cold_high_low        mirror_dac2          -17.18   %     >= -5 and <= 5   missed
ff_hot_low              mirror_dac2          -0.1183  %     >= -5 and <= 5   met   
res_bcs_hbt_wcs         mirror_dac2          -6.996   %     >= -5 and <= 5   missed
res_wcs_hbt_bcs         mirror_dac2          -5.942   %     >= -5 and <= 5   missed
ss_cold_low_high        bloop_gain           47.3     dB    >= 25            met   
ss_cold_high_low        bloop_gain           61       dB    >= 25            met   
ff_hot_low              bloop_gain           57.73    dB    >= 25            met   
res_bcs_hbt_wcs         bloop_gain           55.48    dB    >= 25            met   
res_wcs_hbt_bcs         bloop_gain           60.93    dB    >= 25            met   
ss_cold_low_high        bloop_phase_margin   84.1     deg   >= 60            met   
ss_cold_high_low        bloop_phase_margin   75.83    deg   >= 60            met   
ff_hot_low              bloop_phase_margin   74.03    deg   >= 60            met   
res_bcs_hbt_wcs         bloop_phase_margin   76.72    deg   >= 60            met   
res_wcs_hbt_bcs         bloop_phase_margin   76.49    deg   >= 60            met   
ss_cold_low_high        bias_loop_stability  0.8637   %     <= 20            met   
ss_cold_high_low        bias_loop_stability  0.4282   %     <= 20            met   
ff_hot_low              bias_loop_stability  0.8428   %     <= 20            met   
res_bcs_hbt_wcs         bias_loop_stability  0.2358   %     <= 20            met   
res_wcs_hbt_bcs         bias_loop_stability  0.4108   %     <= 20            met   
ss_cold_low_high        idle_current         144.7    uA    <= 200           met   
ss_cold_high_low        idle_current         149.9    uA    <= 200           met   
ff_hot_low              idle_current         171.6    uA    <= 200           met   
res_bcs_hbt_wcs         idle_current         163.4    uA    <= 200           met   
res_wcs_hbt_bcs         idle_current         161.4    uA    <= 200           met   
ss_cold_low_high iph=0  vce_disabled         1.227    V     <= 1.5           met   
ss_cold_low_high iph=2  vce_disabled         1.243    V     <= 1.5           met   
ss_cold_high_low iph=0  vce_disabled         1.363    V     <= 1.5           met   
ss_cold_high_low iph=2  vce_disabled         1.363    V     <= 1.5           met   
ff_hot_low iph=0        vce_disabled         1.243    V     <= 1.5           met   
ff_hot_low iph=2        vce_disabled         1.243    V     <= 1.5           met   
res_bcs_hbt_wcs iph=0   vce_disabled         1.204    V     <= 1.5           met   
res_bcs_hbt_wcs iph=2   vce_disabled         1.204    V     <= 1.5           met   
res_wcs_hbt_bcs iph=0   vce_disabled         1.275    V     <= 1.5           met   
res_wcs_hbt_bcs iph=2   vce_disabled         1.275    V     <= 1.5           met   
ss_cold_low_high iph=0  lv_voltage_disabled  1.14     V     <= 1.32          met   
ss_cold_low_high iph=2  lv_voltage_disabled  1.14     V     <= 1.32          met   
ss_cold_high_low iph=0  lv_voltage_disabled  1.14     V     <= 1.32          met   
ss_cold_high_low iph=2  lv_voltage_disabled  1.14     V     <= 1.32          met   
ff_hot_low iph=0        lv_voltage_disabled  1.14     V     <= 1.32          met   
ff_hot_low iph=2        lv_voltage_disabled  1.14     V     <= 1.32          met   
res_bcs_hbt_wcs iph=0   lv_voltage_disabled  1.2      V     <= 1.32          met   
res_bcs_hbt_wcs iph=2   lv_voltage_disabled  1.2      V     <= 1.32          met   
res_wcs_hbt_bcs iph=0   lv_voltage_disabled  1.2      V     <= 1.32          met   
res_wcs_hbt_bcs iph=2   lv_voltage_disabled  1.2      V     <= 1.32          met   
ss_cold_low_high        eye_height           0.6002   V     >= 0.6           met   
ss_cold_high_low        eye_height           0.7217   V     >= 0.6           met   
ff_hot_low              eye_height           0.7436   V     >= 0.6           met   
res_bcs_hbt_wcs         eye_height           0.6816   V     >= 0.6           met   
res_wcs_hbt_bcs         eye_height           0.8404   V     >= 0.6           met   
ss_cold_low_high        eye_width            0.947    UI    >= 0.6           met   
ss_cold_high_low        eye_width            0.9237   UI    >= 0.6           met   
ff_hot_low              eye_width            0.9586   UI    >= 0.6           met   
res_bcs_hbt_wcs         eye_width            0.9485   UI    >= 0.6           met   
res_wcs_hbt_bcs         eye_width            0.9562   UI    >= 0.6           met   
ss_cold_low_high        function             0              <= 0             met   
ss_cold_high_low        function             0              <= 0             met   
ff_hot_low              function             0              <= 0             met   
res_bcs_hbt_wcs         function             0              <= 0             met   
res_wcs_hbt_bcs         function             0              <= 0             met   
ss_cold_low_high        stability            0.0024   mV    <= 5             met   
ss_cold_high_low        stability            0.0042   mV    <= 5             met   
ff_hot_low              stability            0.0028   mV    <= 5             met   
res_bcs_hbt_wcs         stability            0.0024   mV    <= 5             met   
res_wcs_hbt_bcs         stability            0.0053   mV    <= 5             met   
ss_cold_low_high        stability_settled    0.0753   mV    <= 5             met   
ss_cold_high_low        stability_settled    0.0261   mV    <= 5             met   
ff_hot_low              stability_settled    0.0005   mV    <= 5             met   
res_bcs_hbt_wcs         stability_settled    0.0023   mV    <= 5             met   
res_wcs_hbt_bcs         stability_settled    0.0045   mV    <= 5             met   
ss_cold_low_high        trim_residual        2.101    mV    <= 10            met   
ss_cold_high_low        trim_residual        39.16    mV    <= 10            missed
ff_hot_low              trim_residual        0.4825   mV    <= 10            met   
res_bcs_hbt_wcs         trim_residual        9.727    mV    <= 10            met   
res_wcs_hbt_bcs         trim_residual        0.5915   mV    <= 10            met   
======================  ===================  =======  ====  ===============  ======

Failures
--------

These runs missed a bound or did not give a figure:

- b_level at res_bcs_hbt_wcs: 3.974 mV (missed)
- b_level at res_wcs_hbt_bcs: -86.86 mV (missed)
- mirror_core at ss_cold_low_high: -12.35 % (missed)
- mirror_core at ss_cold_high_low: -12.78 % (missed)
- mirror_dac2 at ss_cold_low_high: -13.24 % (missed)
- mirror_dac2 at ss_cold_high_low: -17.18 % (missed)
- mirror_dac2 at res_bcs_hbt_wcs: -6.996 % (missed)
- mirror_dac2 at res_wcs_hbt_bcs: -5.942 % (missed)
- trim_residual at ss_cold_high_low: 39.16 mV (missed)
