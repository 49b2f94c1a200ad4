* deliberate bench stub: an ideal regulator with known figures
* VOUT = VREF + {stub_offset} + VIN * {stub_supply_gain} - {stub_rout} * load current,
* clipped at VIN - {stub_drop}. It draws {stub_iq} from VIN. BN carries a unit NMOS
* gate voltage set by {stub_bias} through the unit diode xbias.xm1, and G sits at VSS.
* SUN follows VIN once VIN exceeds {stub_sun_vin}, and from 0.3 V to {stub_sun_glitch}. The gate drive's output device
* xea.xdrive.xmo carries {stub_drive}. The bump starts at {stub_bump_at} and the
* ripple at {stub_ripple_at}.

.subckt protrack VIN VSS VREF VOUT VSNS DVDD EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
* target and clip
bt T VSS v = min(v(VREF) + stub_offset + stub_supply_gain * v(VIN) + stub_bump_scale * v(BUMP) + v(BUMP2), v(VIN) - stub_drop)
rt T VSS 1g
* output through its resistance, sensed at VSNS for the loop stub only
eo OI VSS T VSS 1
ro OI VOUT {stub_rout + 1e-6}
* supply current
iq VIN VSS {stub_iq}
* bump waveform for overshoot and ripple cases
vb BUMP VSS pwl(0 0 {stub_bump_at} 0 {stub_bump_at+1u} 1 {stub_bump_at+10u} 0)
vr RIP VSS sin(0 1 1meg {stub_ripple_at})
br BUMP2 VSS v = v(RIP) * stub_ripple
rbump2 BUMP2 VSS 1g
* nets that the benches seed and probe
rbp BP VSS 1meg
bsun SUN VSS v = (v(VIN) > stub_sun_vin || (v(VIN) > 0.3 && v(VIN) < stub_sun_glitch)) ? v(VIN) : 0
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
* the bias unit diode, named as in pt_bias so the benches can read its current
ibn VIN BN {stub_bias}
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
* the drive's output device as a diode fed its current, named as in pt_drive
vs s 0 3
xmo sx sx s s sg13_hv_pmos w=40u l=0.5u ng=4 as=9.54p ad=6.84p ps=57.18u pd=38.28u
idr sx 0 {stub_drive}
* the drive's output node, which the step bench seeds
rdo do s 1meg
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
