protrack enable with VIN present
.include cells/pt_ea.spice
.include cells/protrack.spice

.param refpos=1
.param ramp=0

* ramp the supply over 10 us, reference already present
vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vin 1
vrefs vrefs 0 {0.4 + refpos*(vdd-0.8)}
rref vrefs vref 1k

* drive the core-domain pins as a 1.2 V CMOS output would: EN rises at full VIN at 12 us
* (ramp 0), halfway up the supply ramp at 5 us (ramp 1), or is tied high (ramp 2); TRIM code 0
vdvdd dvdds 0 {dvdd}
rdvdd dvdds dvdd 10
ven ens 0 pwl(0 {ramp > 1.5 ? dvdd : 0} {ramp > 0.5 ? 5u : 12u} {ramp > 1.5 ? dvdd : 0} {ramp > 0.5 ? 5.002u : 12.002u} {dvdd})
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

* carry the time that on_us counts from to the control block
vfrom nfrom 0 {ramp > 1.5 ? 0 : ramp > 0.5 ? 5u : 12u}
rfrom nfrom 0 1meg

.control
* start from zero, where the operating point is plain
* 10 ns steps, as fine as the overshoot needs; the start bench looks at the ring
tran 10n 40u 0 10n
meas tran vfinal avg v(vout) from=38u to=40u
meas tran vref_end avg v(vref) from=38u to=40u
meas tran vpeak max v(vout) from=0 to=40u
meas tran bias_a avg i(vbias) from=38u to=40u
let bias_ua = 1e6*bias_a
let settle_mv = 1000*(vfinal-vref_end)
let overshoot_mv = 1000*(vpeak-vfinal)

* time from the EN edge, or from the start of the ramp, to the last crossing of the tracking band
let outside = abs(v(vout)-v(vref)) - 15m
meas tran t_in when outside=0 cross=last
meas tran t_from find v(nfrom) at=0
print bias_ua settle_mv overshoot_mv

* give the time only where VOUT ends inside the band; otherwise the last crossing
* is an exit, and the missing figure fails its row
if abs(vfinal - vref_end) lt 15m
  let on_us = 1e6*(t_in - t_from)
  print on_us
end
.endc
.end
