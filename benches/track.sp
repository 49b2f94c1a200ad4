protrack tracking error at 1 mA
.include cells/pt_ea.spice
.include cells/protrack.spice

.param refpos=0.5
.param iload=1m

* drive supply and reference through their source impedances
vsup vsup 0 {vdd}
rsup vsup vin 1
vrefs vrefs 0 {0.4 + refpos*(vdd-0.8)}
rref vrefs vref 1k

* tie the sense input to VOUT at the load
xdut vin 0 vref vout vout protrack
iload vout 0 {iload}

* seed the operating point at the running state
* Without it the bias start-up node defeats gmin and source stepping.
.nodeset v(xdut.bn)=0.63 v(xdut.bp)={vdd-0.7} v(xdut.sun)={vdd} v(xdut.g)={vdd-0.9} v(vout)={0.4+refpos*(vdd-0.8)}
+ v(xdut.xbias.start)=0 v(xdut.xbias.det)={vdd} v(xdut.xbias.detb)=0

.control
op
let err_mv = 1000*(v(vout)-v(vrefs))
let vsg_mv = 1000*(v(vin)-v(xdut.g))
print err_mv vsg_mv
.endc
.end
