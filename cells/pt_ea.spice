* protrack error amplifier

.subckt pt_ea VIN VSS INP INN BN BP SUN OUT VOUT
xcgm VIN VSS INP INN BN BP DN1 DN2 DP1 DP2 pt_cgm
xgain VIN VSS BN BP SUN DN1 DN2 DP1 DP2 OUT pt_gain

* Miller compensation from the pass gate to VOUT
* Rz 39 kohm puts the zero near the 0 mA output pole, 0.58 to 1.1 MHz with up to 100 pF outside
* Cc 2.5 pF: crossover 0.84 to 1.46 MHz over the corners at 0 mA
xrz OUT MZ VSS rppd w=1u l=150u b=0
xcc MZ VOUT cap_cmim w=41u l=41u

* estimated wire loads
xw1 DN1 VSS cparasitic c=10f
xw2 DN2 VSS cparasitic c=10f
xw3 DP1 VSS cparasitic c=10f
xw4 DP2 VSS cparasitic c=10f
xw5 MZ VSS cparasitic c=5f
.ends pt_ea
