protrack reference ramps at the rated slew rate
.include cells/pt_ea.spice
.include cells/protrack.spice

.param iload=1m
.param slew=0.05e6

* ramp the reference from VIN - 0.4 V to mid-range and back at {slew} V/s
.param vtop={vdd-0.4}
.param vmid={0.4 + 0.5*(vdd-0.8)}
.param tramp={(vdd-0.4-(0.4 + 0.5*(vdd-0.8)))/slew}
vsup vsup 0 {vdd}
rsup vsup vin 1
vrefs vrefs 0 pwl(0 {vtop} 2u {vtop} {2u+tramp} {vmid} {6u+tramp} {vmid} {6u+2*tramp} {vtop})
rref vrefs vref 1k

* tie the sense input to VOUT at the load
xdut vin 0 vref vout vout protrack
iload vout 0 {iload}

* ramp timing, as sources that the control section can read
* The lag settles within 1 us of each turn at every corner, so the holds are 2 and 4 us.
vt1 t1 0 {2u + 0.2*tramp}
vt2 t2 0 {2u + 0.8*tramp}
vt3 t3 0 {6u + 1.2*tramp}
vt4 t4 0 {6u + 1.8*tramp}

* seed the operating point at the running state, with the gate drive idle
.nodeset v(xdut.sun)={vdd} v(xdut.xea.xdrive.sx)={vdd} v(xdut.g)={vdd-0.9} v(vout)={vdd-0.4}

.control
* prove that the operating point is the running state
op
let op_bias_ua = 1e6*@n.xdut.xbias.xm1.nsg13_hv_nmos[ids]
let vsg_mv = 1000*(v(vin)-v(xdut.g))
let time1 = v(t1)
let time2 = v(t2)
let time3 = v(t3)
let time4 = v(t4)
set t1 = $&time1
set t2 = $&time2
set t3 = $&time3
set t4 = $&time4
print op_bias_ua vsg_mv

* VOUT - VREF over the middle 60 % of each ramp, the run ending with the second window
* A clean first-order loop holds a constant lag there, so any peak to peak is a ring.
* 5 ns steps: at 0.2 V/us, where the drive fires again and again, the ring at ss_cold
* reads 5.78 mV against 5.80 mV at 2 ns.
tran 5n $t4 0 5n
let error = v(vout) - v(vref)
meas tran down_pp pp error from=$t1 to=$t2
meas tran up_pp pp error from=$t3 to=$t4
meas tran down_lag avg error from=$t1 to=$t2
meas tran up_lag avg error from=$t3 to=$t4
let ramp_pp_mv = 500*(down_pp + up_pp + abs(down_pp - up_pp))
let lag_mv = 500*(abs(down_lag) + abs(up_lag) + abs(abs(down_lag) - abs(up_lag)))
print ramp_pp_mv lag_mv
.endc
.end
