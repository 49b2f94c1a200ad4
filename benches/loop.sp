protrack loop gain, broken in the sense wire
.include cells/pt_ea.spice
.include cells/protrack.spice

.param refpos=0.5
.param iload=1m
.param cload=0
.param code=0

* split the trim code into its two's-complement bits
.param ucode={code < 0 ? code + 64 : code}
.param b0={floor(ucode/1) - 2*floor(ucode/2)}
.param b1={floor(ucode/2) - 2*floor(ucode/4)}
.param b2={floor(ucode/4) - 2*floor(ucode/8)}
.param b3={floor(ucode/8) - 2*floor(ucode/16)}
.param b4={floor(ucode/16) - 2*floor(ucode/32)}
.param b5={floor(ucode/32) - 2*floor(ucode/64)}

* drive supply and reference through their source impedances
vsup vsup 0 {vdd}
rsup vsup vin 1
vrefs vrefs 0 {0.4 + refpos*(vdd-0.8)}
rref vrefs vref 1k

* drive the core-domain pins as a 1.2 V CMOS output would: EN high, TRIM at the code
vdvdd dvdds 0 {dvdd}
rdvdd dvdds dvdd 10
ven ens 0 {dvdd}
ren ens en 500
vt0 t0s 0 {b0*dvdd}
rt0 t0s trim0 500
vt1 t1s 0 {b1*dvdd}
rt1 t1s trim1 500
vt2 t2s 0 {b2*dvdd}
rt2 t2s trim2 500
vt3 t3s 0 {b3*dvdd}
rt3 t3s trim3 500
vt4 t4s 0 {b4*dvdd}
rt4 t4s trim4 500
vt5 t5s 0 {b5*dvdd}
rt5 t5s trim5 500

* break the loop in the VSNS wire
* The sense input is a gate, so a series voltage probe sees no loading and keeps the operating point.
xdut vin 0 vref vout vsns dvdd en trim0 trim1 trim2 trim3 trim4 trim5 protrack
vprobe vsns vout dc 0 ac 1
iload vout 0 {iload}
cext vout 0 {cload + 1e-18}

* carry cload into the control block as a voltage
vcload cload_v 0 {cload}

* seed the operating point at the running state, with the gate drive idle
* The level shifters, at the code, and the bias's detector are seeded too; without
* them Newton fails at ss_cold and takes the slow transient fallback (18 s, not 0.3 s).
* The gate's seed follows the load, as in the recover deck.
.nodeset v(xdut.sun)={vdd} v(xdut.xea.xdrive.sx)={vdd} v(xdut.g)={vdd-0.9-80*iload} v(vout)={0.4+refpos*(vdd-0.8)}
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
* find the loop gain crossing
ac dec 40 10 1e9

* prove that the AC analysis's own operating point is the running state
* The devices keep the state of that point after the sweep: the bias branch's current,
* and the pass's V_GS, which PSP gives as VIN - G for a PMOS. They are kept in the
* constants plot, where each prints as one number.
set acplot = $curplot
setplot const
let op_bias_ua = 1e6*@n.xdut.xbias.xm1.nsg13_hv_nmos[ids]
let vsg_mv = 1000*@n.xdut.xpass.xmp.nsg13_hv_pmos[vgs]
let pass_gm_over_cout_hz = @n.xdut.xpass.xmp.nsg13_hv_pmos[gm]/(2*pi*(150p + @vcload[dc]))
print op_bias_ua vsg_mv pass_gm_over_cout_hz

* read the latched code from the gates of the trim DAC's bit inverters
let half = @vsup[dc]/2
let op_code = (@n.xdut.xea.xtrim.xi0n.nsg13_hv_nmos[vgs] gt half) + 2*(@n.xdut.xea.xtrim.xi1n.nsg13_hv_nmos[vgs] gt half)
let op_code = op_code + 4*(@n.xdut.xea.xtrim.xi2n.nsg13_hv_nmos[vgs] gt half) + 8*(@n.xdut.xea.xtrim.xi3n.nsg13_hv_nmos[vgs] gt half)
let op_code = op_code + 16*(@n.xdut.xea.xtrim.xi4n.nsg13_hv_nmos[vgs] gt half) - 32*(@n.xdut.xea.xtrim.xi5n.nsg13_hv_nmos[vgs] gt half)

* read VSNS - VREF across the gate drive's sense pair, and the drive's current
let op_shift_mv = 1000*(@n.xdut.xea.xdrive.xms1.nsg13_hv_nmos[vgs] - @n.xdut.xea.xdrive.xms2.nsg13_hv_nmos[vgs])
let drive_na = 1e9*abs(@n.xdut.xea.xdrive.xmo.nsg13_hv_pmos[ids])
print op_code op_shift_mv drive_na
setplot $acplot

let t = -v(vout)/v(vsns)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac dc_gain_db find tdb at=10
meas ac ugf_hz when tdb=0 fall=1
meas ac phase_ugf find tph when tdb=0 fall=1
let pm_deg = 180 + phase_ugf
print pm_deg

* read the gain margin at the first -180 deg crossing
* A sweep whose phase never reaches -180 deg leaves f180 unset, and the run fails.
meas ac f180_hz when tph=-180 fall=1
meas ac gain180_db find tdb at=f180_hz
let gain_margin_db = -gain180_db
print gain_margin_db

* write gain and phase against frequency for the plots
set wr_singlescale
set wr_vecnames
wrdata loop.txt tdb tph
.endc
.end
