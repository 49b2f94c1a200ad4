* deliberate bench stub: an input stage with a known total gm
* Each pair's drain currents split gm_n and gm_p times the input difference;
* gm_p grows linearly with the common mode by stub_gm_slope per volt.

.subckt pt_cgm VIN VSS INP INN BN BP DN1 DN2 DP1 DP2
* n pair: DN1 sinks more when INP rises
gn1 DN1 VSS INP INN {stub_gm_n / 2}
gn2 DN2 VSS INN INP {stub_gm_n / 2}
* p pair: DP1 sources less when INP rises
bp1 VSS DP1 i = -(stub_gm_p + stub_gm_slope * (v(INP) + v(INN)) / 2) / 2 * (v(INP) - v(INN))
bp2 VSS DP2 i = (stub_gm_p + stub_gm_slope * (v(INP) + v(INN)) / 2) / 2 * (v(INP) - v(INN))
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
