ota loop gain and phase margin in the front-end and integrator loads
vdd vdd 0 {vdd}
vhv vhv 0 {vhv}
vp2 p2s 0 {vdd}
rp2 p2s p2 1k
vp2b p2bs 0 0
rp2b p2bs p2b 1k
vp1 p1s 0 0
rp1 p1s p1 1k
vp1b p1bs 0 {vdd}
rp1b p1bs p1b 1k

* harness ports: supplies, cmfb phases held in p2
* vd, id: differential voltage and current injection at the output pins (middlebrook)
* ic: common-mode current into the output pins, fc: cmfb node forced by an ac source
.subckt probe_out xp xn yp yn vd=0 id=0 ic=0
vzp yp xp dc 0 ac {vd/2}
vzn yn xn dc 0 ac {-vd/2}
izp 0 xp dc 0 ac {id/2+ic/2}
izn 0 xn dc 0 ac {-id/2+ic/2}
.ends probe_out

.include servo.inc

* front end, reset and cds load
.subckt fe_cds vdd vhv p1 p1b p2 p2b ib vcmfe vd=0 id=0 ic=0 fc=0
xo sump sumn xp xn vcmfe ib p1 p1b p2 p2b 0 vdd 0 ota_fe units=14 comp=0
xprobe xp xn yp yn probe_out vd={vd} id={id} ic={ic}
xcm xp xn vcmfe xo.vcmb xo.ctrl cm_servo fc={fc}
xrstnp yp vdd sumn 0 sg13_lv_nmos w=10u l=0.13u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrstpp yp 0 sumn vdd sg13_lv_pmos w=10u l=0.13u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrstnn yn vdd sump 0 sg13_lv_nmos w=10u l=0.13u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrstpn yn 0 sump vdd sg13_lv_pmos w=10u l=0.13u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
csump sump 0 16p
csumn sumn 0 16p
csamp yp 0 4p
csamn yn 0 4p
.ends fe_cds

* front end, integration at the largest c_int
.subckt fe_int vdd vhv p1 p1b p2 p2b ib vcmfe vd=0 id=0 ic=0 fc=0
xo sump sumn xp xn vcmfe ib p1 p1b p2 p2b 0 vdd 0 ota_fe units=14 comp=0
xprobe xp xn yp yn probe_out vd={vd} id={id} ic={ic}
xcm xp xn vcmfe xo.vcmb xo.ctrl cm_servo fc={fc}
xsv xp xn sump sumn vcmfe sum_servo
cintp yp sumn 7.2p
cintn yn sump 7.2p
csump sump 0 16p
csumn sumn 0 16p
csamp yp 0 4p
csamn yn 0 4p
.ends fe_int

* integrator, c_int across, csum and cload to ground
.subckt integ vdd vhv p1 p1b p2 p2b ib vcmfe vcmint vd=0 id=0 ic=0 fc=0 units=8 comp=100 cint=6.7p csum=2.3p cload=0.17p
xo sump sumn xp xn vcmint ib p1 p1b p2 p2b 0 vdd vdd 0 ota units={units} comp={comp}
xprobe xp xn yp yn probe_out vd={vd} id={id} ic={ic}
xcm xp xn vcmint xo.vcmb xo.ctrl cm_servo fc={fc}
xsv xp xn sump sumn vcmfe sum_servo
cintp yp sumn {cint}
cintn yn sump {cint}
csump sump 0 {csum}
csumn sumn 0 {csum}
cloadp yp 0 {cload}
cloadn yn 0 {cload}
.ends integ

* integrator1, its choppers held straight
.subckt integ_chopped vdd vhv p1 p1b p2 p2b ib vcmfe vcmint vd=0 id=0 ic=0 fc=0 cint=6.7p csum=2.3p cload=0.17p
xo sump sumn xp xn vcmint ib p1 p1b p2 p2b 0 vdd vdd 0 vdd 0 ota_chopped units=8 comp=100
xprobe xp xn yp yn probe_out vd={vd} id={id} ic={ic}
xcm xp xn vcmint xo.vcmb xo.ctrl cm_servo fc={fc}
xsv xp xn sump sumn vcmfe sum_servo
cintp yp sumn {cint}
cintn yn sump {cint}
csump sump 0 {csum}
csumn sumn 0 {csum}
cloadp yp 0 {cload}
cloadn yn 0 {cload}
.ends integ_chopped

