dilate-loop front-end settling

.param fs_mhz=2
.param per={1u/fs_mhz}
.param half={per/32}
.param start=0.6u
.param warm=8
.param measured={start+warm*per}
.param hold=1u
.param sense=1
.param cint_bit=1
.param crest=1
.param imbalance=0.336p
.param edge=300p

* half ticks of the logic, as in the sequencer
.param h_rst_end=3
.param h_iso=2
.param h_reset_sample=6
.param h_sense=7
.param h_sample=14
.param h_sns_end=15
.param h_iso_end=16
.param h_dn=17

* supplies ramp up from zero, so no operating point is needed
vsupply vdd 0 pwl(0 0 200n {vdd})
vhigh vhv 0 pwl(0 0 200n {vhv})
ibench vdd ibias 10u
xbias ibias ib_fe ib_i1 ib_i2 vcm_fe vcm_int vgn vgp vdd 0 vhv vpre vpr vnr bias

* phases: warm periods, then the measured one, whose phases from the sense edge on are held
* for hold (longer than the run), so its final value comes from exactly the timing of the measured edge
vrst rst_s 0 pulse(0 {vdd} {start} {edge} {edge} {h_rst_end*half} {per} {warm+1})
vcm1 cm1_s 0 pulse(0 {vdd} {start+half} {edge} {edge} {2*half} {per} {warm+1})
vcm1b cm1b_s 0 pulse({vdd} 0 {start+half} {edge} {edge} {2*half} {per} {warm+1})
vcm2 cm2_s 0 pulse({vdd} 0 {start} {edge} {edge} {4*half} {per} {warm+1})
vcm2b cm2b_s 0 pulse(0 {vdd} {start} {edge} {edge} {4*half} {per} {warm+1})
vints int_s_s 0 pulse(0 {vdd} {start+15*half} {edge} {edge} {12*half} {per} {warm})
vintsb int_sb_s 0 pulse({vdd} 0 {start+15*half} {edge} {edge} {12*half} {per} {warm})
vintr int_r_s 0 pulse({vdd} 0 {start+14*half} {edge} {edge} {14*half} {per} {warm})
vintrb int_rb_s 0 pulse(0 {vdd} {start+14*half} {edge} {edge} {14*half} {per} {warm})
vcdss cds_s_s cds_s_m pulse(0 {vdd} {start+h_sense*half} {edge} {edge} {(h_sample-h_sense)*half} {per} {warm})
vcdss3 cds_s_m 0 pulse(0 {vdd} {measured+h_sense*half} {edge} {edge} {hold} {2*hold} 1)
vcdsr cds_r_s cds_r_m pulse({vdd} 0 {start+h_reset_sample*half} {edge} {edge} {(h_sample+1-h_reset_sample)*half} {per} {warm})
vcdsr3 cds_r_m 0 pulse(0 {-vdd} {measured+h_reset_sample*half} {edge} {edge} {hold} {2*hold} 1)
vsns sns_s sns_m pulse(0 {vdd} {start+h_sense*half} {edge} {edge} {(h_sns_end-h_sense)*half} {per} {warm})
vsns3 sns_m 0 pulse(0 {vdd*sense} {measured+h_sense*half} {edge} {edge} {hold} {2*hold} 1)
viso iso_s iso_m pulse(0 {vdd} {start+h_iso*half} {edge} {edge} {(h_iso_end-h_iso)*half} {per} {warm})
viso3 iso_m 0 pulse(0 {vdd} {measured+h_iso*half} {edge} {edge} {hold} {2*hold} 1)
visob isob_s isob_m pulse({vdd} 0 {start+h_iso*half} {edge} {edge} {(h_iso_end-h_iso)*half} {per} {warm})
visob3 isob_m 0 pulse(0 {-vdd} {measured+h_iso*half} {edge} {edge} {hold} {2*hold} 1)
* pull-downs from half tick 17 to the next period's 1, then the stators' precharge from 1 to 2
vdn dn_s 0 pulse(0 {vdd} {start+h_dn*half} {edge} {edge} {(33-h_dn)*half} {per} {warm})
vdnb dnb_s 0 pulse({vdd} 0 {start+h_dn*half} {edge} {edge} {(33-h_dn)*half} {per} {warm})
vprecharge pre_s 0 pulse(0 {vdd} {start+half} {edge} {edge} {half} {per} {warm+1})
vclr clr_s 0 pwl(0 0 200n {vdd} {start-2*half} {vdd} {start-2*half+edge} 0)
vclrb clrb_s 0 pwl(0 0 {start-2*half} 0 {start-2*half+edge} {vdd})

