.subckt phase_driver dump rst iso cds fb int cmp clr bit fb_en rst_g rst_gb cds_s cds_sb cds_r cds_rb sns int_s int_sb int_r int_rb cmpc dumpc clrc clrcb cm1 cm1b cm2 cm2b bitd bitdb up_p up_n dn_p dn_n isoc up_pb up_nb dn_pb dn_nb isocb vdd vss

* front-end reset
xmn_rst_gb rst_gb rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ drives rst_g and a wide switch
xmp_rst_gb rst_gb rst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ twice the nmos for equal edges
xmn_rst_g rst_g rst_gb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ tens of ff of switch gates
xmp_rst_g rst_g rst_gb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ twice the nmos for equal edges
xmn_rst_m rst_m rst vss vss sg13_lv_nmos w=0.15u l=7u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ starved, 3.5 ns at ff_cold
xmp_rst_m rst_m rst vdd vdd sg13_lv_pmos w=0.6u l=5.5u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ rise and fall delays within 25 percent
xmn_rst_d rst_d rst_m vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ restores the slow edge
xmp_rst_d rst_d rst_m vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ twice the nmos for equal edges

* cmfb phases, cm1 inside rst
xmna_cm1b cm1b rst cm1b_x vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ series pair, doubled
xmnb_cm1b cm1b_x rst_d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ series pair, doubled
xmpa_cm1b cm1b rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ parallel pullup
xmpb_cm1b cm1b rst_d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ parallel pullup
xmn_cm1 cm1 cm1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ small cmfb switches
xmp_cm1 cm1 cm1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ twice the nmos for equal edges
xmna_cm2 cm2 rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ parallel pulldown
xmnb_cm2 cm2 rst_d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ parallel pulldown
xmpa_cm2 cm2_x rst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ series pair, wide
xmpb_cm2 cm2 rst_d cm2_x vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ series pair, wide
xmn_cm2b cm2b cm2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ small internal load
xmp_cm2b cm2b cm2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ twice the nmos for equal edges

* cds switches and excitation
xmn_cds_m cds_m cds vss vss sg13_lv_nmos w=0.15u l=7u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ starved, 3.5 ns at ff_cold
xmp_cds_m cds_m cds vdd vdd sg13_lv_pmos w=0.6u l=5.5u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ rise and fall delays within 25 percent
xmn_sns sns cds_m vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ excitation input and four gates
xmp_sns sns cds_m vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ twice the nmos for equal edges
xmna_cds_sb cds_sb cds cds_sb_x vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ switch gates
xmnb_cds_sb cds_sb_x sns vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ series pair, doubled
xmpa_cds_sb cds_sb cds vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ parallel pullup
xmpb_cds_sb cds_sb sns vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ parallel pullup
xmn_cds_s cds_s cds_sb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ small internal load
xmp_cds_s cds_s cds_sb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ twice the nmos for equal edges
xmna_cds_r cds_r cds vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ switch gates
xmnb_cds_r cds_r sns vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ parallel pulldown
xmpa_cds_r cds_r_x cds vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ series pair, wide
xmpb_cds_r cds_r sns cds_r_x vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ series pair, wide
xmn_cds_rb cds_rb cds_r vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ small internal load
xmp_cds_rb cds_rb cds_r vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ twice the nmos for equal edges

* integrator2 switches
xmn_int_m int_m int vss vss sg13_lv_nmos w=0.15u l=7u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ starved, 3.5 ns at ff_cold
xmp_int_m int_m int vdd vdd sg13_lv_pmos w=0.6u l=5.5u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ rise and fall delays within 25 percent
xmn_int_d int_d int_m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ small internal load
xmp_int_d int_d int_m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ twice the nmos for equal edges
xmna_int_sb int_sb int int_sb_x vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ switch gates
xmnb_int_sb int_sb_x int_d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ series pair, doubled
xmpa_int_sb int_sb int vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ parallel pullup
xmpb_int_sb int_sb int_d vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ parallel pullup
xmn_int_s int_s int_sb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ small internal load
xmp_int_s int_s int_sb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ twice the nmos for equal edges
xmna_int_r int_r int vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ switch gates
xmnb_int_r int_r int_d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ parallel pulldown
xmpa_int_r int_r_x int vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ series pair, wide
xmpb_int_r int_r int_d int_r_x vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ series pair, wide
xmn_int_rb int_rb int_r vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ small internal load
xmp_int_rb int_rb int_r vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ twice the nmos for equal edges

