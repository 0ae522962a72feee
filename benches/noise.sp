dilate-loop electronic noise, both sample configurations

.param cds_on=0
* trimmed code: c_int nearest 2 x 168 fF per 83.3 mV/g on this corner's capacitors
.param capscale={cap_carea/1.5e-15}
.param code={max(0, min(127, floor((4.032p/capscale - 2.3p)/38.6f + 0.5)))}
.param cint_real={capscale*(2.3p + code*38.6f)}

vsupply vdd 0 {vdd}
vhigh vhv 0 {vhv}
ibench vdd ibias 10u
xbias ibias ib_fe ib_i1 ib_i2 vcm_fe vcm_int vgn vgp vdd 0 vhv vpre vpr vnr bias

* sense phase held: iso on, rst off, chopper straight, sampling plates on the reference (cds_on 0)
* or on the integrators (1)
vlow low 0 0
vhigh_logic high 0 {vdd}
vcdss cds_s 0 {vdd*cds_on}
vcdsr cds_r 0 {vdd*(1-cds_on)}
vc0 cint0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vc0b cint0b 0 {vdd*(1 - floor(code/1) + 2*floor(code/2))}
vc1 cint1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vc1b cint1b 0 {vdd*(1 - floor(code/2) + 2*floor(code/4))}
vc2 cint2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vc2b cint2b 0 {vdd*(1 - floor(code/4) + 2*floor(code/8))}
vc3 cint3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vc3b cint3b 0 {vdd*(1 - floor(code/8) + 2*floor(code/16))}
vc4 cint4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vc4b cint4b 0 {vdd*(1 - floor(code/16) + 2*floor(code/32))}
vc5 cint5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vc5b cint5b 0 {vdd*(1 - floor(code/32) + 2*floor(code/64))}
vc6 cint6 0 {vdd*(floor(code/64) - 2*floor(code/128))}
vc6b cint6b 0 {vdd*(1 - floor(code/64) + 2*floor(code/128))}
* noise reference input, only so that .noise has one
vnref nref 0 dc 0 ac 1
rnref nref 0 1k
vgain gain 0 {2*168f*vdd/cint_real}

xfe sum_p sum_n fe_p fe_n s1p s1n s2p s2n excb low cds_s cds_r
+ cint0 cint1 cint2 cint3 cint4 cint5 cint6 cint0b cint1b cint2b cint3b cint4b cint5b cint6b
+ low vcm_fe vcm_int ib_fe low high high low vdd 0 frontend
xint1 s1p s1n o1p o1n low high high low low high vcm_fe vcm_int ib_i1 low high high low vdd 0 integrator1
xint2 s2p s2n o1p o1n o2p o2n low high low high high low high high high high low low low low
+ low high vcm_fe vcm_int ib_i2 low high high low vdd 0 integrator2
xexc low rotor excb vdd 0 excitation
xfbp stator_p sum_p vhv low vgn vhv 0 low vpre vpr vnr vgn fb_switch
xfbn stator_n sum_n vhv low vgn vhv 0 low vpre vpr vnr vgn fb_switch

* dc servos, open at ac: switched-capacitor nodes have no dc path of their own
.include servo.inc

xcmfe fe_n fe_p vcm_fe xfe.xota.vcmb xfe.xota.ctrl cm_servo
xcmi1 o1n o1p vcm_int xint1.xota.vcmb xint1.xota.ctrl cm_servo
xcmi2 o2n o2p vcm_int xint2.xota.vcmb xint2.xota.ctrl cm_servo
xsvfe fe_n fe_p sum_p sum_n vcm_fe sum_servo
xsvi1 o1n o1p s1p s1n vcm_fe sum_servo
xsvi2 o2n o2p s2p s2n vcm_fe sum_servo

* nominal sensor at rest, pads
csp rotor stator_p 7p
csn rotor stator_n 7p
cpr rotor 0 2p
cpp stator_p 0 2p
cpn stator_n 0 2p

* voltage across the integrator1 sampling capacitors, the charge that integrator1 takes
bprobe probe 0 v=v(fe_p)-v(xfe.r1p)-v(fe_n)+v(xfe.r1n)
bprobe2 probe2 0 v=v(fe_p)-v(xfe.r2p)-v(fe_n)+v(xfe.r2n)

* differential test current into integrator1's summing nodes, for its ota's gain in the cell
itestp 0 s1p dc 0 ac 0.5
itestn 0 s1n dc 0 ac -0.5

.control
op
let fe_gain_mv_per_g = 1000 * v(gain)
echo "fe_gain_mv_per_g = $&fe_gain_mv_per_g"

* reset sample: the front end alone, its sampling plates on the reference
noise v(probe) vnref dec 10 1 20g
setplot noise1
wrdata noise_reset.txt onoise_spectrum

* sensed samples, plates on the integrators' summing nodes, whose own voltage is each ota's input noise
alterparam cds_on = 1
reset
op
noise v(probe) vnref dec 10 1 20g
setplot noise3
wrdata noise_sensed.txt onoise_spectrum
noise v(probe2) vnref dec 10 1 20g
setplot noise5
wrdata noise_sensed2.txt onoise_spectrum
noise v(s1p,s1n) vnref dec 10 1 20g
setplot noise7
wrdata noise_int1.txt onoise_spectrum
noise v(s2p,s2n) vnref dec 10 1 20g
setplot noise9
wrdata noise_int2.txt onoise_spectrum

ac lin 1 1 1
let int1_ota_gain = mag((v(o1p)-v(o1n))/(v(s1p)-v(s1n)))
echo "int1_ota_gain = $&int1_ota_gain"
.endc
.end
