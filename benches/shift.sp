protrack level shifters and DVDD detector
.include cells/pt_shift.spice

* supply ramp for the first block: VIN from 1 us to 11 us with DVDD at 0 V, then a
* slow DVDD ramp to 1.32 V from 15 us to 55 us and back to 0 V at 95 us
vsup_ramp vin_ramp_source 0 pwl(0 0 1u 0 11u {vdd})
rsup_ramp vin_ramp_source vin_ramp 1
vdvdd_ramp dvdd_ramp_source 0 pwl(0 0 15u 0 55u 1.32 95u 0)
rdvdd_ramp dvdd_ramp_source dvdd_ramp 10

* first block: EN tied to DVDD, TRIM = 100101
ren_ramp dvdd_ramp en_ramp 500
rt0_ramp dvdd_ramp t0in_ramp 500
rt1_ramp 0 t1in_ramp 500
rt2_ramp dvdd_ramp t2in_ramp 500
rt3_ramp 0 t3in_ramp 500
rt4_ramp 0 t4in_ramp 500
rt5_ramp dvdd_ramp t5in_ramp 500
xramp vin_ramp 0 dvdd_ramp en_ramp t0in_ramp t1in_ramp t2in_ramp t3in_ramp t4in_ramp t5in_ramp
+ enh_ramp enl_ramp t0_ramp t1_ramp t2_ramp t3_ramp t4_ramp t5_ramp pt_shift
xcenh_ramp enh_ramp 0 cparasitic c=200f
xcenl_ramp enl_ramp 0 cparasitic c=200f
xct0_ramp t0_ramp 0 cparasitic c=50f
xct1_ramp t1_ramp 0 cparasitic c=50f
xct2_ramp t2_ramp 0 cparasitic c=50f
xct3_ramp t3_ramp 0 cparasitic c=50f
xct4_ramp t4_ramp 0 cparasitic c=50f
xct5_ramp t5_ramp 0 cparasitic c=50f

* one latch on the same supplies, input tied to DVDD
* HOLD clears it while VIN ramps and lets go at 13 us, before DVDD rises. READY stays high.
vhold hold_source 0 pwl(0 0 1u 0 11u {vdd} 13u {vdd} 13.002u 0)
rhold hold_source hold_latch 500
rready vin_ramp ready_latch 500
rin_latch dvdd_ramp in_latch 500
xlatch vin_ramp 0 dvdd_ramp in_latch ready_latch hold_latch q_latch qb_latch pt_shift_latch
xdq_latch vin_ramp 0 q_latch enh_latch pt_shift_drive_en
xdqb_latch vin_ramp 0 qb_latch enl_latch pt_shift_drive_en
xcq_latch enh_latch 0 cparasitic c=200f
xcqb_latch enl_latch 0 cparasitic c=200f

* second block: VIN ramp from 1 us to 11 us with DVDD = dvdd, TRIM = 100101, and EN
* high from the start, low from 30 us to 60 us, high again after
vsup_run vin_run_source 0 pwl(0 0 1u 0 11u {vdd})
rsup_run vin_run_source vin_run 1
vdvdd_run dvdd_run_source 0 {dvdd}
rdvdd_run dvdd_run_source dvdd_run 10
ven_run en_run_source 0 pulse({dvdd} 0 30u 1n 1n 30u 200u)
ren_run en_run_source en_run 500
rt0_run dvdd_run t0in_run 500
rt1_run 0 t1in_run 500
rt2_run dvdd_run t2in_run 500
rt3_run 0 t3in_run 500
rt4_run 0 t4in_run 500
rt5_run dvdd_run t5in_run 500
xrun vin_run 0 dvdd_run en_run t0in_run t1in_run t2in_run t3in_run t4in_run t5in_run
+ enh_run enl_run t0_run t1_run t2_run t3_run t4_run t5_run pt_shift
xcenh_run enh_run 0 cparasitic c=200f
xcenl_run enl_run 0 cparasitic c=200f
xct0_run t0_run 0 cparasitic c=50f
xct1_run t1_run 0 cparasitic c=50f
xct2_run t2_run 0 cparasitic c=50f
xct3_run t3_run 0 cparasitic c=50f
xct4_run t4_run 0 cparasitic c=50f
xct5_run t5_run 0 cparasitic c=50f

.control
tran 100n 95u