* open-loop gain, inputs held at dc by the servo
.subckt gain vdd vhv p1 p1b p2 p2b ib vcmfe cmref units=14 comp=0 cload=4p
xo sump sumn xp xn cmref ib p1 p1b p2 p2b 0 vdd 0 ota_fe units={units} comp={comp}
xcm xp xn cmref xo.vcmb xo.ctrl cm_servo
xsv xp xn sump sumn vcmfe sum_servo
cacp sump acp 1
cacn sumn acn 1
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac -0.5
cloadp xp 0 {cload}
cloadn xn 0 {cload}
.ends gain

.subckt gain_int vdd vhv p1 p1b p2 p2b ib vcmfe cmref units=14 comp=0 cload=4p
xo sump sumn xp xn cmref ib p1 p1b p2 p2b 0 vdd vdd 0 ota units={units} comp={comp}
xcm xp xn cmref xo.vcmb xo.ctrl cm_servo
xsv xp xn sump sumn vcmfe sum_servo
cacp sump acp 1
cacn sumn acn 1
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac -0.5
cloadp xp 0 {cload}
cloadn xn 0 {cload}
.ends gain_int

.subckt gain_chopped vdd vhv p1 p1b p2 p2b ib vcmfe cmref units=14 comp=0 cload=4p
xo sump sumn xp xn cmref ib p1 p1b p2 p2b 0 vdd vdd 0 vdd 0 ota_chopped units={units} comp={comp}
xcm xp xn cmref xo.vcmb xo.ctrl cm_servo
xsv xp xn sump sumn vcmfe sum_servo
cacp sump acp 1
cacn sumn acn 1
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac -0.5
cloadp xp 0 {cload}
cloadn xn 0 {cload}
.ends gain_chopped

* one bias cell per set of copies
iref1 vdd ibias1 10u
xb1 ibias1 ibfe1 ibi11 ibi21 vcmfe1 vcmint1 vgn1 vgp1 vdd 0 vhv vpre1 vpr1 vnr1 bias
iref2 vdd ibias2 10u
xb2 ibias2 ibfe2 ibi12 ibi22 vcmfe2 vcmint2 vgn2 vgp2 vdd 0 vhv vpre2 vpr2 vnr2 bias
iref3 vdd ibias3 10u
xb3 ibias3 ibfe3 ibi13 ibi23 vcmfe3 vcmint3 vgn3 vgp3 vdd 0 vhv vpre3 vpr3 vnr3 bias
iref4 vdd ibias4 10u
xb4 ibias4 ibfe4 ibi14 ibi24 vcmfe4 vcmint4 vgn4 vgp4 vdd 0 vhv vpre4 vpr4 vnr4 bias
iref5 vdd ibias5 10u
xb5 ibias5 ibfe5 ibi15 ibi25 vcmfe5 vcmint5 vgn5 vgp5 vdd 0 vhv vpre5 vpr5 vnr5 bias
iref6 vdd ibias6 10u
xb6 ibias6 ibfe6 ibi16 ibi26 vcmfe6 vcmint6 vgn6 vgp6 vdd 0 vhv vpre6 vpr6 vnr6 bias
iref7 vdd ibias7 10u
xb7 ibias7 ibfe7 ibi17 ibi27 vcmfe7 vcmint7 vgn7 vgp7 vdd 0 vhv vpre7 vpr7 vnr7 bias
iref8 vdd ibias8 10u
xb8 ibias8 ibfe8 ibi18 ibi28 vcmfe8 vcmint8 vgn8 vgp8 vdd 0 vhv vpre8 vpr8 vnr8 bias
iref9 vdd ibias9 10u
xb9 ibias9 ibfe9 ibi19 ibi29 vcmfe9 vcmint9 vgn9 vgp9 vdd 0 vhv vpre9 vpr9 vnr9 bias

* front end copies: voltage and current injection, cm closed, cm forced
xvcds vdd vhv p1 p1b p2 p2b ibfe1 vcmfe1 fe_cds vd=1
xicds vdd vhv p1 p1b p2 p2b ibfe2 vcmfe2 fe_cds id=1
xccds vdd vhv p1 p1b p2 p2b ibfe3 vcmfe3 fe_cds ic=1
xfcds vdd vhv p1 p1b p2 p2b ibfe4 vcmfe4 fe_cds fc=1
xvint vdd vhv p1 p1b p2 p2b ibfe5 vcmfe5 fe_int vd=1
xiint vdd vhv p1 p1b p2 p2b ibfe6 vcmfe6 fe_int id=1
xcint vdd vhv p1 p1b p2 p2b ibfe7 vcmfe7 fe_int ic=1
xfint vdd vhv p1 p1b p2 p2b ibfe8 vcmfe8 fe_int fc=1

