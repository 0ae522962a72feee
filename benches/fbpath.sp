feedback path with sensor, six periods
.model mems_sensor mems_sensor

vdd vdd 0 {vdd}
vhv vhv 0 {vhv}
vss vss 0 0

* gate rails and precharge node from the bias cell
ibench vdd ibias 10u
xbias ibias ib_fe ib_i1 ib_i2 vcm_fe vcm_int vgn vgp vdd vss vhv vpre vpr vnr bias
* the integrators' bias currents, into resistors, so that no mirror output floats
rib_i1 vdd ib_i1 40k
rib_i2 vdd ib_i2 100k

* logic requests and complements, bit 1 1 0 0 1 0, half tick h of 15.625 ns
* iso h2 to h16, up h16 to h31, pull-down of the pulsed side h0 to h1 of the next period,
* of the other side h17 to h1 of the next, pre h1 to h2, sns h7 to h15, rst h0 to h3, cm1 h1 to h3,
* cm2 h4 to h32, cds_r h15 to h6 of the next, cds_s h7 to h14, and clr falls at the first h0
viso iso_s 0 pwl(0 0 31.25n 0 31.55n {vdd} 250n {vdd} 250.3n 0 531.25n 0 531.55n {vdd} 750n {vdd} 750.3n 0
+ 1031.25n 0 1031.55n {vdd} 1250n {vdd} 1250.3n 0 1531.25n 0 1531.55n {vdd} 1750n {vdd} 1750.3n 0 2031.25n 0
+ 2031.55n {vdd} 2250n {vdd} 2250.3n 0 2531.25n 0 2531.55n {vdd} 2750n {vdd} 2750.3n 0 3031.25n 0 3031.55n
+ {vdd})
riso iso_s iso 1.5k
visob isob_s 0 pwl(0 {vdd} 31.25n {vdd} 31.55n 0 250n 0 250.3n {vdd} 531.25n {vdd} 531.55n 0 750n 0 750.3n
+ {vdd} 1031.25n {vdd} 1031.55n 0 1250n 0 1250.3n {vdd} 1531.25n {vdd} 1531.55n 0 1750n 0 1750.3n {vdd}
+ 2031.25n {vdd} 2031.55n 0 2250n 0 2250.3n {vdd} 2531.25n {vdd} 2531.55n 0 2750n 0 2750.3n {vdd} 3031.25n
+ {vdd} 3031.55n 0)
risob isob_s isob 1.5k
vdn_p dn_p_s 0 pwl(0 {vdd} 15.625n {vdd} 15.925n 0 265.625n 0 265.925n {vdd} 515.625n {vdd} 515.925n 0
+ 765.625n 0 765.925n {vdd} 1015.625n {vdd} 1015.925n 0 1500n 0 1500.3n {vdd} 1515.625n {vdd} 1515.925n 0
+ 2000n 0 2000.3n {vdd} 2015.625n {vdd} 2015.925n 0 2265.625n 0 2265.925n {vdd} 2515.625n {vdd} 2515.925n 0
+ 3000n 0 3000.3n {vdd} 3015.625n {vdd} 3015.925n 0)
rdn_p dn_p_s dn_p 1.5k
vdn_pb dn_pb_s 0 pwl(0 0 15.625n 0 15.925n {vdd} 265.625n {vdd} 265.925n 0 515.625n 0 515.925n {vdd} 765.625n
+ {vdd} 765.925n 0 1015.625n 0 1015.925n {vdd} 1500n {vdd} 1500.3n 0 1515.625n 0 1515.925n {vdd} 2000n {vdd}
+ 2000.3n 0 2015.625n 0 2015.925n {vdd} 2265.625n {vdd} 2265.925n 0 2515.625n 0 2515.925n {vdd} 3000n {vdd}
+ 3000.3n 0 3015.625n 0 3015.925n {vdd})
rdn_pb dn_pb_s dn_pb 1.5k
vdn_n dn_n_s 0 pwl(0 {vdd} 15.625n {vdd} 15.925n 0 500n 0 500.3n {vdd} 515.625n {vdd} 515.925n 0 1000n 0
+ 1000.3n {vdd} 1015.625n {vdd} 1015.925n 0 1265.625n 0 1265.925n {vdd} 1515.625n {vdd} 1515.925n 0 1765.625n
+ 0 1765.925n {vdd} 2015.625n {vdd} 2015.925n 0 2500n 0 2500.3n {vdd} 2515.625n {vdd} 2515.925n 0 2765.625n 0
+ 2765.925n {vdd} 3015.625n {vdd} 3015.925n 0)
rdn_n dn_n_s dn_n 1.5k
vdn_nb dn_nb_s 0 pwl(0 0 15.625n 0 15.925n {vdd} 500n {vdd} 500.3n 0 515.625n 0 515.925n {vdd} 1000n {vdd}
+ 1000.3n 0 1015.625n 0 1015.925n {vdd} 1265.625n {vdd} 1265.925n 0 1515.625n 0 1515.925n {vdd} 1765.625n
+ {vdd} 1765.925n 0 2015.625n 0 2015.925n {vdd} 2500n {vdd} 2500.3n 0 2515.625n 0 2515.925n {vdd} 2765.625n
+ {vdd} 2765.925n 0 3015.625n 0 3015.925n {vdd})
rdn_nb dn_nb_s dn_nb 1.5k
vup_p up_p_s 0 pwl(0 0 1250n 0 1250.3n {vdd} 1484.375n {vdd} 1484.675n 0 1750n 0 1750.3n {vdd} 1984.375n {vdd}
+ 1984.675n 0 2750n 0 2750.3n {vdd} 2984.375n {vdd} 2984.675n 0)
rup_p up_p_s up_p 1.5k
vup_pb up_pb_s 0 pwl(0 {vdd} 1250n {vdd} 1250.3n 0 1484.375n 0 1484.675n {vdd} 1750n {vdd} 1750.3n 0 1984.375n
+ 0 1984.675n {vdd} 2750n {vdd} 2750.3n 0 2984.375n 0 2984.675n {vdd})
rup_pb up_pb_s up_pb 1.5k
vup_n up_n_s 0 pwl(0 0 250n 0 250.3n {vdd} 484.375n {vdd} 484.675n 0 750n 0 750.3n {vdd} 984.375n {vdd}
+ 984.675n 0 2250n 0 2250.3n {vdd} 2484.375n {vdd} 2484.675n 0)
rup_n up_n_s up_n 1.5k
vup_nb up_nb_s 0 pwl(0 {vdd} 250n {vdd} 250.3n 0 484.375n 0 484.675n {vdd} 750n {vdd} 750.3n 0 984.375n 0
+ 984.675n {vdd} 2250n {vdd} 2250.3n 0 2484.375n 0 2484.675n {vdd})
rup_nb up_nb_s up_nb 1.5k
vpre_phase pre_s 0 pwl(0 0 15.625n 0 15.925n {vdd} 31.25n {vdd} 31.55n 0 515.625n 0 515.925n {vdd} 531.25n {vdd}
+ 531.55n 0 1015.625n 0 1015.925n {vdd} 1031.25n {vdd} 1031.55n 0 1515.625n 0 1515.925n {vdd} 1531.25n {vdd}
+ 1531.55n 0 2015.625n 0 2015.925n {vdd} 2031.25n {vdd} 2031.55n 0 2515.625n 0 2515.925n {vdd} 2531.25n {vdd}
+ 2531.55n 0 3015.625n 0 3015.925n {vdd} 3031.25n {vdd} 3031.55n 0)
rpre pre_s pre 1.5k

