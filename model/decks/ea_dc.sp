protrack error amplifier, gate drive against input difference
.include cells/pt_ea.spice

.param refpos=0.5
.param low=-300m
.param high=300m
.param step=100u

* drive supply and reference as in the whole regulator
vsup vsup 0 {vdd}
rsup vsup vin 1
vrefs vrefs 0 {0.4 + refpos*(vdd-0.8)}
rref vrefs vref 1k

* hold VOUT at VREF plus the swept input difference
vdiff vout vrefs 0
vlow low 0 {low}
vhigh high 0 {high}
vstep step 0 {step}

* the amplifier with its bias, loaded by the pass device and the minimum load
xbias vin 0 bn bp sun pt_bias
xea vin 0 vout vref bn bp sun g vout pt_ea
xpass vin g vout pt_pass
xload vin 0 vout bn pt_load
xw1 bn 0 cparasitic c=20f
xw2 bp 0 cparasitic c=20f
xw3 sun 0 cparasitic c=10f
xw4 g 0 cparasitic c=30f

.nodeset v(sun)={vdd} v(g)={vdd-0.9}

.control
set wr_singlescale
set wr_vecnames
op
let op_bias_ua = 1e6*@n.xbias.xm1.nsg13_hv_nmos[ids]
let sweep_low = v(low)
let sweep_high = v(high)
let sweep_step = v(step)
print op_bias_ua
set sweep = ( $&sweep_low $&sweep_high $&sweep_step )
dc vdiff $sweep
let vsg = v(vin) - v(g)
wrdata ea_dc.txt vsg
.endc
.end
