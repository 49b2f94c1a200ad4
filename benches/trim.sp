protrack trimmed tracking error at 1 mA
.include cells/pt_ea.spice
.include cells/protrack.spice

.param iload=1m
.param drift=0
.param vset={0.4 + 0.5*(vdd-0.8)}
.param b0=0
.param b1=0
.param b2=0
.param b3=0
.param b4=0
.param b5=0

* drive supply and reference through their source impedances, reference at vset
* vrstep adds nothing until the control section gives it a staircase through the other
* points of the range.
vsup vsup 0 {vdd}
rsup vsup vin 1
vrefs vrefs vrm {vset}
vrstep vrm 0 pwl(0 0 0.5u 0 2.5u 0 7.5u 0 9.5u 0 14.5u 0 16.5u 0 21.5u 0 23.5u 0 1 0)
rref vrefs vref 1k

* drive the core-domain pins as a 1.2 V CMOS output would: EN high, TRIM from a DC
* source set by the bit parameters, for the drift sweeps, in series with a pulse source
* that holds code 0 at the operating point and writes the code at 0.5 us
vdvdd dvdds 0 {dvdd}
rdvdd dvdds dvdd 10
ven ens 0 {dvdd}
ren ens en 500
vt0 t0s t0p {b0*dvdd}
vp0 t0p 0 pulse(0 0 0.5u 20n 20n 1 2)
rt0 t0s trim0 500
vt1 t1s t1p {b1*dvdd}
vp1 t1p 0 pulse(0 0 0.5u 20n 20n 1 2)
rt1 t1s trim1 500
vt2 t2s t2p {b2*dvdd}
vp2 t2p 0 pulse(0 0 0.5u 20n 20n 1 2)
rt2 t2s trim2 500
vt3 t3s t3p {b3*dvdd}
vp3 t3p 0 pulse(0 0 0.5u 20n 20n 1 2)
rt3 t3s trim3 500
vt4 t4s t4p {b4*dvdd}
vp4 t4p 0 pulse(0 0 0.5u 20n 20n 1 2)
rt4 t4s trim4 500
vt5 t5s t5p {b5*dvdd}
vp5 t5p 0 pulse(0 0 0.5u 20n 20n 1 2)
rt5 t5s trim5 500

* tie the sense input to VOUT at the load
xdut vin 0 vref vout vout dvdd en trim0 trim1 trim2 trim3 trim4 trim5 protrack
iload vout 0 {iload}

* carry the drift switch to the control block
vdrift ndrift 0 {drift}
rdrift ndrift 0 1meg

* seed the operating point at the running state, with the gate drive idle
* The level shifters, at the code of the bit parameters, and the bias's detector are
* seeded too; without them Newton fails at the cold corners. Every operating point but
* the drift's is at code 0, because one at another code failed at ff_cold and ss_cold.
.nodeset v(xdut.sun)={vdd} v(xdut.xea.xdrive.sx)={vdd} v(xdut.g)={vdd-0.9} v(vout)={vset}
+ v(xdut.enh)={vdd} v(xdut.enl)=0 v(xdut.xshift.ready)={vdd} v(xdut.xshift.hold)=0
+ v(xdut.xshift.xdetect.x)=0 v(xdut.xshift.qen)={vdd} v(xdut.xshift.qenb)=0
+ v(xdut.xshift.xlen.inb)=0 v(xdut.xshift.xdenh.ab)=0 v(xdut.xshift.xdenl.ab)={vdd}
+ v(xdut.xshift.q0)={b0*vdd} v(xdut.xshift.qb0)={(1-b0)*vdd} v(xdut.xshift.xl0.inb)={(1-b0)*dvdd} v(xdut.xshift.xd0.ab)={(1-b0)*vdd} v(xdut.t0)={b0*vdd}
+ v(xdut.xshift.q1)={b1*vdd} v(xdut.xshift.qb1)={(1-b1)*vdd} v(xdut.xshift.xl1.inb)={(1-b1)*dvdd} v(xdut.xshift.xd1.ab)={(1-b1)*vdd} v(xdut.t1)={b1*vdd}
+ v(xdut.xshift.q2)={b2*vdd} v(xdut.xshift.qb2)={(1-b2)*vdd} v(xdut.xshift.xl2.inb)={(1-b2)*dvdd} v(xdut.xshift.xd2.ab)={(1-b2)*vdd} v(xdut.t2)={b2*vdd}
+ v(xdut.xshift.q3)={b3*vdd} v(xdut.xshift.qb3)={(1-b3)*vdd} v(xdut.xshift.xl3.inb)={(1-b3)*dvdd} v(xdut.xshift.xd3.ab)={(1-b3)*vdd} v(xdut.t3)={b3*vdd}
+ v(xdut.xshift.q4)={b4*vdd} v(xdut.xshift.qb4)={(1-b4)*vdd} v(xdut.xshift.xl4.inb)={(1-b4)*dvdd} v(xdut.xshift.xd4.ab)={(1-b4)*vdd} v(xdut.t4)={b4*vdd}
+ v(xdut.xshift.q5)={b5*vdd} v(xdut.xshift.qb5)={(1-b5)*vdd} v(xdut.xshift.xl5.inb)={(1-b5)*dvdd} v(xdut.xshift.xd5.ab)={(1-b5)*vdd} v(xdut.t5)={b5*vdd}
+ v(xdut.xbias.sunr)={vdd} v(xdut.xbias.sunrb)=0 v(xdut.xbias.det)={vdd} v(xdut.xbias.detb)=0 v(xdut.xbias.start)=0

