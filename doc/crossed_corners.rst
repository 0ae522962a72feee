Crossed corners
===============

Written by benches/crossed.py (``make crossed``) from `signoff sim` runs of commit 1bab9f6 on the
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
     - error_pct 0.0543923
     - ran
   * - ss_cold_lowrail
     - ota_ac
     - pm_cds_deg 97.22, pm_int_deg 88.97, pm_integrator_deg 68.9
     - ran
   * - ss_cold_lowrail
     - noise
     - accel_ug_rthz 2.095
     - ran
   * - ss_cold_lowrail
     - loop
     - a_fb_g 3.0257, fbpath_hv_vgs_max_v 2.4826, fbpath_hv_vgd_max_v 2.4789, fbpath_hv_vds_max_v 2.6815
     - ran
   * - ss_cold_lowrail
     - powerup
     - stator_peak_vhv_first_v 4.3504243265e-02, stator_peak_vdd_first_v 2.7304688097e-02
     - ran
   * - ff_hot_lowsupply
     - settle
     - error_pct 0.0433643
     - ran
   * - ff_hot_lowsupply
     - ota_ac
     - pm_cds_deg 77.35, pm_int_deg 72.4, pm_integrator_deg 66.59
     - ran
   * - ff_hot_lowsupply
     - noise
     - accel_ug_rthz 3.412
     - missed electronic_noise
   * - ff_hot_lowsupply
     - loop
     - a_fb_g 3.031, fbpath_hv_vgs_max_v 2.7646, fbpath_hv_vgd_max_v 2.7643, fbpath_hv_vds_max_v 2.7646
     - ran
   * - ff_hot_lowsupply
     - powerup
     - stator_peak_vhv_first_v 2.7259965307e-02, stator_peak_vdd_first_v 2.5724683622e-02
     - ran
   * - tt_wcs
     - settle
     - error_pct 0.00861818
     - ran
   * - tt_wcs
     - ota_ac
     - pm_cds_deg 89.06, pm_int_deg 82.79, pm_integrator_deg 70.05
     - ran
   * - tt_wcs
     - noise
     - accel_ug_rthz 2.29
     - ran
   * - tt_wcs
     - loop
     - a_fb_g 3.6677, fbpath_hv_vgs_max_v 2.9446, fbpath_hv_vgd_max_v 2.9437, fbpath_hv_vds_max_v 2.9446
     - ran
   * - tt_wcs
     - powerup
     - stator_peak_vhv_first_v 3.5844598424e-02, stator_peak_vdd_first_v 2.3940800680e-02
     - ran
   * - tt_bcs
     - settle
     - error_pct 0.0298896
     - ran
   * - tt_bcs
     - ota_ac
     - pm_cds_deg 83.95, pm_int_deg 78.55, pm_integrator_deg 67.53
     - ran
   * - tt_bcs
     - noise
     - accel_ug_rthz 2.342
     - ran
   * - tt_bcs
     - loop
     - a_fb_g 3.6679, fbpath_hv_vgs_max_v 2.9435, fbpath_hv_vgd_max_v 2.9426, fbpath_hv_vds_max_v 2.9435
     - ran
   * - tt_bcs
     - powerup
     - stator_peak_vhv_first_v 3.6772986489e-02, stator_peak_vdd_first_v 2.3933795313e-02
     - ran
   * - ss_bcs
     - settle
     - error_pct 0.0278804
     - ran
   * - ss_bcs
     - ota_ac
     - pm_cds_deg 87.61, pm_int_deg 83.17, pm_integrator_deg 66.93
     - ran
   * - ss_bcs
     - noise
     - accel_ug_rthz 2.789
     - ran
   * - ss_bcs
     - loop
     - a_fb_g 3.0271, fbpath_hv_vgs_max_v 2.6336, fbpath_hv_vgd_max_v 2.6332, fbpath_hv_vds_max_v 2.6582
     - ran
   * - ss_bcs
     - powerup
     - stator_peak_vhv_first_v 3.5677188839e-02, stator_peak_vdd_first_v 2.5001753893e-02
     - ran
   * - sf
     - settle
     - error_pct 0.017974
     - ran
   * - sf
     - ota_ac
     - pm_cds_deg 87.8, pm_int_deg 81.92, pm_integrator_deg 68.89
     - ran
   * - sf
     - noise
     - accel_ug_rthz 2.301
     - ran
   * - sf
     - loop
     - a_fb_g 3.6709, fbpath_hv_vgs_max_v 2.9703, fbpath_hv_vgd_max_v 2.9697, fbpath_hv_vds_max_v 2.9703
     - ran
   * - sf
     - powerup
     - stator_peak_vhv_first_v 3.3096529594e-02, stator_peak_vdd_first_v 2.1951421793e-02
     - ran
   * - fs
     - settle
     - error_pct 0.0197633
     - ran
   * - fs
     - ota_ac
     - pm_cds_deg 85.36, pm_int_deg 79.65, pm_integrator_deg 69.22
     - ran
   * - fs
     - noise
     - accel_ug_rthz 2.338
     - ran
   * - fs
     - loop
     - a_fb_g 3.6644, fbpath_hv_vgs_max_v 2.9181, fbpath_hv_vgd_max_v 2.9168, fbpath_hv_vds_max_v 2.9181
     - ran
   * - fs
     - powerup
     - stator_peak_vhv_first_v 3.9608478228e-02, stator_peak_vdd_first_v 2.6606296125e-02
     - ran
