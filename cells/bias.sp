.subckt bias ibias ib_fe ib_i1 ib_i2 vcm_fe vcm_int vgn vgp vdd vss vhv vpre vpr vnr

* current mirrors, 1 ua per unit
xmref ibias ibias vss vss sg13_lv_nmos w=1u l=2u ng=1 m=10 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 10 ua reference, long for matching
xmfe ib_fe ibias vss vss sg13_lv_nmos w=1u l=2u ng=1 m=14 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 14 ua, front-end ota
xmi1 ib_i1 ibias vss vss sg13_lv_nmos w=1u l=2u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 8 ua, integrator1 ota
xmi2 ib_i2 ibias vss vss sg13_lv_nmos w=1u l=2u ng=1 m=3 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 3 ua, integrator2 ota

* common-mode references
xrtop vdd vcm_int vss rppd w=1u l=76u $ 40 kohm string, 30 ua
xrmid vcm_int vcm_fe vss rppd w=1u l=34.9u $ 31.5 squares with the front end's 320-square vcm_out divider across it
xrbot vcm_fe vss vss rppd w=1u l=44.5u
* 160 pf: the summing nodes' reset and the stators' residue at iso move up to 0.8 pc a period
* through vcm_fe (ff_cold). split to vdd and vss in the string's ratio, so vcm_fe follows vdd at
* once as it ramps: to vss alone it took microseconds through the string
xcfe1 vdd vcm_fe cap_cmim w=100u l=153u
xcfe2 vdd vcm_fe cap_cmim w=100u l=153u
xcfe3 vcm_fe vss cap_cmim w=100u l=127u
xcfe4 vcm_fe vss cap_cmim w=100u l=127u
xcfe5 vcm_fe vss cap_cmim w=100u l=127u
xcfe6 vcm_fe vss cap_cmim w=100u l=127u
xcfe7 vcm_fe vss cap_cmim w=100u l=127u
xcfe8 vcm_fe vss cap_cmim w=100u l=127u
xcint vcm_int vss cap_cmim w=60u l=60u $ 5.4 pf

* hv gate rails from one 8 ua branch: vgn a pmos threshold below vhv, vgp an nmos threshold above vss
* wide diodes near weak inversion, so each rail moves little with the gate charge it passes
xmgn vgn vgn vhv vhv sg13_hv_pmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
xrgn vgn vgp vss rppd w=0.5u l=400u
xmgp vgp vgp vss vss sg13_hv_nmos w=40u l=0.6u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* 29 pf on vgn, 38 pf on vgp
xcgn1 vgn vss cap_cmim w=80u l=80u
xcgn2 vgn vss cap_cmim w=80u l=80u
xcgn3 vgn vss cap_cmim w=80u l=80u
xcgp1 vgp vss cap_cmim w=80u l=80u
xcgp2 vgp vss cap_cmim w=80u l=80u
* vgp also takes the 1 pf pull-up gates' charge; xcgp5 lifts it with vhv, because the 8 ua branch
* takes microseconds to charge it
xcgp3 vgp vss cap_cmim w=80u l=80u
xcgp4 vgp vss cap_cmim w=80u l=80u
xcgp5 vhv vgp cap_cmim w=80u l=80u

* wire loads
xwib_fe ib_fe vss cparasitic c=10f
xwib_i1 ib_i1 vss cparasitic c=10f
xwib_i2 ib_i2 vss cparasitic c=10f
xwfe vcm_fe vss cparasitic c=20f
xwint vcm_int vss cparasitic c=20f
xwgn vgn vss cparasitic c=50f
xwgp vgp vss cparasitic c=50f

* stack rails from a 5.5 ua divider of vhv: vnr at 0.55 vhv, vpr at 0.18 vhv
xrsa vhv vnr vss rppd w=0.5u l=547u
xrsb vnr vpr vss rppd w=0.5u l=450u
xrsc vpr vss vss rppd w=0.5u l=219u
* each rail's decoupling is split to vhv and vss in its divider's ratio, so the rail follows vhv at
* once while vhv ramps; the divider alone takes microseconds
xcnra vhv vnr cap_cmim w=80u l=160u
xcnrb vnr vss cap_cmim w=80u l=131u
xcpra vhv vpr cap_cmim w=60u l=58u
xcprb vpr vss cap_cmim w=120u l=132u

* precharge node: a 20 ua follower whose gate comes from a replica of it, so that vpre follows vdd
* like vcm_fe and not the follower's threshold
xrpa vdd vpg vss rppd w=0.5u l=380u
xmpr vpg vpg vps vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrpb vps vss vss rppd w=0.5u l=68u
xrpc vdd vps vss rppd w=0.5u l=140u
xmpf vdd vpg vpre vss sg13_lv_nmos w=20u l=0.13u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u $ fingers and current density of xmpr
xrpf vpre vss vss rppd w=0.5u l=33u
xcpg vpg vss cap_cmim w=40u l=40u
* the stators draw about 6.4 pc a period from vpre within a few ns
xcpre1 vpre vss cap_cmim w=120u l=120u
xcpre2 vpre vss cap_cmim w=120u l=120u
xcpre3 vpre vss cap_cmim w=120u l=120u
xcpre4 vpre vss cap_cmim w=120u l=120u
xwpre vpre vss cparasitic c=50f
xwpr vpr vss cparasitic c=30f
xwnr vnr vss cparasitic c=30f
.ends bias
