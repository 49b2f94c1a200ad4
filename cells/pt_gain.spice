* protrack MOS-R mirror gain stage

.subckt pt_gain VIN VSS BN BP SUN DN1 DN2 DP1 DP2 OUT

* p mirror source resistors, 15 kohm
xrp1 VIN DN1 VSS rppd w=2u l=116u
xrp2 VIN DN2 VSS rppd w=2u l=116u

* p mirror
* gm/ID 21 at 2 I0, L 1u, tt; gm R 1.5
xmp1 GP GP DN1 VIN sg13_hv_pmos w=144u l=1u ng=8 as=32.76p ad=27.36p ps=183.6u pd=147u
xmp2 OUT GP DN2 VIN sg13_hv_pmos w=144u l=1u ng=8 as=32.76p ad=27.36p ps=183.6u pd=147u

* n mirror source resistors, 15 kohm
xrn1 DP1 VSS VSS rppd w=2u l=116u
xrn2 DP2 VSS VSS rppd w=2u l=116u

* n mirror
* gm/ID 21 at 2 I0, L 2u, tt; gm R 1.5
xmn1 GN GN DP1 VSS sg13_hv_nmos w=80u l=2u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u
xmn2 OUT GN DP2 VSS sg13_hv_nmos w=80u l=2u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u

* p diode bias, 2 I0
xmbn GP BN VSS VSS sg13_hv_nmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u

* n diode bias, 2 I0 less 4%
* Both diode currents come from BN sinks at nearly equal drain voltage, so a
* BN to BP ratio error in the bias cannot unbalance the output branch. BP is
* left unused for that reason. The 92u width places OUT's balance point near
* VIN - 1 V, where it would otherwise sit near VSS because the n mirror's
* output device has only about 45 dB of intrinsic gain.
xmbr PR BN VSS VSS sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xmpr PR PR VIN VIN sg13_hv_pmos w=48u l=2u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u
xmbp GN PR VIN VIN sg13_hv_pmos w=92u l=2u ng=8 as=20.93p ad=17.48p ps=118.6u pd=95.04u

* gate hold while SUN is low
xmhold OUT SUN VIN VIN sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends
