* deliberate bench stub: a two-pole loop whose phase never reaches -180 deg
* gm 1 mS into 1 Mohm and 159.15 pF gives a 1 MHz integrator crossing, and a second
* pole at 1 MHz moves the crossing to 786 kHz with 51.8 deg of phase margin. The
* trim and drive cells are those of the three-pole stub.

.subckt protrack VIN VSS VREF VOUT VSNS DVDD EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
g1 VSS X VREF VSNS 1m
r1 X VSS 1meg
c1 X VSS 159.15p
e2 Y VSS X VSS 1
r2 Y Z 1k
c2 Z VSS 159.15p
e3 VOUT VSS Z VSS 1
* nets that the bench seeds and probes
rbp BP VSS 1meg
rsun SUN VSS 1meg
renh ENH VSS 1meg
renl ENL VSS 1meg
rg G VSS 1meg
xbias VIN VSS BN stub_bias_unit
xshift VSS stub_shift_nets
et0 T0 VSS TRIM0 VSS {vdd/dvdd}
et1 T1 VSS TRIM1 VSS {vdd/dvdd}
et2 T2 VSS TRIM2 VSS {vdd/dvdd}
et3 T3 VSS TRIM3 VSS {vdd/dvdd}
et4 T4 VSS TRIM4 VSS {vdd/dvdd}
et5 T5 VSS TRIM5 VSS {vdd/dvdd}
xpass VIN stub_pass
xea VIN VSS VSNS VREF T0 T1 T2 T3 T4 T5 stub_ea
.ends protrack

.subckt stub_bias_unit VIN VSS BN
* the bias unit diode, named as in pt_bias so the bench can read its current
ibn VIN BN 2.5u
xm1 BN BN VSS VSS sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* the detector and SUN filter nets that the benches seed
rsunr SUNR VSS 1meg
rsunrb SUNRB VSS 1meg
rdet DET VSS 1meg
rdetb DETB VSS 1meg
rstart START VSS 1meg
.ends stub_bias_unit

.subckt stub_pass VIN
* a pass device on its own supply, so the bench can read its gm
vs s 0 3
vg g 0 2
xmp d g s s sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
vd d 0 0
.ends stub_pass

.subckt stub_ea VIN VSS INP INN T0 T1 T2 T3 T4 T5
xdrive VIN VSS INP INN stub_drive_cell
xtrim VIN VSS T0 T1 T2 T3 T4 T5 stub_trim_cell
.ends stub_ea

.subckt stub_drive_cell VIN VSS INP INN
* the sense pair on one tail, so that its V_GS differ by exactly VSNS - VREF
* Buffers keep the pair's capacitance out of the stub's loop.
ep PB VSS INP VSS 1
en NB VSS INN VSS 1
xms1 VIN PB CST VSS sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xms2 VIN NB CST VSS sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
it CST VSS 5u
* the output device as a diode fed its current
vs s 0 3
xmo sx sx s s sg13_hv_pmos w=40u l=0.5u ng=4 as=9.54p ad=6.84p ps=57.18u pd=38.28u
idr sx 0 {stub_drive}
* the drive's resting node, seeded by the benches
rdo DO 0 1meg
.ends stub_drive_cell

.subckt stub_trim_cell VIN VSS T0 T1 T2 T3 T4 T5
* the bit inverters' NMOS devices, whose gates carry the latched bits
xi0n VIN T0 VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi1n VIN T1 VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi2n VIN T2 VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi3n VIN T3 VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi4n VIN T4 VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi5n VIN T5 VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends stub_trim_cell

.subckt stub_shift_nets VSS
* the level shifters' latch and detector nets that the benches seed
rready READY VSS 1meg
rhold HOLD VSS 1meg
rqen QEN VSS 1meg
rqenb QENB VSS 1meg
xdetect VSS stub_node_x
xlen VSS stub_node_inb
xdenh VSS stub_node_ab
xdenl VSS stub_node_ab
rq0 Q0 VSS 1meg
rqb0 QB0 VSS 1meg
xl0 VSS stub_node_inb
xd0 VSS stub_node_ab
rq1 Q1 VSS 1meg
rqb1 QB1 VSS 1meg
xl1 VSS stub_node_inb
xd1 VSS stub_node_ab
rq2 Q2 VSS 1meg
rqb2 QB2 VSS 1meg
xl2 VSS stub_node_inb
xd2 VSS stub_node_ab
rq3 Q3 VSS 1meg
rqb3 QB3 VSS 1meg
xl3 VSS stub_node_inb
xd3 VSS stub_node_ab
rq4 Q4 VSS 1meg
rqb4 QB4 VSS 1meg
xl4 VSS stub_node_inb
xd4 VSS stub_node_ab
rq5 Q5 VSS 1meg
rqb5 QB5 VSS 1meg
xl5 VSS stub_node_inb
xd5 VSS stub_node_ab
.ends stub_shift_nets

.subckt stub_node_x VSS
rx X VSS 1meg
.ends stub_node_x

.subckt stub_node_inb VSS
rinb INB VSS 1meg
.ends stub_node_inb

.subckt stub_node_ab VSS
rab AB VSS 1meg
.ends stub_node_ab
