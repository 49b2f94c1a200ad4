protrack quiescent current
.include cells/pt_ea.spice
.include cells/protrack.spice

.param refpos=0.5

* drive supply and reference through their source impedances
vsup vsup 0 {vdd}
rsup vsup vin 1
vrefs vrefs 0 {0.4 + refpos*(vdd-0.8)}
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

* leave the output unloaded
xdut vin 0 vref vout vout dvdd en trim0 trim1 trim2 trim3 trim4 trim5 protrack

* seed the operating point at the running state, with the gate drive idle
.nodeset v(xdut.enh)={vdd} v(xdut.enl)=0 v(xdut.sun)={vdd} v(xdut.xea.xdrive.sx)={vdd} v(xdut.g)={vdd-0.9} v(vout)={0.4+refpos*(vdd-0.8)}

.control
tran 10n 100u
meas tran iq_a avg i(vsup) from=80u to=100u
let iq_ua = -1e6*iq_a
print iq_ua
.endc
.end
