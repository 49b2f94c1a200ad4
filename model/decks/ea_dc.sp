protrack error amplifier, gate drive against input difference
.include cells/pt_ea.spice

* tighten the tolerances of the open-loop amplifier
* With the n mirror cascoded, G sees hundreds of megohms, so the default reltol
* leaves its operating point loose by a quarter of a volt (ff_cold, refpos 0).
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

.param refpos=0.5
.param vd=0
.param low=-300m
.param high=300m
.param step=100u

* The pass gate's capacitance carries no DC current, so this deck leaves it out.
.param cgs=0
.param cgd=0

.include model/decks/ea_block.inc

* sink test currents from the input pair's drains, where the trim DAC injects
* They stand in for pt_trim's sinks, whose own switches stay at code 0 in this block.
* idsr moves the gate drive's sinks from code 0's to the code's, so that the drive's
* dead band follows the code as in the regulator.
.param idn1=0
.param idn2=0
.param idsr=0
itest1 xea.dn1 0 {idn1}
itest2 xea.dn2 0 {idn2}
itest3 xea.dsr 0 {idsr}

* sweep limits, as sources that the control section can read
vlow low 0 {low}
vhigh high 0 {high}
vstep step 0 {step}

.control
set wr_singlescale
set wr_vecnames
op
let op_bias_ua = 1e6*@n.xbias.xm1.nsg13_hv_nmos[ids]
let bn_v = v(bn)
print op_bias_ua bn_v
let sweep_low = v(low)
let sweep_high = v(high)
let sweep_step = v(step)
set sweep = ( $&sweep_low $&sweep_high $&sweep_step )
dc vdiff $sweep
let vsg = v(vin) - v(g)
let dn1 = v(xea.dn1)
let dn2 = v(xea.dn2)
wrdata ea_dc.txt vsg dn1 dn2
.endc
.end
