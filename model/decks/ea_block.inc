* protrack error amplifier block, shared by ea_dc.sp and ea_ac.sp

* drive supply and reference as in the whole regulator
vsup vsup 0 {vdd}
rsup vsup vin 1
vrefs vrefs 0 {0.4 + refpos*(vdd-0.8)}
rref vrefs vref 1k

* hold VOUT at VREF plus the input difference vd
* The sense input and the compensation pin both draw through vcc, as VSNS and VOUT
* do when they are tied at the load.
vdiff vout vrefs {vd}
vcc vout sense 0

* the amplifier with its bias
xbias vin 0 bn bp sun vin 0 pt_bias
xea vin 0 sense vref bn bp sun vin g sense 0 0 0 0 0 0 pt_ea

* pass gate load
* The pass device is not in this block. Its gate is the capacitance that the pass
* block measures at the same operating point (cgs to VIN with the body, cgd to
* VOUT), and its drain current joins in the model's equations.
cgs g vin {cgs}
cgd g vout {cgd}

* minimum load as the neighbour of BN
* Its gate loads BN as in the regulator. Its drain current goes into vdiff unmeasured,
* because the load block gives that current from BN, VIN and VOUT.
xload vin 0 vout bn 0 pt_load

* estimated wire loads, as in the regulator
xw1 bn 0 cparasitic c=20f
xw2 bp 0 cparasitic c=20f
xw3 sun 0 cparasitic c=10f
xw4 g 0 cparasitic c=30f

.nodeset v(sun)={vdd} v(xea.xdrive.sx)={vdd} v(g)={vdd-0.9}
