protrack trimmed tracking error at 1 mA
.include cells/pt_ea.spice
.include cells/protrack.spice

.param iload=1m
.param drift=0
.param b0=0
.param b1=0
.param b2=0
.param b3=0
.param b4=0
.param b5=0

* drive supply and reference through their source impedances, reference at mid-range
vsup vsup 0 {vdd}
rsup vsup vin 1
vrefs vrefs 0 {0.4 + 0.5*(vdd-0.8)}
rref vrefs vref 1k

* drive the core-domain pins as a 1.2 V CMOS output would: EN high, TRIM from a
* DC source set by the bit parameters in series with a pulse source that the search
* alters, with its edge at 1 us and 20 ns long
vdvdd dvdds 0 {dvdd}
rdvdd dvdds dvdd 10
ven ens 0 {dvdd}
ren ens en 500
vt0 t0s t0p {b0*dvdd}
vp0 t0p 0 pulse(0 0 1u 20n 20n 1 2)
rt0 t0s trim0 500
vt1 t1s t1p {b1*dvdd}
vp1 t1p 0 pulse(0 0 1u 20n 20n 1 2)
rt1 t1s trim1 500
vt2 t2s t2p {b2*dvdd}
vp2 t2p 0 pulse(0 0 1u 20n 20n 1 2)
rt2 t2s trim2 500
vt3 t3s t3p {b3*dvdd}
vp3 t3p 0 pulse(0 0 1u 20n 20n 1 2)
rt3 t3s trim3 500
vt4 t4s t4p {b4*dvdd}
vp4 t4p 0 pulse(0 0 1u 20n 20n 1 2)
rt4 t4s trim4 500
vt5 t5s t5p {b5*dvdd}
vp5 t5p 0 pulse(0 0 1u 20n 20n 1 2)
rt5 t5s trim5 500

* tie the sense input to VOUT at the load
xdut vin 0 vref vout vout dvdd en trim0 trim1 trim2 trim3 trim4 trim5 protrack
iload vout 0 {iload}

* carry the drift switch to the control block
vdrift ndrift 0 {drift}
rdrift ndrift 0 1meg

* seed the operating point at the running state, with the gate drive idle
* The level shifters and the bias's detector are seeded too, the trim latches at the
* code of the bit parameters; without them Newton fails at the cold corners.
* The drive's node DO, between xmo and xmg, rests on femtoamperes about 0.3 V above G
* at cold corners; unseeded, Newton's first steps can throw it to NaN.
.nodeset v(xdut.sun)={vdd} v(xdut.xea.xdrive.sx)={vdd} v(xdut.g)={vdd-0.9} v(xdut.xea.xdrive.do)={vdd-0.6} v(vout)={0.4+0.5*(vdd-0.8)}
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
* keep the search state in the constants plot, which outlives each analysis
let lo = -32
let hi = 31
let code = 0
let word = 0
let bit = 0
let level = 0
let err = 0
let err_lo = 0
let err_hi = 0
let lo_known = 0
let hi_known = 0
let tried = 0
let step = 0
let dvdd_v = 0
let drift_v = 0
let vmid = 0
let vtop = 0
let vstep = 0
let vdown = 0
let trim_code = 0
let mid_mv = 0
let cold_mv = 0
let hot_mv = 0
let err_mv = 0
let bottom_mv = 0
let top_mv = 0
let drift_mv = 0
let untrimmed_mv = 0
let op_bias_ua = 0
let vsg_mv = 0

* untrimmed operating point at mid-range
op
let dvdd_v = v(dvdds)
let drift_v = v(ndrift)
let vmid = v(vrefs)
let vtop = v(vsup) - 0.4
let vstep = (v(vsup) - 0.8)/40
let vdown = -vstep
let op_bias_ua = 1e6*@n.xdut.xbias.xm1.nsg13_hv_nmos[ids]
let vsg_mv = 1000*(v(vin)-v(xdut.g))
let untrimmed_mv = 1000*(v(vout)-v(vrefs))

