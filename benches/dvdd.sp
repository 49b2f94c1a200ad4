protrack with the core domain absent or ramping
.include cells/pt_ea.spice
.include cells/protrack.spice

.param refpos=1
.param ramp=1

* ramp the supply over 10 us with DVDD absent, reference already present
vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vin 1
vrefs vrefs 0 {0.4 + refpos*(vdd-0.8)}
rref vrefs vref 1k

* hold DVDD at 0 V, or ramp it from 0 V over 10 us from 30 us
* EN stays low, and TRIM[5] follows DVDD, so the pins ask for shutdown at code -32.
vdvdd dvdds 0 pwl(0 0 30u 0 40u {ramp > 0.5 ? dvdd : 0})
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

.control
* start from zero, where the operating point is plain
tran 10n 80u 0 50n

* VOUT over the whole run, the gate once VIN is up, and the supply current once DVDD is up
meas tran vout_max max v(vout) from=0 to=80u
let vsg = v(vin) - v(xdut.g)
meas tran vsg_max max vsg from=10u to=80u
meas tran i_vin avg i(vsup) from=60u to=80u
meas tran i_dvdd avg i(vdvdd) from=60u to=80u
let vout_max_mv = 1000*vout_max
let gate_mv = 1000*vsg_max
let off_ua = -1e6*(i_vin + i_dvdd)
print vout_max_mv gate_mv off_ua
.endc
.end
