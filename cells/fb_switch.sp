.subckt fb_switch stator sum upb dn iso vhv vss
* pull-up, 60 ohm at |vgs| 2.5 v ss 85 c: 9 pf to 2% in 5 ns
xup stator upb vhv vhv sg13_hv_pmos w=160u l=0.5u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u
* pull-down, 80 ohm at vgs 2.4 v: stator to 0 v well inside the dump tick
xdn stator dn vss vss sg13_hv_nmos w=40u l=0.6u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* isolation, under 200 ohm at vgs 2 v with the source at vcm_fe
xiso stator iso sum vss sg13_hv_nmos w=30u l=0.6u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u

* wire loads
xcw_stator stator vss cparasitic c=60f
xcw_sum sum vss cparasitic c=20f
xcw_upb upb vss cparasitic c=15f
xcw_dn dn vss cparasitic c=10f
xcw_iso iso vss cparasitic c=10f
.ends fb_switch
