.subckt excitation sns rotor excb vdd vss
* input and predrivers
xi1p sb sns vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xi1n sb sns vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xi2p si sb vdd vdd sg13_lv_pmos w=24u l=0.13u as=8.16p ad=8.16p ps=48.68u pd=48.68u
xi2n si sb vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xi3p rg si vdd vdd sg13_lv_pmos w=140u l=0.13u ng=7 as=29.6p ad=29.6p ps=165.9u pd=165.9u
xi3n rg si vss vss sg13_lv_nmos w=26u l=0.13u as=8.84p ad=8.84p ps=53.36u pd=53.36u
xi4p eg sb vdd vdd sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ slow, so c_ref's edge waits for the rotor's extra stage
xi4n eg sb vss vss sg13_lv_nmos w=26u l=0.13u as=8.84p ad=8.84p ps=53.36u pd=53.36u

* rotor ramp set by the poly resistor, switch at 15 to 30 ohm, so 3 to 5 ns at every corner
xrp rd rg vdd vdd sg13_lv_pmos w=420u l=0.13u ng=20 as=86.1p ad=79.8p ps=470.2u pd=427.6u
xrn rd rg vss vss sg13_lv_nmos w=70u l=0.13u ng=7 as=14.8p ad=14.8p ps=82.96u pd=82.96u
* 27 um wide for 10 ma peaks
xrr rd rotor vss rppd w=27u l=10u

* c_ref bottom plates, resistor scaled by 16/14 so both ramps cross together
xep ed eg vdd vdd sg13_lv_pmos w=420u l=0.13u ng=20 as=86.1p ad=79.8p ps=470.2u pd=427.6u
xen ed eg vss vss sg13_lv_nmos w=70u l=0.13u ng=7 as=14.8p ad=14.8p ps=82.96u pd=82.96u
xre ed excb vss rppd w=27u l=11.4u

* hold delay, about 7 ns after sns falls
xrhd si rc vss rppd w=0.5u l=100u
xchd rc vss cap_cmim w=12u l=12u
xd1p rcb rc vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd1n rcb rc vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd2p sd rcb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd2n sd rcb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* hold gate, nor of si and its delayed copy, so it drops before the rotor starts to rise
xh1p hm si vdd vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xh2p hg sd hm vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xh1n hg si vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xh2n hg sd vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* rotor hold during fb, about 10 ohm against the 7 pf stator edge
xhold rotor hg vss vss sg13_lv_nmos w=120u l=0.13u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u

* wire loads
xcw_sb sb vss cparasitic c=10f
xcw_si si vss cparasitic c=15f
xcw_rg rg vss cparasitic c=20f
xcw_eg eg vss cparasitic c=20f
xcw_hg hg vss cparasitic c=15f
xcw_rd rd vss cparasitic c=30f
xcw_ed ed vss cparasitic c=30f
xcw_rotor rotor vss cparasitic c=50f
xcw_excb excb vss cparasitic c=50f
.ends excitation