* each through a logic buffer's 1.5 kohm
rrst rst_s rst_g 1.5k
rcm1 cm1_s cm1 1.5k
rcm1b cm1b_s cm1b 1.5k
rcm2 cm2_s cm2 1.5k
rcm2b cm2b_s cm2b 1.5k
rcdss cds_s_s cds_s 1.5k
rcdsr cds_r_s cds_r 1.5k
rsns sns_s sns 1.5k
rints int_s_s int_s 1.5k
rintsb int_sb_s int_sb 1.5k
rintr int_r_s int_r 1.5k
rintrb int_rb_s int_rb 1.5k
riso iso_s iso 1.5k
risob isob_s isob 1.5k
rdn dn_s dn 1.5k
rdnb dnb_s dnb 1.5k
rpre pre_s pre 1.5k
rclr clr_s clrc 1.5k
rclrb clrb_s clrcb 1.5k
vlow low 0 0
vfs fs_read 0 {fs_mhz}
vreset_read reset_read 0 {h_reset_sample}
vsense_read sense_read 0 {h_sense}
vwarm_read warm_read 0 {warm}
vhigh_logic high 0 {vdd}

* hv gates through the level shifters onto the bias cell's rail
xlsiso iso isob iso_g iso_gb 0 vgn 0 level_shifter
xlsdnp dnb dn dnp_gb dnp_g 0 vgn 0 level_shifter
xlsdnn dnb dn dnn_gb dnn_g 0 vgn 0 level_shifter

* largest c_int code unless cint_bit is 0
vc0 cint0 0 pwl(0 0 200n {vdd*cint_bit})
vc0b cint0b 0 pwl(0 0 200n {vdd*(1-cint_bit)})
vc1 cint1 0 pwl(0 0 200n {vdd*cint_bit})
vc1b cint1b 0 pwl(0 0 200n {vdd*(1-cint_bit)})
vc2 cint2 0 pwl(0 0 200n {vdd*cint_bit})
vc2b cint2b 0 pwl(0 0 200n {vdd*(1-cint_bit)})
vc3 cint3 0 pwl(0 0 200n {vdd*cint_bit})
vc3b cint3b 0 pwl(0 0 200n {vdd*(1-cint_bit)})
vc4 cint4 0 pwl(0 0 200n {vdd*cint_bit})
vc4b cint4b 0 pwl(0 0 200n {vdd*(1-cint_bit)})
vc5 cint5 0 pwl(0 0 200n {vdd*cint_bit})
vc5b cint5b 0 pwl(0 0 200n {vdd*(1-cint_bit)})
vc6 cint6 0 pwl(0 0 200n {vdd*cint_bit})
vc6b cint6b 0 pwl(0 0 200n {vdd*(1-cint_bit)})

* front end loaded by both integrators, with its switches and excitation
xfe sum_p sum_n fe_p fe_n s1p s1n s2p s2n excb rst_g cds_s cds_r
+ cint0 cint1 cint2 cint3 cint4 cint5 cint6 cint0b cint1b cint2b cint3b cint4b cint5b cint6b
+ clrc vcm_fe vcm_int ib_fe cm1 cm1b cm2 cm2b vdd 0 frontend
xint1 s1p s1n o1p o1n low high high low clrc clrcb vcm_fe vcm_int ib_i1 cm1 cm1b cm2 cm2b vdd 0 integrator1
xint2 s2p s2n o1p o1n o2p o2n low high int_s int_sb int_r int_rb high high high high low low low low
+ clrc clrcb vcm_fe vcm_int ib_i2 cm1 cm1b cm2 cm2b vdd 0 integrator2
xexc sns rotor excb vdd 0 excitation
xfbp stator_p sum_p vhv dnp_g iso_g vhv 0 pre vpre vpr vnr vgn fb_switch
xfbn stator_n sum_n vhv dnn_g iso_g vhv 0 pre vpre vpr vnr vgn fb_switch
ccmp_p o2p 0 20f
ccmp_n o2n 0 20f