* integrator copies with their summing-node load, and holding; integrator1 with its choppers
xvi1a vdd vhv p1 p1b p2 p2b ibi11 vcmfe1 vcmint1 integ_chopped vd=1 cint=6.7p csum=2.3p cload=0.17p
xii1a vdd vhv p1 p1b p2 p2b ibi12 vcmfe2 vcmint2 integ_chopped id=1 cint=6.7p csum=2.3p cload=0.17p
xci1a vdd vhv p1 p1b p2 p2b ibi13 vcmfe3 vcmint3 integ_chopped ic=1 cint=6.7p csum=2.3p cload=0.17p
xfi1a vdd vhv p1 p1b p2 p2b ibi14 vcmfe4 vcmint4 integ_chopped fc=1 cint=6.7p csum=2.3p cload=0.17p
xvi1h vdd vhv p1 p1b p2 p2b ibi15 vcmfe5 vcmint5 integ_chopped vd=1 cint=6.7p csum=0.32p cload=0.17p
xii1h vdd vhv p1 p1b p2 p2b ibi16 vcmfe6 vcmint6 integ_chopped id=1 cint=6.7p csum=0.32p cload=0.17p
xci1h vdd vhv p1 p1b p2 p2b ibi17 vcmfe7 vcmint7 integ_chopped ic=1 cint=6.7p csum=0.32p cload=0.17p
xfi1h vdd vhv p1 p1b p2 p2b ibi18 vcmfe8 vcmint8 integ_chopped fc=1 cint=6.7p csum=0.32p cload=0.17p
xvi2a vdd vhv p1 p1b p2 p2b ibi21 vcmfe1 vcmint1 integ vd=1 units=3 comp=100 cint=0.5p csum=2.13p cload=0.04p
xii2a vdd vhv p1 p1b p2 p2b ibi22 vcmfe2 vcmint2 integ id=1 units=3 comp=100 cint=0.5p csum=2.13p cload=0.04p
xci2a vdd vhv p1 p1b p2 p2b ibi23 vcmfe3 vcmint3 integ ic=1 units=3 comp=100 cint=0.5p csum=2.13p cload=0.04p
xfi2a vdd vhv p1 p1b p2 p2b ibi24 vcmfe4 vcmint4 integ fc=1 units=3 comp=100 cint=0.5p csum=2.13p cload=0.04p
xvi2h vdd vhv p1 p1b p2 p2b ibi25 vcmfe5 vcmint5 integ vd=1 units=3 comp=100 cint=0.5p csum=0.02p cload=0.04p
xii2h vdd vhv p1 p1b p2 p2b ibi26 vcmfe6 vcmint6 integ id=1 units=3 comp=100 cint=0.5p csum=0.02p cload=0.04p
xci2h vdd vhv p1 p1b p2 p2b ibi27 vcmfe7 vcmint7 integ ic=1 units=3 comp=100 cint=0.5p csum=0.02p cload=0.04p
xfi2h vdd vhv p1 p1b p2 p2b ibi28 vcmfe8 vcmint8 integ fc=1 units=3 comp=100 cint=0.5p csum=0.02p cload=0.04p

* open-loop gain of each instance
xgfe vdd vhv p1 p1b p2 p2b ibfe9 vcmfe9 vcmfe9 gain units=14 comp=0 cload=4p
xgi1 vdd vhv p1 p1b p2 p2b ibi19 vcmfe9 vcmint9 gain_chopped units=8 comp=100 cload=0.17p
xgi2 vdd vhv p1 p1b p2 p2b ibi29 vcmfe9 vcmint9 gain_int units=3 comp=100 cload=0.04p

.option rshunt=1e12

.control
set num_threads=1

* tail saturation at dc
op
let tail_fe = abs(@n.xgfe.xo.xmtail.nsg13_lv_pmos[vds])-abs(@n.xgfe.xo.xmtail.nsg13_lv_pmos[vdss])
let tail_i1 = abs(@n.xgi1.xo.xmtail.nsg13_lv_pmos[vds])-abs(@n.xgi1.xo.xmtail.nsg13_lv_pmos[vdss])
let tail_i2 = abs(@n.xgi2.xo.xmtail.nsg13_lv_pmos[vds])-abs(@n.xgi2.xo.xmtail.nsg13_lv_pmos[vdss])
let tail_sat_margin_mv = 1000*min(min(tail_fe, tail_i1), tail_i2)
echo "tail_sat_margin_mv = $&tail_sat_margin_mv"

ac dec 40 10 10g

