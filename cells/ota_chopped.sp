* the ota with choppers on chop and chopb: inputs at the gates, and the folding and pmos
* source currents ahead of the cascodes, which move the offset and flicker noise of the
* pair, the sinks and the sources to the chopping frequency and keep the outputs still
* units: 50 ua of supply current each (8 in integrator1)
* comp: output load per side in fF per unit
* ib: the bias cell sinks 1 ua per unit from the ib diode
.subckt ota_chopped inp inn outp outn cmref ib p1 p1b p2 p2b clr clrb chop chopb vdd vss units=8 comp=100

* pmos bias diode
xmib ib ib vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m={units} as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 ua per unit

* tail and input pair
xmtail tail ib vdd vdd sg13_lv_pmos w=12u l=1u ng=1 m={4*units} as=4.08p ad=4.08p ps=24.68u pd=24.68u $ 24 ua per unit
xmin1 foldn ga tail tail sg13_lv_pmos w=10u l=0.5u ng=1 m={2*units} as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmin2 foldp gb tail tail sg13_lv_pmos w=10u l=0.5u ng=1 m={2*units} as=3.4p ad=3.4p ps=20.68u pd=20.68u

* folding sinks, gates on the cmfb node
xmsinkn foldn ctrl vss vss sg13_lv_nmos w=11u l=1u ng=1 m={2*units} as=3.74p ad=3.74p ps=22.68u pd=22.68u $ 22 ua per unit
xmsinkp foldp ctrl vss vss sg13_lv_nmos w=11u l=1u ng=1 m={2*units} as=3.74p ad=3.74p ps=22.68u pd=22.68u

* nmos cascodes, each regulated by a common-source booster that holds its source
* near the booster's vgs and multiplies its output resistance by the booster's gain
xmcasn outn gn srcn vss sg13_lv_nmos w=10u l=0.5u ng=1 m={2*units} as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmcasp outp gp srcp vss sg13_lv_nmos w=10u l=0.5u ng=1 m={2*units} as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmbstn gn srcn vss vss sg13_lv_nmos w=10u l=1u ng=1 m={units} as=3.4p ad=3.4p ps=20.68u pd=20.68u $ weak inversion at 1 ua per unit
xmbstp gp srcp vss vss sg13_lv_nmos w=10u l=1u ng=1 m={units} as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmldn gn ib vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m={units} as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmldp gp ib vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m={units} as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pmos sources and cascodes
xmtopn topn ib vdd vdd sg13_lv_pmos w=10u l=1u ng=1 m={2*units} as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 10 ua per unit
xmtopp topp ib vdd vdd sg13_lv_pmos w=10u l=1u ng=1 m={2*units} as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmpcn outn vpc ptopn vdd sg13_lv_pmos w=10u l=0.5u ng=1 m={2*units} as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmpcp outp vpc ptopp vdd sg13_lv_pmos w=10u l=0.5u ng=1 m={2*units} as=3.4p ad=3.4p ps=20.68u pd=20.68u

* sink and cascode biases
xmbsink vcmb ib vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m={units} as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmdsink vcmb vcmb vss vss sg13_lv_nmos w=1u l=1u ng=1 m={units} as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sink density, cmfb reference level
xmdpc vpc vpc vdd vdd sg13_lv_pmos w=1u l=6u ng=1 m={units} as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long diode, about 0.3 v across the pmos sources
xmbpc vpc vcmb vss vss sg13_lv_nmos w=1u l=1u ng=1 m={units} as=0.34p ad=0.34p ps=2.68u pd=2.68u

* choppers, each pair of switches straight on chop and crossed on chopb
xhip inp chop ga vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ inputs near vcm_fe
xhin inn chop gb vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xhxp inp chopb gb vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xhxn inn chopb ga vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xhfn foldn chop srcn vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ folding nodes near 0.3 v
xhfp foldp chop srcp vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xhfxn foldn chopb srcp vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xhfxp foldp chopb srcn vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xhtn topn chopb ptopn vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ source drains 0.3 v below vdd
xhtp topp chopb ptopp vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xhtxn topn chop ptopp vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xhtxp topp chop ptopn vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* cmfb sense caps
xccp ctrl outp cap_cmim w=4u l={units*10u} $ 60 ff per unit, a quarter of the sink gates, for the cm loop to pull out of a clear
xccn ctrl outn cap_cmim w=4u l={units*10u}

* cmfb switched caps
xcsp topsp botsp cap_cmim w=4u l={units*5u} $ half the sense cap
xcsn topsn botsn cap_cmim w=4u l={units*5u}

* refresh on p1
xmr1p cmref p1 botsp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmr2p cmref p1b botsp vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr3p vcmb p1 topsp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmr1n cmref p1 botsn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmr2n cmref p1b botsn vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr3n vcmb p1 topsn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* connect on p2
xmc1p outp p2 botsp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmc2p outp p2b botsp vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmc3p ctrl p2 topsp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmc1n outn p2 botsn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmc2n outn p2b botsn vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmc3n ctrl p2 topsn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* clear: cascodes off, one output to cmref (the integrator shorts the pair) and the control
* node to the sink bias, so the cmfb capacitors hold their settled charge from the first period
xmkgn gn clr vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmkgp gp clr vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmkpc vpc clrb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmkp outp clr cmref vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmkc ctrl clr vcmb vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output compensation
xcompp outp vss cap_cmim w=4u l={max(units*comp/6, 1)*1u}
xcompn outn vss cap_cmim w=4u l={max(units*comp/6, 1)*1u}

* wire loads
xwtail tail vss cparasitic c={units*1.5f}
xwfoldn foldn vss cparasitic c={units*1f}
xwsrcn srcn vss cparasitic c={units*1f}
xwfoldp foldp vss cparasitic c={units*1f}
xwsrcp srcp vss cparasitic c={units*1f}
xwtopn topn vss cparasitic c={units*1f}
xwtopp topp vss cparasitic c={units*1f}
xwptopn ptopn vss cparasitic c={units*1f}
xwptopp ptopp vss cparasitic c={units*1f}
xwga ga vss cparasitic c=5f
xwgb gb vss cparasitic c=5f
xwoutn outn vss cparasitic c={units*1.5f}
xwoutp outp vss cparasitic c={units*1.5f}
xwctrl ctrl vss cparasitic c=5f
xwib ib vss cparasitic c=5f
xwvcmb vcmb vss cparasitic c=5f
xwgn gn vss cparasitic c=5f
xwgp gp vss cparasitic c=5f
xwvpc vpc vss cparasitic c=5f
xwsp topsp vss cparasitic c=2f
xwsn topsn vss cparasitic c=2f
.ends ota_chopped
