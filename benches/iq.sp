protrack quiescent current
.include cells/pt_ea.spice
.include cells/protrack.spice

.param refpos=0.5

* drive supply and reference through their source impedances
vsup vsup 0 {vdd}
rsup vsup vin 1
vrefs vrefs 0 {0.4 + refpos*(vdd-0.8)}
rref vrefs vref 1k

* leave the output unloaded
xdut vin 0 vref vout vout protrack

* seed the operating point at the running state, with the gate drive idle
.nodeset v(xdut.sun)={vdd} v(xdut.xea.xdrive.sx)={vdd} v(xdut.g)={vdd-0.9} v(vout)={0.4+refpos*(vdd-0.8)}

.control
tran 10n 100u
meas tran iq_a avg i(vsup) from=80u to=100u
let iq_ua = -1e6*iq_a
print iq_ua
.endc
.end
