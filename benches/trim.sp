protrack trimmed tracking error at 1 mA
.include cells/pt_ea.spice
.include cells/protrack.spice

.param iload=1m
.param drift=0
.param vset={0.4 + 0.5*(vdd-0.8)}

* drive supply and reference through their source impedances, reference at vset
vsup vsup 0 {vdd}
rsup vsup vin 1
vrefs vrefs 0 {vset}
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

* carry the drift switch to the control block
vdrift ndrift 0 {drift}
rdrift ndrift 0 1meg

* seed the operating point at the running state, with the gate drive idle
* The level shifters, at code 0, and the bias's detector are seeded too; without
* them Newton fails at the cold corners. Every operating point of the bench is at
* code 0, because one at another code failed at ff_cold and ss_cold even so.
.nodeset v(xdut.sun)={vdd} v(xdut.xea.xdrive.sx)={vdd} v(xdut.g)={vdd-0.9} v(vout)={vset}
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
let step = 0
let point = 0
let dvdd_v = 0
let drift_v = 0
let vmid = 0
let vspan = 0
let vset_v = 0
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
let vspan = v(vsup) - 0.8
let op_bias_ua = 1e6*@n.xdut.xbias.xm1.nsg13_hv_nmos[ids]
let vsg_mv = 1000*(v(vin)-v(xdut.g))
let untrimmed_mv = 1000*(v(vout)-v(vrefs))

* search the code at mid-range, then run it over the range and the temperatures
* Every step is a transient that starts at code 0, where the operating point is sure;
* the pulse sources write the code at 1 us, and VOUT - VREF is read over the last
* microsecond of 7 us. VOUT rises with the code, so the error is negative below the
* best code; the ends -32 and 31 are tried only where the search ends beside one of
* them. Steps 9 to 13 move the reference to 0.4 V, a quarter, three quarters and
* VIN - 0.4 V and back to mid-range with a reset, and steps 14 and 15 run at -40 C
* and 125 C where the drift is asked for.
repeat 15
  let step = step + 1
  let tried = (step le 6) + (step eq 7)*(lo_known lt 0.5) + (step eq 8)*(hi_known lt 0.5)
  let code = floor((lo + hi)/2)
  if step eq 7
    let code = lo
  end
  if step eq 8
    let code = hi
  end
  if step ge 9
    let code = trim_code
  end
  if step eq 9
    let trim_code = hi
    if abs(err_lo) le abs(err_hi)
      let trim_code = lo
    end
    let code = trim_code
  end
  if (step ge 9)*(step le 13)
    let point = (step eq 10)*0.25 + (step eq 11)*0.5 + (step eq 12)*0.75 + (step eq 13)*1
    let vset_v = 0.4 + point*vspan
    alterparam vset = $&vset_v
    reset
    let tried = 1
  end
  if step eq 14
    let vset_v = vmid
    alterparam vset = $&vset_v
    reset
    option temp=-40
    let tried = drift_v gt 0.5
  end
  if step eq 15
    option temp=125
    let tried = drift_v gt 0.5
  end
  if tried gt 0.5

    * write the code onto the pulse sources as two's complement
    let word = code + 64*(code lt 0)
    let level = dvdd_v*(word - 2*floor(word/2))
    alter @vt0[pulse] = [ 0 $&level 1u 20n 20n 1 2 ]
    let level = dvdd_v*(floor(word/2) - 2*floor(word/4))
    alter @vt1[pulse] = [ 0 $&level 1u 20n 20n 1 2 ]
    let level = dvdd_v*(floor(word/4) - 2*floor(word/8))
    alter @vt2[pulse] = [ 0 $&level 1u 20n 20n 1 2 ]
    let level = dvdd_v*(floor(word/8) - 2*floor(word/16))
    alter @vt3[pulse] = [ 0 $&level 1u 20n 20n 1 2 ]
    let level = dvdd_v*(floor(word/16) - 2*floor(word/32))
    alter @vt4[pulse] = [ 0 $&level 1u 20n 20n 1 2 ]
    let level = dvdd_v*floor(word/32)
    alter @vt5[pulse] = [ 0 $&level 1u 20n 20n 1 2 ]
    tran 20n 7u 0 100n
    meas tran vout_code avg v(vout) from=6u to=7u
    meas tran vref_code avg v(vrefs) from=6u to=7u
    let err = vout_code - vref_code
    echo trim step $&step code $&code error $&err

    if step le 8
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
    if (step ge 9)*(step le 13)
      let err_mv = max(err_mv, 1000*abs(err))
    end
    if step eq 9
      let bottom_mv = 1000*err
    end
    if step eq 11
      let mid_mv = 1000*err
    end
    if step eq 13
      let top_mv = 1000*err
    end
    if step eq 14
      let cold_mv = 1000*err - mid_mv
    end
    if step eq 15
      let hot_mv = 1000*err - mid_mv
    end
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
