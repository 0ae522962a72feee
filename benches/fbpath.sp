feedback path with sensor, six periods
.model mems_sensor mems_sensor

vdd vdd 0 {vdd}
vhv vhv 0 {vhv}
vss vss 0 0

* gate rails from the bias cell
ibench vdd ibias 10u
xbias ibias ib_fe ib_i1 ib_i2 vcm_fe vcm_int vgn vgp vdd vss vhv bias

.subckt bench_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn y a vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bench_inv

* sequencer requests, bit 1 1 0 0 1 0
viso iso_src vss pulse(0 {vdd} 33.25n 0.2n 0.2n 216.55n 500n)
riso iso_src iso_in 1k
xiiso1 iso_in iso_b vdd vss bench_inv
xiiso2 iso_b iso_t vdd vss bench_inv
vsns sns_src vss pulse(0 {vdd} 96.75n 0.2n 0.2n 124.8n 500n)
rsns sns_src sns_in 1k
xisns1 sns_in sns_b vdd vss bench_inv
xisns2 sns_b sns_t vdd vss bench_inv
vdnp dnp_src vss pwl(0n 0 0.5n 0 0.7n {vdd} 31.25n {vdd} 31.45n 0 252n 0 252.2n {vdd} 531.25n {vdd} 531.45n 0 752n 0 752.2n {vdd} 1031.25n {vdd} 1031.45n 0 1500.5n 0 1500.7n {vdd} 1531.25n {vdd} 1531.45n 0 2000.5n 0 2000.7n {vdd} 2031.25n {vdd} 2031.45n 0 2252n 0 2252.2n {vdd} 2531.25n {vdd} 2531.45n 0)
rdnp dnp_src dnp_in 1k
xidnp1 dnp_in dnp_b vdd vss bench_inv
xidnp2 dnp_b dnp_t vdd vss bench_inv
vdnn dnn_src vss pwl(0n 0 0.5n 0 0.7n {vdd} 31.25n {vdd} 31.45n 0 500.5n 0 500.7n {vdd} 531.25n {vdd} 531.45n 0 1000.5n 0 1000.7n {vdd} 1031.25n {vdd} 1031.45n 0 1252n 0 1252.2n {vdd} 1531.25n {vdd} 1531.45n 0 1752n 0 1752.2n {vdd} 2031.25n {vdd} 2031.45n 0 2500.5n 0 2500.7n {vdd} 2531.25n {vdd} 2531.45n 0 2752n 0 2752.2n {vdd} 3000n {vdd} 3000.2n 0)
rdnn dnn_src dnn_in 1k
xidnn1 dnn_in dnn_b vdd vss bench_inv
xidnn2 dnn_b dnn_t vdd vss bench_inv
vupp upp_src vss pwl(0n 0 1252n 0 1252.2n {vdd} 1498n {vdd} 1498.2n 0 1752n 0 1752.2n {vdd} 1998n {vdd} 1998.2n 0 2752n 0 2752.2n {vdd} 2998n {vdd} 2998.2n 0)
rupp upp_src upp_in 1k
xiupp1 upp_in upp_b vdd vss bench_inv
xiupp2 upp_b upp_t vdd vss bench_inv
vupn upn_src vss pwl(0n 0 252n 0 252.2n {vdd} 498n {vdd} 498.2n 0 752n 0 752.2n {vdd} 998n {vdd} 998.2n 0 2252n 0 2252.2n {vdd} 2498n {vdd} 2498.2n 0)
rupn upn_src upn_in 1k
xiupn1 upn_in upn_b vdd vss bench_inv
xiupn2 upn_b upn_t vdd vss bench_inv

* level shifters, the pull-down ones wired inverted so that they power up on
xlsiso iso_t iso_b iso_g iso_gb vgn vgn vss vgn vss level_shifter
xlsdnp dnp_b dnp_t dnp_gb dnp_g vgn vgn vss vgn vss level_shifter
xlsdnn dnn_b dnn_t dnn_gb dnn_g vgn vgn vss vgn vss level_shifter
xlsupp upp_t upp_b upp_g upb_p iso_gb dnp_gb vss vhv vgp level_shifter
xlsupn upn_t upn_b upn_g upb_n iso_gb dnn_gb vss vhv vgp level_shifter

xfbp stator_p sum_p upb_p dnp_g iso_g vhv vss fb_switch
xfbn stator_n sum_n upb_n dnn_g iso_g vhv vss fb_switch
xexc sns_t rotor excb vdd vss excitation

* sensor and pads
vfn fnoise vss 0
n1 rotor stator_p stator_n fnoise xnm mems_sensor
cpad_r rotor vss 2p
cpad_p stator_p vss 2p
cpad_n stator_n vss 2p

* front-end stand-in: c_ref and a stiff vcm_fe
vcm vcm vss 0.35
cref_p sum_p excb 7p
cref_n sum_n excb 7p
rcm_p sum_p vcm 1k
rcm_n sum_n vcm 1k

.option method=gear reltol=1e-4
* the cold operating point needs a start for the gate rails
.nodeset v(vgn)=2.8 v(vgp)=0.8
.tran 0.05n 3000n

.control
run
wrdata fbpath.txt v(stator_p) v(stator_n) v(rotor)
.endc
.end