* sensor held at a +2 g imbalance, with pads
csp rotor stator_p {7p*crest+imbalance}
csn rotor stator_n {7p*crest-imbalance}
cpr rotor 0 2p
cpp stator_p 0 2p
cpn stator_n 0 2p

.option reltol=1e-4
.control
* the rate and the half ticks of this run, read back from the netlist
tran 1n 10n 0 1n uic
let fs = v(fs_read)[0] * 1e6
let halftick = 1 / (32 * fs)
let begin = 0.6u + v(warm_read)[0] / fs
let second = begin - 1 / fs
let treset = begin + v(reset_read)[0] * halftick + 0.2n
let tsense = begin + v(sense_read)[0] * halftick + 0.15n
let tcheck = tsense + 0.2 / fs
let tstop = tsense + 0.5u
let tfinal = tstop - 1n
set second = $&second
set begin = $&begin
set treset = $&treset
set tcheck = $&tcheck
set tstop = $&tstop
set tfinal = $&tfinal
set names = ( max_code min_code rest085 rest115 )

* run 0: largest code with sns held low; runs 1 to 4: largest code, smallest code,
* rest capacitance 0.85 and 1.15 of c_ref, each with its sense edge
foreach run 0 1 2 3 4
  if $run = 0
    alterparam sense = 0
  end
  if $run = 1
    alterparam sense = 1
  end
  if $run = 2
    alterparam cint_bit = 0
  end
  if $run = 3
    alterparam cint_bit = 1
    alterparam crest = 0.85
  end
  if $run = 4
    alterparam crest = 1.15
  end
  reset
  tran 0.1n $tstop 0 1n uic
  let fed = v(fe_p) - v(fe_n)
  let fecm = (v(fe_p) + v(fe_n)) / 2
  meas tran vreset find fed at=$treset
  meas tran vcheck find fed at=$tcheck
  meas tran vfinal find fed at=$tfinal
  meas tran cmlow min fecm from=$begin to=$tcheck
  meas tran sumplow min v(sum_p) from=$second to=$begin
  meas tran sumnlow min v(sum_n) from=$second to=$begin
  meas tran vcmhigh max v(vcm_fe) from=$second to=$begin
  meas tran vcmlow min v(vcm_fe) from=$second to=$begin
  let cm_mv = 1000 * cmlow
  if $run = 0
    set quiet_reset = $&vreset
    set quiet_check = $&vcheck
    set quiet_final = $&vfinal
    set quiet_cm_mv = $&cm_mv
  else
    set name = $names[$run]
    let step = vfinal - vreset
    let settle_error = 100 * abs(vcheck - vfinal) / abs(step)
    let sum_p_mv = 1000 * sumplow
    let sum_n_mv = 1000 * sumnlow
    echo "error_{$name}_pct = $&settle_error"
    echo "out_cm_low_{$name}_mv = $&cm_mv"
    echo "sum_p_low_{$name}_mv = $&sum_p_mv"
    echo "sum_n_low_{$name}_mv = $&sum_n_mv"
    if $run = 1
      let alone_step = (vfinal - $quiet_final) - (vreset - $quiet_reset)
      let alone_error = 100 * abs((vcheck - $quiet_check) - (vfinal - $quiet_final)) / abs(alone_step)
      let quiet_drift = 100 * abs($quiet_check - $quiet_reset) / abs(step)
      let step_mv = 1000 * step
      let vcm_fe_mv = 1000 * (vcmhigh - vcmlow)
      echo "error_pct = $&settle_error"
      echo "step_mv = $&step_mv"
      echo "sense_alone_error_pct = $&alone_error"
      echo "no_sense_drift_pct = $&quiet_drift"
      echo "out_cm_low_no_sense_mv = $quiet_cm_mv"
      echo "vcm_fe_excursion_mv = $&vcm_fe_mv"
    end
  end
end
.endc
.end
