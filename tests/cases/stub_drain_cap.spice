* deliberate bench stub: an input stage with known drain capacitances
* Each drain has its own capacitor to VSS, DN1 and DP1 a coupling capacitor to their
* twins, every drain a leak, and DN1 an inductor that stub_ldn1 can make dominant.

.subckt pt_cgm VIN VSS INP INN BN BP DN1 DN2 DP1 DP2
cdn1 DN1 VSS {stub_cdn1}
cdn2 DN2 VSS {stub_cdn2}
cdp1 DP1 VSS {stub_cdp1}
cdp2 DP2 VSS {stub_cdp2}
cn DN1 DN2 {stub_couple}
cp DP1 DP2 {stub_couple}
rdn1 DN1 VSS 1meg
rdn2 DN2 VSS 1meg
rdp1 DP1 VSS 1meg
rdp2 DP2 VSS 1meg
ldn1 DN1 VSS {stub_ldn1}
.ends pt_cgm

.subckt pt_gain VIN VSS BN BP SUN ENH DN1 DN2 DP1 DP2 OUT
r1 VIN DN1 1k
r2 VIN DN2 1k
r3 DP1 VSS 1k
r4 DP2 VSS 1k
r5 VIN VSS 100k
.ends pt_gain

.subckt pt_bias VIN VSS BN BP SUN ENH ENL
r1 VIN BN 100k
r2 BN VSS 100k
r3 VIN BP 100k
r4 BP VSS 100k
r5 VIN SUN 1k
.ends pt_bias
