protrack function, reference ramped over its range at 1 mA
.include cells/pt_ea.spice
.include cells/protrack.spice

.param iload=1m

* ramp the reference 0.4 V to VIN-0.4 V and back, 200 us each way, from 100 us
vsup vsup 0 {vdd}
rsup vsup vin 1
vrefs vrefs 0 pwl(0 0.4 100u 0.4 300u {vdd-0.4} 320u {vdd-0.4} 520u 0.4 540u 0.4)
rref vrefs vref 1k

* drive the core-domain pins as a 1.2 V CMOS output would: EN low from 10 to 30 us,
* TRIM at code -3 (111101)
vdvdd dvdds 0 {dvdd}
rdvdd dvdds dvdd 10
ven ens 0 pwl(0 {dvdd} 10u {dvdd} 10.002u 0 30u 0 30.002u {dvdd})
ren ens en 500
vt0 t0s 0 {dvdd}
rt0 t0s trim0 500
rt1 trim1 0 500
vt2 t2s 0 {dvdd}
rt2 t2s trim2 500
vt3 t3s 0 {dvdd}
rt3 t3s trim3 500
vt4 t4s 0 {dvdd}
rt4 t4s trim4 500
vt5 t5s 0 {dvdd}
rt5 t5s trim5 500

* tie the sense input to VOUT at the load
xdut vin 0 vref vout vout dvdd en trim0 trim1 trim2 trim3 trim4 trim5 protrack
iload vout 0 {iload}

* seed the operating point at the running state, with the gate drive idle
* The level shifters, at code -3, and the bias's detector are seeded too; without
* them Newton fails at ss_cold and takes the slow transient fallback (18 s, not 0.3 s).
.nodeset v(xdut.sun)={vdd} v(xdut.xea.xdrive.sx)={vdd} v(xdut.g)={vdd-0.9} v(vout)=0.4
+ v(xdut.enh)={vdd} v(xdut.enl)=0 v(xdut.xshift.ready)={vdd} v(xdut.xshift.hold)=0
+ v(xdut.xshift.xdetect.x)=0 v(xdut.xshift.qen)={vdd} v(xdut.xshift.qenb)=0
+ v(xdut.xshift.xlen.inb)=0 v(xdut.xshift.xdenh.ab)=0 v(xdut.xshift.xdenl.ab)={vdd}
+ v(xdut.xshift.q0)={vdd} v(xdut.xshift.qb0)=0 v(xdut.xshift.xl0.inb)=0 v(xdut.xshift.xd0.ab)=0 v(xdut.t0)={vdd}
+ v(xdut.xshift.q1)=0 v(xdut.xshift.qb1)={vdd} v(xdut.xshift.xl1.inb)={dvdd} v(xdut.xshift.xd1.ab)={vdd} v(xdut.t1)=0
+ v(xdut.xshift.q2)={vdd} v(xdut.xshift.qb2)=0 v(xdut.xshift.xl2.inb)=0 v(xdut.xshift.xd2.ab)=0 v(xdut.t2)={vdd}
+ v(xdut.xshift.q3)={vdd} v(xdut.xshift.qb3)=0 v(xdut.xshift.xl3.inb)=0 v(xdut.xshift.xd3.ab)=0 v(xdut.t3)={vdd}
+ v(xdut.xshift.q4)={vdd} v(xdut.xshift.qb4)=0 v(xdut.xshift.xl4.inb)=0 v(xdut.xshift.xd4.ab)=0 v(xdut.t4)={vdd}
+ v(xdut.xshift.q5)={vdd} v(xdut.xshift.qb5)=0 v(xdut.xshift.xl5.inb)=0 v(xdut.xshift.xd5.ab)=0 v(xdut.t5)={vdd}
+ v(xdut.xbias.sunr)={vdd} v(xdut.xbias.sunrb)=0 v(xdut.xbias.det)={vdd} v(xdut.xbias.detb)=0 v(xdut.xbias.start)=0

.control
* prove that the operating point is the running state
op
let op_bias_ua = 1e6*@n.xdut.xbias.xm1.nsg13_hv_nmos[ids]
let vsg_mv = 1000*(v(vin)-v(xdut.g))
print op_bias_ua vsg_mv

* the error over the ramps, once the regulator is back from the shutdown
tran 20n 540u
let error = abs(v(vout)-v(vref))
meas tran err_worst max error from=90u to=540u
let err_mv = 1000*err_worst
print err_mv
.endc
.end
