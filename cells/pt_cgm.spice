* protrack constant-gm input stage

.subckt pt_cgm VIN VSS INP INN BN BP DN1 DN2 DP1 DP2

* n pair
* 0.7 I0 each at mid-range, gm/ID 11.6 at L 6u, tt; 72 um2 a device for offset
xmn1 DN1 INP CSN VSS sg13_hv_nmos w=12u l=6u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xmn2 DN2 INN CSN VSS sg13_hv_nmos w=12u l=6u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* n tail, 4 I0
* gm/ID 16 at L 2u, tt; the bias unit fixes its Vdsat near 0.12 V
xmtn CSN BN VSS VSS sg13_hv_nmos w=64u l=2u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u

* p pair, well on its common source
* 0.7 I0 each at mid-range, gm/ID 11.7 at L 2u, tt; beta matched to the n pair
xmp1 DP1 INP CSP CSP sg13_hv_pmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xmp2 DP2 INN CSP CSP sg13_hv_pmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* p tail, 4 I0
* gm/ID 16 at L 2u, tt
xmtp CSP BP VIN VIN sg13_hv_pmos w=192u l=2u ng=16 as=40.08p ad=36.48p ps=222.7u pd=198.1u

* minimum-current selector
* Each device is 2x a pair device, not the published 3x. Here gm grows as
* ID^0.62 at this inversion level, so 3x left the rails 20% above mid-range.
xmsp1 SEL INP CSP CSP sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xmsp2 SEL INN CSP CSP sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xmsn1 SEL INP CSN VSS sg13_hv_nmos w=24u l=6u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xmsn2 SEL INN CSN VSS sg13_hv_nmos w=24u l=6u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

.ends
