* protrack minimum load
.subckt pt_load VIN VSS VOUT BN ENL

* I0 mirror, 24 units
xmload CAS BN VSS VSS sg13_hv_nmos w=384u l=2u ng=48 as=75.36p ad=72.96p ps=418.8u pd=402.2u $ 24 x 16u/2u units in 8u fingers: 60 uA at tt

* cascode
* The cascode stops the load rising 19 % from VOUT 0.4 to 3.2 V. At VOUT 0.4 V it is already
* in triode (VDS 9 to 46 mV over the corners) and acts as a switch, so the mirror stays saturated.
xmcas VOUT CASG CAS VSS sg13_hv_nmos w=384u l=0.5u ng=48 as=75.36p ad=72.96p ps=418.8u pd=402.2u $ same fingers as the mirror, short L for low on-resistance

* cascode gate bias
xmcp CASG ENL VIN VIN sg13_hv_pmos w=0.3u l=100u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 0.1 to 0.5 uA over corners, no bias needed
xmcd CASG CASG VSS VSS sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ CASG 0.84 to 1.14 V, CAS 0.2 to 0.45 V at VOUT 1 V

* output discharge in shutdown
* 10 kohm empties 150 pF plus 100 pF outside to 50 mV from 3.2 V in about 11 us,
* and takes no more than 0.32 mA.
xrdis VOUT DIS VSS rppd w=1u l=38u $ 10 kohm at tt
xmdis DIS ENL VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ a few hundred ohm at ENL 2.4 V
.ends pt_load