* loop gains: middlebrook at the output pins, cm loop broken at the cmfb node
let tv = -(v(xvcds.xp)-v(xvcds.xn))/(v(xvcds.yp)-v(xvcds.yn))
let ti = -1-1/(i(v.xicds.xprobe.vzp)-i(v.xicds.xprobe.vzn))
let td = (tv*ti-1)/(tv+ti+2)
let tc = -(v(xfcds.xp)+v(xfcds.xn))/(2*v(xfcds.xo.ctrl))*(2*v(xccds.xo.ctrl))/(v(xccds.xp)+v(xccds.xn))
let tddb_cds = db(td)
let tdph_cds = 180/pi*cph(td)
let tcdb_cds = db(tc)
let tcph_cds = 180/pi*cph(tc)
let tv = -(v(xvint.xp)-v(xvint.xn))/(v(xvint.yp)-v(xvint.yn))
let ti = -1-1/(i(v.xiint.xprobe.vzp)-i(v.xiint.xprobe.vzn))
let td = (tv*ti-1)/(tv+ti+2)
let tc = -(v(xfint.xp)+v(xfint.xn))/(2*v(xfint.xo.ctrl))*(2*v(xcint.xo.ctrl))/(v(xcint.xp)+v(xcint.xn))
let tddb_int = db(td)
let tdph_int = 180/pi*cph(td)
let tcdb_int = db(tc)
let tcph_int = 180/pi*cph(tc)
let tv = -(v(xvi1a.xp)-v(xvi1a.xn))/(v(xvi1a.yp)-v(xvi1a.yn))
let ti = -1-1/(i(v.xii1a.xprobe.vzp)-i(v.xii1a.xprobe.vzn))
let td = (tv*ti-1)/(tv+ti+2)
let tc = -(v(xfi1a.xp)+v(xfi1a.xn))/(2*v(xfi1a.xo.ctrl))*(2*v(xci1a.xo.ctrl))/(v(xci1a.xp)+v(xci1a.xn))
let tddb_i1a = db(td)
let tdph_i1a = 180/pi*cph(td)
let tcdb_i1a = db(tc)
let tcph_i1a = 180/pi*cph(tc)
let tv = -(v(xvi1h.xp)-v(xvi1h.xn))/(v(xvi1h.yp)-v(xvi1h.yn))
let ti = -1-1/(i(v.xii1h.xprobe.vzp)-i(v.xii1h.xprobe.vzn))
let td = (tv*ti-1)/(tv+ti+2)
let tc = -(v(xfi1h.xp)+v(xfi1h.xn))/(2*v(xfi1h.xo.ctrl))*(2*v(xci1h.xo.ctrl))/(v(xci1h.xp)+v(xci1h.xn))
let tddb_i1h = db(td)
let tdph_i1h = 180/pi*cph(td)
let tcdb_i1h = db(tc)
let tcph_i1h = 180/pi*cph(tc)
let tv = -(v(xvi2a.xp)-v(xvi2a.xn))/(v(xvi2a.yp)-v(xvi2a.yn))
let ti = -1-1/(i(v.xii2a.xprobe.vzp)-i(v.xii2a.xprobe.vzn))
let td = (tv*ti-1)/(tv+ti+2)
let tc = -(v(xfi2a.xp)+v(xfi2a.xn))/(2*v(xfi2a.xo.ctrl))*(2*v(xci2a.xo.ctrl))/(v(xci2a.xp)+v(xci2a.xn))
let tddb_i2a = db(td)
let tdph_i2a = 180/pi*cph(td)
let tcdb_i2a = db(tc)
let tcph_i2a = 180/pi*cph(tc)
let tv = -(v(xvi2h.xp)-v(xvi2h.xn))/(v(xvi2h.yp)-v(xvi2h.yn))
let ti = -1-1/(i(v.xii2h.xprobe.vzp)-i(v.xii2h.xprobe.vzn))
let td = (tv*ti-1)/(tv+ti+2)
let tc = -(v(xfi2h.xp)+v(xfi2h.xn))/(2*v(xfi2h.xo.ctrl))*(2*v(xci2h.xo.ctrl))/(v(xci2h.xp)+v(xci2h.xn))
let tddb_i2h = db(td)
let tdph_i2h = 180/pi*cph(td)
let tcdb_i2h = db(tc)
let tcph_i2h = 180/pi*cph(tc)

