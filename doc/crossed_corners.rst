Crossed corners
===============

Written by benches/crossed.py (``make crossed``) from `signoff sim` runs of commit 73cceb2 on the
schematic, with the corners below added to a copy of the limits under build/crossed. The
locked corners are unchanged, and these runs are not part of CI. A row that the run judged
missed is named in the last column; the feedback-path run (the loop bench with
LOOP_CYCLES=0) judges no row of its own.

.. list-table:: Corners
   :header-rows: 1

   * - Name
     - Devices
     - vdd (V)
     - Temperature (C)
     - Passives
     - vhv (V)
     - Crossing
   * - ss_cold_lowrail
     - ss
     - 1.08
     - -40
     - wcs
     - 3.0
     - slow and cold at the lowest feedback rail
   * - ff_hot_lowsupply
     - ff
     - 1.08
     - 85
     - bcs
     - 3.0
     - fast and hot at low supply
   * - tt_wcs
     - tt
     - 1.2
     - 27
     - wcs
     - 3.3
     - typical devices, slow passives
   * - tt_bcs
     - tt
     - 1.2
     - 27
     - bcs
     - 3.3
     - typical devices, fast passives
   * - ss_bcs
     - ss
     - 1.08
     - 85
     - bcs
     - 3.0
     - slow devices, fast passives
   * - sf
     - sf
     - 1.2
     - 27
     - typ
     - 3.3
     - slow nMOS, fast pMOS
   * - fs
     - fs
     - 1.2
     - 27
     - typ
     - 3.3
     - fast nMOS, slow pMOS

.. list-table:: Figures
   :header-rows: 1

   * - Corner
     - Bench
     - Figures
     - Rows
   * - ss_cold_lowrail
     - settle
     - error_pct 0.0940279
     - ran
   * - ss_cold_lowrail
     - ota_ac
     - pm_cds_deg 83.2707, pm_int_deg 82.9241, pm_integrator_deg 67.7087
     - ran
   * - ss_cold_lowrail
     - noise
     - accel_ug_rthz 2.21
     - ran
   * - ss_cold_lowrail
     - loop
     - a_fb_g 3.0257, fbpath_hv_vgs_max_v 2.4826, fbpath_hv_vgd_max_v 2.4789, fbpath_hv_vds_max_v 2.6815
     - ran
   * - ss_cold_lowrail
     - powerup
     - stator_peak_vhv_first_v 4.3501170396e-02, stator_peak_vdd_first_v 2.7304345132e-02
     - ran
   * - ff_hot_lowsupply
     - settle
     - error_pct 0.0860439
     - ran
   * - ff_hot_lowsupply
     - ota_ac
     - pm_cds_deg 85.4786, pm_int_deg 84.9218, pm_integrator_deg 68.7903
     - ran
   * - ff_hot_lowsupply
     - noise
     - accel_ug_rthz 3.111
     - missed electronic_noise
   * - ff_hot_lowsupply
     - loop
     - a_fb_g 3.031, fbpath_hv_vgs_max_v 2.7646, fbpath_hv_vgd_max_v 2.7643, fbpath_hv_vds_max_v 2.7646
     - ran
   * - ff_hot_lowsupply
     - powerup
     - stator_peak_vhv_first_v 2.7259432506e-02, stator_peak_vdd_first_v 2.5718229682e-02
     - ran
   * - tt_wcs
     - settle
     - error_pct 0.0739232
     - ran
   * - tt_wcs
     - ota_ac
     - pm_cds_deg 85.326, pm_int_deg 82.2815, pm_integrator_deg 66.0024
     - ran
   * - tt_wcs
     - noise
     - accel_ug_rthz 2.336
     - ran
   * - tt_wcs
     - loop
     - a_fb_g 3.6677, fbpath_hv_vgs_max_v 2.9446, fbpath_hv_vgd_max_v 2.9437, fbpath_hv_vds_max_v 2.9446
     - ran
   * - tt_wcs
     - powerup
     - stator_peak_vhv_first_v 3.5843232815e-02, stator_peak_vdd_first_v 2.3939017484e-02
     - ran
   * - tt_bcs
     - settle
     - error_pct 0.0317542
     - ran
   * - tt_bcs
     - ota_ac
     - pm_cds_deg 85.297, pm_int_deg 83.3575, pm_integrator_deg 66.9703
     - ran
   * - tt_bcs
     - noise
     - accel_ug_rthz 2.378
     - ran
   * - tt_bcs
     - loop
     - a_fb_g 3.6679, fbpath_hv_vgs_max_v 2.9435, fbpath_hv_vgd_max_v 2.9426, fbpath_hv_vds_max_v 2.9435
     - ran
   * - tt_bcs
     - powerup
     - stator_peak_vhv_first_v 3.6771779187e-02, stator_peak_vdd_first_v 2.3950347309e-02
     - ran
   * - ss_bcs
     - settle
     - error_pct 0.183263
     - missed fe_settling fe_settling_4mhz
   * - ss_bcs
     - ota_ac
     - pm_cds_deg 85.0407, pm_int_deg 84.254, pm_integrator_deg 67.6972
     - ran
   * - ss_bcs
     - noise
     - accel_ug_rthz 2.812
     - ran
   * - ss_bcs
     - loop
     - a_fb_g 3.0271, fbpath_hv_vgs_max_v 2.6336, fbpath_hv_vgd_max_v 2.6332, fbpath_hv_vds_max_v 2.6585
     - ran
   * - ss_bcs
     - powerup
     - stator_peak_vhv_first_v 3.5676806813e-02, stator_peak_vdd_first_v 2.5006556876e-02
     - ran
   * - sf
     - settle
     - error_pct 0.0539687
     - ran
   * - sf
     - ota_ac
     - pm_cds_deg 85.1752, pm_int_deg 82.4688, pm_integrator_deg 66.2887
     - ran
   * - sf
     - noise
     - accel_ug_rthz 2.347
     - ran
   * - sf
     - loop
     - a_fb_g 3.6709, fbpath_hv_vgs_max_v 2.9703, fbpath_hv_vgd_max_v 2.9697, fbpath_hv_vds_max_v 2.9703
     - ran
   * - sf
     - powerup
     - stator_peak_vhv_first_v 3.3095869646e-02, stator_peak_vdd_first_v 2.1952256607e-02
     - ran
   * - fs
     - settle
     - error_pct 0.0459693
     - ran
   * - fs
     - ota_ac
     - pm_cds_deg 85.4475, pm_int_deg 83.0256, pm_integrator_deg 66.4718
     - ran
   * - fs
     - noise
     - accel_ug_rthz 2.376
     - ran
   * - fs
     - loop
     - a_fb_g 3.6644, fbpath_hv_vgs_max_v 2.9181, fbpath_hv_vgd_max_v 2.9168, fbpath_hv_vds_max_v 2.9181
     - ran
   * - fs
     - powerup
     - stator_peak_vhv_first_v 3.9606937600e-02, stator_peak_vdd_first_v 2.6601767930e-02
     - ran
