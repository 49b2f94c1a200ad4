* deliberate bench stub: an ideal regulator with known figures
* VOUT = VREF + {stub_offset} + VIN * {stub_supply_gain} - {stub_rout} * load current,
* clipped at VIN - {stub_drop}. It draws {stub_iq} from VIN. BN carries a unit NMOS
* gate voltage set by {stub_bias} through the unit diode xbias.xm1, and G sits at VSS.
* SUN follows VIN once VIN exceeds {stub_sun_vin}, and from 0.3 V to {stub_sun_glitch}. The gate drive's output device
* xea.xdrive.xmo carries {stub_drive}. The bump starts at {stub_bump_at} and the
* ripple at {stub_ripple_at}.

.subckt protrack VIN VSS VREF VOUT VSNS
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
rg G VSS 1meg
xbias VIN VSS BN stub_bias_unit
xpass VIN stub_pass
xea VIN stub_ea
.ends protrack

.subckt stub_bias_unit VIN VSS BN
* the bias unit diode, named as in pt_bias so the benches can read its current
ibn VIN BN {stub_bias}
xm1 BN BN VSS VSS sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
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