.control
* keep the state in the constants plot, which outlives each analysis
let lo = -32
let hi = 31
let code = 0
let word = 0
let level = 0
let err = 0
let err_lo = 0
let err_hi = 0
let lo_known = 0
let hi_known = 0
let tried = 0
let either = 0
let step = 0
let dvdd_v = 0
let drift_v = 0
let vmid = 0
let vspan = 0
let trim_code = 0
let mid_mv = 0
let cold_mv = 0
let hot_mv = 0
let err_mv = 0
let bottom_mv = 0
let top_mv = 0
let quarter_mv = 0
let three_mv = 0
let l0 = 0
let l1 = 0
let l2 = 0
let l3 = 0
let drift_mv = 0
let untrimmed_mv = 0
let vsg_op = 0
let bias_now = 0
let vsg_now = 0
let farther = 0
let shift_mv = 0
let t_step = 0
let t_end = 0
let sweep = 0
let op_bias_ua = 0
let vsg_mv = 0

* untrimmed operating point at mid-range
* Every transient below finds an operating point of its own at code 0, and each drift
* sweep one at the chosen code; any of them may take ngspice's transient fallback, so
* op_bias_ua is the least bias current and vsg_mv the V_SG farthest from this first
* point, over all of them (each transient's first point, every point of each sweep).
save all @n.xdut.xbias.xm1.nsg13_hv_nmos[ids]
op
let dvdd_v = v(dvdds)
let drift_v = v(ndrift)
let vmid = v(vrefs)
let vspan = v(vsup) - 0.8
let op_bias_ua = 1e6*@n.xdut.xbias.xm1.nsg13_hv_nmos[ids]
let vsg_mv = 1000*(v(vin)-v(xdut.g))
let vsg_op = vsg_mv
let untrimmed_mv = 1000*(v(vout)-v(vrefs))

* search the code at mid-range, then run it over the range and the temperatures
* The operating point is the search's first step, at code 0, where it is sure. Every
* later step is a transient that starts there; the pulse sources write the code at
* 0.5 us, and VOUT - VREF is read over the last microsecond of 3 us, which reads within
* 0.01 mV of 3 to 4 us at tt, ss_cold, ss_hot and ff_cold. VOUT rises with the code, so
* the error is negative below the best code; five halvings close the range that code 0
* leaves, and the ends -32 and 31 are tried only where the search ends beside one of
* them.
if untrimmed_mv lt 0
  let lo = 0
  let err_lo = untrimmed_mv/1000
  let lo_known = 1
else
  let hi = 0
  let err_hi = untrimmed_mv/1000
  let hi_known = 1
end
repeat 8
  let step = step + 1
  let tried = (step le 5) + (step eq 6)*(lo_known lt 0.5) + (step eq 7)*(hi_known lt 0.5)
  let code = floor((lo + hi)/2)
  if step eq 6
    let code = lo
  end
  if step eq 7
    let code = hi
  end

  * keep the nearer of the two codes beside the crossing
  if step eq 8
    let either = (hi_known lt 0.5) + (abs(err_lo) le abs(err_hi))
    let trim_code = hi
    let mid_mv = 1000*err_hi
    if (lo_known gt 0.5)*(either gt 0.5)
      let trim_code = lo
      let mid_mv = 1000*err_lo
    end
    let err_mv = abs(mid_mv)
    let code = trim_code
    let tried = drift_v lt 0.5
    let l0 = 0.4 - vmid
    let l1 = 0.4 + 0.25*vspan - vmid
    let l2 = 0.4 + 0.75*vspan - vmid
    let l3 = 0.4 + vspan - vmid
    alter @vrstep[pwl] = [ 0 0 0.5u 0 2.5u $&l0 7.5u $&l0 9.5u $&l1 14.5u $&l1 16.5u $&l2 21.5u $&l2 23.5u $&l3 1 $&l3 ]
  end

  if tried gt 0.5
    * write the code onto the pulse sources as two's complement
    let word = code + 64*(code lt 0)
    let level = dvdd_v*(word - 2*floor(word/2))
    alter @vp0[pulse] = [ 0 $&level 0.5u 20n 20n 1 2 ]
    let level = dvdd_v*(floor(word/2) - 2*floor(word/4))
    alter @vp1[pulse] = [ 0 $&level 0.5u 20n 20n 1 2 ]
    let level = dvdd_v*(floor(word/4) - 2*floor(word/8))
    alter @vp2[pulse] = [ 0 $&level 0.5u 20n 20n 1 2 ]
    let level = dvdd_v*(floor(word/8) - 2*floor(word/16))
    alter @vp3[pulse] = [ 0 $&level 0.5u 20n 20n 1 2 ]
    let level = dvdd_v*(floor(word/16) - 2*floor(word/32))
    alter @vp4[pulse] = [ 0 $&level 0.5u 20n 20n 1 2 ]
    let level = dvdd_v*floor(word/32)
    alter @vp5[pulse] = [ 0 $&level 0.5u 20n 20n 1 2 ]

    if step le 7
      tran 20n 3u 0 100n
      meas tran vout_code avg v(vout) from=2u to=3u
      meas tran vref_code avg v(vrefs) from=2u to=3u
      let err = vout_code - vref_code
      echo trim step $&step code $&code error $&err
      if err lt 0
        let lo = code
        let err_lo = err
        let lo_known = 1
      else
        let hi = code
        let err_hi = err
        let hi_known = 1
      end
    else
    * run the chosen code over the range in one transient, mid-range being the search's own
    * The code is written at 0.5 us as in the search, and the reference climbs a staircase
    * from mid-range: down to 0.4 V, then up to a quarter, three quarters and VIN - 0.4 V,
    * each move over 2 us and read over the last microsecond of the 5 us after it. The one
    * fall comes first; its tail (ss_hot) is the slowest and settles within about 0.015 mV.
    * The run starts from the search's operating point, because a reset's fresh operating
    * point at another reference failed at ff_cold in 5 of 30 samples. A drift run needs
    * only the code, so it skips this run; its err_mv is the mid-range error alone, and no
    * row reads it.
      tran 20n 28.5u 0 100n
      meas tran vout_0 avg v(vout) from=6.5u to=7.5u
      meas tran vref_0 avg v(vrefs) from=6.5u to=7.5u
      meas tran vout_1 avg v(vout) from=13.5u to=14.5u
      meas tran vref_1 avg v(vrefs) from=13.5u to=14.5u
      meas tran vout_2 avg v(vout) from=20.5u to=21.5u
      meas tran vref_2 avg v(vrefs) from=20.5u to=21.5u
      meas tran vout_3 avg v(vout) from=27.5u to=28.5u
      meas tran vref_3 avg v(vrefs) from=27.5u to=28.5u
      let bottom_mv = 1000*(vout_0 - vref_0)
      let top_mv = 1000*(vout_3 - vref_3)
      let quarter_mv = 1000*(vout_1 - vref_1)
      let three_mv = 1000*(vout_2 - vref_2)
      echo trim range bottom $&bottom_mv quarter $&quarter_mv three quarters $&three_mv top $&top_mv
      let err_mv = max(err_mv, abs(bottom_mv))
      let err_mv = max(err_mv, abs(quarter_mv))
      let err_mv = max(err_mv, abs(three_mv))
      let err_mv = max(err_mv, abs(top_mv))
    end

    * the state of this transient's own operating point
    let bias_now = 1e6*@n.xdut.xbias.xm1.nsg13_hv_nmos[ids][0]
    let op_bias_ua = min(op_bias_ua, bias_now)
    let vsg_now = 1000*(v(vin)[0]-v(xdut.g)[0])
    let farther = abs(vsg_now - vsg_op) gt abs(vsg_mv - vsg_op)
    let vsg_mv = vsg_mv + farther*(vsg_now - vsg_mv)
  end
end

* run the trimmed part from 27 C to -40 C and to 125 C at mid-range
* The code is held in the DC sources and the latches are seeded at it, so the reset's
* operating point at 27 C holds on the typical process, and each temperature sweep
* steps on from there; an operating point at -40 C from the seeds failed in 2 of 20
* samples. The drift is taken against the sweep's own point at 27 C.
* The first sweep goes down to -40 C, the second up to 125 C, nine points each.
if drift_v gt 0.5
  let word = trim_code + 64*(trim_code lt 0)
  let level = word - 2*floor(word/2)
  alterparam b0 = $&level
  let level = floor(word/2) - 2*floor(word/4)
  alterparam b1 = $&level
  let level = floor(word/4) - 2*floor(word/8)
  alterparam b2 = $&level
  let level = floor(word/8) - 2*floor(word/16)
  alterparam b3 = $&level
  let level = floor(word/16) - 2*floor(word/32)
  alterparam b4 = $&level
  let level = floor(word/32)
  alterparam b5 = $&level
  reset
  save all @n.xdut.xbias.xm1.nsg13_hv_nmos[ids]
  let sweep = 0
  repeat 2
    let sweep = sweep + 1
    let t_end = -40 + 165*(sweep eq 2)
    let t_step = -8.375 + 20.625*(sweep eq 2)
    dc temp 27 $&t_end $&t_step
    let shift_mv = 1000*((v(vout)[8]-v(vrefs)[8]) - (v(vout)[0]-v(vrefs)[0]))
    let cold_mv = cold_mv + (sweep eq 1)*shift_mv
    let hot_mv = hot_mv + (sweep eq 2)*shift_mv

    * the state over the sweep: its least bias, and whichever end of its V_SG lies farther out
    let bias_now = 1e6*vecmin(@n.xdut.xbias.xm1.nsg13_hv_nmos[ids])
    let op_bias_ua = min(op_bias_ua, bias_now)
    let vsg_far = 1000*(v(vin)-v(xdut.g))
    let vsg_now = vecmax(vsg_far)
    let farther = (vsg_op - vecmin(vsg_far)) gt (vsg_now - vsg_op)
    let vsg_now = vsg_now + farther*(vecmin(vsg_far) - vsg_now)
    let farther = abs(vsg_now - vsg_op) gt abs(vsg_mv - vsg_op)
    let vsg_mv = vsg_mv + farther*(vsg_now - vsg_mv)
  end
end

* print from the constants plot, so that each figure keeps its own name
setplot const
print op_bias_ua vsg_mv untrimmed_mv
print trim_code mid_mv bottom_mv top_mv err_mv
if drift_v gt 0.5
  let drift_mv = max(abs(cold_mv), abs(hot_mv))
  print cold_mv hot_mv drift_mv
end
.endc
.end
