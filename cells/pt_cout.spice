* protrack output capacitor

.subckt pt_cout VOUT VSS
* 20 MIM plates of 70u x 71.5u: 150 pF at 1.5 fF/um2, 0.1 mm2
xc1 VOUT VSS cap_cmim w=70u l=71.5u
xc2 VOUT VSS cap_cmim w=70u l=71.5u
xc3 VOUT VSS cap_cmim w=70u l=71.5u
xc4 VOUT VSS cap_cmim w=70u l=71.5u
xc5 VOUT VSS cap_cmim w=70u l=71.5u
xc6 VOUT VSS cap_cmim w=70u l=71.5u
xc7 VOUT VSS cap_cmim w=70u l=71.5u
xc8 VOUT VSS cap_cmim w=70u l=71.5u
xc9 VOUT VSS cap_cmim w=70u l=71.5u
xc10 VOUT VSS cap_cmim w=70u l=71.5u
xc11 VOUT VSS cap_cmim w=70u l=71.5u
xc12 VOUT VSS cap_cmim w=70u l=71.5u
xc13 VOUT VSS cap_cmim w=70u l=71.5u
xc14 VOUT VSS cap_cmim w=70u l=71.5u
xc15 VOUT VSS cap_cmim w=70u l=71.5u
xc16 VOUT VSS cap_cmim w=70u l=71.5u
xc17 VOUT VSS cap_cmim w=70u l=71.5u
xc18 VOUT VSS cap_cmim w=70u l=71.5u
xc19 VOUT VSS cap_cmim w=70u l=71.5u
xc20 VOUT VSS cap_cmim w=70u l=71.5u
.ends pt_cout
