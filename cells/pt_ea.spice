* protrack error amplifier

.subckt pt_ea VIN VSS INP INN BN BP SUN OUT VOUT
xcgm VIN VSS INP INN BN BP DN1 DN2 DP1 DP2 pt_cgm
xgain VIN VSS BN BP SUN DN1 DN2 DP1 DP2 OUT pt_gain

* current-buffer compensation
xcc1 DN2 VOUT cap_cmim w=35u l=35u
xcc2 DP2 VOUT cap_cmim w=35u l=35u

* estimated wire loads
xw1 DN1 VSS cparasitic c=10f
xw2 DN2 VSS cparasitic c=10f
xw3 DP1 VSS cparasitic c=10f
xw4 DP2 VSS cparasitic c=10f
.ends pt_ea
