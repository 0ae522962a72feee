feedback path with sensor, six periods
.model mems_sensor mems_sensor

vdd vdd 0 {vdd}
vhv vhv 0 {vhv}
vss vss 0 0

* gate rails as in bias
xmgn vgn vgn vhv vhv sg13_hv_pmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
xrgn vgn vgp vss rppd w=0.5u l=400u
xmgp vgp vgp vss vss sg13_hv_nmos w=40u l=0.6u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xcgn1 vgn vss cap_cmim w=80u l=80u
xcgn2 vgn vss cap_cmim w=80u l=80u
xcgp1 vgp vss cap_cmim w=80u l=80u
xcgp2 vgp vss cap_cmim w=80u l=80u
xcw_vgn vgn vss cparasitic c=50f
xcw_vgp vgp vss cparasitic c=50f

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
pre_shell openvaf $ROOT/benches/mems_sensor.va -o mems_sensor.osdi
pre_osdi mems_sensor.osdi
save all
run
wrdata fbpath.txt v(stator_p) v(stator_n) v(rotor)
let vh = vecmax(v(vhv))
let period = 500e-9

* stator edges, p driven in period 2, n in period 4
let worst_rise = 0
let worst_settle = 0
set tdrive = ( 1000e-9 2000e-9 )
set k = 1
foreach e p n
  let t0 = $tdrive[$k]
  let kk = $k + 1
  set k = $&kk
  let tfb = t0 + 240e-9
  let vmid = 0.5*(vh + mean(v(vgp)))
  meas tran ton when v(upb_$e)=$&vmid fall=1 td=$&tfb
  meas tran vstart find v(stator_$e) at=$&ton
  let v10 = vstart + 0.1*(vh - vstart)
  let v98 = 0.98*vh
  meas tran t10 when v(stator_$e)=$&v10 rise=1 td=$&ton
  meas tran t98 when v(stator_$e)=$&v98 rise=1 td=$&ton
  let ts = ton + 5e-9
  meas tran vs5 find v(stator_$e) at=$&ts
  let rise = (t98 - t10)*1e9
  let settle = 100*(vh - vs5)/vh
  let worst_rise = 0.5*(worst_rise + rise + abs(worst_rise - rise))
  let worst_settle = 0.5*(worst_settle + settle + abs(worst_settle - settle))
end
echo "stator_rise_ns = $&worst_rise"
echo "stator_settle_pct = $&worst_settle"

* mean net force over one period, p driven (period 2) and n driven (period 4)
let dv2 = (v(stator_p) - v(rotor))^2 - (v(stator_n) - v(rotor))^2
let fscale = 7e-12/(2*2e-6*2.64e-7*9.80665)
meas tran ip integ dv2 from=1000e-9 to=1500e-9
meas tran in integ dv2 from=2000e-9 to=2500e-9
let a_fb_p = fscale*ip/period
let a_fb_n = -fscale*in/period
let a_fb = 0.5*(a_fb_p + a_fb_n)
echo "a_fb_g = $&a_fb"
echo "a_fb_p_g = $&a_fb_p"
echo "a_fb_n_g = $&a_fb_n"

