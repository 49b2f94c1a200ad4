* protrack bias reference
.subckt pt_bias VIN VSS BN BP SUN ENH ENL

* beta multiplier core
* xm1 and xm3 are the NMOS and PMOS units themselves, so BN and BP are exact unit gate voltages.
xm1 BN BN VSS VSS sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ NMOS unit, gm/ID 16.5 at L 2u, tt
xm2a BP BN RS VSS sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ K = 4 units against xm1
xm2b BP BN RS VSS sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xm2c BP BN RS VSS sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xm2d BP BN RS VSS sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xr RS VSS VSS rppd w=1u l=92u $ 24 kohm, 57 mV at I0 = 2.5 uA, tt
xm3 BP BP VIN VIN sg13_hv_pmos w=48u l=2u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u $ PMOS unit, gm/ID 15.9 at L 2u, tt
xm4 BN BP VIN VIN sg13_hv_pmos w=48u l=2u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u

* shutdown
* ENL stops the core and holds START and DET low, so that neither the start-up nor a
* floating detector can wake the bias; xpwen cuts the pull-up's path as well.
xbnoff BN ENL VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbpoff BP ENH VIN VIN sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstoff START ENL VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdtoff DET ENL VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* start-up
* The MIM capacitor lifts START with a fast VIN ramp, because the weak pull-up alone is
* too slow below threshold. xns holds START low once the core conducts.
xpwen PWS ENL VIN VIN sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpw START BN PWS VIN sg13_hv_pmos w=0.3u l=100u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ under 0.35 uA at 3.6 V, ff_cold
xcs VIN START cap_cmim w=10u l=10u $ 150 fF
xns START BN VSS VSS sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ sinks I0, 8x the pull-up
xinj BP START VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pulls BP low while START is high

* supply detector
* DET rises once VIN exceeds BN + VSG(xpt) + VSD(xpu), near 1.7 V at tt.
xpu MID BP VIN VIN sg13_hv_pmos w=24u l=2u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u $ I0/2 source
xpt DET BN MID VIN sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gm/ID 4.5 at L 4u, tt: VSG 1.08 V sets the threshold
xnx DET BN VSS VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ I0/8 sink
xnh HYS BN VSS VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ I0/8 more while DET is low, 0.15 V hysteresis
xsw DET DETB HYS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u


* detector inverter
xi1p DETB DET VIN VIN sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi1n DETB DET VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output NOR of START and DETB
xo1p SUNP START VIN VIN sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xo2p SUNR DETB SUNP VIN sg13_hv_pmos w=0.3u l=40u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ slow rise into xcsun
xo1n SUNR START VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xo2n SUNR DETB VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* rise filter and buffer
* Below about 0.9 V of VIN the detector's decision rests on leakage and on a bias that is
* still starting, and DET can stay high for a hundred microseconds at hot corners. The long
* pull-up charges 1 pF too slowly to reach the buffer's raised threshold in that time,
* while at full VIN SUN rises within a few microseconds; the fall stays fast.
xcsun SUNR VSS cap_cmim w=25.8u l=25.8u $ 1 pF
xb1p SUNRB SUNR VIN VIN sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ trips high, near two thirds of VIN
xb1n SUNRB SUNR VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb2p SUN SUNRB VIN VIN sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb2n SUN SUNRB VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends pt_bias
