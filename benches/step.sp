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

* step the load 0.1 to 5 mA, then release it to 0
xdut vin 0 vref vout vout dvdd en trim0 trim1 trim2 trim3 trim4 trim5 protrack
iload vout 0 pwl(0 0.1m 10u 0.1m 11u 5m 30u 5m 31u 0 80u 0)
cext vout 0 {cload + 1e-18}

* seed the operating point at the running state, with the gate drive idle
* The level shifters, at code 0, and the bias's detector are seeded too; without
* them Newton fails at ss_cold and takes the slow transient fallback (18 s, not 0.3 s).
.nodeset v(xdut.sun)={vdd} v(xdut.xea.xdrive.sx)={vdd} v(xdut.g)={vdd-0.9} v(vout)={0.4+refpos*(vdd-0.8)}
+ v(xdut.enh)={vdd} v(xdut.enl)=0 v(xdut.xshift.ready)={vdd} v(xdut.xshift.hold)=0
+ v(xdut.xshift.xdetect.x)=0 v(xdut.xshift.qen)={vdd} v(xdut.xshift.qenb)=0
+ v(xdut.xshift.xlen.inb)=0 v(xdut.xshift.xdenh.ab)=0 v(xdut.xshift.xdenl.ab)={vdd}
+ v(xdut.xshift.q0)=0 v(xdut.xshift.qb0)={vdd} v(xdut.xshift.xl0.inb)={dvdd} v(xdut.xshift.xd0.ab)={vdd} v(xdut.t0)=0
+ v(xdut.xshift.q1)=0 v(xdut.xshift.qb1)={vdd} v(xdut.xshift.xl1.inb)={dvdd} v(xdut.xshift.xd1.ab)={vdd} v(xdut.t1)=0
+ v(xdut.xshift.q2)=0 v(xdut.xshift.qb2)={vdd} v(xdut.xshift.xl2.inb)={dvdd} v(xdut.xshift.xd2.ab)={vdd} v(xdut.t2)=0
+ v(xdut.xshift.q3)=0 v(xdut.xshift.qb3)={vdd} v(xdut.xshift.xl3.inb)={dvdd} v(xdut.xshift.xd3.ab)={vdd} v(xdut.t3)=0
+ v(xdut.xshift.q4)=0 v(xdut.xshift.qb4)={vdd} v(xdut.xshift.xl4.inb)={dvdd} v(xdut.xshift.xd4.ab)={vdd} v(xdut.t4)=0
+ v(xdut.xshift.q5)=0 v(xdut.xshift.qb5)={vdd} v(xdut.xshift.xl5.inb)={dvdd} v(xdut.xshift.xd5.ab)={vdd} v(xdut.t5)=0
+ v(xdut.xbias.sunr)={vdd} v(xdut.xbias.sunrb)=0 v(xdut.xbias.det)={vdd} v(xdut.xbias.detb)=0 v(xdut.xbias.start)=0

.control
* prove that the operating point is the running state
op
let op_bias_ua = 1e6*@n.xdut.xbias.xm1.nsg13_hv_nmos[ids]
let vsg_mv = 1000*(v(vin)-v(xdut.g))
print op_bias_ua vsg_mv

* save only VOUT and the load current, which the plots read
save v(vout) @iload[current]

* 5 ns steps throughout, so the ripple window can still see a ring
* Either edge settles within 0.1 mV in 3 us at every corner, so 20 us at 5 mA is ample,
* and the 20 us ripple window after the release holds some 40 periods of a ring at the
* 1 to 2 MHz crossover.
tran 5n 80u 0 5n
meas tran vbefore avg v(vout) from=5u to=10u
meas tran vlow min v(vout) from=10u to=30u
meas tran vhigh max v(vout) from=30u to=80u
meas tran vfinal avg v(vout) from=70u to=80u
meas tran ripple_pp pp v(vout) from=60u to=80u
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
