* protrack level shifters and DVDD detector

* one bit: 1.2 V input inverter and VIN latch
* Q follows IN while READY is high. HOLD clears Q, and READY, its complement, cuts
* the write path of QB at the same time, so that holding never fights a write.
.subckt pt_shift_latch VIN VSS DVDD IN READY HOLD Q QB

* input inverter on DVDD
* L 0.5u: the 0.13u pair left the whole regulator's operating point at NaN at ff, -40 C.
xip INB IN DVDD DVDD sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ sees DVDD at most
xin INB IN VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* pull-downs
* xns sits below xn1, so that NS rests at VSS through xns while IN is low; above it,
* NS rested on xn1's leakage, and Newton could throw it to NaN.
xn1 QB IN NS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ W/L 133 times the PMOS: written at 0.48 to 0.74 V of DVDD
xns NS READY VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ gate at VIN, adds little to xn1
xn2 Q INB VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xh Q HOLD VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ wins over the latch while VIN is still below 0.5 V

* cross-coupled pull-ups
xp1 QB Q VIN VIN sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak, so that a low DVDD writes it
xp2 Q QB VIN VIN sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* estimated wire loads
xw1 Q VSS cparasitic c=2f
xw2 QB VSS cparasitic c=2f
xw3 INB VSS cparasitic c=2f
xw4 NS VSS cparasitic c=1f
.ends pt_shift_latch

* DVDD-present detector
* xnd against xpl is a copy of the latch's write leg with a pull-down 5 times weaker
* for its pull-up (W/L ratio 25 against 133), so READY rises at least 90 mV above the
* write point and follows it over process, temperature and VIN. Once READY is high,
* xnh doubles the pull-down, which gives 80 to 120 mV of hysteresis.
.subckt pt_shift_detect VIN VSS DVDD READY HOLD

* replica write leg
xpl X VSS VIN VIN sg13_hv_pmos w=0.3u l=100u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 0.3 uA at 3.3 V, tt: the block's only static current
xnd X DVDD VSS VSS sg13_hv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ sets the threshold

* ramp coupling
* As VIN ramps up, xpl's long channel draws its charge from X and would hold X low
* long enough to release the latches with DVDD absent (ENH reached 1.4 V at tt).
* xcx makes X follow VIN instead, and xch lifts HOLD with VIN before the inverters
* work. xcx also slows X near the threshold: on a DVDD ramp of 33 mV/us, READY
* rises 14 to 26 mV higher and falls 30 to 50 mV lower than at DC.
xcx VIN X cap_cmim w=6u l=6u $ 54 fF, against 71 fF from xpl's gate to X
xch VIN HOLD cap_cmim w=6u l=6u $ 54 fF, so HOLD follows VIN before inv2 works

* hysteresis
xnh X DVDD XH VSS sg13_hv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ equal to xnd
xnhs XH READY VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* inv1 and inv2: READY and HOLD
xi1p READY X VIN VIN sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi1n READY X VSS VSS sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi2p HOLD READY VIN VIN sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi2n HOLD READY VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* estimated wire loads
xw1 X VSS cparasitic c=2f
xw2 XH VSS cparasitic c=1f
.ends pt_shift_detect

* output drivers
.subckt pt_shift_drive_en VIN VSS A Y
xap AB A VIN VIN sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small: A is a weak latch node
xan AB A VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xyp Y AB VIN VIN sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 200 fF of gates
xyn Y AB VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xw1 AB VSS cparasitic c=2f
.ends pt_shift_drive_en

.subckt pt_shift_drive_trim VIN VSS A Y
xap AB A VIN VIN sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xan AB A VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xyp Y AB VIN VIN sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 50 fF of DAC switch gates
xyn Y AB VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xw1 AB VSS cparasitic c=2f
.ends pt_shift_drive_trim

.subckt pt_shift VIN VSS DVDD EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 ENH ENL T0 T1 T2 T3 T4 T5
xdetect VIN VSS DVDD READY HOLD pt_shift_detect

* enable
xlen VIN VSS DVDD EN READY HOLD QEN QENB pt_shift_latch
xdenh VIN VSS QEN ENH pt_shift_drive_en
xdenl VIN VSS QENB ENL pt_shift_drive_en

* trim bits
xl0 VIN VSS DVDD TRIM0 READY HOLD Q0 QB0 pt_shift_latch
xl1 VIN VSS DVDD TRIM1 READY HOLD Q1 QB1 pt_shift_latch
xl2 VIN VSS DVDD TRIM2 READY HOLD Q2 QB2 pt_shift_latch
xl3 VIN VSS DVDD TRIM3 READY HOLD Q3 QB3 pt_shift_latch
xl4 VIN VSS DVDD TRIM4 READY HOLD Q4 QB4 pt_shift_latch
xl5 VIN VSS DVDD TRIM5 READY HOLD Q5 QB5 pt_shift_latch
xd0 VIN VSS Q0 T0 pt_shift_drive_trim
xd1 VIN VSS Q1 T1 pt_shift_drive_trim
xd2 VIN VSS Q2 T2 pt_shift_drive_trim
xd3 VIN VSS Q3 T3 pt_shift_drive_trim
xd4 VIN VSS Q4 T4 pt_shift_drive_trim
xd5 VIN VSS Q5 T5 pt_shift_drive_trim

* estimated wire loads
* READY and HOLD run past all seven latches.
xw1 READY VSS cparasitic c=15f
xw2 HOLD VSS cparasitic c=15f
.ends pt_shift
