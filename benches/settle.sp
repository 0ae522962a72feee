dilate-loop front-end settling

.param fs_mhz=2
.param rate=2
.param per={1u/rate}
.param tick={per/16}
.param half={tick/2}
.param start=0.6u
.param cint_bit=1
.param crest=1
.param imbalance=0.336p
.param edge=100p

* supplies ramp up from zero, so no operating point is needed
vsupply vdd 0 pwl(0 0 200n {vdd})
vhigh vhv 0 pwl(0 0 200n {vhv})
ibench vdd ibias 10u
xbias ibias ib_fe ib_i1 ib_i2 vcm_fe vcm_int vgn vgp vdd 0 vhv vpre vpr vnr bias
vfs fs_read 0 {fs_mhz}

* switch gates on the logic's half ticks, each through a buffer's 1.5 kohm
vrst rst_s 0 pulse(0 {vdd} {start} {edge} {edge} {4*half} {per})
vcm1 cm1_s 0 pulse(0 {vdd} {start+half} {edge} {edge} {2*half} {per})
vcm1b cm1b_s 0 pulse({vdd} 0 {start+half} {edge} {edge} {2*half} {per})
vcm2 cm2_s 0 pulse({vdd} 0 {start} {edge} {edge} {4*half} {per})
vcm2b cm2b_s 0 pulse(0 {vdd} {start} {edge} {edge} {4*half} {per})
vcdss cds_s_s 0 pulse(0 {vdd} {start+7*half} {edge} {edge} {7*half} {per})
vcdsr cds_r_s 0 pulse({vdd} 0 {start+6*half} {edge} {edge} {9*half} {per})
vsns sns_s 0 pulse(0 {vdd} {start+7*half} {edge} {edge} {8*half} {per})
vints int_s_s 0 pulse(0 {vdd} {start+15*half} {edge} {edge} {12*half} {per})
vintsb int_sb_s 0 pulse({vdd} 0 {start+15*half} {edge} {edge} {12*half} {per})
vintr int_r_s 0 pulse({vdd} 0 {start+14*half} {edge} {edge} {14*half} {per})
vintrb int_rb_s 0 pulse(0 {vdd} {start+14*half} {edge} {edge} {14*half} {per})
vclr clr_s 0 pwl(0 0 200n {vdd} {start-tick} {vdd} {start-tick+edge} 0)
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
rclr clr_s clrc 1.5k
vclrb clrb_s 0 pwl(0 0 {start-tick} 0 {start-tick+edge} {vdd})
rclrb clrb_s clrcb 1.5k
vlow low 0 0
vhigh_logic high 0 {vdd}

* hv gates at the level shifters' swing: iso from half tick 2 to 16, pull-downs on from 17 to the next 1,
* the stators' precharge from 1 to 2
viso iso_s 0 pulse(0 {vhv-0.65} {start+2*half} 0.5n 0.5n {14*half} {per})
vdn dn_s 0 pulse({vhv-0.65} 0 {start+half} 0.5n 0.5n {16*half} {per})
vprecharge pre_s 0 pulse(0 {vdd} {start+half} {edge} {edge} {half} {per})
rpre pre_s pre 1.5k
riso iso_s iso_g 1k
rdn dn_s dn_g 1k

* largest c_int code unless cint_bit is 0, top cfb code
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
+ clrc vcm_fe ib_fe cm1 cm1b cm2 cm2b vdd 0 frontend
xint1 s1p s1n o1p o1n low high high low clrc clrcb vcm_fe vcm_int ib_i1 cm1 cm1b cm2 cm2b vdd 0 integrator1
xint2 s2p s2n o1p o1n o2p o2n low high int_s int_sb int_r int_rb high high high high low low low low
+ clrc clrcb vcm_fe vcm_int ib_i2 cm1 cm1b cm2 cm2b vdd 0 integrator2
xexc sns rotor excb vdd 0 excitation
xfbp stator_p sum_p vhv dn_g iso_g vhv 0 pre vpre vpr vnr vgn fb_switch
xfbn stator_n sum_n vhv dn_g iso_g vhv 0 pre vpre vpr vnr vgn fb_switch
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
* the sample rate that this row asks for, read back from the netlist
tran 1n 10n 0 1n uic
let rate_read = v(fs_read)[0]
set rate_fast = $&rate_read
let rate_half = rate_read / 2
set rate_slow = $&rate_half
set fast = ( )
set final = ( )

* pass 0 at the row's rate, pass 1 at half of it for the final values, 20 time constants on;
* cases: 0 largest code, 1 smallest code, 2 and 3 rest capacitance 0.85 and 1.15 of c_ref
foreach pass 0 1
  if $pass = 0
    set rate_now = $rate_fast
  else
    set rate_now = $rate_slow
  end
  alterparam rate = $rate_now
  foreach case 0 1 2 3
    if $case = 0
      alterparam cint_bit = 1
      alterparam crest = 1
    end
    if $case = 1
      alterparam cint_bit = 0
    end
    if $case = 2
      alterparam cint_bit = 1
      alterparam crest = 0.85
    end
    if $case = 3
      alterparam crest = 1.15
    end
    reset
    let tstop = 0.6u + 2u / $rate_now
    tran 0.1n $&tstop 0 1n uic
    let fed = v(fe_p) - v(fe_n)
    meas tran tedge when v(rotor)=0.5 rise=2
    let tbefore = tedge - 1n
    meas tran vbefore find fed at=$&tbefore
    if $pass = 0
      let tsettle = tedge + 200n / $rate_now
      meas tran vafter find fed at=$&tsettle
      let step = vafter - vbefore
      set fast = ( $fast $&step )
      if $case = 0
        meas tran sumlow min v(sum_p) from=$&tbefore to=$&tsettle
        set sum_low = $&sumlow
      end
    else
      let tlast = tedge + 0.95 * 0.25u / $rate_now
      meas tran vlast find fed at=$&tlast
      let step = vlast - vbefore
      set final = ( $final $&step )
    end
  end
end

let error0 = 100 * abs(($fast[1]) - ($final[1])) / abs($final[1])
let error1 = 100 * abs(($fast[2]) - ($final[2])) / abs($final[2])
let error2 = 100 * abs(($fast[3]) - ($final[3])) / abs($final[3])
let error3 = 100 * abs(($fast[4]) - ($final[4])) / abs($final[4])
let step_mv = 1000 * ($final[1])
echo "error_pct = $&error0"
echo "error_min_code_pct = $&error1"
echo "error_crest085_pct = $&error2"
echo "error_crest115_pct = $&error3"
echo "step_mv = $&step_mv"
echo "sum_low_v = $sum_low"
.endc
.end