* highest ENH or T while VIN ramps with DVDD at 0 V, and ENL after the ramp
let off_outputs = vector(7)
meas tran off_enh max v(enh_ramp) from=0 to=14u
meas tran off_t0 max v(t0_ramp) from=0 to=14u
meas tran off_t1 max v(t1_ramp) from=0 to=14u
meas tran off_t2 max v(t2_ramp) from=0 to=14u
meas tran off_t3 max v(t3_ramp) from=0 to=14u
meas tran off_t4 max v(t4_ramp) from=0 to=14u
meas tran off_t5 max v(t5_ramp) from=0 to=14u
meas tran off_enl avg v(enl_ramp) from=12u to=14u
meas tran off_vin avg v(vin_ramp) from=12u to=14u
let off_outputs[0] = off_enh
let off_outputs[1] = off_t0
let off_outputs[2] = off_t1
let off_outputs[3] = off_t2
let off_outputs[4] = off_t3
let off_outputs[5] = off_t4
let off_outputs[6] = off_t5
let off_peak_mv = 1000*vecmax(off_outputs)
let off_enl_mv = 1000*abs(off_vin - off_enl)
print off_peak_mv
print off_enl_mv

* detector thresholds and the EN read on the slow DVDD ramp
let ready_mid = v(xramp.ready) - v(vin_ramp)/2
let enh_mid = v(enh_ramp) - v(vin_ramp)/2
meas tran det_on find v(dvdd_ramp) when ready_mid=0 rise=1 td=14u
meas tran det_off find v(dvdd_ramp) when ready_mid=0 fall=1 td=14u
meas tran en_on find v(dvdd_ramp) when enh_mid=0 rise=1 td=14u

* write point of the single latch
let q_mid = v(q_latch) - v(vin_ramp)/2
meas tran write find v(dvdd_ramp) when q_mid=0 rise=1 td=14u

let det_on_mv = 1000*det_on
let det_off_mv = 1000*det_off
let hyst_mv = det_on_mv - det_off_mv
let en_on_mv = 1000*en_on
let write_mv = 1000*write
let write_margin_mv = det_on_mv - write_mv
print det_on_mv
print det_off_mv
print hyst_mv
print en_on_mv
print write_mv
print write_margin_mv

* outputs after the VIN ramp with DVDD present: ENH, T0, T2 and T5 high
let up_high = vector(4)
let up_low = vector(4)
meas tran up_vin avg v(vin_run) from=25u to=29u
meas tran up_enh avg v(enh_run) from=25u to=29u
meas tran up_t0 avg v(t0_run) from=25u to=29u
meas tran up_t2 avg v(t2_run) from=25u to=29u
meas tran up_t5 avg v(t5_run) from=25u to=29u
meas tran up_enl avg v(enl_run) from=25u to=29u
meas tran up_t1 avg v(t1_run) from=25u to=29u
meas tran up_t3 avg v(t3_run) from=25u to=29u
meas tran up_t4 avg v(t4_run) from=25u to=29u
let up_high[0] = up_vin - up_enh
let up_high[1] = up_vin - up_t0
let up_high[2] = up_vin - up_t2
let up_high[3] = up_vin - up_t5
let up_low[0] = up_enl
let up_low[1] = up_t1
let up_low[2] = up_t3
let up_low[3] = up_t4
let up_err_mv = 1000*vecmax(abs(up_high))
if vecmax(abs(up_low)) > vecmax(abs(up_high))
  let up_err_mv = 1000*vecmax(abs(up_low))
end
print up_err_mv

* EN edge to ENH at half of VIN
let en_run_mid = v(en_run) - v(dvdd_run)/2
let enh_run_mid = v(enh_run) - v(vin_run)/2
meas tran delay_fall trig en_run_mid val=0 fall=1 targ enh_run_mid val=0 fall=1 td=30u
meas tran delay_rise trig en_run_mid val=0 rise=1 targ enh_run_mid val=0 rise=1 td=60u
let delay_rise_ns = 1e9*delay_rise
let delay_fall_ns = 1e9*delay_fall
let delay_ns = delay_rise_ns
if delay_fall_ns > delay_rise_ns
  let delay_ns = delay_fall_ns
end
print delay_rise_ns
print delay_fall_ns
print delay_ns

* static currents late in each EN state
meas tran ivin_low avg i(vsup_run) from=50u to=59u
meas tran ivin_high avg i(vsup_run) from=85u to=94u
meas tran idvdd_low avg i(vdvdd_run) from=50u to=59u
meas tran idvdd_high avg i(vdvdd_run) from=85u to=94u
let iq_vin_high_na = -1e9*ivin_high
let iq_vin_low_na = -1e9*ivin_low
let iq_dvdd_high_na = -1e9*idvdd_high
let iq_dvdd_low_na = -1e9*idvdd_low
let iq_vin_na = iq_vin_high_na
if iq_vin_low_na > iq_vin_high_na
  let iq_vin_na = iq_vin_low_na
end
let iq_dvdd_na = iq_dvdd_high_na
if iq_dvdd_low_na > iq_dvdd_high_na
  let iq_dvdd_na = iq_dvdd_low_na
end
print iq_vin_high_na
print iq_vin_low_na
print iq_dvdd_high_na
print iq_dvdd_low_na
print iq_vin_na
print iq_dvdd_na
.endc
.end
