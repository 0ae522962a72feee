.subckt frontend sum_p sum_n fe_p fe_n s1p s1n s2p s2n excb rst_g cds_s cds_r
+ cint0 cint1 cint2 cint3 cint4 cint5 cint6 cint0b cint1b cint2b cint3b cint4b cint5b cint6b
+ clrc vcm_fe vcm_int ib cm1 cm1b cm2 cm2b vdd vss

* charge amplifier, outputs named by the summing node they feed back to
xota sum_p sum_n fe_n fe_p vcm_out ib cm1 cm1b cm2 cm2b clrc vdd vss ota_fe units=14 comp=0

* output common mode midway between vcm_fe and vcm_int, where the output-side nmos switches still conduct
xrvo1 vcm_int vcm_out vss rppd w=0.5u l=80u
xrvo2 vcm_out vcm_fe vss rppd w=0.5u l=80u
xcvo vcm_out vss cap_cmim w=40u l=40u $ 2.4 pF against the cmfb refresh

* reference pair, matched to the 7 pF rest capacitance
xcrefp sum_p excb cap_cmim w=68.26u l=68.26u $ 7.0 pF
xcrefn sum_n excb cap_cmim w=68.26u l=68.26u $ 7.0 pF

* c_int fixed part, 2.3 pF of the 2.3 to 7.2 pF range
xcfixp fe_p sum_p cap_cmim w=39.1u l=39.1u
xcfixn fe_n sum_n cap_cmim w=39.1u l=39.1u

* c_int binary bank, lsb 38.6 fF, one switch pair a bit on the output side
xcb0p sum_p b0p cap_cmim w=5.02u l=5.02u
xcb0n sum_n b0n cap_cmim w=5.02u l=5.02u
xcb1p sum_p b1p cap_cmim w=7.121u l=7.121u
xcb1n sum_n b1n cap_cmim w=7.121u l=7.121u
xcb2p sum_p b2p cap_cmim w=10.09u l=10.09u
xcb2n sum_n b2n cap_cmim w=10.09u l=10.09u
xcb3p sum_p b3p cap_cmim w=14.3u l=14.3u
xcb3n sum_n b3n cap_cmim w=14.3u l=14.3u
xcb4p sum_p b4p cap_cmim w=20.24u l=20.24u
xcb4n sum_n b4n cap_cmim w=20.24u l=20.24u
xcb5p sum_p b5p cap_cmim w=28.64u l=28.64u
xcb5n sum_n b5n cap_cmim w=28.64u l=28.64u
xcb6p sum_p b6p cap_cmim w=40.53u l=40.53u
xcb6n sum_n b6n cap_cmim w=40.53u l=40.53u

* bank switches, width scaled with the bit so that r*c stays under 0.2 ns
xs0op b0p cint0 fe_p vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs0on b0n cint0 fe_n vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs0rp b0p cint0b vcm_fe vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ off-state tie, not timing critical
xs0rn b0n cint0b vcm_fe vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs1op b1p cint1 fe_p vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1on b1n cint1 fe_n vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1rp b1p cint1b vcm_fe vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs1rn b1n cint1b vcm_fe vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs2op b2p cint2 fe_p vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2on b2n cint2 fe_n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2rp b2p cint2b vcm_fe vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs2rn b2n cint2b vcm_fe vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs3op b3p cint3 fe_p vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs3on b3n cint3 fe_n vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs3rp b3p cint3b vcm_fe vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs3rn b3n cint3b vcm_fe vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs4op b4p cint4 fe_p vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs4on b4n cint4 fe_n vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs4rp b4p cint4b vcm_fe vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs4rn b4n cint4b vcm_fe vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs5op b5p cint5 fe_p vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs5on b5n cint5 fe_n vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs5rp b5p cint5b vcm_fe vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs5rn b5n cint5b vcm_fe vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs6op b6p cint6 fe_p vss sg13_lv_nmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xs6on b6n cint6 fe_n vss sg13_lv_nmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xs6rp b6p cint6b vcm_fe vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs6rn b6n cint6b vcm_fe vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* reset to two references: summing nodes to vcm_fe, outputs shorted and held by the cmfb at vcm_out,
* so the stators' residual charge at iso goes to vcm_fe and never through the ota
xrstp sum_p rst_g vcm_fe vss sg13_lv_nmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ 24 pF in 6 ns at ss cold
xrstn sum_n rst_g vcm_fe vss sg13_lv_nmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xrsto fe_p rst_g fe_n vss sg13_lv_nmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* clear: summing nodes to vcm_fe while the ota holds its outputs at vcm_out
xclp sum_p clrc vcm_fe vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcln sum_n clrc vcm_fe vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sampling capacitors, left plates on the front-end output
xcin1p fe_p r1p cap_cmim w=36.46u l=36.46u $ 2 pF, kT/C share of the noise budget
xcin1n fe_n r1n cap_cmim w=36.46u l=36.46u
xcin2p fe_p r2p cap_cmim w=36.46u l=36.46u $ 2 pF, c = 4 with the 0.5 pF integrator2
xcin2n fe_n r2n cap_cmim w=36.46u l=36.46u

* cds right-plate switches, 2 pF through 0.4 kohm is 0.8 ns
xcs1p r1p cds_s s1p vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcs1n r1n cds_s s1n vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcs2p r2p cds_s s2p vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcs2n r2n cds_s s2n vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcr1p r1p cds_r vcm_fe vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcr1n r1n cds_r vcm_fe vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcr2p r2p cds_r vcm_fe vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcr2n r2n cds_r vcm_fe vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads
xwsp sum_p vss cparasitic c=40f
xwsn sum_n vss cparasitic c=40f
xwfp fe_p vss cparasitic c=30f
xwfn fe_n vss cparasitic c=30f
xwr1p r1p vss cparasitic c=10f
xwr1n r1n vss cparasitic c=10f
xwr2p r2p vss cparasitic c=10f
xwr2n r2n vss cparasitic c=10f
xwex excb vss cparasitic c=60f
xwvo vcm_out vss cparasitic c=20f
.ends frontend
