protrack input stage gm over the reference range

.include cells/pt_bias.spice
.include cells/pt_gain.spice

* supply and bias
vsup vin 0 {vdd}
xbias vin 0 bn bp sun vin 0 pt_bias

* inputs through 1 kohm, differential split evenly
vcm cm 0 1
vdp inps cm 0.5m
vdn inns cm -0.5m
rinp inps inp 1k
rinn inns inn 1k

* input stage into the gain stage through ammeters
xcgm vin 0 inp inn bn bp dn1 dn2 dp1 dp2 pt_cgm
vadn1 dn1g dn1 0
vadn2 dn2g dn2 0
vadp1 dp1 dp1g 0
vadp2 dp2 dp2g 0
vagain vin vgain 0
xgain vgain 0 bn bp sun vgain dn1g dn2g dp1g dp2g out pt_gain
vout out 0 {vdd-1}

.control
* read the supply
op
let vlo = 0.4
let vhi = v(vin) - 0.4
let vstep = (vhi - vlo) / 30
set sweep = ( $&vlo $&vhi $&vstep )

* sweep with INP 1 mV above INN
dc vcm $sweep
let ipos = i(vadn1) - i(vadn2) - i(vadp1) + i(vadp2)
let igain = i(vagain)
set first = $curplot

* sweep again with the difference reversed
alter vdp dc = -0.5m
alter vdn dc = 0.5m
dc vcm $sweep
let ineg = i(vadn1) - i(vadn2) - i(vadp1) + i(vadp2)
let gmt = ({$first}.ipos - ineg) / 2e-3

* reduce
let gmax = vecmax(gmt)
let gmin = vecmin(gmt)
let gavg = mean(gmt)
let span = 100 * (gmax - gmin) / gavg
let gus = 1e6 * gavg
let dev = 100 * vecmax(abs(gmt - gavg)) / gavg
let branch = 1e6 * mean({$first}.igain)
print v(cm) gmt
echo "dev_pct = $&dev"
echo "span_pct = $&span"
echo "gm_mean_us = $&gus"
echo "gain_stage_ua = $&branch"

* write gm against VCM for the plots
set wr_singlescale
set wr_vecnames
wrdata gm.txt gmt
.endc

.end