vsns sns_s 0 pwl(0 0 109.375n 0 109.675n {vdd} 234.375n {vdd} 234.675n 0 609.375n 0 609.675n {vdd} 734.375n
+ {vdd} 734.675n 0 1109.375n 0 1109.675n {vdd} 1234.375n {vdd} 1234.675n 0 1609.375n 0 1609.675n {vdd}
+ 1734.375n {vdd} 1734.675n 0 2109.375n 0 2109.675n {vdd} 2234.375n {vdd} 2234.675n 0 2609.375n 0 2609.675n
+ {vdd} 2734.375n {vdd} 2734.675n 0)
rsns sns_s sns 1.5k

* front-end phases, and the loop bench's c_int code 44 with its complement
vrst rst_s 0 pwl(0 0 0.3n {vdd} 46.875n {vdd} 47.175n 0 500n 0 500.3n {vdd} 546.875n {vdd} 547.175n 0 1000n 0
+ 1000.3n {vdd} 1046.875n {vdd} 1047.175n 0 1500n 0 1500.3n {vdd} 1546.875n {vdd} 1547.175n 0 2000n 0 2000.3n
+ {vdd} 2046.875n {vdd} 2047.175n 0 2500n 0 2500.3n {vdd} 2546.875n {vdd} 2547.175n 0 3000n 0 3000.3n {vdd}
+ 3046.875n {vdd} 3047.175n 0)
rrst rst_s rst 1.5k
vcm1 cm1_s 0 pwl(0 0 15.625n 0 15.925n {vdd} 46.875n {vdd} 47.175n 0 515.625n 0 515.925n {vdd} 546.875n {vdd}
+ 547.175n 0 1015.625n 0 1015.925n {vdd} 1046.875n {vdd} 1047.175n 0 1515.625n 0 1515.925n {vdd} 1546.875n
+ {vdd} 1547.175n 0 2015.625n 0 2015.925n {vdd} 2046.875n {vdd} 2047.175n 0 2515.625n 0 2515.925n {vdd}
+ 2546.875n {vdd} 2547.175n 0 3015.625n 0 3015.925n {vdd} 3046.875n {vdd} 3047.175n 0)
rcm1 cm1_s cm1 1.5k
vcm1b cm1b_s 0 pwl(0 {vdd} 15.625n {vdd} 15.925n 0 46.875n 0 47.175n {vdd} 515.625n {vdd} 515.925n 0 546.875n
+ 0 547.175n {vdd} 1015.625n {vdd} 1015.925n 0 1046.875n 0 1047.175n {vdd} 1515.625n {vdd} 1515.925n 0
+ 1546.875n 0 1547.175n {vdd} 2015.625n {vdd} 2015.925n 0 2046.875n 0 2047.175n {vdd} 2515.625n {vdd}
+ 2515.925n 0 2546.875n 0 2547.175n {vdd} 3015.625n {vdd} 3015.925n 0 3046.875n 0 3047.175n {vdd})
rcm1b cm1b_s cm1b 1.5k
vcm2 cm2_s 0 pwl(0 {vdd} 0.3n 0 62.5n 0 62.8n {vdd} 500n {vdd} 500.3n 0 562.5n 0 562.8n {vdd} 1000n {vdd}
+ 1000.3n 0 1062.5n 0 1062.8n {vdd} 1500n {vdd} 1500.3n 0 1562.5n 0 1562.8n {vdd} 2000n {vdd} 2000.3n 0
+ 2062.5n 0 2062.8n {vdd} 2500n {vdd} 2500.3n 0 2562.5n 0 2562.8n {vdd} 3000n {vdd} 3000.3n 0 3062.5n 0
+ 3062.8n {vdd})
rcm2 cm2_s cm2 1.5k
vcm2b cm2b_s 0 pwl(0 0 0.3n {vdd} 62.5n {vdd} 62.8n 0 500n 0 500.3n {vdd} 562.5n {vdd} 562.8n 0 1000n 0
+ 1000.3n {vdd} 1062.5n {vdd} 1062.8n 0 1500n 0 1500.3n {vdd} 1562.5n {vdd} 1562.8n 0 2000n 0 2000.3n {vdd}
+ 2062.5n {vdd} 2062.8n 0 2500n 0 2500.3n {vdd} 2562.5n {vdd} 2562.8n 0 3000n 0 3000.3n {vdd} 3062.5n {vdd}
+ 3062.8n 0)
rcm2b cm2b_s cm2b 1.5k
vcds_r cds_r_s 0 pwl(0 {vdd} 93.75n {vdd} 94.05n 0 234.375n 0 234.675n {vdd} 593.75n {vdd} 594.05n 0 734.375n
+ 0 734.675n {vdd} 1093.75n {vdd} 1094.05n 0 1234.375n 0 1234.675n {vdd} 1593.75n {vdd} 1594.05n 0 1734.375n
+ 0 1734.675n {vdd} 2093.75n {vdd} 2094.05n 0 2234.375n 0 2234.675n {vdd} 2593.75n {vdd} 2594.05n 0 2734.375n
+ 0 2734.675n {vdd} 3093.75n {vdd} 3094.05n 0)
rcds_r cds_r_s cds_r 1.5k
vcds_s cds_s_s 0 pwl(0 0 109.375n 0 109.675n {vdd} 218.75n {vdd} 219.05n 0 609.375n 0 609.675n {vdd} 718.75n
+ {vdd} 719.05n 0 1109.375n 0 1109.675n {vdd} 1218.75n {vdd} 1219.05n 0 1609.375n 0 1609.675n {vdd} 1718.75n
+ {vdd} 1719.05n 0 2109.375n 0 2109.675n {vdd} 2218.75n {vdd} 2219.05n 0 2609.375n 0 2609.675n {vdd} 2718.75n
+ {vdd} 2719.05n 0)
rcds_s cds_s_s cds_s 1.5k
vclr clr_s 0 pwl(0 {vdd} 0.3n 0)
rclr clr_s clr 1.5k
vcint0_q cint0_q_s 0 0
rcint0_q cint0_q_s cint0_q 1.5k
vcint0b cint0b_s 0 {vdd}
rcint0b cint0b_s cint0b 1.5k
vcint1_q cint1_q_s 0 0
rcint1_q cint1_q_s cint1_q 1.5k
vcint1b cint1b_s 0 {vdd}
rcint1b cint1b_s cint1b 1.5k
vcint2_q cint2_q_s 0 {vdd}
rcint2_q cint2_q_s cint2_q 1.5k
vcint2b cint2b_s 0 0
rcint2b cint2b_s cint2b 1.5k
vcint3_q cint3_q_s 0 {vdd}
rcint3_q cint3_q_s cint3_q 1.5k
vcint3b cint3b_s 0 0
rcint3b cint3b_s cint3b 1.5k
vcint4_q cint4_q_s 0 0
rcint4_q cint4_q_s cint4_q 1.5k
vcint4b cint4b_s 0 {vdd}
rcint4b cint4b_s cint4b 1.5k
vcint5_q cint5_q_s 0 {vdd}
rcint5_q cint5_q_s cint5_q 1.5k
vcint5b cint5b_s 0 0
rcint5b cint5b_s cint5b 1.5k
vcint6_q cint6_q_s 0 0
rcint6_q cint6_q_s cint6_q 1.5k
vcint6b cint6b_s 0 {vdd}
rcint6b cint6b_s cint6b 1.5k

