protrack load step and release
.include cells/pt_ea.spice
.include cells/protrack.spice

.param refpos=0.5
.param cload=0

* drive supply and reference through their source impedances
vsup vsup 0 {vdd}
rsup vsup vin 1
vrefs vrefs 0 {0.4 + refpos*(vdd-0.8)}
rref vrefs vref 1k

* step the load 0.1 to 5 mA, then release it to 0
xdut vin 0 vref vout vout protrack
iload vout 0 pwl(0 0.1m 10u 0.1m 11u 5m 30u 5m 31u 0 130u 0)
cext vout 0 {cload + 1e-18}

* seed the operating point at the running state, with the gate drive idle
* At cold corners the drive's node DO, between xmo and xmg, rests on femtoamperes about
* 0.3 V above G. Unseeded, Newton's first steps can throw it to NaN, and then every
* fallback fails as well (ff, wcs, -40 C, VREF 0.4 V).
.nodeset v(xdut.sun)={vdd} v(xdut.xea.xdrive.sx)={vdd} v(xdut.g)={vdd-0.9} v(xdut.xea.xdrive.do)={vdd-0.6} v(vout)={0.4+refpos*(vdd-0.8)}

.control
* prove that the operating point is the running state
op
let op_bias_ua = 1e6*@n.xdut.xbias.xm1.nsg13_hv_nmos[ids]
let vsg_mv = 1000*(v(vin)-v(xdut.g))
print op_bias_ua vsg_mv

* save only VOUT and the load current, which the plots read
save v(vout) @iload[current]

* 5 ns steps throughout, so the ripple window can still see a ring
* Either edge settles within 0.1 mV in 3 us at every corner, so 20 us at 5 mA is ample.
tran 5n 130u 0 5n
meas tran vbefore avg v(vout) from=5u to=10u
meas tran vlow min v(vout) from=10u to=30u
meas tran vhigh max v(vout) from=30u to=130u
meas tran vfinal avg v(vout) from=110u to=130u
meas tran ripple_pp pp v(vout) from=80u to=130u
let undershoot_mv = 1000*(vbefore-vlow)
let release_overshoot_mv = 1000*(vhigh-vfinal)
let ripple_mv = 1000*ripple_pp
print undershoot_mv release_overshoot_mv ripple_mv

* resample the first 40 us onto a 10 ns grid and write it for the plots
set tranplot = $curplot
setplot new
let time = 40u*vector(4001)/4000
setscale time
let vout = interpolate({$tranplot}.v(vout))
let iload = interpolate({$tranplot}.@iload[current])
set wr_singlescale
set wr_vecnames
wrdata step.txt vout iload
.endc
.end