* largest |vgs| (from the lower nmos or higher pmos terminal) and |vds| of every hv device
let vgsmax = 0
let vdsmax = 0
set ls_in = ( iso_t dnp_b dnn_b upp_t upn_t )
set ls_inb = ( iso_b dnp_t dnn_t upp_b upn_b )
set ls_out = ( iso_g dnp_gb dnn_gb upp_g upn_g )
set ls_outb = ( iso_gb dnp_g dnn_g upb_p upb_n )
set ls_ena = ( vgn vgn vgn iso_gb iso_gb )
set ls_enb = ( vgn vgn vgn dnp_gb dnn_gb )
set ls_vtop = ( vgn vgn vgn vhv vhv )
set ls_vbot = ( vss vss vss vgp vgp )
set k = 1
foreach i xlsiso xlsdnp xlsdnn xlsupp xlsupn
  let mm = vecmax(abs(v($ls_in[$k]) - 0.5*(v({$i}.ca) + v({$i}.e1) - abs(v({$i}.ca) - v({$i}.e1)))))
  let vgsmax = 0.5*(vgsmax + mm + abs(vgsmax - mm))
  let mm = vecmax(abs(v({$i}.ca) - v({$i}.e1)))
  let vdsmax = 0.5*(vdsmax + mm + abs(vdsmax - mm))
  let mm = vecmax(abs(v($ls_ena[$k]) - 0.5*(v({$i}.e1) + v({$i}.e2) - abs(v({$i}.e1) - v({$i}.e2)))))
  let vgsmax = 0.5*(vgsmax + mm + abs(vgsmax - mm))
  let mm = vecmax(abs(v({$i}.e1) - v({$i}.e2)))
  let vdsmax = 0.5*(vdsmax + mm + abs(vdsmax - mm))
  let mm = vecmax(abs(v($ls_enb[$k]) - 0.5*(v({$i}.e2) + v(vss) - abs(v({$i}.e2) - v(vss)))))
  let vgsmax = 0.5*(vgsmax + mm + abs(vgsmax - mm))
  let mm = vecmax(abs(v({$i}.e2) - v(vss)))
  let vdsmax = 0.5*(vdsmax + mm + abs(vdsmax - mm))
  let mm = vecmax(abs(v($ls_inb[$k]) - 0.5*(v({$i}.e1) + v(vss) - abs(v({$i}.e1) - v(vss)))))
  let vgsmax = 0.5*(vgsmax + mm + abs(vgsmax - mm))
  let mm = vecmax(abs(v({$i}.e1) - v(vss)))
  let vdsmax = 0.5*(vdsmax + mm + abs(vdsmax - mm))
  let mm = vecmax(abs(v($ls_inb[$k]) - 0.5*(v({$i}.e2) + v(vss) - abs(v({$i}.e2) - v(vss)))))
  let vgsmax = 0.5*(vgsmax + mm + abs(vgsmax - mm))
  let mm = vecmax(abs(v({$i}.e2) - v(vss)))
  let vdsmax = 0.5*(vdsmax + mm + abs(vdsmax - mm))
  let mm = vecmax(abs(v($ls_inb[$k]) - 0.5*(v({$i}.cb) + v(vss) - abs(v({$i}.cb) - v(vss)))))
  let vgsmax = 0.5*(vgsmax + mm + abs(vgsmax - mm))
  let mm = vecmax(abs(v({$i}.cb) - v(vss)))
  let vdsmax = 0.5*(vdsmax + mm + abs(vdsmax - mm))
  let mm = vecmax(abs(0.5*(v({$i}.a) + v({$i}.ca) + abs(v({$i}.a) - v({$i}.ca))) - v($ls_vbot[$k])))
  let vgsmax = 0.5*(vgsmax + mm + abs(vgsmax - mm))
  let mm = vecmax(abs(v({$i}.a) - v({$i}.ca)))
  let vdsmax = 0.5*(vdsmax + mm + abs(vdsmax - mm))
  let mm = vecmax(abs(0.5*(v({$i}.b) + v({$i}.cb) + abs(v({$i}.b) - v({$i}.cb))) - v($ls_vbot[$k])))
  let vgsmax = 0.5*(vgsmax + mm + abs(vgsmax - mm))
  let mm = vecmax(abs(v({$i}.b) - v({$i}.cb)))
  let vdsmax = 0.5*(vdsmax + mm + abs(vdsmax - mm))
  let mm = vecmax(abs(0.5*(v({$i}.a) + v($ls_vtop[$k]) + abs(v({$i}.a) - v($ls_vtop[$k]))) - v({$i}.b)))
  let vgsmax = 0.5*(vgsmax + mm + abs(vgsmax - mm))
  let mm = vecmax(abs(v({$i}.a) - v($ls_vtop[$k])))
  let vdsmax = 0.5*(vdsmax + mm + abs(vdsmax - mm))
  let mm = vecmax(abs(0.5*(v({$i}.b) + v($ls_vtop[$k]) + abs(v({$i}.b) - v($ls_vtop[$k]))) - v({$i}.a)))
  let vgsmax = 0.5*(vgsmax + mm + abs(vgsmax - mm))
  let mm = vecmax(abs(v({$i}.b) - v($ls_vtop[$k])))
  let vdsmax = 0.5*(vdsmax + mm + abs(vdsmax - mm))
  let mm = vecmax(abs(0.5*(v({$i}.a) + v($ls_vtop[$k]) + abs(v({$i}.a) - v($ls_vtop[$k]))) - v($ls_vbot[$k])))
  let vgsmax = 0.5*(vgsmax + mm + abs(vgsmax - mm))
  let mm = vecmax(abs(v({$i}.a) - v($ls_vtop[$k])))
  let vdsmax = 0.5*(vdsmax + mm + abs(vdsmax - mm))
  let mm = vecmax(abs(v($ls_vtop[$k]) - 0.5*(v({$i}.b) + v($ls_vbot[$k]) - abs(v({$i}.b) - v($ls_vbot[$k])))))
  let vgsmax = 0.5*(vgsmax + mm + abs(vgsmax - mm))
  let mm = vecmax(abs(v({$i}.b) - v($ls_vbot[$k])))
  let vdsmax = 0.5*(vdsmax + mm + abs(vdsmax - mm))
  let mm = vecmax(abs(v({$i}.b2) - 0.5*(v({$i}.a) + v($ls_vbot[$k]) - abs(v({$i}.a) - v($ls_vbot[$k])))))
  let vgsmax = 0.5*(vgsmax + mm + abs(vgsmax - mm))
  let mm = vecmax(abs(v({$i}.a) - v($ls_vbot[$k])))
  let vdsmax = 0.5*(vdsmax + mm + abs(vdsmax - mm))
  let mm = vecmax(abs(v({$i}.a2) - 0.5*(v({$i}.b) + v($ls_vbot[$k]) - abs(v({$i}.b) - v($ls_vbot[$k])))))
  let vgsmax = 0.5*(vgsmax + mm + abs(vgsmax - mm))
  let mm = vecmax(abs(v({$i}.b) - v($ls_vbot[$k])))
  let vdsmax = 0.5*(vdsmax + mm + abs(vdsmax - mm))
  let mm = vecmax(abs(0.5*(v({$i}.a1) + v($ls_vtop[$k]) + abs(v({$i}.a1) - v($ls_vtop[$k]))) - v({$i}.a)))
  let vgsmax = 0.5*(vgsmax + mm + abs(vgsmax - mm))
  let mm = vecmax(abs(v({$i}.a1) - v($ls_vtop[$k])))
  let vdsmax = 0.5*(vdsmax + mm + abs(vdsmax - mm))
  let mm = vecmax(abs(v({$i}.a) - 0.5*(v({$i}.a1) + v($ls_vbot[$k]) - abs(v({$i}.a1) - v($ls_vbot[$k])))))
  let vgsmax = 0.5*(vgsmax + mm + abs(vgsmax - mm))
  let mm = vecmax(abs(v({$i}.a1) - v($ls_vbot[$k])))
  let vdsmax = 0.5*(vdsmax + mm + abs(vdsmax - mm))
  let mm = vecmax(abs(0.5*(v({$i}.a2) + v($ls_vtop[$k]) + abs(v({$i}.a2) - v($ls_vtop[$k]))) - v({$i}.a1)))
  let vgsmax = 0.5*(vgsmax + mm + abs(vgsmax - mm))
  let mm = vecmax(abs(v({$i}.a2) - v($ls_vtop[$k])))
  let vdsmax = 0.5*(vdsmax + mm + abs(vdsmax - mm))
  let mm = vecmax(abs(v({$i}.a1) - 0.5*(v({$i}.a2) + v($ls_vbot[$k]) - abs(v({$i}.a2) - v($ls_vbot[$k])))))
  let vgsmax = 0.5*(vgsmax + mm + abs(vgsmax - mm))
  let mm = vecmax(abs(v({$i}.a2) - v($ls_vbot[$k])))
  let vdsmax = 0.5*(vdsmax + mm + abs(vdsmax - mm))
  let mm = vecmax(abs(0.5*(v($ls_out[$k]) + v($ls_vtop[$k]) + abs(v($ls_out[$k]) - v($ls_vtop[$k]))) - v({$i}.a2)))
  let vgsmax = 0.5*(vgsmax + mm + abs(vgsmax - mm))
  let mm = vecmax(abs(v($ls_out[$k]) - v($ls_vtop[$k])))
  let vdsmax = 0.5*(vdsmax + mm + abs(vdsmax - mm))
  let mm = vecmax(abs(v({$i}.a2) - 0.5*(v($ls_out[$k]) + v($ls_vbot[$k]) - abs(v($ls_out[$k]) - v($ls_vbot[$k])))))
  let vgsmax = 0.5*(vgsmax + mm + abs(vgsmax - mm))
  let mm = vecmax(abs(v($ls_out[$k]) - v($ls_vbot[$k])))
  let vdsmax = 0.5*(vdsmax + mm + abs(vdsmax - mm))
  let mm = vecmax(abs(0.5*(v({$i}.d2) + v($ls_vtop[$k]) + abs(v({$i}.d2) - v($ls_vtop[$k]))) - v({$i}.a1)))
  let vgsmax = 0.5*(vgsmax + mm + abs(vgsmax - mm))
  let mm = vecmax(abs(v({$i}.d2) - v($ls_vtop[$k])))
  let vdsmax = 0.5*(vdsmax + mm + abs(vdsmax - mm))
  let mm = vecmax(abs(v({$i}.a1) - 0.5*(v({$i}.d2) + v($ls_vbot[$k]) - abs(v({$i}.d2) - v($ls_vbot[$k])))))
  let vgsmax = 0.5*(vgsmax + mm + abs(vgsmax - mm))
  let mm = vecmax(abs(v({$i}.d2) - v($ls_vbot[$k])))
  let vdsmax = 0.5*(vdsmax + mm + abs(vdsmax - mm))
  let mm = vecmax(abs(0.5*(v({$i}.d3) + v($ls_vtop[$k]) + abs(v({$i}.d3) - v($ls_vtop[$k]))) - v({$i}.d2)))
  let vgsmax = 0.5*(vgsmax + mm + abs(vgsmax - mm))
  let mm = vecmax(abs(v({$i}.d3) - v($ls_vtop[$k])))
  let vdsmax = 0.5*(vdsmax + mm + abs(vdsmax - mm))
  let mm = vecmax(abs(v({$i}.d2) - 0.5*(v({$i}.d3) + v($ls_vbot[$k]) - abs(v({$i}.d3) - v($ls_vbot[$k])))))
  let vgsmax = 0.5*(vgsmax + mm + abs(vgsmax - mm))
  let mm = vecmax(abs(v({$i}.d3) - v($ls_vbot[$k])))
  let vdsmax = 0.5*(vdsmax + mm + abs(vdsmax - mm))
  let mm = vecmax(abs(0.5*(v($ls_outb[$k]) + v($ls_vtop[$k]) + abs(v($ls_outb[$k]) - v($ls_vtop[$k]))) - v({$i}.d3)))
  let vgsmax = 0.5*(vgsmax + mm + abs(vgsmax - mm))
  let mm = vecmax(abs(v($ls_outb[$k]) - v($ls_vtop[$k])))
  let vdsmax = 0.5*(vdsmax + mm + abs(vdsmax - mm))
  let mm = vecmax(abs(v({$i}.d3) - 0.5*(v($ls_outb[$k]) + v($ls_vbot[$k]) - abs(v($ls_outb[$k]) - v($ls_vbot[$k])))))
  let vgsmax = 0.5*(vgsmax + mm + abs(vgsmax - mm))
  let mm = vecmax(abs(v($ls_outb[$k]) - v($ls_vbot[$k])))
  let vdsmax = 0.5*(vdsmax + mm + abs(vdsmax - mm))
  let mm = vecmax(abs(0.5*(v({$i}.b1) + v($ls_vtop[$k]) + abs(v({$i}.b1) - v($ls_vtop[$k]))) - v({$i}.b)))
  let vgsmax = 0.5*(vgsmax + mm + abs(vgsmax - mm))
  let mm = vecmax(abs(v({$i}.b1) - v($ls_vtop[$k])))
  let vdsmax = 0.5*(vdsmax + mm + abs(vdsmax - mm))
  let mm = vecmax(abs(v({$i}.b) - 0.5*(v({$i}.b1) + v($ls_vbot[$k]) - abs(v({$i}.b1) - v($ls_vbot[$k])))))
  let vgsmax = 0.5*(vgsmax + mm + abs(vgsmax - mm))
  let mm = vecmax(abs(v({$i}.b1) - v($ls_vbot[$k])))
  let vdsmax = 0.5*(vdsmax + mm + abs(vdsmax - mm))
  let mm = vecmax(abs(0.5*(v({$i}.b2) + v($ls_vtop[$k]) + abs(v({$i}.b2) - v($ls_vtop[$k]))) - v({$i}.b1)))
  let vgsmax = 0.5*(vgsmax + mm + abs(vgsmax - mm))
  let mm = vecmax(abs(v({$i}.b2) - v($ls_vtop[$k])))
  let vdsmax = 0.5*(vdsmax + mm + abs(vdsmax - mm))
  let mm = vecmax(abs(v({$i}.b1) - 0.5*(v({$i}.b2) + v($ls_vbot[$k]) - abs(v({$i}.b2) - v($ls_vbot[$k])))))
  let vgsmax = 0.5*(vgsmax + mm + abs(vgsmax - mm))
  let mm = vecmax(abs(v({$i}.b2) - v($ls_vbot[$k])))
  let vdsmax = 0.5*(vdsmax + mm + abs(vdsmax - mm))
  let kk = $k + 1
  set k = $&kk
