* protrack tracking LDO

.subckt protrack VIN VSS VREF VOUT VSNS DVDD EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
xshift VIN VSS DVDD EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 ENH ENL T0 T1 T2 T3 T4 T5 pt_shift
xbias VIN VSS BN BP SUN ENH ENL pt_bias
xea VIN VSS VSNS VREF BN BP SUN ENH G VOUT T0 T1 T2 T3 T4 T5 pt_ea
xpass VIN G VOUT pt_pass
xcout VOUT VSS pt_cout
xload VIN VSS VOUT BN ENL pt_load

* estimated wire loads
xw1 BN VSS cparasitic c=20f
xw2 BP VSS cparasitic c=20f
xw3 SUN VSS cparasitic c=10f
xw4 G VSS cparasitic c=30f
xw5 VREF VSS cparasitic c=20f
xw6 VSNS VSS cparasitic c=20f
xw7 VOUT VSS cparasitic c=100f
xw8 ENH VSS cparasitic c=40f
xw9 ENL VSS cparasitic c=40f
xw10 T0 VSS cparasitic c=10f
xw11 T1 VSS cparasitic c=10f
xw12 T2 VSS cparasitic c=10f
xw13 T3 VSS cparasitic c=10f
xw14 T4 VSS cparasitic c=10f
xw15 T5 VSS cparasitic c=10f
.ends protrack
