.subckt level_shifter_bbm in inb out outb ena enb vss vtop vbot vmid
* set side, pulls a down only while both enables are high
* the cascode's gate on vtop keeps the stack below about 2.7 v, and the clamp
* keeps a and the cascode's source a pmos threshold above vss
xcasa a vtop ya vss sg13_hv_nmos w=16u l=0.6u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xcla sa vss ya ya sg13_hv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xena sa ena e1 vss sg13_hv_nmos w=16u l=0.6u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xenb e1 enb e2 vss sg13_hv_nmos w=16u l=0.6u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xin e2 in vss vss sg13_hv_nmos w=16u l=0.6u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* reset side
xcasb b vtop yb vss sg13_hv_nmos w=8u l=0.6u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xclb sb vss yb yb sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xinb sb inb vss vss sg13_hv_nmos w=8u l=0.6u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* latch
xpa a b vtop vtop sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb b a vtop vtop sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* long leakers hold the pull-up off while vdd is down, gated from the mid rail so that neither
* oxide sees the whole of vtop - vbot
xla a vmid vtop vtop sg13_hv_pmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlb b vmid vbot vbot sg13_hv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output, outb follows a into the pull-up gate
xo1p out a vtop vtop sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xo1n out a vbot vbot sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xo2p outb out vtop vtop sg13_hv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ 1 pf gate within 1 ns
xo2n outb out vbot vbot sg13_hv_nmos w=20u l=0.6u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* wire loads
xcw_a a vbot cparasitic c=5f
xcw_b b vbot cparasitic c=5f
xcw_sa sa vss cparasitic c=3f
xcw_sb sb vss cparasitic c=3f
xcw_out out vbot cparasitic c=10f
xcw_outb outb vbot cparasitic c=20f
.ends level_shifter_bbm
