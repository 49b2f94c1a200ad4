protrack output noise at 1 mA
.include cells/pt_ea.spice
.include cells/protrack.spice

.param refpos=0.5
.param iload=1m

* drive supply and reference through their source impedances
vsup vsup 0 {vdd} ac 1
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
.nodeset v(xdut.enh)={vdd} v(xdut.enl)=0 v(xdut.sun)={vdd} v(xdut.xea.xdrive.sx)={vdd} v(xdut.g)={vdd-0.9} v(vout)={0.4+refpos*(vdd-0.8)}

.control
set wr_singlescale
set wr_vecnames
op
let op_bias_ua = 1e6*@n.xdut.xbias.xm1.nsg13_hv_nmos[ids]
let vsg_mv = 1000*(v(vin)-v(xdut.g))
print op_bias_ua vsg_mv

* density over the long band, total over 10 Hz to 100 kHz
noise v(vout) vsup dec 20 10 10e6
setplot previous
wrdata reg_noise.txt onoise_spectrum
noise v(vout) vsup dec 20 10 100e3
let noise_uv = 1e6*onoise_total
print noise_uv
.endc
.end
