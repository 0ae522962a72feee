.subckt fb_switch stator sum upb dn iso vhv vss pre vpre vpr vnr vgn
* pull-up stack, about 55 ohm at ss_hot: 9 pf to within 2% of vhv in 5 ns
xup1 pu upb vhv vhv sg13_hv_pmos w=360u l=0.5u ng=36 as=71.4p ad=68.4p ps=394.28u pd=373.68u
xup2 stator vpr pu vhv sg13_hv_pmos w=360u l=0.5u ng=36 as=71.4p ad=68.4p ps=394.28u pd=373.68u

* pull-down stack: xdn2 saturates at about 8 ma while the stator falls from vhv
* vnr at 0.55 vhv keeps pd within the precharge switch's rating while the stator is at vhv
xdn2 stator vnr pd vss sg13_hv_nmos w=120u l=0.6u ng=12 as=25.8p ad=22.8p ps=145.16u pd=124.56u
xdn1 pd dn vss vss sg13_hv_nmos w=60u l=0.6u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u

* precharge, the stator follows vpre through xdn2 while xdn1 is off; the gate's rc holds it off
* until the pull-down has opened, and xpred empties it at once when pre falls
xrpre pre preg vss rppd w=0.5u l=230u
xpred preg preg pre vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpre pd preg vpre vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* isolation stack, about 160 ohm with the summing node at vcm_fe
xiso2 stator vgn pi vss sg13_hv_nmos w=50u l=0.6u ng=5 as=11p ad=11p ps=62.2u pd=62.2u
xiso1 pi iso sum vss sg13_hv_nmos w=50u l=0.6u ng=5 as=11p ad=11p ps=62.2u pd=62.2u

* wire loads
xcw_stator stator vss cparasitic c=60f
xcw_sum sum vss cparasitic c=20f
xcw_upb upb vss cparasitic c=20f
xcw_dn dn vss cparasitic c=10f
xcw_iso iso vss cparasitic c=10f
xcw_pu pu vss cparasitic c=20f
xcw_pd pd vss cparasitic c=10f
xcw_pi pi vss cparasitic c=5f
xcw_pre pre vss cparasitic c=10f
.ends fb_switch