end
set fb_stator = ( stator_p stator_n )
set fb_sum = ( sum_p sum_n )
set fb_upb = ( upb_p upb_n )
set fb_dn = ( dnp_g dnn_g )
set fb_iso = ( iso_g iso_g )
set k = 1
foreach i xfbp xfbn
  let mm = vecmax(abs(0.5*(v($fb_stator[$k]) + v(vhv) + abs(v($fb_stator[$k]) - v(vhv))) - v($fb_upb[$k])))
  let vgsmax = 0.5*(vgsmax + mm + abs(vgsmax - mm))
  let mm = vecmax(abs(v($fb_stator[$k]) - v(vhv)))
  let vdsmax = 0.5*(vdsmax + mm + abs(vdsmax - mm))
  let mm = vecmax(abs(v($fb_dn[$k]) - 0.5*(v($fb_stator[$k]) + v(vss) - abs(v($fb_stator[$k]) - v(vss)))))
  let vgsmax = 0.5*(vgsmax + mm + abs(vgsmax - mm))
  let mm = vecmax(abs(v($fb_stator[$k]) - v(vss)))
  let vdsmax = 0.5*(vdsmax + mm + abs(vdsmax - mm))
  let mm = vecmax(abs(v($fb_iso[$k]) - 0.5*(v($fb_stator[$k]) + v($fb_sum[$k]) - abs(v($fb_stator[$k]) - v($fb_sum[$k])))))
  let vgsmax = 0.5*(vgsmax + mm + abs(vgsmax - mm))
  let mm = vecmax(abs(v($fb_stator[$k]) - v($fb_sum[$k])))
  let vdsmax = 0.5*(vdsmax + mm + abs(vdsmax - mm))
  let kk = $k + 1
  set k = $&kk
end
echo "hv_vgs_max = $&vgsmax"
echo "hv_vds_max = $&vdsmax"

let sum_peak = vecmax(v(sum_p))
let sum_peak_n = vecmax(v(sum_n))
let sum_peak = 0.5*(sum_peak + sum_peak_n + abs(sum_peak - sum_peak_n))
echo "sum_peak_v = $&sum_peak"

* overlap of a pull-up with the pull-down or iso of the same electrode, longest in any period
let overlap = 0
foreach e p n
  let up_on = (vh - v(upb_$e)) gt 0.5
  let dn_on = v(dn{$e}_g) gt 0.5
  let iso_on = (v(iso_g) - 0.5*(v(stator_$e) + v(sum_$e) - abs(v(stator_$e) - v(sum_$e)))) gt 0.5
  let both = up_on*((dn_on + iso_on) gt 0.5)
  foreach k 0 1 2 3 4 5
    let ta = $k*period
    let tb = ta + period
    meas tran ov integ both from=$&ta to=$&tb
    let ovns = ov*1e9
    let overlap = 0.5*(overlap + ovns + abs(overlap - ovns))
  end
end
echo "overlap_ns = $&overlap"
.endc
.end
