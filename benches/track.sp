protrack tracking error at 1 mA
.include cells/pt_ea.spice
.include cells/protrack.spice

.param refpos=0.5
.param iload=1m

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

* tie the sense input to VOUT at the load
xdut vin 0 vref vout vout dvdd en trim0 trim1 trim2 trim3 trim4 trim5 protrack
iload vout 0 1m

* carry the load of the figure to the control block
* The operating point is always found at 1 mA, where the seeds hold, and a DC sweep takes
* the load from there; a fresh operating point at 5 mA failed at ss_cold, VREF = VIN - 0.4 V.
vload nload 0 {iload}
rload nload 0 1meg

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
* keep the figures and the sweeps' limits in the constants plot, which outlives each analysis
let load_a = 0
let load_down = -0.25m
let load_up = 0.25m
let load_top = 5m
let unloaded_v = 0
let loaded_v = 0
let load_reg_mv = 0
let err_mv = 0
let err_unloaded = 0
let err_loaded = 0
let op_bias_ua = 0
let vsg_mv = 0
let drive_na = 0
let shift = 0

* operating point at 1 mA
op
let load_a = v(nload)
let err_mv = 1000*(v(vout)-v(vrefs))
let op_bias_ua = 1e6*@n.xdut.xbias.xm1.nsg13_hv_nmos[ids]
let vsg_mv = 1000*(v(vin)-v(xdut.g))

* show that the gate drive is idle at the operating point
let drive_na = 1e9*abs(@n.xdut.xea.xdrive.xmo.nsg13_hv_pmos[ids])

* sweep the load from 1 mA to 0 and to 5 mA, in runs without mismatch
* The kit's mismatch models give every device a threshold shift of its own, and the
* models without mismatch give none, so a mismatch sample stops after its rows' figures.
* The error at no load or at 5 mA is the end of its sweep.
let shift = @n.xdut.xbias.xm1.nsg13_hv_nmos[delvto]
if shift eq 0
  dc iload 1m 0 $&load_down
  let unloaded_v = v(vout)[length(v(vout))-1]
  let err_unloaded = 1000*(unloaded_v - v(vrefs)[length(v(vout))-1])
  dc iload 1m $&load_top $&load_up
  let loaded_v = v(vout)[length(v(vout))-1]
  let err_loaded = 1000*(loaded_v - v(vrefs)[length(v(vout))-1])
  let load_reg_mv = 1000*(loaded_v - unloaded_v)
  if load_a lt 0.5m
    let err_mv = err_unloaded
  end
  if load_a gt 4.5m
    let err_mv = err_loaded
  end
end

* print from the constants plot, so that each figure keeps its own name
* Only a load of 0, 1 mA or 5 mA has its error, so any other leaves err_mv out.
setplot const
if (load_a lt 0.5m) + (abs(load_a - 1m) lt 0.1m) + (load_a gt 4.5m)*(load_a lt 5.5m)
  print err_mv
end
print op_bias_ua vsg_mv drive_na
if shift eq 0
  print load_reg_mv
end
.endc
.end
