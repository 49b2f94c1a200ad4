protrack reference ramps at the rated slew rate
.include cells/pt_ea.spice
.include cells/protrack.spice

.param iload=1m
.param slew=0.05e6

* ramp the reference from VIN - 0.4 V to mid-range and back at {slew} V/s
.param vtop={vdd-0.4}
.param vmid={0.4 + 0.5*(vdd-0.8)}
.param tramp={(vdd-0.4-(0.4 + 0.5*(vdd-0.8)))/slew}
vsup vsup 0 {vdd}
rsup vsup vin 1
vrefs vrefs 0 pwl(0 {vtop} 2u {vtop} {2u+tramp} {vmid} {6u+tramp} {vmid} {6u+2*tramp} {vtop})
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

* ramp timing, as sources that the control section can read
* The lag settles within 1 us of each turn at every corner, so the holds are 2 and 4 us.
vt1 t1 0 {2u + 0.2*tramp}
vt2 t2 0 {2u + 0.8*tramp}
vt3 t3 0 {6u + 1.2*tramp}
vt4 t4 0 {6u + 1.8*tramp}

* seed the operating point at the running state, with the gate drive idle
* The level shifters, at code 0, and the bias's detector are seeded too; without
* them Newton fails at ss_cold and takes the slow transient fallback (18 s, not 0.3 s).
.nodeset v(xdut.sun)={vdd} v(xdut.xea.xdrive.sx)={vdd} v(xdut.g)={vdd-0.9} v(vout)={vdd-0.4}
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
let time1 = v(t1)
let time2 = v(t2)
let time3 = v(t3)
let time4 = v(t4)
set t1 = $&time1
set t2 = $&time2
set t3 = $&time3
set t4 = $&time4
print op_bias_ua vsg_mv

* VOUT - VREF over the middle 60 % of each ramp, the run ending with the second window
* A clean first-order loop holds a constant lag there, so any peak to peak is a ring.
* 5 ns steps: at 0.2 V/us, where the drive fires again and again, the ring at ss_cold
* reads 5.78 mV against 5.80 mV at 2 ns.
tran 5n $t4 0 5n
let error = v(vout) - v(vref)
meas tran down_pp pp error from=$t1 to=$t2
meas tran up_pp pp error from=$t3 to=$t4
meas tran down_lag avg error from=$t1 to=$t2
meas tran up_lag avg error from=$t3 to=$t4
let ramp_pp_mv = 500*(down_pp + up_pp + abs(down_pp - up_pp))
let lag_mv = 500*(abs(down_lag) + abs(up_lag) + abs(abs(down_lag) - abs(up_lag)))
print ramp_pp_mv lag_mv
.endc
.end
