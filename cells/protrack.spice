* protrack tracking LDO

.subckt protrack VIN VSS VREF VOUT VSNS
xbias VIN VSS BN BP SUN pt_bias
xea VIN VSS VSNS VREF BN BP SUN G VOUT pt_ea
xpass VIN G VOUT pt_pass
xcout VOUT VSS pt_cout
xload VIN VSS VOUT BN pt_load

* estimated wire loads
xw1 BN VSS cparasitic c=20f
xw2 BP VSS cparasitic c=20f
xw3 SUN VSS cparasitic c=10f
xw4 G VSS cparasitic c=30f
xw5 VREF VSS cparasitic c=20f
xw6 VSNS VSS cparasitic c=20f
xw7 VOUT VSS cparasitic c=100f
.ends protrack
