feedback path with sensor, six periods
.model mems_sensor mems_sensor

vdd vdd 0 {vdd}
vhv vhv 0 {vhv}
vss vss 0 0

* gate rails and precharge node from the bias cell
ibench vdd ibias 10u
xbias ibias ib_fe ib_i1 ib_i2 vcm_fe vcm_int vgn vgp vdd vss vhv vpre vpr vnr bias
* the otas' bias currents, into resistors, so that no mirror output floats
rib_fe vdd ib_fe 20k
rib_i1 vdd ib_i1 40k
rib_i2 vdd ib_i2 100k

* logic requests and complements, bit 1 1 0 0 1 0, half tick h of 15.625 ns
* iso h2 to h16, up h16 to h31, pull-down of the pulsed side h0 to h1 of the next period,
* of the other side h17 to h1 of the next, pre h1 to h2, sns h7 to h15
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

* front-end stand-in: c_ref and a stiff copy of vcm_fe
ecm vcm vss vcm_fe vss 1
cref_p sum_p excb 7p
cref_n sum_n excb 7p
rcm_p sum_p vcm 1k
rcm_n sum_n vcm 1k

.option method=gear reltol=1e-4
* the cold operating point needs a start for the rails and the precharge gates
.nodeset v(vgn)=2.8 v(vgp)=0.8 v(vpre)=0.4 v(vnr)=1.9 v(vpr)=0.65 v(xfbp.preg)=0 v(xfbn.preg)=0
.tran 0.05n 3100n 0 1n

.control
run
wrdata fbpath.txt v(stator_p) v(stator_n) v(rotor)
.endc
.end
