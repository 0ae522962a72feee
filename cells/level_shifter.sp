.subckt level_shifter in inb out outb ena enb vss vtop vbot
* input pulls, 1.08 v gate drive at ss cold overpowers the weak latch pull-ups
xin ca in e1 vss sg13_hv_nmos w=20u l=0.6u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* interlock, out can rise only while both enables are high, gates at vgn so 8 um matches the input
xena e1 ena e2 vss sg13_hv_nmos w=8u l=0.6u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xenb e2 enb vss vss sg13_hv_nmos w=8u l=0.6u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* stack nodes held at vss while the input is low, so no floating node is pushed below ground
xke1 e1 inb vss vss sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xke2 e2 inb vss vss sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinb cb inb vss vss sg13_hv_nmos w=20u l=0.6u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* clamps in their own wells, latch nodes stop a threshold above vbot
xca a vbot ca a sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcb b vbot cb b sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* latch pull-ups, stronger on node a so that it powers up with out at vbot
* the pull-downs take their gates from the buffered opposite side, because the
* clamped low node sits above the nmos threshold
xpa a b vtop vtop sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb b a vtop vtop sg13_hv_pmos w=0.5u l=1.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* always-on leakers of about 1 ua set the state while the inputs are unpowered
xla a vbot vtop vtop sg13_hv_pmos w=0.5u l=40u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlb b vtop vbot vbot sg13_hv_nmos w=0.5u l=40u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xna a b2 vbot vbot sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnb b a2 vbot vbot sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output chains, both from node a because the input pulls it down fast
* out = not a, outb = a, taper of 4 into a 0.5 pf pull-up gate
* first stages ratioed high, so the clamped low level reads as low
xa1p a1 a vtop vtop sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa1n a1 a vbot vbot sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xa2p a2 a1 vtop vtop sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xa2n a2 a1 vbot vbot sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa3p out a2 vtop vtop sg13_hv_pmos w=24u l=0.5u as=8.16p ad=8.16p ps=48.68u pd=48.68u
xa3n out a2 vbot vbot sg13_hv_nmos w=12u l=0.6u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xd2p d2 a1 vtop vtop sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xd2n d2 a1 vbot vbot sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd3p d3 d2 vtop vtop sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xd3n d3 d2 vbot vbot sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xd4p outb d3 vtop vtop sg13_hv_pmos w=24u l=0.5u as=8.16p ad=8.16p ps=48.68u pd=48.68u
xd4n outb d3 vbot vbot sg13_hv_nmos w=12u l=0.6u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* b side only closes the latch
xb1p b1 b vtop vtop sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb1n b1 b vbot vbot sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb2p b2 b1 vtop vtop sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb2n b2 b1 vbot vbot sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
xcw_a a vbot cparasitic c=5f
xcw_b b vbot cparasitic c=5f
xcw_ca ca vss cparasitic c=3f
xcw_cb cb vss cparasitic c=3f
xcw_a2 a2 vbot cparasitic c=5f
xcw_b2 b2 vbot cparasitic c=5f
xcw_d3 d3 vbot cparasitic c=5f
xcw_out out vbot cparasitic c=20f
xcw_outb outb vbot cparasitic c=20f
.ends level_shifter
