.subckt integrator1 s1p s1n o1p o1n bitd bitdb chop chopb clrc clrcb vcm_fe vcm_int ib cm1 cm1b cm2 cm2b vdd vss

* outputs named by the summing node they feed back to
xota s1p s1n o1n o1p vcm_int ib cm1 cm1b cm2 cm2b clrc clrcb chop chopb vdd vss ota_chopped units=8 comp=100

* a = c_in1 / c_int1 = 0.3 with the 2 pF sampling capacitor
xcip o1p s1p cap_cmim w=66.78u l=66.78u $ 6.7 pF
xcin o1n s1n cap_cmim w=66.78u l=66.78u

* d path: plates follow the held bit, so only a change of bit moves charge
xcfbp dp s1p cap_cmim w=14.09u l=14.09u $ 0.3 pF keeps 0.16 V of front-end output in range with fb_en low
xcfbn dn s1n cap_cmim w=14.09u l=14.09u
xdpp dp bitdb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.3 pF in under 2 ns
xdpn dp bitdb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdnp dn bitd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdnn dn bitd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* clear: summing nodes to vcm_fe, outputs shorted so the cmfb sets them to vcm_int
xclp s1p clrc vcm_fe vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcln s1n clrc vcm_fe vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclo o1p clrc o1n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
xwsp s1p vss cparasitic c=20f
xwsn s1n vss cparasitic c=20f
xwop o1p vss cparasitic c=20f
xwon o1n vss cparasitic c=20f
.ends integrator1
