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
iload vout 0 {iload}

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
op
let err_mv = 1000*(v(vout)-v(vrefs))
let op_bias_ua = 1e6*@n.xdut.xbias.xm1.nsg13_hv_nmos[ids]
let vsg_mv = 1000*(v(vin)-v(xdut.g))
print err_mv op_bias_ua vsg_mv

* show that the gate drive is idle at the operating point
let drive_na = 1e9*abs(@n.xdut.xea.xdrive.xmo.nsg13_hv_pmos[ids])
print drive_na

* step the load from 0 to 5 mA for the load regulation, in runs without mismatch
* The kit's mismatch models give every device a threshold shift of its own, and the
* models without mismatch give none, so a mismatch sample stops after its rows' figures.
* Each operating point starts from the last one, where a DC sweep would start afresh.
let shift = @n.xdut.xbias.xm1.nsg13_hv_nmos[delvto]
if shift eq 0
  alter iload dc=0
  op
  set unloaded = $curplot
  alter iload dc=5m
  op
  let load_reg_mv = 1000*(v(vout)-{$unloaded}.v(vout))
  print load_reg_mv
end
.endc
.end
