.subckt bias ibias ib_fe ib_i1 ib_i2 vcm_fe vcm_int vgn vgp vdd vss vhv

* current mirrors, 1 ua per unit
xmref ibias ibias vss vss sg13_lv_nmos w=1u l=2u ng=1 m=10 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 10 ua reference, long for matching
xmfe ib_fe ibias vss vss sg13_lv_nmos w=1u l=2u ng=1 m=14 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 14 ua, front-end ota
xmi1 ib_i1 ibias vss vss sg13_lv_nmos w=1u l=2u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 8 ua, integrator1 ota
xmi2 ib_i2 ibias vss vss sg13_lv_nmos w=1u l=2u ng=1 m=3 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 3 ua, integrator2 ota

* common-mode references
xrtop vdd vcm_int vss rppd w=1u l=76u $ 40 kohm string, 30 ua
xrmid vcm_int vcm_fe vss rppd w=1u l=34.9u $ 31.5 squares with the front end's 320-square vcm_out divider across it
xrbot vcm_fe vss vss rppd w=1u l=44.5u
* 120 pf: the summing nodes' reset and the cds plates move up to 0.4 pc a period through vcm_fe
xcfe1 vcm_fe vss cap_cmim w=100u l=100u
xcfe2 vcm_fe vss cap_cmim w=100u l=100u
xcfe3 vcm_fe vss cap_cmim w=100u l=100u
xcfe4 vcm_fe vss cap_cmim w=100u l=100u
xcfe5 vcm_fe vss cap_cmim w=100u l=100u
xcfe6 vcm_fe vss cap_cmim w=100u l=100u
xcfe7 vcm_fe vss cap_cmim w=100u l=100u
xcfe8 vcm_fe vss cap_cmim w=100u l=100u
xcint vcm_int vss cap_cmim w=60u l=60u $ 5.4 pf

* hv gate rails from one 8 ua branch: vgn a pmos threshold below vhv, vgp an nmos threshold above vss
* wide diodes near weak inversion, so each rail moves little with the gate charge it passes
xmgn vgn vgn vhv vhv sg13_hv_pmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
xrgn vgn vgp vss rppd w=0.5u l=400u
xmgp vgp vgp vss vss sg13_hv_nmos w=40u l=0.6u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* 19 pf each
xcgn1 vgn vss cap_cmim w=80u l=80u
xcgn2 vgn vss cap_cmim w=80u l=80u
xcgp1 vgp vss cap_cmim w=80u l=80u
xcgp2 vgp vss cap_cmim w=80u l=80u

* wire loads
xwib_fe ib_fe vss cparasitic c=10f
xwib_i1 ib_i1 vss cparasitic c=10f
xwib_i2 ib_i2 vss cparasitic c=10f
xwfe vcm_fe vss cparasitic c=20f
xwint vcm_int vss cparasitic c=20f
xwgn vgn vss cparasitic c=50f
xwgp vgp vss cparasitic c=50f
.ends bias
