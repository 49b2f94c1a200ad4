protrack recovery from dropout
.include cells/pt_ea.spice
.include cells/protrack.spice

.param refpos=1
.param iload=1m

* dip the supply by 0.6 V in 1 us, hold 20 us, return in 1 us
* With VREF at VIN - 0.4 V the dip drives the loop into dropout, so the gate winds up near VSS.
vsup vsup 0 pwl(0 {vdd} 10u {vdd} 11u {vdd-0.6} 31u {vdd-0.6} 32u {vdd})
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

* tie the sense input to VOUT at the load
xdut vin 0 vref vout vout dvdd en trim0 trim1 trim2 trim3 trim4 trim5 protrack
iload vout 0 {iload}

* seed the operating point at the running state, with the gate drive idle
* The level shifters, at code 0, and the bias's detector are seeded too; without
* them Newton fails at ss_cold and takes the slow transient fallback (18 s, not 0.3 s).
* The gate's seed follows the load: at 5 mA and ss_cold it regulates near VIN - 1.37 V.
.nodeset v(xdut.sun)={vdd} v(xdut.xea.xdrive.sx)={vdd} v(xdut.g)={vdd-0.9-80*iload} v(vout)={0.4+refpos*(vdd-0.8)}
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

* save only what the figures and the plots read
save v(vin) v(vref) v(vout)

* overshoot after the supply returns, against the settled output
* Every corner settles within 0.02 mV 4 us after the return, so the settle window
* 13 to 18 us after it still shows a slow tail. 5 ns steps read the overshoot within
* 0.2 mV of 2 ns steps, the drive's repeated firing at 5 mA included.
tran 5n 50u 0 5n
meas tran vbefore avg v(vout) from=5u to=10u
meas tran vlow min v(vout) from=10u to=31u
meas tran vpeak max v(vout) from=31u to=50u
meas tran vfinal avg v(vout) from=45u to=50u
meas tran vref_end avg v(vref) from=45u to=50u
let dip_mv = 1000*(vbefore-vlow)
let overshoot_mv = 1000*(vpeak-vfinal)
let settle_mv = 1000*(vfinal-vref_end)
print dip_mv overshoot_mv settle_mv

* resample 25 to 45 us onto a 10 ns grid and write it for the plots
set tranplot = $curplot
setplot new
let time = 25u + 20u*vector(2001)/2000
setscale time
let vin = interpolate({$tranplot}.v(vin))
let vref = interpolate({$tranplot}.v(vref))
let vout = interpolate({$tranplot}.v(vout))
set wr_singlescale
set wr_vecnames
wrdata recover.txt vin vref vout
.endc
.end
