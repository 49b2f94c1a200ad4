* protrack error amplifier

.subckt pt_ea VIN VSS INP INN BN BP SUN ENH OUT VOUT T0 T1 T2 T3 T4 T5
xcgm VIN VSS INP INN BN BP DN1 DN2 DP1 DP2 pt_cgm
xgain VIN VSS BN BP SUN ENH DN1 DN2 DP1 DP2 OUT pt_gain
xdrive VIN VSS INP INN BN OUT DSR pt_drive
xtrim VIN VSS BN DN1 DN2 DSR T0 T1 T2 T3 T4 T5 pt_trim

* current-buffer compensation
* The output mirror devices pass the capacitor current to OUT from their source nodes,
* so the crossover stays near the input gm over Cc at every load, with no zero resistor.
xcc1 DN2 VOUT cap_cmim w=35u l=35u $ 1.84 pF: crossover 1.0 to 2.2 MHz over load and corners
xcc2 DP2 VOUT cap_cmim w=35u l=35u $ the same into the n mirror, same sense of feedback

* estimated wire loads
* These are the wires from the drawn input stage to the gain stage, outside its layout.
xw1 DN1 VSS cparasitic c=10f
xw2 DN2 VSS cparasitic c=10f
xw3 DP1 VSS cparasitic c=10f
xw4 DP2 VSS cparasitic c=10f
.ends pt_ea