* comparator, bit register and clear
xmn_cmpb cmpb cmp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ small internal load
xmp_cmpb cmpb cmp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ twice the nmos for equal edges
xmn_cmpc cmpc cmpb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ strongarm tail and precharge
xmp_cmpc cmpc cmpb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ twice the nmos for equal edges
xmn_clrcb clrcb clr vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ small internal load
xmp_clrcb clrcb clr vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ twice the nmos for equal edges
xmn_clrc clrc clrcb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ integrator clear switches
xmp_clrc clrc clrcb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ twice the nmos for equal edges
xmn_bitdb bitdb bit vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ plate drivers and gating
xmp_bitdb bitdb bit vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ twice the nmos for equal edges
xmn_bitd bitd bitdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ small internal load
xmp_bitd bitd bitdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ twice the nmos for equal edges
xmn_isob isob iso vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ small internal load
xmp_isob isob iso vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ twice the nmos for equal edges
xmn_isoc isoc isob vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ level shifter input
xmp_isoc isoc isob vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ twice the nmos for equal edges

* feedback requests
xmn_fb_m fb_m fb vss vss sg13_lv_nmos w=0.15u l=7u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ starved, 3.5 ns at ff_cold
xmp_fb_m fb_m fb vdd vdd sg13_lv_pmos w=0.6u l=5.5u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ rise and fall delays within 25 percent
xmn_fb_d fb_d fb_m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ small internal load
xmp_fb_d fb_d fb_m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ twice the nmos for equal edges
xmna_fbl_b fbl_b fb fbl_b_x1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ late rise, early fall
xmnb_fbl_b fbl_b_x1 fb_d fbl_b_x2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ stack of three
xmnc_fbl_b fbl_b_x2 fb_en vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ stack of three
xmpa_fbl_b fbl_b fb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ parallel pullup
xmpb_fbl_b fbl_b fb_d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ parallel pullup
xmpc_fbl_b fbl_b fb_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ parallel pullup
xmna1_fbw_b fbw_b fb fbw_b_x vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ early rise, late fall
xmna2_fbw_b fbw_b fb_d fbw_b_x vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ or branch
xmnb_fbw_b fbw_b_x fb_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ and branch
xmpa1_fbw_b fbw_b_y fb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ series pair, wide
xmpa2_fbw_b fbw_b fb_d fbw_b_y vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ series pair, wide
xmpb_fbw_b fbw_b fb_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ single pullup
xmna_up_p up_p fbl_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ level shifter input
xmnb_up_p up_p bit vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ parallel pulldown
xmpa_up_p up_p_x fbl_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ series pair, wide
xmpb_up_p up_p bit up_p_x vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ series pair, wide
xmna_up_n up_n fbl_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ parallel pulldown
xmnb_up_n up_n bitdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ parallel pulldown
xmpa_up_n up_n_x fbl_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ series pair, wide
xmpb_up_n up_n bitdb up_n_x vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ series pair, wide
xmna_mask_p mask_p fbw_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ parallel pulldown
xmnb_mask_p mask_p bit vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ parallel pulldown
xmpa_mask_p mask_p_x fbw_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ series pair, wide
xmpb_mask_p mask_p bit mask_p_x vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ series pair, wide
xmna_mask_n mask_n fbw_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ parallel pulldown
xmnb_mask_n mask_n bitdb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ parallel pulldown
xmpa_mask_n mask_n_x fbw_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ series pair, wide
xmpb_mask_n mask_n bitdb mask_n_x vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ series pair, wide
xmna_df_b df_b dump vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ parallel pulldown
xmnb_df_b df_b fb_d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ parallel pulldown
xmpa_df_b df_b_x dump vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ series pair, wide
xmpb_df_b df_b fb_d df_b_x vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ series pair, wide
xmna_dn_p dn_p df_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ level shifter input
xmnb_dn_p dn_p mask_p vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ parallel pulldown
xmpa_dn_p dn_p_x df_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ series pair, wide
xmpb_dn_p dn_p mask_p dn_p_x vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ series pair, wide
xmna_dn_n dn_n df_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ parallel pulldown
xmnb_dn_n dn_n mask_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ parallel pulldown
xmpa_dn_n dn_n_x df_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ series pair, wide
xmpb_dn_n dn_n mask_n dn_n_x vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ series pair, wide

