protrack function, reference ramped over its range at 1 mA
.include cells/pt_ea.spice
.include cells/protrack.spice

.param iload=1m

* ramp the reference 0.4 V to VIN-0.4 V and back, 200 us each way
vsup vsup 0 {vdd}
rsup vsup vin 1
vrefs vrefs 0 pwl(0 0.4 20u 0.4 220u {vdd-0.4} 240u {vdd-0.4} 440u 0.4 460u 0.4)
rref vrefs vref 1k

* tie the sense input to VOUT at the load
xdut vin 0 vref vout vout protrack
iload vout 0 {iload}

* seed the operating point at the running state, with the gate drive idle
.nodeset v(xdut.sun)={vdd} v(xdut.xea.xdrive.sx)={vdd} v(xdut.g)={vdd-0.9} v(vout)=0.4

.control
* prove that the operating point is the running state
op
let op_bias_ua = 1e6*@n.xdut.xbias.xm1.nsg13_hv_nmos[ids]
let vsg_mv = 1000*(v(vin)-v(xdut.g))
print op_bias_ua vsg_mv

tran 20n 460u
let error = abs(v(vout)-v(vref))
meas tran err_worst max error from=10u to=460u
let err_mv = 1000*err_worst
print err_mv
.endc
.end
