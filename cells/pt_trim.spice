* protrack offset trim DAC
.subckt pt_trim VIN VSS BN DN1 DN2 DSR T0 T1 T2 T3 T4 T5

* binary sinks, steered into DN2 by TRIM[4:0]
* The unit finger is 1u/13.7u, near I0/110 on BN: one LSB is 0.52 to 0.96 mV at VSNS.
* Every bit is made of unit fingers, so the steps stay in ratio at every corner.
* Current out of DN2 acts as the VREF side's pair carrying more, so VOUT rises.
xs0 S0 BN VSS VSS sg13_hv_nmos w=1u l=13.7u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1 unit
xs1 S1 BN VSS VSS sg13_hv_nmos w=2u l=13.7u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ 2 units
xs2 S2 BN VSS VSS sg13_hv_nmos w=4u l=13.7u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ 4 units
xs3 S3 BN VSS VSS sg13_hv_nmos w=8u l=13.7u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u $ 8 units
xs4 S4 BN VSS VSS sg13_hv_nmos w=16u l=13.7u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u $ 16 units

* sign sink, steered into DN1 by TRIM[5]
* 32 units on the other side make the code two's complement with no logic.
xs5 S5 BN VSS VSS sg13_hv_nmos w=32u l=13.7u ng=32 as=6.38p ad=6.08p ps=46.76u pd=44.16u $ 32 units

* steering switches
* A bit that is off sends its current to VIN, so every sink's drain stays near
* VIN - 0.8 V at every code. Switched off instead, a 32-unit drain swung 2.5 V on
* each edge, kicked BN through its overlap capacitance and left its node to leakage.
xw0 DN2 T0 S0 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xv0 VIN TB0 S0 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xw1 DN2 T1 S1 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xv1 VIN TB1 S1 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xw2 DN2 T2 S2 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xv2 VIN TB2 S2 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xw3 DN2 T3 S3 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xv3 VIN TB3 S3 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xw4 DN2 T4 S4 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xv4 VIN TB4 S4 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xw5 DN1 T5 S5 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xv5 VIN TB5 S5 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gate drive sinks, steered into its reference diode
* The code moves the amplifier's balance point away from VREF, and the gate drive's
* dead band must move with it, or the drive conducts at the operating point and
* closes a second loop around the compensation. TRIM[4:0] add binary drive units, and
* xd5 sinks while TRIM[5] is low, so code -32 sinks nothing. A drive unit is a 1.4u
* finger, because one amplifier unit moves the drive's threshold by only 0.75 to 0.87
* amplifier LSB; xd5's 1.25u fingers set the dead band at code 0.
xd0 R0 BN VSS VSS sg13_hv_nmos w=1.4u l=13.7u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ 1 drive unit
xd1 R1 BN VSS VSS sg13_hv_nmos w=2.8u l=13.7u ng=2 as=0.952p ad=0.532p ps=6.96u pd=3.56u $ 2 drive units
xd2 R2 BN VSS VSS sg13_hv_nmos w=5.6u l=13.7u ng=4 as=1.484p ad=1.064p ps=10.52u pd=7.12u $ 4 drive units
xd3 R3 BN VSS VSS sg13_hv_nmos w=11.2u l=13.7u ng=8 as=2.548p ad=2.128p ps=17.64u pd=14.24u $ 8 drive units
xd4 R4 BN VSS VSS sg13_hv_nmos w=22.4u l=13.7u ng=16 as=4.676p ad=4.256p ps=31.88u pd=28.48u $ 16 drive units
xd5 R5 BN VSS VSS sg13_hv_nmos w=40u l=13.7u ng=32 as=7.975p ad=7.6p ps=55.26u pd=52.16u $ the dead band at codes 0 to 31
xu0 DSR T0 R0 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xy0 VIN TB0 R0 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu1 DSR T1 R1 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xy1 VIN TB1 R1 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu2 DSR T2 R2 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xy2 VIN TB2 R2 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu3 DSR T3 R3 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xy3 VIN TB3 R3 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4 DSR T4 R4 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xy4 VIN TB4 R4 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu5 DSR TB5 R5 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xy5 VIN T5 R5 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit complements
xi0p TB0 T0 VIN VIN sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi0n TB0 T0 VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi1p TB1 T1 VIN VIN sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi1n TB1 T1 VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi2p TB2 T2 VIN VIN sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi2n TB2 T2 VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi3p TB3 T3 VIN VIN sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi3n TB3 T3 VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi4p TB4 T4 VIN VIN sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi4n TB4 T4 VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi5p TB5 T5 VIN VIN sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi5n TB5 T5 VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* estimated wire loads
xw6 S4 VSS cparasitic c=5f
xw7 S5 VSS cparasitic c=5f
xw8 R4 VSS cparasitic c=5f
xw9 R5 VSS cparasitic c=5f
xw10 DSR VSS cparasitic c=10f
.ends pt_trim