* complements for the level shifters
xmn_up_pb up_pb up_p vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_up_pb up_pb up_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_up_nb up_nb up_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_up_nb up_nb up_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_dn_pb dn_pb dn_p vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_dn_pb dn_pb dn_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_dn_nb dn_nb dn_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_dn_nb dn_nb dn_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_isocb isocb isoc vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_isocb isocb isoc vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bit register loads only once the masks are off
xmna_dumpc_b dumpc_b dump dumpc_b_x vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ series pair, doubled
xmnb_dumpc_b dumpc_b_x fbw_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ series pair, doubled
xmpa_dumpc_b dumpc_b dump vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ parallel pullup
xmpb_dumpc_b dumpc_b fbw_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ parallel pullup
xmn_dumpc dumpc dumpc_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ small internal load
xmp_dumpc dumpc dumpc_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ twice the nmos for equal edges

* wire loads
xc_rst_g rst_g vss cparasitic c=10f
xc_rst_gb rst_gb vss cparasitic c=10f
xc_cds_s cds_s vss cparasitic c=10f
xc_cds_sb cds_sb vss cparasitic c=10f
xc_cds_r cds_r vss cparasitic c=10f
xc_cds_rb cds_rb vss cparasitic c=10f
xc_sns sns vss cparasitic c=10f
xc_int_s int_s vss cparasitic c=10f
xc_int_sb int_sb vss cparasitic c=10f
xc_int_r int_r vss cparasitic c=10f
xc_int_rb int_rb vss cparasitic c=10f
xc_cmpc cmpc vss cparasitic c=10f
xc_dumpc dumpc vss cparasitic c=10f
xc_clrc clrc vss cparasitic c=10f
xc_clrcb clrcb vss cparasitic c=10f
xc_cm1 cm1 vss cparasitic c=10f
xc_cm1b cm1b vss cparasitic c=10f
xc_cm2 cm2 vss cparasitic c=10f
xc_cm2b cm2b vss cparasitic c=10f
xc_bitd bitd vss cparasitic c=10f
xc_bitdb bitdb vss cparasitic c=10f
xc_up_p up_p vss cparasitic c=10f
xc_up_n up_n vss cparasitic c=10f
xc_dn_p dn_p vss cparasitic c=10f
xc_dn_n dn_n vss cparasitic c=10f
xc_isoc isoc vss cparasitic c=10f
xc_up_pb up_pb vss cparasitic c=10f
xc_up_nb up_nb vss cparasitic c=10f
xc_dn_pb dn_pb vss cparasitic c=10f
xc_dn_nb dn_nb vss cparasitic c=10f
xc_isocb isocb vss cparasitic c=10f
xc_rst_m rst_m vss cparasitic c=2f
xc_rst_d rst_d vss cparasitic c=2f
xc_cds_m cds_m vss cparasitic c=2f
xc_int_m int_m vss cparasitic c=2f
xc_int_d int_d vss cparasitic c=2f
xc_cmpb cmpb vss cparasitic c=2f
xc_isob isob vss cparasitic c=2f
xc_fb_m fb_m vss cparasitic c=2f
xc_fb_d fb_d vss cparasitic c=2f
xc_fbl_b fbl_b vss cparasitic c=2f
xc_fbw_b fbw_b vss cparasitic c=2f
xc_mask_p mask_p vss cparasitic c=2f
xc_mask_n mask_n vss cparasitic c=2f
xc_df_b df_b vss cparasitic c=2f
xc_dumpc_b dumpc_b vss cparasitic c=2f
.ends phase_driver
