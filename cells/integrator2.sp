.subckt integrator2 s2p s2n o1p o1n o2p o2n bitd bitdb int_s int_sb int_r int_rb cfb0 cfb1 cfb2 cfb3
+ cfb0b cfb1b cfb2b cfb3b
+ clrc clrcb vcm_fe vcm_int ib cm1 cm1b cm2 cm2b vdd vss

* outputs named by the summing node they feed back to
xota s2p s2n o2n o2p vcm_int ib cm1 cm1b cm2 cm2b clrc clrcb vdd vss ota units=3 comp=100

* c_int2 sets the scale: c = 2 pF / 0.5 pF, b = 0.05 / 0.5
xcip o2p s2p cap_cmim w=18.2u l=18.2u $ 0.5 pF
xcin o2n s2n cap_cmim w=18.2u l=18.2u

* b path, crossed so that integrator2 adds +b times integrator1
xfrp lfp rfp cap_cmim w=5.72u l=5.72u $ 50 fF
xfrn lfn rfn cap_cmim w=5.72u l=5.72u
xtfpn lfp int_s o1n vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ transmission gate, o1 swings around vdd/2
xtfpp lfp int_sb o1n vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtfnn lfn int_s o1p vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtfnp lfn int_sb o1p vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtrpn lfp int_r vcm_int vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtrpp lfp int_rb vcm_int vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtrnn lfn int_r vcm_int vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtrnp lfn int_rb vcm_int vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* e path, 4-bit cfb code, (code + 1) x 5 fF
xe0p lep re0p cap_cmim w=1.773u l=1.773u $ always on
xe0n len re0n cap_cmim w=1.773u l=1.773u
xe1p lep re1p cap_cmim w=1.773u l=1.773u
xe1n len re1n cap_cmim w=1.773u l=1.773u
xe2p lep re2p cap_cmim w=2.529u l=2.529u
xe2n len re2n cap_cmim w=2.529u l=2.529u
xe3p lep re3p cap_cmim w=3.599u l=3.599u
xe3n len re3n cap_cmim w=3.599u l=3.599u
xe4p lep re4p cap_cmim w=5.111u l=5.111u
xe4n len re4n cap_cmim w=5.111u l=5.111u
xk0p re0p vdd rfp vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xk0n re0n vdd rfn vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xk1p re1p cfb0 rfp vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static code switches
xk1n re1n cfb0 rfn vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xk2p re2p cfb1 rfp vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xk2n re2n cfb1 rfn vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xk3p re3p cfb2 rfp vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xk3n re3n cfb2 rfn vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xk4p re4p cfb3 rfp vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xk4n re4n cfb3 rfn vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

xt1p re1p cfb0b vcm_fe vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unused units tied to vcm_fe
xt1n re1n cfb0b vcm_fe vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt2p re2p cfb1b vcm_fe vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt2n re2n cfb1b vcm_fe vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt3p re3p cfb2b vcm_fe vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt3n re3n cfb2b vcm_fe vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt4p re4p cfb3b vcm_fe vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt4n re4n cfb3b vcm_fe vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* e plate drivers: the held bit during int, vcm_int otherwise
xbep lep int_s bp vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbepp lep int_sb bp vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xben len int_s bn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbenp len int_sb bn vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbrp lep int_r vcm_int vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbrpp lep int_rb vcm_int vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbrn len int_r vcm_int vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbrnp len int_rb vcm_int vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdpp bp bitdb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdpn bp bitdb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdnp bn bitd vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdnn bn bitd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* right plates: summing node during int, vcm_fe otherwise; int_s opens first
xsrp rfp int_s s2p vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsrn rfn int_s s2n vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrrp rfp int_r vcm_fe vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrrn rfn int_r vcm_fe vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* clear
xclp s2p clrc vcm_fe vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcln s2n clrc vcm_fe vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclo o2p clrc o2n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
xwsp s2p vss cparasitic c=20f
xwsn s2n vss cparasitic c=20f
xwop o2p vss cparasitic c=15f
xwon o2n vss cparasitic c=15f
xwfp rfp vss cparasitic c=5f
xwfn rfn vss cparasitic c=5f
.ends integrator2
