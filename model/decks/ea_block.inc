* protrack error amplifier block, shared by ea_dc.sp and ea_ac.sp

* drive supply and reference as in the whole regulator
vsup vsup 0 {vdd}
rsup vsup vin 1
vrefs vrefs 0 {0.4 + refpos*(vdd-0.8)}
rref vrefs vref 1k

* hold VOUT at VREF plus the input difference vd, currents through ammeters
vdiff vout vrefs {vd}
vcc vout vccin 0
vml vout loadin 0

* the amplifier with its bias, loaded by the pass device and the minimum load
xbias vin 0 bn bp sun pt_bias
xea vin 0 vout vref bn bp sun g vccin pt_ea
xpass vin g vout pt_pass
xload vin 0 loadin bn pt_load
xw1 bn 0 cparasitic c=20f
xw2 bp 0 cparasitic c=20f
xw3 sun 0 cparasitic c=10f
xw4 g 0 cparasitic c=30f

.nodeset v(sun)={vdd} v(g)={vdd-0.9}
