Crossings
=========

The sign-off corners move process, rails and temperature together. Here each block's shortest
bench is run once at the crossings that the specification's ranges allow, outside CI, on the
schematic (transistor netlists with estimated wire loads).

The whole IP is simulated in every bench, so the benches are chosen by the block that they
exercise:

- bias: ``blevel`` (B level, an operating point), ``bloop`` (B-level loop overshoot) and ``idle``
  (disabled current and the parked levels)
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

The figures below come from the schematic, made by ``make crossings`` on 2026-12-20.

Results
-------

================  ===================  =======  ====  ================  ======
case              row                  value    unit  bound             status
================  ===================  =======  ====  ================  ======
ss_cold_low_high  b_level              -78.94   mV    >= -50 and <= 50  missed
ss_cold_high_low  b_level              224      mV    >= -50 and <= 50  missed
ff_hot_low        b_level              35.36    mV    >= -50 and <= 50  met   
res_bcs_hbt_wcs   b_level              20.98    mV    >= -50 and <= 50  met   
res_wcs_hbt_bcs   b_level              26.5     mV    >= -50 and <= 50  met   
ss_cold_low_high  bias_loop_stability  1.011    %     <= 20             met   
ss_cold_high_low  bias_loop_stability  0.1148   %     <= 20             met   
ff_hot_low        bias_loop_stability  0.0673   %     <= 20             met   
res_bcs_hbt_wcs   bias_loop_stability  0.07219  %     <= 20             met   
res_wcs_hbt_bcs   bias_loop_stability  0.06111  %     <= 20             met   
ss_cold_low_high  idle_current         92.41    uA    <= 200            met   
ss_cold_high_low  idle_current         93.11    uA    <= 200            met   
ff_hot_low        idle_current         101.7    uA    <= 200            met   
res_bcs_hbt_wcs   idle_current         96.07    uA    <= 200            met   
res_wcs_hbt_bcs   idle_current         96.01    uA    <= 200            met   
ss_cold_low_high  vce_disabled         1.521    V     <= 1.5            missed
ss_cold_high_low  vce_disabled         1.429    V     <= 1.5            met   
ff_hot_low        vce_disabled         1.3      V     <= 1.5            met   
res_bcs_hbt_wcs   vce_disabled         1.369    V     <= 1.5            met   
res_wcs_hbt_bcs   vce_disabled         1.452    V     <= 1.5            met   
ss_cold_low_high  lv_voltage_disabled  1.14     V     <= 1.32           met   
ss_cold_high_low  lv_voltage_disabled  1.195    V     <= 1.32           met   
ff_hot_low        lv_voltage_disabled  1.14     V     <= 1.32           met   
res_bcs_hbt_wcs   lv_voltage_disabled  1.2      V     <= 1.32           met   
res_wcs_hbt_bcs   lv_voltage_disabled  1.2      V     <= 1.32           met   
ss_cold_low_high  eye_height           0.6384   V     >= 0.6            met   
ss_cold_high_low  eye_height           0.7422   V     >= 0.6            met   
ff_hot_low        eye_height           0.7394   V     >= 0.6            met   
res_bcs_hbt_wcs   eye_height           0.6768   V     >= 0.6            met   
res_wcs_hbt_bcs   eye_height           0.8577   V     >= 0.6            met   
ss_cold_low_high  eye_width            0.9453   UI    >= 0.6            met   
ss_cold_high_low  eye_width            0.9402   UI    >= 0.6            met   
ff_hot_low        eye_width            0.9657   UI    >= 0.6            met   
res_bcs_hbt_wcs   eye_width            0.9558   UI    >= 0.6            met   
res_wcs_hbt_bcs   eye_width            0.961    UI    >= 0.6            met   
ss_cold_low_high  function             0              <= 0              met   
ss_cold_high_low  function             0              <= 0              met   
ff_hot_low        function             0              <= 0              met   
res_bcs_hbt_wcs   function             0              <= 0              met   
res_wcs_hbt_bcs   function             0              <= 0              met   
ss_cold_low_high  stability            0.0034   mV    <= 5              met   
ss_cold_high_low  stability            0.0046   mV    <= 5              met   
ff_hot_low        stability            0.0027   mV    <= 5              met   
res_bcs_hbt_wcs   stability            0.0029   mV    <= 5              met   
res_wcs_hbt_bcs   stability            0.0059   mV    <= 5              met   
ss_cold_low_high  stability_settled    0.0015   mV    <= 5              met   
ss_cold_high_low  stability_settled    0.0015   mV    <= 5              met   
ff_hot_low        stability_settled    0.0016   mV    <= 5              met   
res_bcs_hbt_wcs   stability_settled    0.0019   mV    <= 5              met   
res_wcs_hbt_bcs   stability_settled    0.0035   mV    <= 5              met   
ss_cold_low_high  trim_residual        0.1685   mV    <= 10             met   
ss_cold_high_low  trim_residual        41.19    mV    <= 10             missed
ff_hot_low        trim_residual        1.229    mV    <= 10             met   
res_bcs_hbt_wcs   trim_residual        4.543    mV    <= 10             met   
res_wcs_hbt_bcs   trim_residual        1.636    mV    <= 10             met   
================  ===================  =======  ====  ================  ======

Failures
--------

These runs missed a bound or did not give a figure:

- b_level at ss_cold_low_high: -78.94 mV (missed)
- b_level at ss_cold_high_low: 224 mV (missed)
- vce_disabled at ss_cold_low_high: 1.521 V (missed)
- trim_residual at ss_cold_high_low: 41.19 mV (missed)
