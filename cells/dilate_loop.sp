.subckt dilate_loop vdd vss vhv ibias rotor stator_p stator_n dump rst iso cds fb int cmp clr
+ cint0 cint1 cint2 cint3 cint4 cint5 cint6 cfb0 cfb1 cfb2 cfb3 fb_en bit

xbias ibias ib_fe ib_i1 ib_i2 vcm_fe vcm_int vgn vgp vdd vss vhv bias

xphase dump rst iso cds fb int cmp clr bit fb_en rst_g rst_gb cds_s cds_sb cds_r cds_rb sns
+ int_s int_sb int_r int_rb cmpc dumpc clrc clrcb cm1 cm1b cm2 cm2b bitd bitdb
+ up_p up_n dn_p dn_n isoc up_pb up_nb dn_pb dn_nb isocb vdd vss phase_driver

xfe sum_p sum_n fe_p fe_n s1p s1n s2p s2n excb rst_g cds_s cds_r
+ cint0 cint1 cint2 cint3 cint4 cint5 cint6 clrc vcm_fe ib_fe cm1 cm1b cm2 cm2b vdd vss frontend
xint1 s1p s1n o1p o1n bitd bitdb clrc vcm_fe vcm_int ib_i1 cm1 cm1b cm2 cm2b vdd vss integrator1
xint2 s2p s2n o1p o1n o2p o2n bitd bitdb int_s int_sb int_r int_rb cfb0 cfb1 cfb2 cfb3
+ clrc vcm_fe vcm_int ib_i2 cm1 cm1b cm2 cm2b vdd vss integrator2
xcmp o2p o2n cmpc dumpc clrc bit bitb vdd vss comparator

xexc sns rotor excb vdd vss excitation

* hv gates: the pull-downs power up on, and a pull-up can only turn on after
* its electrode's iso and pull-down gates are off
xlsiso isoc isocb iso_g iso_gb vgn vgn vss vgn vss level_shifter
xlsdnp dn_pb dn_p dnp_gb dnp_g vgn vgn vss vgn vss level_shifter
xlsdnn dn_nb dn_n dnn_gb dnn_g vgn vgn vss vgn vss level_shifter
xlsupp up_p up_pb upp_g upb_p iso_gb dnp_gb vss vhv vgp level_shifter
xlsupn up_n up_nb upn_g upb_n iso_gb dnn_gb vss vhv vgp level_shifter

xfbp stator_p sum_p upb_p dnp_g iso_g vhv vss fb_switch
xfbn stator_n sum_n upb_n dnn_g iso_g vhv vss fb_switch
.ends dilate_loop