* search the code at mid-range, binary, keeping the error on each side
* Each step starts at code 0, where the operating point is sure, and its pulse sources
* write the code at 1 us; VOUT - VREF is read over the last microsecond of 7 us. VOUT
* rises with the code, so the error is negative below the best code, and the ends -32
* and 31 are tried only where the search ends beside one of them.
repeat 8
  let step = step + 1
  let code = floor((lo + hi)/2)
  if step eq 7
    let code = lo
  end
  if step eq 8
    let code = hi
  end
  let tried = (step le 6) + (step eq 7)*(lo_known lt 0.5) + (step eq 8)*(hi_known lt 0.5)
  if tried gt 0.5

    * write the code onto the pulse sources as two's complement
    let word = code + 64*(code lt 0)
    let level = dvdd_v*(word - 2*floor(word/2))
    alter @vp0[pulse] = [ 0 $&level 1u 20n 20n 1 2 ]
    let level = dvdd_v*(floor(word/2) - 2*floor(word/4))
    alter @vp1[pulse] = [ 0 $&level 1u 20n 20n 1 2 ]
    let level = dvdd_v*(floor(word/4) - 2*floor(word/8))
    alter @vp2[pulse] = [ 0 $&level 1u 20n 20n 1 2 ]
    let level = dvdd_v*(floor(word/8) - 2*floor(word/16))
    alter @vp3[pulse] = [ 0 $&level 1u 20n 20n 1 2 ]
    let level = dvdd_v*(floor(word/16) - 2*floor(word/32))
    alter @vp4[pulse] = [ 0 $&level 1u 20n 20n 1 2 ]
    let level = dvdd_v*floor(word/32)
    alter @vp5[pulse] = [ 0 $&level 1u 20n 20n 1 2 ]
    tran 20n 7u 0 50n
    meas tran vout_code avg v(vout) from=6u to=7u
    meas tran vref_code avg v(vrefs) from=6u to=7u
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
  end
end

* keep the better neighbour
let trim_code = hi
if abs(err_lo) le abs(err_hi)
  let trim_code = lo
end

* hold the code in the DC sources, with the latches' seeds at the same code
* The reset restarts the operating point once, where the seeds now match the code.
let word = trim_code + 64*(trim_code lt 0)
let bit = word - 2*floor(word/2)
alterparam b0 = $&bit
let bit = floor(word/2) - 2*floor(word/4)
alterparam b1 = $&bit
let bit = floor(word/4) - 2*floor(word/8)
alterparam b2 = $&bit
let bit = floor(word/8) - 2*floor(word/16)
alterparam b3 = $&bit
let bit = floor(word/16) - 2*floor(word/32)
alterparam b4 = $&bit
let bit = floor(word/32)
alterparam b5 = $&bit
reset

* sweep the reference from mid-range to each end with the code kept
* Both sweeps start where the seeds hold, so neither needs a fresh operating point.
dc vrefs $&vmid 0.4 $&vdown
set downplot = $curplot
let mid_mv = 1000*(v(vout)[0]-v(vrefs)[0])
dc vrefs $&vmid $&vtop $&vstep
let err_mv = 1000*max(vecmax(abs(v(vout)-v(vrefs))), vecmax(abs({$downplot}.v(vout)-{$downplot}.v(vrefs))))
let bottom_mv = 1000*({$downplot}.v(vout)[20]-{$downplot}.v(vrefs)[20])
let top_mv = 1000*(v(vout)[20]-v(vrefs)[20])

* print from the constants plot, so that each figure keeps its own name
setplot const
print op_bias_ua vsg_mv untrimmed_mv
print trim_code mid_mv bottom_mv top_mv err_mv

* sweep the trimmed part's temperature from 27 C to each end, reference at mid-range
* Temperature steps keep each point near the last, where one jump loses the operating point.
if drift_v gt 0.5
  dc temp 27 -40 -8.375
  let cold_mv = 1000*(v(vout)[8]-v(vrefs)[8]) - mid_mv
  dc temp 27 125 12.25
  let hot_mv = 1000*(v(vout)[8]-v(vrefs)[8]) - mid_mv
  let drift_mv = max(abs(cold_mv), abs(hot_mv))
  setplot const
  print cold_mv hot_mv drift_mv
end
.endc
.end
