* units: 50 ua of supply current each (14 in the front end)
* ib: the bias cell sinks 1 ua per unit from the ib diode
.subckt ota_fe inp inn outp outn cmref ib p1 p1b p2 p2b clr vdd vss units=14 comp=0

* pmos bias diode
xmib ib ib vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m={units} as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 ua per unit at 0.5 ua/um

* tail and input pair
xmtail tail ib vdd vdd sg13_lv_pmos w=12u l=0.5u ng=1 m={4*units} as=4.08p ad=4.08p ps=24.68u pd=24.68u $ 24 ua per unit, weak inversion for headroom
xmin1 foldn inp tail tail sg13_lv_pmos w=10u l=0.5u ng=1 m={2*units} as=3.4p ad=3.4p ps=20.68u pd=20.68u $ gm/id about 19, bulk on tail
xmin2 foldp inn tail tail sg13_lv_pmos w=10u l=0.5u ng=1 m={2*units} as=3.4p ad=3.4p ps=20.68u pd=20.68u

* folding sinks, gates on the cmfb node
xmsinkn foldn ctrl vss vss sg13_lv_nmos w=5.5u l=0.5u ng=1 m={2*units} as=1.87p ad=1.87p ps=11.68u pd=11.68u $ 22 ua per unit at 2 ua/um
xmsinkp foldp ctrl vss vss sg13_lv_nmos w=5.5u l=0.5u ng=1 m={2*units} as=1.87p ad=1.87p ps=11.68u pd=11.68u

* nmos cascodes
xmcasn outn vnc foldn vss sg13_lv_nmos w=5u l=0.5u ng=1 m={2*units} as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 10 ua per unit, weak inversion
xmcasp outp vnc foldp vss sg13_lv_nmos w=5u l=0.5u ng=1 m={2*units} as=1.7p ad=1.7p ps=10.68u pd=10.68u

* pmos sources and cascodes
xmtopn topn ib vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 m={2*units} as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 10 ua per unit, density of the ib diode
xmtopp topp ib vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 m={2*units} as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmpcn outn vpc topn vdd sg13_lv_pmos w=10u l=0.5u ng=1 m={2*units} as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmpcp outp vpc topp vdd sg13_lv_pmos w=10u l=0.5u ng=1 m={2*units} as=3.4p ad=3.4p ps=20.68u pd=20.68u

* sink and cascode biases
xmbsink vcmb ib vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m={units} as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmdsink vcmb vcmb vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m={units} as=0.17p ad=0.17p ps=1.68u pd=1.68u $ sink density, cmfb reference level
xmbnc vnc ib vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m={units} as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmdnc vnc vnc vss vss sg13_lv_nmos w=0.5u l=4u ng=1 m={units} as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long diode, folding nodes near 0.17 v
xmdpc vpc vpc vdd vdd sg13_lv_pmos w=1u l=3u ng=1 m={units} as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long diode, pmos sources near 0.2 v
xmbpc vpc vcmb vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m={units} as=0.17p ad=0.17p ps=1.68u pd=1.68u

* cmfb sense caps
xccp ctrl outp cap_cmim w=4u l={units*7.5u} $ 45 ff per unit, for a cmfb about twice as fast as the first cut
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

* clear: cascodes off, outputs to cmref and the control node to the sink bias, so the
* cmfb capacitors hold their settled charge from the first period after reset
xmkip clrb clr vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmkin clrb clr vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmknc vnc clr vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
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
xwvnc vnc vss cparasitic c=5f
xwvpc vpc vss cparasitic c=5f
xwsp topsp vss cparasitic c=2f
xwsn topsn vss cparasitic c=2f
.ends ota_fe
