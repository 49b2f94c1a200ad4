protrack pass device, admittances at its operating point
.param refpos=0.5

* hold VIN, the gate and VOUT, with ammeters into the gate and the drain
vin vin 0 {vin_dc}
vg gs 0 {vin_dc-vsg}
vmg gs g 0
vout vout 0 {0.4 + refpos*(vdd-0.8)}
vmd vout drain 0
xpass vin g drain pt_pass

.control
set wr_singlescale
set wr_vecnames
op
let ipass_ua = -1e6*i(vmd)
print ipass_ua

* gate and drain current against the gate
alter vg acmag = 1
ac dec 20 10 10e6
let gg_re = real(i(vmg)/v(g))
let gg_im = imag(i(vmg)/v(g))
let dg_re = real(i(vmd)/v(g))
let dg_im = imag(i(vmd)/v(g))
wrdata pass_gate.txt gg_re gg_im dg_re dg_im

* gate and drain current against VOUT
alter vg acmag = 0
alter vout acmag = 1
ac dec 20 10 10e6
let go_re = real(i(vmg)/v(vout))
let go_im = imag(i(vmg)/v(vout))
let do_re = real(i(vmd)/v(vout))
let do_im = imag(i(vmd)/v(vout))
wrdata pass_out.txt go_re go_im do_re do_im
.endc
.end
