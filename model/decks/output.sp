protrack output stage, pass device and output load
.param refpos=0.5
.param err=0

vsup vsup 0 {vdd}
rsup vsup vin 1
xbias vin 0 bn bp sun pt_bias
xw1 bn 0 cparasitic c=20f

* gate and output held, currents through ammeters
vg g 0 {vdd-0.9}
vout vout 0 {0.4 + refpos*(vdd-0.8) + err}
vpass drain vout 0
vload vout loadin 0
vcap vout capin 0
xpass vin g drain pt_pass

* minimum load, output capacitor and wires on VOUT and VSNS
xload vin 0 loadin bn pt_load
xcout capin 0 pt_cout
xw7 capin 0 cparasitic c=100f
xw6 capin 0 cparasitic c=20f

.control
set wr_singlescale
set wr_vecnames
op
let op_bias_ua = 1e6*@n.xbias.xm1.nsg13_hv_nmos[ids]
let imin_ua = 1e6*i(vload)
let vout_v = v(vout)
let vout_up = v(vout) + 10m
let glow = v(vsup) - 2.2
let ghigh = v(vsup) - 0.2
print op_bias_ua imin_ua vout_v
set vout_dc = $&vout_v
set vout_up = $&vout_up
set gate_sweep = ( $&glow $&ghigh 1m )

* pass current against its gate drive, at VOUT and 10 mV above
dc vg $gate_sweep
let vsg = v(vin) - v(g)
let ipass = i(vpass)
wrdata pass_dc.txt vsg ipass
alter vout dc = $vout_up
op
let imin_up_ua = 1e6*i(vload)
print imin_up_ua
dc vg $gate_sweep
let vsg = v(vin) - v(g)
let ipass = i(vpass)
wrdata pass_dc_up.txt vsg ipass

* admittance of the output capacitor and wires
alter vout dc = $vout_dc
alter vout acmag = 1
ac dec 20 10 10e6
let yc_re = real(i(vcap)/v(vout))
let yc_im = imag(i(vcap)/v(vout))
wrdata cap_ac.txt yc_re yc_im
.endc
.end
