* units: 63 ua of supply current each (14 in the front end)
* ib: the bias cell sinks 1 ua per unit from the ib diode
.subckt ota_fe inp inn outp outn cmref ib p1 p1b p2 p2b clr vdd vss units=14 comp=0

* pmos bias diode
xmib ib ib vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m={units} as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 ua per unit, length of the sources it sets

* tail and input pair
xmtail tail ib vdd vdd sg13_lv_pmos w=12u l=1u ng=1 m={6*units} as=4.08p ad=4.08p ps=24.68u pd=24.68u $ 36 ua per unit, 0.5 mA for 16 mhz closed loop at ss_hot
xmin1 foldn inp tail tail sg13_lv_pmos w=10u l=0.5u ng=1 m={3*units} as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 0.6 ua/um as before, gm/id near 15
xmin2 foldp inn tail tail sg13_lv_pmos w=10u l=0.5u ng=1 m={3*units} as=3.4p ad=3.4p ps=20.68u pd=20.68u

* folding sinks, gates on the cmfb node
xmsinkn foldn ctrl vss vss sg13_lv_nmos w=7u l=0.5u ng=1 m={2*units} as=2.38p ad=2.38p ps=14.68u pd=14.68u $ 28 ua per unit at 2 ua/um, short to keep the cmfb node light
xmsinkp foldp ctrl vss vss sg13_lv_nmos w=7u l=0.5u ng=1 m={2*units} as=2.38p ad=2.38p ps=14.68u pd=14.68u

* nmos cascodes, each regulated by a common-source booster that holds its folding node at the
* booster's vgs (0.17 v at ss_hot, 0.28 v at ss_cold) and multiplies its output resistance by the
* booster's gain, because the kit's lv nmos alone gives a gm/gds of only 20 to 35
xmcasn outn gn foldn vss sg13_lv_nmos w=10u l=0.5u ng=1 m={2*units} as=3.4p ad=3.4p ps=20.68u pd=20.68u $ short, its gate is the booster's load
xmcasp outp gp foldp vss sg13_lv_nmos w=10u l=0.5u ng=1 m={2*units} as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmbstn gn foldn vss vss sg13_lv_nmos w=10u l=2u ng=1 m={2*units} as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 2 ua per unit in weak inversion, long for its own gain
xmbstp gp foldp vss vss sg13_lv_nmos w=10u l=2u ng=1 m={2*units} as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmldn gn ib vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m={2*units} as=0.68p ad=0.68p ps=4.68u pd=4.68u $ booster load, twice the integrators' current for a booster pole above the cm crossover
xmldp gp ib vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m={2*units} as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pmos sources and cascodes
xmtopn topn ib vdd vdd sg13_lv_pmos w=10u l=1u ng=1 m={2*units} as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 10 ua per unit, 1 um so the pmos side holds 66 db at ss_hot
xmtopp topp ib vdd vdd sg13_lv_pmos w=10u l=1u ng=1 m={2*units} as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmpcn outn vpc topn vdd sg13_lv_pmos w=10u l=0.5u ng=1 m={2*units} as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmpcp outp vpc topp vdd sg13_lv_pmos w=10u l=0.5u ng=1 m={2*units} as=3.4p ad=3.4p ps=20.68u pd=20.68u

* sink and cascode biases
* the sink replica is one finger as wide as a sink's: a 0.5 um diode sat 35 mv above the sinks
* (narrow-width threshold), and the cmfb copied that offset to the output common mode
xmbsink vcmb ib vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m={units} as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmdsink vcmb vcmb vss vss sg13_lv_nmos w={units*0.5u} l=0.5u ng=1 m=1 as={units*0.17p} ad={units*0.17p} ps={units*1u+0.68u} pd={units*1u+0.68u} $ sink density, cmfb reference level
xmdpc vpc vpc vdd vdd sg13_lv_pmos w=1u l=6u ng=1 m={units} as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long diode, about 0.3 v across the pmos sources
xmbpc vpc vcmb vss vss sg13_lv_nmos w={units*0.5u} l=0.5u ng=1 m=1 as={units*0.17p} ad={units*0.17p} ps={units*1u+0.68u} pd={units*1u+0.68u}

* cmfb sense caps
xccp ctrl outp cap_cmim w=4u l={units*7.5u} $ 45 ff per unit, about a fifth of the sink gates
xccn ctrl outn cap_cmim w=4u l={units*7.5u}

* cmfb switched caps
xcsp topsp botsp cap_cmim w=4u l={units*3.75u} $ half the sense cap
xcsn topsn botsn cap_cmim w=4u l={units*3.75u}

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

* clear: cascodes off through the booster nodes and vpc, outputs to cmref and the control node
* to the sink bias, so the cmfb capacitors hold their settled charge from the first period
xmkip clrb clr vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmkin clrb clr vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmkgn gn clr vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmkgp gp clr vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmkpc vpc clrb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmkp outp clr cmref vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmkn outn clr cmref vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmkc ctrl clr vcmb vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output compensation
xcompp outp vss cap_cmim w=4u l={max(units*comp/6, 1)*1u}
xcompn outn vss cap_cmim w=4u l={max(units*comp/6, 1)*1u}

* wire loads
xwtail tail vss cparasitic c={units*1.5f}
xwfoldn foldn vss cparasitic c={units*1f}
xwfoldp foldp vss cparasitic c={units*1f}
xwtopn topn vss cparasitic c={units*1f}
xwtopp topp vss cparasitic c={units*1f}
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
.ends ota_fe
