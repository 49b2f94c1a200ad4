protrack start-up from a 1 ms supply ramp
.include cells/pt_ea.spice
.include cells/protrack.spice

.param refpos=0.5

* ramp the supply over 1 ms, reference already present
vsup vsup 0 pwl(0 0 1m {vdd})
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

* load 1 mA at the final output
xdut vin 0 vref vout vout dvdd en trim0 trim1 trim2 trim3 trim4 trim5 protrack
rload vout 0 {(0.4 + refpos*(vdd-0.8))/1m}

* copy the bias current with one NMOS unit
vbias vin bias_d 0
xmbias bias_d xdut.bn 0 0 sg13_hv_nmos w=16u l=2u as=5.4p ad=5.4p ps=32.7u pd=32.7u

.control
* save only what the figures read
save v(vin) v(vref) v(vout) v(xdut.sun) i(vbias)

* 200 ns steps at most
* The supply moves 0.7 mV a step, and the step control refines SUN's rise and VOUT's
* arrival at VREF. The overshoot reads 9.24 mV as at 20 ns at ff_cold, refpos 1, the worst
* corner, and 5.31 against 4.79 mV at ff_hot, refpos 0, higher where it errs.
tran 100n 1.1m 0 200n
meas tran bias_a avg i(vbias) from=1.05m to=1.1m
meas tran vfinal avg v(vout) from=1.05m to=1.1m
meas tran vpeak max v(vout) from=0 to=1.1m
meas tran vref_end avg v(vref) from=1.05m to=1.1m
let bias_ua = 1e6*bias_a
let settle_mv = 1000*(vfinal-vref_end)
let overshoot_mv = 1000*(vpeak-vfinal)

* VOUT while SUN is still low, up to the last time SUN rises through half of VIN
* SUN can rise early for a while at hot corners, with VIN near 0.3 V and the bias dead.
let sun_margin = v(xdut.sun) - 0.5*v(vin)
meas tran sun_rise when sun_margin=0 rise=last
meas tran vout_low max v(vout) from=0 to=$&sun_rise
meas tran vin_sun find v(vin) at=$&sun_rise
let sunlow_mv = 1000*vout_low
let sun_vin_mv = 1000*vin_sun

* highest SUN while the bias copy carries less than 0.5 uA, where SUN must stay low
let bias_dead = i(vbias) lt 0.5u
let sun_dead_mv = 1000*vecmax(v(xdut.sun)*bias_dead)
print bias_ua settle_mv overshoot_mv sunlow_mv sun_vin_mv sun_dead_mv
.endc
.end
