* protrack MOS-R mirror gain stage

.subckt pt_gain VIN VSS BN BP SUN ENH DN1 DN2 DP1 DP2 OUT

* p mirror source resistors, 15 kohm
xrp1 VIN DN1 VSS rppd w=2u l=116u
xrp2 VIN DN2 VSS rppd w=2u l=116u

* p mirror
* gm/ID 21 at 2 I0, L 1u, tt; gm R 1.5
xmp1 GP GP DN1 VIN sg13_hv_pmos w=144u l=1u ng=8 as=32.76p ad=27.36p ps=183.6u pd=147u
xmp2 OUT GP DN2 VIN sg13_hv_pmos w=144u l=1u ng=8 as=32.76p ad=27.36p ps=183.6u pd=147u

* n mirror ground switch
* In shutdown the tails are off, but with VREF high and VSNS discharged the n pair, the
* selector and the p pair still form a path from DN2 to DP1 (28 uA at tt). The switch
* opens it, and drops a few millivolts, the same for both resistors, while running.
xmbot VSSM ENH VSS VSS sg13_hv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* n mirror source resistors, 15 kohm
xrn1 DP1 VSSM VSS rppd w=2u l=116u
xrn2 DP2 VSSM VSS rppd w=2u l=116u

* n mirror
* gm/ID 21 at 2 I0, L 2u, tt; gm R 1.5
xmn1 GN GN DP1 VSS sg13_hv_nmos w=80u l=2u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u
xmn2 NO GN DP2 VSS sg13_hv_nmos w=80u l=2u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u

* p diode bias, 2 I0
* L 8u for matching: the feeds' current error reaches the input at full weight.
* W/L is 11 rather than 16, because the long device carries 1.45 times the unit's
* current at equal W/L (loop bench op points, every corner).
xmbn GP BN VSS VSS sg13_hv_nmos w=88u l=8u ng=8 as=16.83p ad=14.96p ps=104.9u pd=89.92u

* n diode bias, 2 I0
* Both diode currents come from BN sinks at nearly equal drain voltage, so a
* BN to BP ratio error in the bias cannot unbalance the output branch. BP feeds
* only the cascode's gate leg for that reason. With xmn2 cascoded, xmbp at exactly
* twice xmpr centres the systematic tracking error (track bench without mismatch:
* -0.5 mV at ss_cold, 5 mA, to +3.1 mV at ff_hot, no load).
xmbr PR BN VSS VSS sg13_hv_nmos w=44u l=8u ng=4 as=11.66p ad=8.36p ps=70.24u pd=47.04u
xmpr PR PR VIN VIN sg13_hv_pmos w=192u l=8u ng=8 as=36.48p ad=32.64p ps=220.6u pd=197.28u
xmbp GN PR VIN VIN sg13_hv_pmos w=384u l=8u ng=16 as=69.77p ad=65.28p ps=427.5u pd=394.4u

* gate holds while SUN is low and in shutdown
xmhold OUT SUN VIN VIN sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmoff OUT ENH VIN VIN sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* n mirror output cascode
* Its gate sits two diode drops above VSS, so xmn2's drain stays still while VIN moves.
* While SUN is low the gate is held at VSS, which opens the n mirror's output: xmhold
* alone loses to xmn2 while VIN is below 1 V and the bias already runs.
xmcas OUT CG NO VSS sg13_hv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ triode switch at dropout, G near 0.3 V
xmcb CG BP VIN VIN sg13_hv_pmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ I0/4 from the bias
xmcd1 CG CG CM VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcd2 CM CM VSS VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcoff CG SUNB VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SUN inverter
xmip SUNB SUN VIN VIN sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmin SUNB SUN VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire loads
* The mirror gate nets span two 144u or 80u devices and a feed, about 150 um of Metal1 and Metal2 each.
xw1 GP VSS cparasitic c=20f
xw2 GN VSS cparasitic c=20f
xw3 PR VSS cparasitic c=30f

.ends
