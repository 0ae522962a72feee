.subckt dilate_loop vdd vss vhv ibias rotor stator_p stator_n
+ clr clrb rst cm1 cm1b cm2 cm2b cds_s cds_r sns int_s int_sb int_r int_rb cmp
+ iso isob up_p up_pb up_n up_nb dn_p dn_pb dn_n dn_nb bitd bitdb chop chopb
+ cint0 cint1 cint2 cint3 cint4 cint5 cint6 cint0b cint1b cint2b cint3b cint4b cint5b cint6b
+ cfb0 cfb1 cfb2 cfb3 cfb0b cfb1b cfb2b cfb3b decision pre

xbias ibias ib_fe ib_i1 ib_i2 vcm_fe vcm_int vgn vgp vdd vss vhv vpre vpr vnr bias

xfe sum_p sum_n fe_p fe_n s1p s1n s2p s2n excb rst cds_s cds_r
+ cint0 cint1 cint2 cint3 cint4 cint5 cint6 cint0b cint1b cint2b cint3b cint4b cint5b cint6b
+ clr vcm_fe vcm_int ib_fe cm1 cm1b cm2 cm2b vdd vss frontend
xint1 s1p s1n o1p o1n bitd bitdb chop chopb clr clrb vcm_fe vcm_int ib_i1 cm1 cm1b cm2 cm2b vdd vss integrator1
xint2 s2p s2n o1p o1n o2p o2n bitd bitdb int_s int_sb int_r int_rb cfb0 cfb1 cfb2 cfb3
+ cfb0b cfb1b cfb2b cfb3b clr clrb vcm_fe vcm_int ib_i2 cm1 cm1b cm2 cm2b vdd vss integrator2
xcmp o2p o2n cmp decision vdd vss comparator

xexc sns rotor excb vdd vss excitation

* hv gates: the pull-downs power up on, and a pull-up can only turn on after
* its electrode's iso and pull-down gates are off
xlsiso iso isob iso_g iso_gb vss vgn vss level_shifter
xlsdnp dn_pb dn_p dnp_gb dnp_g vss vgn vss level_shifter
xlsdnn dn_nb dn_n dnn_gb dnn_g vss vgn vss level_shifter
xlsupp up_p up_pb upp_g upb_p iso_gb dnp_gb vss vhv vgp vnr level_shifter_bbm
xlsupn up_n up_nb upn_g upb_n iso_gb dnn_gb vss vhv vgp vnr level_shifter_bbm

* stacks with their inner gates on fixed rails, precharged from vpre before iso
xfbp stator_p sum_p upb_p dnp_g iso_g vhv vss pre vpre vpr vnr vgn fb_switch
xfbn stator_n sum_n upb_n dnn_g iso_g vhv vss pre vpre vpr vnr vgn fb_switch

* logic outputs run across the macro
xw_rst rst vss cparasitic c=30f
xw_cds_s cds_s vss cparasitic c=30f
xw_cds_r cds_r vss cparasitic c=30f
xw_sns sns vss cparasitic c=20f
xw_cmp cmp vss cparasitic c=20f
xw_pre pre vss cparasitic c=30f
.ends dilate_loop
