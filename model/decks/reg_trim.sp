protrack trim steps at mid-range and 1 mA
.include cells/pt_ea.spice
.include cells/protrack.spice

.param iload=1m

* drive supply and reference through their source impedances, reference at mid-range
vsup vsup 0 {vdd}
rsup vsup vin 1
vrefs vrefs 0 {0.4 + 0.5*(vdd-0.8)}
rref vrefs vref 1k

* drive the core-domain pins as a 1.2 V CMOS output would: EN high, TRIM from pulse
* sources that hold code 0 at the operating point and write the code at 1 us
vdvdd dvdds 0 {dvdd}
rdvdd dvdds dvdd 10
ven ens 0 {dvdd}
ren ens en 500
vt0 t0s 0 pulse(0 0 1u 20n 20n 1 2)
rt0 t0s trim0 500
vt1 t1s 0 pulse(0 0 1u 20n 20n 1 2)
rt1 t1s trim1 500
vt2 t2s 0 pulse(0 0 1u 20n 20n 1 2)
rt2 t2s trim2 500
vt3 t3s 0 pulse(0 0 1u 20n 20n 1 2)
rt3 t3s trim3 500
vt4 t4s 0 pulse(0 0 1u 20n 20n 1 2)
rt4 t4s trim4 500
vt5 t5s 0 pulse(0 0 1u 20n 20n 1 2)
rt5 t5s trim5 500

* tie the sense input to VOUT at the load
xdut vin 0 vref vout vout dvdd en trim0 trim1 trim2 trim3 trim4 trim5 protrack
iload vout 0 {iload}

* seed the operating point at the running state, with the gate drive idle
* The level shifters, at code 0, and the bias's detector are seeded too; without
* them Newton fails at ss_cold and takes the slow transient fallback (18 s, not 0.3 s).
.nodeset v(xdut.sun)={vdd} v(xdut.xea.xdrive.sx)={vdd} v(xdut.g)={vdd-0.9} v(vout)={0.4+0.5*(vdd-0.8)}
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
* keep the levels in the constants plot, which outlives each analysis
let level = vector(5)
let index = 0
let word = 0
let bit = 0
let dvdd_v = 0
let op_bias_ua = 0
let vsg_mv = 0

* untrimmed operating point
op
let dvdd_v = v(dvdds)
let op_bias_ua = 1e6*@n.xdut.xbias.xm1.nsg13_hv_nmos[ids]
let vsg_mv = 1000*(v(vin)-v(xdut.g))

* VOUT - VREF at codes 0, 8, -8, 31 and -32
* Each is a transient that starts at code 0, where the operating point is sure, as in
* the trim bench; the code is written at 1 us and read over the last microsecond of 7 us.
foreach code 0 8 -8 31 -32
  let word = $code + 64*($code lt 0)
  let bit = dvdd_v*(word - 2*floor(word/2))
  alter @vt0[pulse] = [ 0 $&bit 1u 20n 20n 1 2 ]
  let bit = dvdd_v*(floor(word/2) - 2*floor(word/4))
  alter @vt1[pulse] = [ 0 $&bit 1u 20n 20n 1 2 ]
  let bit = dvdd_v*(floor(word/4) - 2*floor(word/8))
  alter @vt2[pulse] = [ 0 $&bit 1u 20n 20n 1 2 ]
  let bit = dvdd_v*(floor(word/8) - 2*floor(word/16))
  alter @vt3[pulse] = [ 0 $&bit 1u 20n 20n 1 2 ]
  let bit = dvdd_v*(floor(word/16) - 2*floor(word/32))
  alter @vt4[pulse] = [ 0 $&bit 1u 20n 20n 1 2 ]
  let bit = dvdd_v*floor(word/32)
  alter @vt5[pulse] = [ 0 $&bit 1u 20n 20n 1 2 ]
  tran 20n 7u 0 100n
  meas tran vout_code avg v(vout) from=6u to=7u
  meas tran vref_code avg v(vrefs) from=6u to=7u
  let level[index] = vout_code - vref_code
  let index = index + 1
end

* the LSB from codes -8 to 8, as the trimstep bench takes it, and both ends
setplot const
let lsb_mv = 1000*(level[1] - level[2])/16
let range_high_mv = 1000*(level[3] - level[0])
let range_low_mv = 1000*(level[4] - level[0])
let untrimmed_mv = 1000*level[0]
print op_bias_ua vsg_mv
print untrimmed_mv lsb_mv range_low_mv range_high_mv
.endc
.end