* phase margins at the first unity crossing
meas ac fd_cds when tddb_cds=0 fall=1
meas ac phd_cds find tdph_cds at=fd_cds
meas ac fc_cds when tcdb_cds=0 fall=1
meas ac phc_cds find tcph_cds at=fc_cds
let pmd_cds = 180+phd_cds
let pmc_cds = 180+phc_cds
meas ac fd_int when tddb_int=0 fall=1
meas ac phd_int find tdph_int at=fd_int
meas ac fc_int when tcdb_int=0 fall=1
meas ac phc_int find tcph_int at=fc_int
let pmd_int = 180+phd_int
let pmc_int = 180+phc_int
meas ac fd_i1a when tddb_i1a=0 fall=1
meas ac phd_i1a find tdph_i1a at=fd_i1a
meas ac fc_i1a when tcdb_i1a=0 fall=1
meas ac phc_i1a find tcph_i1a at=fc_i1a
let pmd_i1a = 180+phd_i1a
let pmc_i1a = 180+phc_i1a
meas ac fd_i1h when tddb_i1h=0 fall=1
meas ac phd_i1h find tdph_i1h at=fd_i1h
meas ac fc_i1h when tcdb_i1h=0 fall=1
meas ac phc_i1h find tcph_i1h at=fc_i1h
let pmd_i1h = 180+phd_i1h
let pmc_i1h = 180+phc_i1h
meas ac fd_i2a when tddb_i2a=0 fall=1
meas ac phd_i2a find tdph_i2a at=fd_i2a
meas ac fc_i2a when tcdb_i2a=0 fall=1
meas ac phc_i2a find tcph_i2a at=fc_i2a
let pmd_i2a = 180+phd_i2a
let pmc_i2a = 180+phc_i2a
meas ac fd_i2h when tddb_i2h=0 fall=1
meas ac phd_i2h find tdph_i2h at=fd_i2h
meas ac fc_i2h when tcdb_i2h=0 fall=1
meas ac phc_i2h find tcph_i2h at=fc_i2h
let pmd_i2h = 180+phd_i2h
let pmc_i2h = 180+phc_i2h

* open-loop gain at 10 hz
let ag_fe = db((v(xgfe.xp)-v(xgfe.xn))/(v(xgfe.sump)-v(xgfe.sumn)))
meas ac dc_gain_fe_db find ag_fe at=10
let ag_i1 = db((v(xgi1.xp)-v(xgi1.xn))/(v(xgi1.sump)-v(xgi1.sumn)))
meas ac dc_gain_i1_db find ag_i1 at=10
let ag_i2 = db((v(xgi2.xp)-v(xgi2.xn))/(v(xgi2.sump)-v(xgi2.sumn)))
meas ac dc_gain_i2_db find ag_i2 at=10

let pm_cds_deg = min(pmd_cds, pmc_cds)
let pm_int_deg = min(pmd_int, pmc_int)
let pm_i1 = min(min(pmd_i1a, pmc_i1a), min(pmd_i1h, pmc_i1h))
let pm_i2 = min(min(pmd_i2a, pmc_i2a), min(pmd_i2h, pmc_i2h))
let pm_integrator_deg = min(pm_i1, pm_i2)
let ugf_mhz = fd_int/1e6
let ugf_cds_mhz = fd_cds/1e6
echo "detail cds: diff {$&fd_cds} hz {$&pmd_cds} deg, cm {$&fc_cds} hz {$&pmc_cds} deg"
echo "detail int: diff {$&fd_int} hz {$&pmd_int} deg, cm {$&fc_int} hz {$&pmc_int} deg"
echo "detail i1a: diff {$&fd_i1a} hz {$&pmd_i1a} deg, cm {$&fc_i1a} hz {$&pmc_i1a} deg"
echo "detail i1h: diff {$&fd_i1h} hz {$&pmd_i1h} deg, cm {$&fc_i1h} hz {$&pmc_i1h} deg"
echo "detail i2a: diff {$&fd_i2a} hz {$&pmd_i2a} deg, cm {$&fc_i2a} hz {$&pmc_i2a} deg"
echo "detail i2h: diff {$&fd_i2h} hz {$&pmd_i2h} deg, cm {$&fc_i2h} hz {$&pmc_i2h} deg"
echo "pm_cds_deg = $&pm_cds_deg"
echo "pm_int_deg = $&pm_int_deg"
echo "pm_integrator_deg = $&pm_integrator_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "ugf_cds_mhz = $&ugf_cds_mhz"
echo "dc_gain_fe_db = $&dc_gain_fe_db"
echo "dc_gain_i1_db = $&dc_gain_i1_db"
echo "dc_gain_i2_db = $&dc_gain_i2_db"
.endc
.end
