protrack minimum load, at the bias block's BN
.param refpos=0.5

* hold VIN, BN and VOUT = VREF, with an ammeter into the load
vin vin 0 {vdd}
vbn bn 0 {vbn}
vout vout 0 {0.4 + refpos*(vdd-0.8)}
vml vout loadin 0
xload vin 0 loadin bn 0 pt_load

.control
set wr_singlescale
set wr_vecnames
op
let imin_ua = 1e6*i(vml)
let vout_v = v(vout)
let vout_up = v(vout) + 10m
print imin_ua
set vout_dc = $&vout_v
set vout_up = $&vout_up

* load current 10 mV above VREF
alter vout dc = $vout_up
op
let imin_up_ua = 1e6*i(vml)
print imin_up_ua
alter vout dc = $vout_dc

* load current against VOUT, BN and VIN
alter vout acmag = 1
ac dec 20 10 10e6
let yo_re = real(i(vml)/v(vout))
let yo_im = imag(i(vml)/v(vout))
wrdata load_out.txt yo_re yo_im
alter vout acmag = 0
alter vbn acmag = 1
ac dec 20 10 10e6
let yb_re = real(i(vml)/v(bn))
let yb_im = imag(i(vml)/v(bn))
wrdata load_bn.txt yb_re yb_im
alter vbn acmag = 0
alter vin acmag = 1
ac dec 20 10 10e6
let yi_re = real(i(vml)/v(vin))
let yi_im = imag(i(vml)/v(vin))
wrdata load_in.txt yi_re yi_im
.endc
.end