* level shifters, the pull-down ones wired inverted so that they power up on
xlsiso iso isob iso_g iso_gb vss vgn vss level_shifter
xlsdnp dn_pb dn_p dnp_gb dnp_g vss vgn vss level_shifter
xlsdnn dn_nb dn_n dnn_gb dnn_g vss vgn vss level_shifter
xlsupp up_p up_pb upp_g upb_p iso_gb dnp_gb vss vhv vgp vnr level_shifter_bbm
xlsupn up_n up_nb upn_g upb_n iso_gb dnn_gb vss vhv vgp vnr level_shifter_bbm

xfbp stator_p sum_p upb_p dnp_g iso_g vhv vss pre vpre vpr vnr vgn fb_switch
xfbn stator_n sum_n upb_n dnn_g iso_g vhv vss pre vpre vpr vnr vgn fb_switch
xexc sns rotor excb vdd vss excitation

* sensor and pads
vfn fnoise vss 0
n1 rotor stator_p stator_n fnoise xnm mems_sensor
cpad_r rotor vss 2p
cpad_p stator_p vss 2p
cpad_n stator_n vss 2p

* front end, holding the summing nodes
xfe sum_p sum_n fe_p fe_n s1p s1n s2p s2n excb rst cds_s cds_r
+ cint0_q cint1_q cint2_q cint3_q cint4_q cint5_q cint6_q cint0b cint1b cint2b cint3b cint4b cint5b cint6b
+ clr vcm_fe vcm_int ib_fe cm1 cm1b cm2 cm2b vdd vss frontend

