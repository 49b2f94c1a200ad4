protrack dropout at 5 mA
.include cells/pt_ea.spice
.include cells/protrack.spice

.param iload=5m

* drive supply and reference through their source impedances
vsup vsup 0 {vdd}
rsup vsup vin 1
vrefs vrefs 0 1.6
rref vrefs vref 1k

* tie the sense input to VOUT at the load
xdut vin 0 vref vout vout protrack
iload vout 0 {iload}

* seed the operating point at the running state
* Without it the bias start-up node defeats gmin and source stepping.
.nodeset v(xdut.bn)=0.63 v(xdut.bp)={vdd-0.7} v(xdut.sun)={vdd} v(xdut.g)={vdd-0.9} v(vout)=1.6
+ v(xdut.xbias.start)=0 v(xdut.xbias.det)={vdd} v(xdut.xbias.detb)=0

.control
* sweep the reference past the supply
* The row runs at VIN 2.4 V only, so the sweep range is fixed.
dc vrefs 1.6 2.6 2m
let ratio = v(vout)/v(vrefs)
let drop = v(vin)-v(vout)
meas dc dropout_v find drop when ratio=0.99 fall=1
let dropout_mv = 1000*dropout_v
print dropout_mv
.endc
.end
