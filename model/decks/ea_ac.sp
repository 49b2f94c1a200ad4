protrack error amplifier, small-signal gains and noise
.include cells/pt_ea.spice

* tighten the tolerances of the open-loop amplifier
* With the n mirror cascoded, G sees hundreds of megohms, so the default reltol
* leaves its operating point loose by a quarter of a volt (ff_cold, refpos 0).
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

.param refpos=0.5
.param vd=0

.include model/decks/ea_block.inc

.control
set wr_singlescale
set wr_vecnames
op
let op_bias_ua = 1e6*@n.xbias.xm1.nsg13_hv_nmos[ids]
let vsg_mv = 1000*(v(vin)-v(g))
print op_bias_ua vsg_mv

* gate, sense current and BN against VOUT
alter vdiff acmag = 1
ac dec 20 10 10e6
let a_re = real(v(g)/v(vout))
let a_im = imag(v(g)/v(vout))
let yea_re = real(i(vcc)/v(vout))
let yea_im = imag(i(vcc)/v(vout))
let bo_re = real(v(bn)/v(vout))
let bo_im = imag(v(bn)/v(vout))
wrdata ea_vout.txt a_re a_im yea_re yea_im bo_re bo_im

* gate, sense current and BN against VIN
alter vdiff acmag = 0
alter vsup acmag = 1
ac dec 20 10 10e6
let k_re = real(v(g)/v(vin))
let k_im = imag(v(g)/v(vin))
let j_re = real(i(vcc)/v(vin))
let j_im = imag(i(vcc)/v(vin))
let bi_re = real(v(bn)/v(vin))
let bi_im = imag(v(bn)/v(vin))
wrdata ea_vin.txt k_re k_im j_re j_im bi_re bi_im

* input-referred noise, VOUT as the input
alter vsup acmag = 0
alter vdiff acmag = 1
noise v(g) vdiff dec 20 10 10e6
setplot previous
wrdata ea_noise.txt inoise_spectrum
.endc
.end
