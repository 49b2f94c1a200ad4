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
.nodeset v(xdut.enh)={vdd} v(xdut.enl)=0 v(xdut.sun)={vdd} v(xdut.xea.xdrive.sx)={vdd} v(xdut.g)={vdd-0.9} v(vout)=0.4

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
