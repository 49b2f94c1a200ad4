* deliberate bench stub: an ideal regulator with enable, trim code and temperature drift
* EN, DVDD and TRIM0 to TRIM5 read as high above half of {dvdd}. While the stub runs, VOUT is
* VREF plus {stub_offset}, {stub_lsb} per trim code, two jumps, {stub_ref_gain} of VREF and
* {stub_tc_cold} or {stub_tc_hot} per kelvin from 27 C, held below VREF + {stub_clamp} and
* VIN - {stub_drop}. EN turns it on after {stub_on_delay} with a time constant of {stub_on_tau},
* and off at once, VOUT falling to {stub_off_floor} with {stub_off_tau}.

* a smooth logic level, 1 mV wide, so that a supply's own current cannot toggle it
.func stub_high(x) {0.5 * (1 + tanh(x / 1m))}

.subckt protrack VIN VSS VREF VOUT VSNS DVDD EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
* enable logic, and the turn-on delay through a line
* EN counts only with DVDD present and VIN above {stub_uvlo}, except while DVDD sits between
* {stub_wake_low} and {stub_wake_high}, where the stub runs whatever EN says.
blogic LOGIC VSS v = max(stub_high(v(EN) - 0.5*dvdd) * stub_high(v(DVDD) - 0.5*dvdd) * stub_high(v(VIN) - stub_uvlo), stub_high(v(DVDD) - stub_wake_low) * stub_high(stub_wake_high - v(DVDD)))
tdelay LOGIC VSS LATE VSS z0=50 td={stub_on_delay}
rdelay LATE VSS 50
bon ON VSS v = min(max(v(LOGIC) * v(LATE), 0), 1)

* envelope from 0 (off) to 1 (running), first order in either direction
benv VSS ENV i = 1n * (v(ON) - v(ENV)) * (v(ON) / stub_on_tau + (1 - v(ON)) / stub_off_tau)
cenv ENV VSS 1n

* trim code in two's complement
bcode CODE VSS v = stub_high(v(TRIM0) - 0.5*dvdd) + 2*stub_high(v(TRIM1) - 0.5*dvdd) + 4*stub_high(v(TRIM2) - 0.5*dvdd) + 8*stub_high(v(TRIM3) - 0.5*dvdd) + 16*stub_high(v(TRIM4) - 0.5*dvdd) - 32*stub_high(v(TRIM5) - 0.5*dvdd)
rcode CODE VSS 1meg

* running error, then the output between the clamp, the clip and the off level
berr ERR VSS v = stub_offset + stub_lsb * v(CODE) + stub_jump * stub_high(v(CODE) - stub_jump_code + 0.5) + stub_jump2 * stub_high(v(CODE) - stub_jump2_code + 0.5) + stub_ref_gain * v(VREF) + stub_ref_bump * max(0, 1 - abs(v(VREF) - stub_ref_bump_at) / 0.1) + (temper < 27 ? stub_tc_cold : stub_tc_hot) * (temper - 27)
rerr ERR VSS 1meg
bt T VSS v = v(ENV) * max(min(v(VREF) + min(v(ERR), stub_clamp), v(VIN) - stub_drop), 0) + (1 - v(ENV)) * stub_off_floor + stub_bump * v(BUMP) + stub_bump2 * v(BUMP2)
rt T VSS 1g
eo OI VSS T VSS 1
ro OI VOUT 1e-6

* bumps on VOUT, on or off
vb BUMP VSS pwl(0 0 {stub_bump_at} 0 {stub_bump_at+1u} 1 {stub_bump_at+10u} 0)
vb2 BUMP2 VSS pwl(0 0 {stub_bump2_at} 0 {stub_bump2_at+1u} 1 {stub_bump2_at+10u} 0)

* supply currents by state, DVDD's only while DVDD is present
biq VIN VSS i = v(LOGIC) * stub_iq + (1 - v(LOGIC)) * stub_off_vin
bid DVDD VSS i = stub_high(v(DVDD) - 0.5*dvdd) * (v(LOGIC) * stub_iq_dvdd + (1 - v(LOGIC)) * stub_off_dvdd)

* gate, level-shifted enables and SUN; V_SG moves {stub_vsg_tc_cold} or {stub_vsg_tc_hot} a kelvin from 27 C
bg G VSS v = v(VIN) - v(ON) * (stub_vsg + (temper < 27 ? stub_vsg_tc_cold : stub_vsg_tc_hot) * (temper - 27)) - (1 - v(ON)) * stub_vsg_off
benh ENH VSS v = v(LOGIC) * v(VIN)
benl ENL VSS v = (1 - v(LOGIC)) * v(VIN)
bsun SUN VSS v = v(VIN) * max(v(LOGIC) * stub_high(v(VIN) - stub_sun_vin), stub_high(v(VIN) - 0.3) * stub_high(stub_sun_glitch - v(VIN)))

* failure switch: from {stub_abort_at}, or at code {stub_fail_code}, node X has no solution
vabort ABORT VSS pwl(0 0 {stub_abort_at} 0 {stub_abort_at+1n} 1)
rx X VSS 1
bx X VSS i = (v(ABORT) > 0.5 || abs(v(CODE) - stub_fail_code) < 0.5) ? 1 + v(X) * v(X) : v(X)

xbias VIN VSS BN LOGIC control_bias_unit
xshift VSS stub_shift_nets
rtn0 T0 VSS 1meg
rtn1 T1 VSS 1meg
rtn2 T2 VSS 1meg
rtn3 T3 VSS 1meg
rtn4 T4 VSS 1meg
rtn5 T5 VSS 1meg
xea VSS control_ea
.ends protrack

.subckt control_bias_unit VIN VSS BN LOGIC
* the bias unit diode, named as in pt_bias, fed {stub_bias} while enabled above {stub_bias_vin},
* changed by {stub_bias_tc_cold} or {stub_bias_tc_hot} a kelvin from 27 C
bbn VIN BN i = stub_bias * (1 + (temper < 27 ? stub_bias_tc_cold : stub_bias_tc_hot) * (temper - 27)) * v(LOGIC) * stub_high(v(VIN) - stub_bias_vin)
rbn BN VSS 1g
xm1 BN BN VSS VSS sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* the detector and SUN filter nets that the benches seed
rsunr SUNR VSS 1meg
rsunrb SUNRB VSS 1meg
rdet DET VSS 1meg
rdetb DETB VSS 1meg
rstart START VSS 1meg
.ends control_bias_unit

.subckt control_ea VSS
xdrive VSS control_drive_cell
.ends control_ea

.subckt control_drive_cell VSS
* the net that the benches seed in pt_drive
rsx sx VSS 1meg
* the drive's resting node, seeded by the benches
rdo DO 0 1meg
.ends control_drive_cell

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
