dilate-loop ota loops in the cells, one phase held
* benches/ota_ac.py adds the cells' copies with their loop probes (frontend_loop, integrator1_loop,
* integrator2_loop), the phase sources and the analyses

* the run starts from the operating point with the logic in reset
vsupply vdd 0 {vdd}
vhigh vhv 0 {vhv}
ibench vdd ibias 10u
xbias ibias ib_fe ib_i1 ib_i2 vcm_fe vcm_int vgn vgp vdd 0 vhv vpre vpr vnr bias

* largest c_int code, top c_fb code
vcode high 0 {vdd}
vlow low 0 0

* hv gates through the level shifters; the pull-ups stay off
xlsiso iso isob iso_g iso_gb 0 vgn 0 level_shifter
xlsdnp dn_pb dn_p dnp_gb dnp_g 0 vgn 0 level_shifter
xlsdnn dn_nb dn_n dnn_gb dnn_g 0 vgn 0 level_shifter

* the chain: front end on both integrators, integrator2 on the comparator
xfe sum_p sum_n fe_p fe_n s1p s1n s2p s2n excb rst cds_s cds_r
+ high high high high high high high low low low low low low low
+ clrc vcm_fe vcm_int ib_fe cm1 cm1b cm2 cm2b vdd 0 frontend_loop
xint1 s1p s1n o1p o1n bitd bitdb chop chopb clrc clrcb vcm_fe vcm_int ib_i1 cm1 cm1b cm2 cm2b vdd 0
+ integrator1_loop
xint2 s2p s2n o1p o1n o2p o2n bitd bitdb int_s int_sb int_r int_rb high high high high low low low low
+ clrc clrcb vcm_fe vcm_int ib_i2 cm1 cm1b cm2 cm2b vdd 0 integrator2_loop
xcmp o2p o2n cmp decision vdd 0 comparator
xexc sns rotor excb vdd 0 excitation
xfbp stator_p sum_p vhv dnp_g iso_g vhv 0 pre vpre vpr vnr vgn fb_switch
xfbn stator_n sum_n vhv dnn_g iso_g vhv 0 pre vpre vpr vnr vgn fb_switch

* sensor at rest, with pads
csp rotor stator_p 7p
csn rotor stator_n 7p
cpr rotor 0 2p
cpp stator_p 0 2p
cpn stator_n 0 2p

* the run only sets the charges that the operating point keeps
.option rshunt=1e12 reltol=1e-3
