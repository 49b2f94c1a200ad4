protrack trimmed tracking error at 1 mA
.include cells/pt_ea.spice
.include cells/protrack.spice

.param iload=1m
.param drift=0

* drive supply and reference through their source impedances, reference at mid-range
vsup vsup 0 {vdd}
rsup vsup vin 1
vrefs vrefs 0 {0.4 + 0.5*(vdd-0.8)}
rref vrefs vref 1k

* drive the core-domain pins as a 1.2 V CMOS output would, TRIM from sources
vdvdd dvdds 0 {dvdd}
rdvdd dvdds dvdd 10
ven ens 0 {dvdd}
ren ens en 500
vt0 t0s 0 0
rt0 t0s trim0 500
vt1 t1s 0 0
rt1 t1s trim1 500
vt2 t2s 0 0
rt2 t2s trim2 500
vt3 t3s 0 0
rt3 t3s trim3 500
vt4 t4s 0 0
rt4 t4s trim4 500
vt5 t5s 0 0
rt5 t5s trim5 500

* tie the sense input to VOUT at the load
xdut vin 0 vref vout vout dvdd en trim0 trim1 trim2 trim3 trim4 trim5 protrack
iload vout 0 {iload}

* carry the drift switch to the control block
vdrift ndrift 0 {drift}
rdrift ndrift 0 1meg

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
* keep the search state in the constants plot, which outlives each analysis
let lo = -32
let hi = 31
let code = 0
let word = 0
let bit = 0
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
print op_bias_ua vsg_mv untrimmed_mv

* search the code at mid-range, binary, keeping the error on each side
* VOUT rises with the code, so the error is negative below the best code. The ends
* -32 and 31 are tried only where the search ends beside one of them, and the last
* step writes the better neighbour without a new operating point.
repeat 9
  let step = step + 1
  let code = floor((lo + hi)/2)
  if step eq 7
    let code = lo
  end
  if step eq 8
    let code = hi
  end
  if step eq 9
    let code = hi
    if abs(err_lo) le abs(err_hi)
      let code = lo
    end
  end
  let tried = (step le 6) + (step eq 7)*(lo_known lt 0.5) + (step eq 8)*(hi_known lt 0.5)

  * write the code onto the pins as two's complement
  if (tried gt 0.5) + (step eq 9)
    let word = code + 64*(code lt 0)
    let bit = word - 2*floor(word/2)
    alter vt0 dc = dvdd_v*bit
    let bit = floor(word/2) - 2*floor(word/4)
    alter vt1 dc = dvdd_v*bit
    let bit = floor(word/4) - 2*floor(word/8)
    alter vt2 dc = dvdd_v*bit
    let bit = floor(word/8) - 2*floor(word/16)
    alter vt3 dc = dvdd_v*bit
    let bit = floor(word/16) - 2*floor(word/32)
    alter vt4 dc = dvdd_v*bit
    let bit = floor(word/32)
    alter vt5 dc = dvdd_v*bit
  end

  if tried gt 0.5
    op
    let err = v(vout) - v(vrefs)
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
let trim_code = code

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
print trim_code mid_mv bottom_mv top_mv err_mv

* sweep the trimmed part's temperature from 27 C to each end, reference at mid-range
* Temperature steps keep each point near the last, where one jump loses the operating point.
if drift_v gt 0.5
  alter vrefs dc = vmid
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
