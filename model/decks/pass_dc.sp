protrack pass device, current against gate drive
.param refpos=0.5

* drive the supply as in the whole regulator, hold the gate and VOUT = VREF
vsup vsup 0 {vdd}
rsup vsup vin 1
vg g 0 {vdd-0.9}
vout vout 0 {0.4 + refpos*(vdd-0.8)}
vpass drain vout 0
xpass vin g drain pt_pass

.control
set wr_singlescale
set wr_vecnames
op
let vout_v = v(vout)
let vout_up = v(vout) + 10m
let glow = v(vsup) - 2.2
let ghigh = v(vsup) - 0.2
print vout_v
set vout_up = $&vout_up
set gate_sweep = ( $&glow $&ghigh 1m )

* pass current against its gate drive, at VOUT and 10 mV above
dc vg $gate_sweep
let vsg = v(vin) - v(g)
let ipass = i(vpass)
let vin_v = v(vin)
wrdata pass_dc.txt vsg ipass vin_v
alter vout dc = $vout_up
dc vg $gate_sweep
let vsg = v(vin) - v(g)
let ipass = i(vpass)
wrdata pass_dc_up.txt vsg ipass
.endc
.end
