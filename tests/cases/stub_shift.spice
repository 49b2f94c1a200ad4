* deliberate bench stub: level shifters and detector with known thresholds
* READY rises where DVDD passes {stub_det_on} and falls where it drops below {stub_det_off}.
* The block reads an input as high above {stub_en_read}, and the single latch is written
* above {stub_write}. ENH follows EN after {stub_delay_rise} and {stub_delay_fall}. A high
* output sits {stub_sag} of VIN below VIN, a low ENH or ENL at {stub_leak_en} of VIN and a
* low T at {stub_leak_trim} of VIN. VIN and DVDD each carry a set current in either EN state.

.subckt pt_shift VIN VSS DVDD EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 ENH ENL T0 T1 T2 T3 T4 T5
* detector with hysteresis from its own delayed output
* The edges are tanh steps 0.2 mV wide, so that the solver resolves the crossings.
* LAST lags READY by 1 us, far longer than a time step, so that the solver cannot
* jump to the other state of the loop within one step.
bready READY VSS v = v(VIN) * 0.5 * (1 + tanh((v(DVDD) - (v(LAST) > 0.5 * v(VIN) ? stub_det_off : stub_det_on)) / 0.2m))
rlast READY LAST 1meg
clast LAST VSS 1p

* enable with separate rise and fall delays
blogic LOGIC VSS v = (v(READY) > 0.5 * v(VIN) && v(EN) > stub_en_read) ? 1 : 0
trise LOGIC VSS LR VSS z0=50 td={stub_delay_rise}
rrise LR VSS 50
tfall LOGIC VSS LF VSS z0=50 td={stub_delay_fall}
rfall LF VSS 50
bon ON VSS v = (stub_delay_rise > stub_delay_fall) ? ((v(LR) > 0.5 && v(LF) > 0.5) ? 1 : 0) : ((v(LR) > 0.5 || v(LF) > 0.5) ? 1 : 0)
benh ENHI VSS v = v(VIN) * (v(ON) > 0.5 ? 1 - stub_sag : stub_leak_en)
benl ENLI VSS v = v(VIN) * (v(ON) > 0.5 ? stub_leak_en : 1 - stub_sag)
* outputs through 1 kohm, so that no ideal step meets a load capacitor
renh ENHI ENH 1k
renl ENLI ENL 1k

* trim bits
bt0 TI0 VSS v = v(VIN) * ((v(READY) > 0.5 * v(VIN) && v(TRIM0) > stub_en_read) ? 1 - stub_sag : stub_leak_trim)
bt1 TI1 VSS v = v(VIN) * ((v(READY) > 0.5 * v(VIN) && v(TRIM1) > stub_en_read) ? 1 - stub_sag : stub_leak_trim)
bt2 TI2 VSS v = v(VIN) * ((v(READY) > 0.5 * v(VIN) && v(TRIM2) > stub_en_read) ? 1 - stub_sag : stub_leak_trim)
bt3 TI3 VSS v = v(VIN) * ((v(READY) > 0.5 * v(VIN) && v(TRIM3) > stub_en_read) ? 1 - stub_sag : stub_leak_trim)
bt4 TI4 VSS v = v(VIN) * ((v(READY) > 0.5 * v(VIN) && v(TRIM4) > stub_en_read) ? 1 - stub_sag : stub_leak_trim)
bt5 TI5 VSS v = v(VIN) * ((v(READY) > 0.5 * v(VIN) && v(TRIM5) > stub_en_read) ? 1 - stub_sag : stub_leak_trim)

rt0 TI0 T0 1k
rt1 TI1 T1 1k
rt2 TI2 T2 1k
rt3 TI3 T3 1k
rt4 TI4 T4 1k
rt5 TI5 T5 1k

* supply currents by EN state
bivin VIN VSS i = v(ENH) > 0.5 * v(VIN) ? stub_iq_vin_high : stub_iq_vin_low
bidvdd DVDD VSS i = v(ENH) > 0.5 * v(VIN) ? stub_iq_dvdd_high : stub_iq_dvdd_low
.ends pt_shift

.subckt pt_shift_latch VIN VSS DVDD IN READY HOLD Q QB
bq Q VSS v = v(VIN) * ((v(READY) > 0.5 * v(VIN) && v(HOLD) < 0.5 * v(VIN)) ? 0.5 * (1 + tanh((v(IN) - stub_write) / 0.2m)) : 0)
bqb QB VSS v = v(VIN) - v(Q)
.ends pt_shift_latch

.subckt pt_shift_drive_en VIN VSS A Y
by YI VSS v = v(A) > 0.5 * v(VIN) ? v(VIN) : 0
ry YI Y 1k
.ends pt_shift_drive_en