* integrators' summing nodes and their clear switches. 20 pF of cap_cmim stands in for each virtual
* ground, ten times the sampling capacitor, so a transfer moves it by a tenth of the front-end step
xclr1p s1p clr vcm_fe vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclr1n s1n clr vcm_fe vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclr2p s2p clr vcm_fe vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclr2n s2n clr vcm_fe vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xvg1p s1p vss cap_cmim w=115.5u l=115.5u
xvg1n s1n vss cap_cmim w=115.5u l=115.5u
xvg2p s2p vss cap_cmim w=115.5u l=115.5u
xvg2n s2n vss cap_cmim w=115.5u l=115.5u
xws1p s1p vss cparasitic c=20f
xws1n s1n vss cparasitic c=20f
xws2p s2p vss cparasitic c=20f
xws2n s2n vss cparasitic c=20f

* logic wires as in dilate_loop
xw_rst rst vss cparasitic c=30f
xw_cds_s cds_s vss cparasitic c=30f
xw_cds_r cds_r vss cparasitic c=30f

* reltol 3e-4 keeps the run under 2 cpu minutes with the front end in place (doc/design_notes.rst)
.option method=gear reltol=3e-4
* the cold operating point needs a start for the rails and the precharge gates
.nodeset v(vgn)=2.8 v(vgp)=0.8 v(vpre)=0.4 v(vnr)=1.9 v(vpr)=0.65 v(xfbp.preg)=0 v(xfbn.preg)=0
* the pull-up stacks' middle nodes float between pulses, on less than abstol of leakage at -40 c. Left free
* they stopped gmin stepping or started at 0.09 v, so they start near where a pulse leaves them
.ic v(xfbp.pu)=1.5 v(xfbn.pu)=1.5
.tran 0.05n 3100n 0 1n

.control
run
wrdata fbpath.txt v(stator_p) v(stator_n) v(rotor)
.endc
.end
