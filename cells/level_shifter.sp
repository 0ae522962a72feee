.subckt level_shifter in inb out outb vss vtop vbot
* inputs, 1.08 v gate drive at ss cold overpowers the latch pull-ups
xin a in vss vss sg13_hv_nmos w=6u l=0.6u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xinb b inb vss vss sg13_hv_nmos w=6u l=0.6u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* latch, node a pulled up harder so that it powers up with out low
xpa a b vtop vtop sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpb b a vtop vtop sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* out follows b and outb follows a, so each output rises only after the other has started to fall
xb1p b1 b vtop vtop sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xb1n b1 b vbot vbot sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb2p out b1 vtop vtop sg13_hv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ 0.3 pf gate load in 2 ns
xb2n out b1 vbot vbot sg13_hv_nmos w=8u l=0.6u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xa1p a1 a vtop vtop sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa1n a1 a vbot vbot sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa2p outb a1 vtop vtop sg13_hv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xa2n outb a1 vbot vbot sg13_hv_nmos w=8u l=0.6u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* wire loads
xcw_a a vbot cparasitic c=5f
xcw_b b vbot cparasitic c=5f
xcw_a1 a1 vbot cparasitic c=5f
xcw_b1 b1 vbot cparasitic c=5f
xcw_out out vbot cparasitic c=20f
xcw_outb outb vbot cparasitic c=20f
.ends level_shifter
