dilate-loop hv side power-up, vhv before vdd and vdd before vhv

.param ramp=10u
.param t_hv=0.5u
.param t_dd=10.5u

* supplies
vdd vdd 0 pwl(0 0 {t_dd} 0 {t_dd+ramp} {vdd})
vhv vhv 0 pwl(0 0 {t_hv} 0 {t_hv+ramp} {vhv})
vss vss 0 0

* bias, bench current comes up with vdd
bbench vdd ibias i=10u*min(max(v(vdd), 0)/{vdd}, 1)
xbias ibias ib_fe ib_i1 ib_i2 vcm_fe vcm_int vgn vgp vdd vss vhv vpre vpr vnr bias

* logic held in reset: iso 0, dn 1, up 0, pre 0, each output through 1.5 kohm
ehigh high 0 vdd 0 1
riso vss iso 1.5k
risob high isob 1.5k
rdn_p high dn_p 1.5k
rdn_pb vss dn_pb 1.5k
rdn_n high dn_n 1.5k
rdn_nb vss dn_nb 1.5k
rup_p vss up_p 1.5k
rup_pb high up_pb 1.5k
rup_n vss up_n 1.5k
rup_nb high up_nb 1.5k
rpre vss pre 1.5k

* hv gates and switches as in dilate_loop
xlsiso iso isob iso_g iso_gb vss vgn vss level_shifter
xlsdnp dn_pb dn_p dnp_gb dnp_g vss vgn vss level_shifter
xlsdnn dn_nb dn_n dnn_gb dnn_g vss vgn vss level_shifter
xlsupp up_p up_pb upp_g upb_p iso_gb dnp_gb vss vhv vgp vnr level_shifter_bbm
xlsupn up_n up_nb upn_g upb_n iso_gb dnn_gb vss vhv vgp vnr level_shifter_bbm
xfbp stator_p sum_p upb_p dnp_g iso_g vhv vss pre vpre vpr vnr vgn fb_switch
xfbn stator_n sum_n upb_n dnn_g iso_g vhv vss pre vpre vpr vnr vgn fb_switch

* sensor electrodes, rotor held low by the excitation's ramp resistor
crotor_p rotor stator_p 7p
crotor_n rotor stator_n 7p
cpad_p stator_p vss 2p
cpad_n stator_n vss 2p
rrotor rotor vss 100

* 3 kohm to vcm_fe stands in for the front end's reset switches
rsum_p sum_p vcm_fe 3k
rsum_n sum_n vcm_fe 3k

.save v(vdd) v(vhv) v(stator_p) v(stator_n) v(upb_p) v(upb_n) v(iso_g)

.control
* vhv first, the gate window closes when vdd reaches 90%
* and points outside it count as -10 v
tran 10n 21u uic
let stator = (v(stator_p) + v(stator_n) + abs(v(stator_p) - v(stator_n)))/2
let stator_peak_vhv_first_v = vecmax(stator)
let upb_low = (v(upb_p) + v(upb_n) - abs(v(upb_p) - v(upb_n)))/2
let window = v(vdd) lt 0.9*vecmax(v(vdd))
let drop = (v(vhv) - upb_low)*window - 10*(1 - window)
let pullup_gate_drop_vhv_first_v = vecmax(drop)
let iso_gate_peak_vhv_first_v = vecmax(v(iso_g))
print stator_peak_vhv_first_v pullup_gate_drop_vhv_first_v iso_gate_peak_vhv_first_v

* vdd first, the gate window closes when vhv reaches 90%, because vhv is
* still 0 v while vdd ramps
alterparam t_hv=10.5u
alterparam t_dd=0.5u
reset
tran 10n 21u uic
let stator = (v(stator_p) + v(stator_n) + abs(v(stator_p) - v(stator_n)))/2
let stator_peak_vdd_first_v = vecmax(stator)
let upb_low = (v(upb_p) + v(upb_n) - abs(v(upb_p) - v(upb_n)))/2
let window = v(vhv) lt 0.9*vecmax(v(vhv))
let drop = (v(vhv) - upb_low)*window - 10*(1 - window)
let pullup_gate_drop_vdd_first_v = vecmax(drop)
let iso_gate_peak_vdd_first_v = vecmax(v(iso_g))
print stator_peak_vdd_first_v pullup_gate_drop_vdd_first_v iso_gate_peak_vdd_first_v
.endc
.end
