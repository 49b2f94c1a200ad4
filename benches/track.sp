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

* tie the sense input to VOUT at the load
xdut vin 0 vref vout vout protrack
iload vout 0 {iload}

* seed the operating point at the running state, with the gate drive idle
.nodeset v(xdut.sun)={vdd} v(xdut.xea.xdrive.sx)={vdd} v(xdut.g)={vdd-0.9} v(vout)={0.4+refpos*(vdd-0.8)}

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
