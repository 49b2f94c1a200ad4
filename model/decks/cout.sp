protrack output capacitor, admittance at VOUT = VREF
.param refpos=0.5

* capacitor and the wires on VOUT and VSNS, held at VREF through an ammeter
vout vout 0 {0.4 + refpos*(vdd-0.8)}
vcap vout capin 0
xcout capin 0 pt_cout
xw7 capin 0 cparasitic c=100f
xw6 capin 0 cparasitic c=20f

.control
set wr_singlescale
set wr_vecnames
op
alter vout acmag = 1
ac dec 20 10 10e6
let yc_re = real(i(vcap)/v(vout))
let yc_im = imag(i(vcap)/v(vout))
wrdata cap_ac.txt yc_re yc_im
.endc
.end
