* protrack pass device

.subckt pt_pass VIN G VOUT
* 40 fingers of 10u: 5 mA at VSD 0.17 V, VSG 2.1 V, ss 125 C
* L 0.5u, not minimum: VSG at 60 uA rises to 0.44 V at ff 125 C, above the gate's top swing
xmp VOUT G VIN VIN sg13_hv_pmos w=400u l=0.5u ng=40 as=94p ad=94p ps=430u pd=430u
.ends pt_pass
