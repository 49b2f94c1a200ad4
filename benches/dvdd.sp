protrack with the core domain absent or ramping
.include cells/pt_ea.spice
.include cells/protrack.spice

.param refpos=1
.param ramp=1

* drive supply and reference through their source impedances
vsup vsup 0 {vdd}
rsup vsup vin 1
vrefs vrefs 0 {0.4 + refpos*(vdd-0.8)}
rref vrefs vref 1k

* hold DVDD at 0 V, or ramp it from 0 V over 10 us from 5 us
* EN stays low, and TRIM[5] follows DVDD, so the pins ask for shutdown at code -32.
vdvdd dvdds 0 pwl(0 0 5u 0 15u {ramp > 0.5 ? dvdd : 0})
rdvdd dvdds dvdd 10
ren en 0 500
rt0 trim0 0 500
rt1 trim1 0 500
rt2 trim2 0 500
rt3 trim3 0 500
rt4 trim4 0 500
rt5 dvdd trim5 500

* tie the sense input to VOUT, with 1 mA of load at VREF
xdut vin 0 vref vout vout dvdd en trim0 trim1 trim2 trim3 trim4 trim5 protrack
rload vout 0 {(0.4 + refpos*(vdd-0.8))/1m}

* seed the operating point in shutdown
.nodeset v(xdut.enh)=0 v(xdut.enl)={vdd} v(xdut.sun)=0 v(xdut.g)={vdd} v(vout)=0

.control
tran 10n 60u 0 50n

* VOUT and the gate over the whole run, and the supply current once DVDD is up
meas tran vout_max max v(vout) from=0 to=60u
let vsg = v(vin) - v(xdut.g)
meas tran vsg_max max vsg from=0 to=60u
meas tran i_vin avg i(vsup) from=40u to=60u
meas tran i_dvdd avg i(vdvdd) from=40u to=60u
let vout_max_mv = 1000*vout_max
let gate_mv = 1000*vsg_max
let off_ua = -1e6*(i_vin + i_dvdd)
print vout_max_mv gate_mv off_ua
.endc
.end
