* deliberate bench stub: a three-pole loop with known crossings
* gm 1 mS into 1 Mohm and 159.15 pF gives a 1 kHz pole and a 1 MHz integrator
* crossing; further poles sit at 1 MHz and 10 MHz, so the phase reaches -180 deg
* near 3.2 MHz.

.subckt protrack VIN VSS VREF VOUT VSNS DVDD EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
g1 VSS X VREF VSNS 1m
r1 X VSS 1meg
c1 X VSS 159.15p
e2 Y VSS X VSS 1
r2 Y Z 1k
c2 Z VSS 159.15p
e3 W VSS Z VSS 1
r3 W V 1k
c3 V VSS 15.915p
e4 VOUT VSS V VSS 1
* nets that the bench seeds and probes
rbp BP VSS 1meg
rsun SUN VSS 1meg
renh ENH VSS 1meg
renl ENL VSS 1meg
rg G VSS 1meg
xbias VIN VSS BN stub_bias_unit
xshift VSS stub_shift_nets
rtn0 T0 VSS 1meg
rtn1 T1 VSS 1meg
rtn2 T2 VSS 1meg
rtn3 T3 VSS 1meg
rtn4 T4 VSS 1meg
rtn5 T5 VSS 1meg
xpass VIN stub_pass
xea VIN stub_ea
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

.subckt stub_ea VIN
xdrive VIN stub_drive_cell
.ends stub_ea

.subckt stub_drive_cell VIN
* the gate drive's comparison node, which the bench seeds
rsx sx 0 1meg
* the drive's resting node, seeded by the benches
rdo DO 0 1meg
.ends stub_drive_cell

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
