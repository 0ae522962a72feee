.subckt comparator inp inn cmp q vdd vss

* strongarm
xmtail tail cmp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ fast start, a fifth of the pair width
xminp xm inp tail vss sg13_lv_nmos w=10u l=0.7u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ 2.1 mv pair sigma, 2.8 mv in monte carlo
xminn xp inn tail vss sg13_lv_nmos w=10u l=0.7u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ matched to the other input
xmlatch_nm outm outp xm vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ long for low offset
xmlatch_np outp outm xp vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ as the other latch nmos
xmlatch_pm outm outp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ regeneration, low offset
xmlatch_pp outp outm vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ as the other latch pmos

* precharge while cmp is low
xmpre_om outm cmp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ resets outm in a few ns
xmpre_op outp cmp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ resets outp in a few ns
xmpre_xm xm cmp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ clears the input pair drains
xmpre_xp xp cmp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ clears the input pair drains

* equal loads on the latch outputs
xmim_n im outm vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ light load on outm
xmim_p im outm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ light load on outm
xmip_n ip outp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ light load on outp
xmip_p ip outp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ light load on outp

* sr latch, im high sets q
xmqb_na qb im vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ nor pulldown
xmqb_nb qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ nor pulldown
xmqb_pa qb_x im vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ series pullup
xmqb_pb qb q qb_x vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ series pullup
xmq_na q ip vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ nor pulldown
xmq_nb q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ nor pulldown
xmq_pa q_x ip vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ series pullup
xmq_pb q qb q_x vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ series pullup

* wire loads; with 1 ff on the internal nodes, and none on the latch's series nodes, loop runs
* stopped with timestep too small as cmp rose
xc_inp inp vss cparasitic c=5f
xc_inn inn vss cparasitic c=5f
xc_tail tail vss cparasitic c=10f
xc_xm xm vss cparasitic c=5f
xc_xp xp vss cparasitic c=5f
xc_outm outm vss cparasitic c=5f
xc_outp outp vss cparasitic c=5f
xc_im im vss cparasitic c=5f
xc_ip ip vss cparasitic c=5f
xc_q q vss cparasitic c=10f
xc_qb qb vss cparasitic c=5f
xc_q_x q_x vss cparasitic c=2f
xc_qb_x qb_x vss cparasitic c=2f
.ends comparator
