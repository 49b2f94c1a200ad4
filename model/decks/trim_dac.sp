protrack trim DAC, bit currents at the amplifier's drain voltages
.param vdn1=3.2
.param vdn2=3.2

* drive the supply as in the whole regulator, bias running
vsup vsup 0 {vdd}
rsup vsup vin 1
xbias vin 0 bn bp sun vin 0 pt_bias

* hold DN1 and DN2 where the amplifier block puts them at mid-range
vdn1 dn1 0 {vdn1}
vdn2 dn2 0 {vdn2}

* hold the gate drive's reference diode near its running level
vdsr dsr 0 {vdd-0.8}

* switch the bits from VIN-level sources, as the level shifters do
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
xtrim vin 0 bn dn1 dn2 dsr t0 t1 t2 t3 t4 t5 pt_trim

* estimated wire loads, as in the regulator
xw1 bn 0 cparasitic c=20f
xw2 bp 0 cparasitic c=20f
xw3 sun 0 cparasitic c=10f

.nodeset v(sun)={vdd}

.control
* every bit off: the leakage that code 0 leaves on each node
op
let op_bias_ua = 1e6*@n.xbias.xm1.nsg13_hv_nmos[ids]
let bn_v = v(bn)
set high = "$&v(vin)"
let off_dn1_na = -1e9*i(vdn1)
let off_dn2_na = -1e9*i(vdn2)
print op_bias_ua bn_v off_dn1_na off_dn2_na

* one bit on at a time, the current that it sinks from each node
foreach bit 0 1 2 3 4 5
  alter vt$bit dc = $high
  op
  let bit{$bit}_dn1_na = -1e9*i(vdn1)
  let bit{$bit}_dn2_na = -1e9*i(vdn2)
  print bit{$bit}_dn1_na bit{$bit}_dn2_na
  alter vt$bit dc = 0
end
.endc
.end
