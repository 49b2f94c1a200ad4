protrack dropout at 5 mA
.include cells/pt_ea.spice
.include cells/protrack.spice

.param iload=5m

* drive supply and reference through their source impedances
* The reference ramps slowly past the supply, so the run is quasi-static.
vsup vsup 0 {vdd}
rsup vsup vin 1
vrefs vrefs 0 pwl(0 {vdd-0.8} 20u {vdd-0.8} 220u {vdd+0.2})
rref vrefs vref 1k

* drive the core-domain pins as a 1.2 V CMOS output would: EN high, TRIM code 0
vdvdd dvdds 0 {dvdd}
rdvdd dvdds dvdd 10
ven ens 0 {dvdd}
ren ens en 500
rt0 trim0 0 500
rt1 trim1 0 500
rt2 trim2 0 500
rt3 trim3 0 500
rt4 trim4 0 500
rt5 trim5 0 500

* tie the sense input to VOUT at the load
xdut vin 0 vref vout vout dvdd en trim0 trim1 trim2 trim3 trim4 trim5 protrack
iload vout 0 {iload}

* seed the operating point at the running state, with the gate drive idle
.nodeset v(xdut.enh)={vdd} v(xdut.enl)=0 v(xdut.sun)={vdd} v(xdut.xea.xdrive.sx)={vdd} v(xdut.g)={vdd-1.3} v(vout)={vdd-0.8}

.control
tran 20n 220u
let ratio = v(vout)/v(vrefs)
let drop = v(vin)-v(vout)
meas tran dropout_v find drop when ratio=0.99 fall=1 from=20u
let dropout_mv = 1000*dropout_v
print dropout_mv
.endc
.end
