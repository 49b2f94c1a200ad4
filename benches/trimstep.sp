protrack trim steps over all 64 codes at 1 mA
.include cells/pt_ea.spice
.include cells/protrack.spice

.param iload=1m

* drive supply and reference through their source impedances, reference at mid-range
vsup vsup 0 {vdd}
rsup vsup vin 1
vrefs vrefs 0 {0.4 + 0.5*(vdd-0.8)}
rref vrefs vref 1k

* drive the core-domain pins as a 1.2 V CMOS output would: EN high, TRIM counting
* The bits count from 100000 (-32) up to 011111 (31), one code every 5 us from 10 us,
* with 20 ns edges: 2 ns edges stopped ngspice on a time step too small at ff_cold.
vdvdd dvdds 0 {dvdd}
rdvdd dvdds dvdd 10
ven ens 0 {dvdd}
ren ens en 500
vt0 t0s 0 pulse(0 {dvdd} 15u 20n 20n 4.98u 10u)
rt0 t0s trim0 500
vt1 t1s 0 pulse(0 {dvdd} 20u 20n 20n 9.98u 20u)
rt1 t1s trim1 500
vt2 t2s 0 pulse(0 {dvdd} 30u 20n 20n 19.98u 40u)
rt2 t2s trim2 500
vt3 t3s 0 pulse(0 {dvdd} 50u 20n 20n 39.98u 80u)
rt3 t3s trim3 500
vt4 t4s 0 pulse(0 {dvdd} 90u 20n 20n 79.98u 160u)
rt4 t4s trim4 500
vt5 t5s 0 pwl(0 0 10u 0 10.02u {dvdd} 170u {dvdd} 170.02u 0)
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
* prove that the operating point is the running state
op
let op_bias_ua = 1e6*@n.xdut.xbias.xm1.nsg13_hv_nmos[ids]
let vsg_mv = 1000*(v(vin)-v(xdut.g))
print op_bias_ua vsg_mv

* 100 ns steps at most: a longer step across a latch's edge fails at the fast corners
tran 20n 330u 0 100n

* VOUT over the last microsecond of each code, code -32 first
let level = vector(64)
let index = 0
let t_start = 0
let t_end = 0
repeat 64
  let t_end = 15u + 5u*index
  let t_start = t_end - 1u
  meas tran v_code avg v(vout) from=$&t_start to=$&t_end
  let level[index] = v_code
  let index = index + 1
end

* steps from one code to the next, and the LSB from the middle codes
let steps = level[1,63] - level[0,62]
let step_min_mv = 1000*vecmin(steps)
let step_max_mv = 1000*vecmax(steps)
let lsb_mv = 1000*(level[40] - level[24])/16
let range_low_mv = 1000*(level[0] - level[32])
let range_high_mv = 1000*(level[63] - level[32])
print lsb_mv step_min_mv step_max_mv range_low_mv range_high_mv
.endc
.end
