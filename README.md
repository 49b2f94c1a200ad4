# protrack

protrack is a tracking low-dropout regulator for a microcontroller's analog
supply domain on IHP SG13G2. VOUT follows an external reference VREF from
0.4 V up to VIN - 0.4 V, with VIN from 2.4 V to 3.6 V, loads from 0 to 5 mA
and temperatures from -40 C to 125 C. Its error amplifier carries the
Prodanov-Green constant-gm rail-to-rail input stage, built here on the kit's
sg13_hv devices, so the loop's crossover stays fixed over the whole
reference range. The microcontroller switches it on and off (EN) and trims
its offset (TRIM[5:0]) from its own 1.2 V core domain (DVDD).

```
    DVDD, EN, TRIM[5:0]
          │
     ┌────┴─────┐  ENH, ENL: shutdown of pt_bias, pt_gain, pt_load
     │ pt_shift ├──────────────────────────┐
     │ DVDD det.│  T0..T5                  │
     └────┬─────┘─────────┐                │
          │               ▼                ▼
    VIN ──┼──┬───────────────────────────────────────────┬────────
          │  │            │ pt_ea                        │ source
     ┌────┴──┴─┐ BN, BP   │ ┌────────┐ DN1 DN2 ┌─────────┐│
     │ pt_bias │─────────►│ │ pt_cgm │ DP1 DP2 │ pt_gain ││ G  ┌─────────┐
     │ start-up│ SUN      │ │        │────┬───►│ G holds ├┴──┬►│ pt_pass │
     └────┬────┘─────────►│ │ INP    │    │    └─────────┘   │ └────┬────┘
          │        VSNS ──┼►│ INN    │ ┌──┴──────┐ ┌────────┐│      │ drain
          │        VREF ──┼►└────────┘ │ pt_trim │ │pt_drive├┘      ├──── VOUT
          │               │            └─────────┘ └────────┘ pt_cout ──┤
          │               │  DN2, DP2 ── Cc ── VOUT           pt_load ──┘
    VSS ──┴───────────────┴─────────────────────────────────────────────
```

| pin | direction | range | function |
|---|---|---|---|
| VIN | supply | 2.4 V to 3.6 V | input rail, the pass device's source |
| VSS | supply | 0 V | ground |
| VREF | input | 0.4 V to VIN - 0.4 V | reference, a MOS gate |
| VOUT | output | VREF, 0 to 5 mA | regulated output, the pass device's drain |
| VSNS | input | VOUT | sense input, tied to VOUT at the load |
| DVDD | supply | 0 V, or 1.08 V to 1.32 V | supply of the control inputs, the 1.2 V core domain; it draws only leakage |
| EN | input, DVDD domain | 0 V or DVDD | high: regulate; low: shut down |
| TRIM[5:0] | input, DVDD domain | 0 V or DVDD | offset trim, two's complement; code 0 leaves the offset untrimmed |

## Results

From `.ci/run` on a fresh clone of commit 505f538 with an empty HOME (the CI
run of this issue; `signoff run signoff/protrack.toml` ended SIGNOFF OPEN,
with the open rows of `signoff/pending`). Each figure is the worst over the
five corners of the specification (tt 3.3 V 27 C; ss at 2.4 V, -40 C and
125 C; ff at 3.6 V, -40 C and 125 C), simulated with the input stage
extracted from its layout and the other blocks as schematic. Tracking rows
are mean + 3 sigma of 30 mismatch samples.

| row | limit | worst | where | margin | status |
|---|---|---|---|---|---|
| gm flatness (gm_flat) | <= 15 % | 10.02 % | ff_hot, 3.6 V | 4.98 % | met |
| gm flatness, stretch | <= 8 % | 10.02 % | ff_hot, 3.6 V | -2.02 % | missed (stretch) |
| phase margin, 0 to 5 mA | >= 45 deg | 62.42 deg | ff_hot, 0 mA, VREF = VIN - 0.4 V | 17.4 deg | met |
| dropout at 5 mA | <= 300 mV | 151.4 mV | ss_hot, 2.4 V | 148.6 mV | met |
| tracking, 0 to 5 mA, whole range | -15 to 15 mV | 8.66 mV | ff_hot, VREF = VIN - 0.4 V | 6.34 mV | open: 8 of 750 runs found no operating point |
| quiescent current | <= 120 uA | 102.4 uA | tt | 17.6 uA | met |
| load step undershoot, 0.1 to 5 mA in 1 us | <= 200 mV | 39.06 mV | ss_hot, VREF = VIN - 0.4 V | 160.9 mV | met |
| PSRR at 10 kHz | >= 40 dB | 45.73 dB | ss_hot, VREF 0.4 V | 5.73 dB | met |
| PSRR at 1 MHz, stretch | >= 25 dB | 9.40 dB | ss_hot, VREF 0.4 V | -15.6 dB | missed (stretch) |
| start-up: bias current | >= 0.5 uA | 1.98 uA | ss_cold | 1.48 uA | met |
| start-up: settled error | -15 to 15 mV | 2.27 mV | ff_hot, VREF = VIN - 0.4 V | 12.7 mV | met |
| start-up: overshoot | <= 100 mV | 20.0 mV | ff_cold, VREF 0.4 V | 80.0 mV | met |
| function at tt | <= 15 mV | 3.02 mV | tt | 11.98 mV | met |
| function, every corner | <= 15 mV | 3.95 mV | ss_hot | 11.05 mV | met |
| model agreement | <= 3 mV | 0.047 mV | ff_hot | 2.95 mV | met |
| trimmed tracking, 1 mA, whole range (own) | <= 5 mV | 2.83 mV | ff_hot | 2.17 mV | open: 1 of 150 runs found no operating point |
| shutdown current, VIN and DVDD (own) | <= 1 uA at tt, <= 5 uA | 0.307 uA (tt), 0.537 uA | tt; ff_hot | 0.69 uA | met |

The untrimmed tracking error is 8.66 mV at its worst; with the code that a
binary search on TRIM finds at mid-range it falls to 2.83 mV over the whole
reference range. The open rows lose a few runs to operating points that
ngspice does not find (every node ends at NaN); the figures above are the
worst of the runs that converged, and the section *Not met* lists every open
row.

### Modes

Every figure of this section and the next three comes from the same CI run
of commit 505f538 unless it names another run.

| mode | condition | current | output |
|---|---|---|---|
| regulate | EN high, DVDD present, VIN >= 2.4 V | 102.4 uA at tt, no load (68.7 to 147 uA over the corners, commit 1bc1319) | VOUT at VREF |
| shutdown | EN low | 0.307 uA at tt, 0.116 to 0.537 uA over the corners (VIN and DVDD together) | G at VIN, VOUT discharged through 10 kohm below 50 mV within 11.4 us |
| DVDD absent | DVDD below the detector's threshold, whatever EN and TRIM | 0.30 uA at tt, at most 0.51 uA | as shutdown; VOUT below 6.5 mV |

The shutdown and DVDD rows come from the shutdown and dvdd benches of the
same CI run; the discharge time is with 100 pF at VREF = VIN - 0.4 V.

### Trim

TRIM[5:0] is two's complement. Code 0 injects nothing, and each step raises
VOUT by one LSB: 0.71 mV at tt, 0.52 mV (ss_cold) to 0.97 mV (ff_hot), every
one of the 63 steps positive (smallest step 0.059 mV at tt). The range is
-16.7 mV to +15.6 mV at its narrowest (ss_cold), -22.7 mV to +19.2 mV at tt
(trimstep bench). A part trimmed at 27 C moves by at most 2.41 mV (mean +
3 sigma, 29 of 30 samples) at -40 C or 125 C.

| code | TRIM[5:0] | nominal step at tt |
|---|---|---|
| -32 | 100000 | -22.7 mV |
| -8 | 111000 | -5.6 mV |
| -1 | 111111 | -0.7 mV |
| 0 | 000000 | 0 |
| +1 | 000001 | +0.7 mV |
| +8 | 001000 | +5.6 mV |
| +31 | 011111 | +19.2 mV |

Trim at mid-range (VREF = VIN / 2), 1 mA, by a binary search on the code for
the smallest |VOUT - VREF| at VSNS; the same code holds over the whole range.

### Power-up orders

Every order of VIN, DVDD and EN is safe. While DVDD is absent or below the
DVDD detector's threshold (0.73 V to 0.87 V at the five corners, up to
0.96 V with VIN at 3.6 V on the slow process at -40 C, and lower with VIN at
2.4 V on the fast process at 125 C, always above every latch's write point;
shift bench, the crossings from the crossings run of commit 2acaed8), the level
shifters hold EN low and TRIM at 0 and the regulator is shut down
(dvdd bench: VIN present, DVDD at 0 V or ramping in 10 us with EN low and
TRIM at -32). With EN rising at full VIN, EN rising while VIN ramps, or EN
tied to DVDD, VOUT settles within the tracking limit of VREF in at most
16.9 us (ss_hot, EN tied high, counted from the start of a 10 us VIN ramp;
4.5 to 10.3 us after EN rises at full VIN), with an overshoot of at most
20.0 mV (enable bench). SUN, the bias's running signal, stays below 120 mV while the bias
carries under 0.5 uA on a 1 ms VIN ramp (slowstart bench, ss_cold).

### Using it

VSNS must be tied to VOUT at the load. The regulator works at unity gain
and holds the voltage at VSNS equal to VREF. The external load capacitance on
VOUT must not exceed 100 pF, and VOUT must not be driven back into the
regulator: above about 200 pF, or with current pushed into VOUT at no load,
the phase margin falls below 45 deg. The 150 pF output capacitor is on chip.
VREF may slew at up to 0.05 V/us, where VOUT lags it by at most 7.5 mV.
From about 0.2 V/us the lag reaches the gate drive's dead band, and VOUT
oscillates while VREF falls.

## Cells

The circuit is hand-written SPICE, one block a file in `cells/`, on the
kit's sg13_hv devices, rppd resistors and MIM capacitors. Devices are sized
from the gm/ID tables that `tools/gmid/gmid.py` builds from ngspice sweeps.

| cell | function |
|---|---|
| `pt_bias` | beta-multiplier reference on rppd, I0 = 2.5 uA at tt, with start-up and the SUN signal, which rises once the bias runs and VIN exceeds about 1.7 V |
| `pt_cgm` | constant-gm input stage: n and p pairs, four-transistor minimum-current selector at twice a pair device's aspect, 4 I0 tails; drawn by `layout/pt_cgm.py` and extracted |
| `pt_gain` | MOS-R mirror gain stage with rppd source resistors, driving the pass gate; its n mirror's output is cascoded, and while SUN is low the cascode is off and a hold device keeps the gate at VIN |
| `pt_drive` | gate drive out of dropout: a sense n pair on VSNS and VREF, compared 1:1, whose excess current beyond the current that pt_trim sinks from its reference side (the dead band, which moves with the trim code) is mirrored 25 times into the gate, up to about 100 uA, through a diode that lets it fade before the pass turns off |
| `pt_ea` | level: input stage, gain stage, gate drive, current-buffer compensation (1.84 pF MIM from VOUT to each output mirror source, DN2 and DP2) |
| `pt_pass` | PMOS pass device, 400u/0.5u in 40 fingers |
| `pt_cout` | 150 pF MIM output capacitor, 0.1 mm2 |
| `pt_load` | cascoded minimum load of 24 bias units, 58 uA at tt; its cascode leg is off in shutdown, when a 10 kohm rppd discharges VOUT |
| `pt_shift` | one level shifter a bit from DVDD to VIN, with no static current, and the DVDD detector that holds every latch safe while DVDD is absent |
| `pt_trim` | offset trim DAC: 63 NMOS units on BN, TRIM[4:0] binary into DN2, TRIM[5] 32 units into DN1; 63 more units into the gate drive's reference side, TRIM[4:0] binary and 32 while TRIM[5] is low, so that its dead band follows the code; an off bit's current is steered to VIN, so the block draws the same current at every code |
| `protrack` | top level |

The selector is twice, not three times, a pair device's aspect, because the
kit's hv devices at gm/ID 8 to 14 have a gm that grows as ID^0.62 rather than
as its square root. The gain stage feeds both mirror diodes from NMOS sinks on
BN, so that a BN to BP ratio error cannot unbalance its output; BP feeds only
the gate leg of the n mirror's output cascode. The compensation capacitors feed the gain stage's
output mirror devices at their sources, which pass the capacitor current to
the gate as common-gate buffers. The crossover then stays between 1.0 and
2.2 MHz over every load, reference and corner, where the Miller capacitor of
the first version let it move from 0.68 MHz to 10.5 MHz with the pass
current.

Quiescent current at tt from VIN, block by block (regulate, no load,
102.4 uA in all): pt_shift 0.30 uA, pt_bias 5.50 uA, pt_ea 38.0 uA (the
trim DAC's 1.43 uA and the gate drive's 5 uA included), pt_load's own VIN
leg 0.30 uA, and the pass 58.3 uA, which the minimum load sinks from VOUT
(operating point of the iq bench at tt from the CI run of commit c4cfc07,
rerun by hand with a 0 V source in each block's VIN). DVDD draws 1.09 nA at tt
(shift bench).

![pt_cgm layout](doc/img/pt_cgm_layout.png)

The input stage is drawn as the figure shows: each pair shares one row with
its selector devices, common-centroid, and each row is two PCells that end in
dummies on their own drains, so both halves of a pair have the same
neighbours. The drain buses run CSN, DN1, SEL, DN2 with the selector's straps
over both drains, so each pair's two drains carry the same extracted
capacitance within 1.7 %. The p row sits in an n-well tied to CSP, the p tail
in its own n-well on VIN, and a substrate tie ring surrounds the n rows. It
is 109.7 um by 51.1 um.

## All rows

Every row of `signoff/protrack.toml` in the same CI run (commit 505f538),
the worst over the five corners, written by `make row-table`; rows marked
"own" are the project's. An open row shows the runs that gave no value; the
worst figure of its other runs is in *Not met* and in `signoff/pending`. The
bench that makes each figure is named in its figure (bench.figure). The
stretch rows are not in the sign-off's row list: gm within 8 % (10.02 %,
ff_hot), PSRR at 1 MHz (9.40 dB, ss_hot) and the trimmed tracking within
3 mV (2.83 mV in 149 of 150 runs).

| row | figure | limit | worst | where | status |
|---|---|---|---|---|---|
| gm_flat | gm.dev_pct | <= 15 % | 10.02 % | ff_hot vdd=3.6 | met |
| phase_margin | loop.pm_deg | >= 45 deg | 62.42 deg | ff_hot iload=0 refpos=1 | met |
| dropout | dropout.dropout_mv | <= 300 mV | 151.4 mV | ss_hot vdd=2.4 | met |
| tracking | track.err_mv | -15 to 15 mV | - | 8 of 750 runs gave no value: at tt refpos=0 sample 6 | open |
| quiescent | iq.iq_ua | <= 120 uA | 102.4 uA | tt | met |
| undershoot | step.undershoot_mv | <= 200 mV | 39.06 mV | ss_hot refpos=1 | met |
| psrr_10k | psrr.psrr_10k_db | >= 40 dB | 45.73 dB | ss_hot refpos=0 | met |
| startup_bias | start.bias_ua | >= 0.5 uA | 1.98 uA | ss_cold refpos=1 | met |
| startup_settle | start.settle_mv | -15 to 15 mV | 2.268 mV | ff_hot refpos=1 | met |
| startup_overshoot | start.overshoot_mv | <= 100 mV | 20 mV | ff_cold refpos=0 | met |
| function_typical | func.err_mv | <= 15 mV | 3.022 mV | tt | met |
| function | func.err_mv | <= 15 mV | 3.949 mV | ss_hot | met |
| model_agreement | model.agree_mv | <= 3 mV | 0.0466 mV | ff_hot | met |
| release_ripple (own) | step.ripple_mv | <= 1 mV | 1.602e-05 mV | ss_cold refpos=0 | met |
| startup_settle_noload (own) | start.settle_mv | -15 to 15 mV | 3.12 mV | ff_hot loaded=0 refpos=1 | met |
| startup_overshoot_noload (own) | start.overshoot_mv | <= 100 mV | 21.56 mV | ff_cold loaded=0 refpos=1 | met |
| phase_margin_cload (own) | loop.pm_deg | >= 45 deg | 50.9 deg | ff_hot cload=1e-10 iload=0 refpos=1 | met |
| undershoot_cload (own) | step.undershoot_mv | <= 200 mV | 42.1 mV | ss_hot cload=1e-10 refpos=1 | met |
| startup_overshoot_cload (own) | start.overshoot_mv | <= 100 mV | 21.05 mV | ff_cold cload=1e-10 refpos=1 | met |
| gain_margin (own) | loop.gain_margin_db | >= 10 dB | 13.12 dB | ss_cold iload=0.005 refpos=0 | met |
| gain_margin_cload (own) | loop.gain_margin_db | >= 10 dB | 13.66 dB | ss_cold cload=1e-10 iload=0.005 refpos=0 | met |
| release_overshoot (own) | step.release_overshoot_mv | <= 200 mV | 62.39 mV | ss_hot refpos=0 | met |
| tracking_load (own) | track.err_mv | -15 to 15 mV | 3.118 mV | ff_hot iload=0 refpos=1 | met |
| dropout_recovery (own) | recover.overshoot_mv | <= 100 mV | 81.61 mV | ff_hot iload=0 refpos=1 | met |
| op_bias_recover (own) | recover.op_bias_ua | >= 0.5 uA | 1.751 uA | ss_cold iload=0.005 refpos=1 | met |
| op_gate_recover (own) | recover.vsg_mv | 300 to 2000 mV | 471.1 mV | ff_hot iload=0 refpos=1 | met |
| dropout_recovery_settle (own) | recover.settle_mv | -15 to 15 mV | 3.12 mV | ff_hot iload=0 refpos=1 | met |
| startup_ring (own) | start.ring_mv | <= 300 mV | 26.9 mV | tt refpos=1 | met |
| startup_ring_noload (own) | start.ring_mv | <= 300 mV | 108.6 mV | ff_cold loaded=0 refpos=1 | met |
| startup_ring_cload (own) | start.ring_mv | <= 300 mV | 42.15 mV | ff_cold cload=1e-10 refpos=1 | met |
| slowstart_hold (own) | slowstart.sunlow_mv | <= 50 mV | 0.2072 mV | ff_hot refpos=1 | met |
| slowstart_sun (own) | slowstart.sun_vin_mv | >= 1500 mV | 1645 mV | ff_hot refpos=1 | met |
| slowstart_overshoot (own) | slowstart.overshoot_mv | <= 100 mV | 9.248 mV | ff_cold refpos=1 | met |
| slowstart_settle (own) | slowstart.settle_mv | -15 to 15 mV | 2.268 mV | ff_hot refpos=1 | met |
| psrr_10k_5ma (own) | psrr.psrr_10k_db | >= 40 dB | - | 1 of 10 runs gave no value: at ss_cold iload=0.005 refpos=1 | open |
| drive_idle (own) | track.drive_na | <= 100 nA | - | 8 of 750 runs gave no value: at tt refpos=0 sample 6 | open |
| vramp_ring (own) | vramp.ramp_pp_mv | <= 5 mV | - | 1 of 15 runs gave no value: at ss_cold iload=0.005 | open |
| vramp_lag (own) | vramp.lag_mv | <= 15 mV | - | 1 of 15 runs gave no value: at ss_cold iload=0.005 | open |
| op_bias_vramp (own) | vramp.op_bias_ua | >= 0.5 uA | - | 1 of 15 runs gave no value: at ss_cold iload=0.005 | open |
| op_gate_vramp (own) | vramp.vsg_mv | 300 to 2000 mV | - | 1 of 15 runs gave no value: at ss_cold iload=0.005 | open |
| tracking_trimmed (own) | trim.err_mv | <= 5 mV | - | 1 of 150 runs gave no value: at ff_cold drift=0 sample 21 | open |
| trim_drift (own) | trim.drift_mv | <= 4 mV | - | 1 of 30 runs gave no value: at tt drift=1 sample 24 | open |
| op_bias_trim (own) | trim.op_bias_ua | >= 0.5 uA | - | 1 of 150 runs gave no value: at ff_cold drift=0 sample 21 | open |
| op_gate_trim (own) | trim.vsg_mv | 300 to 2000 mV | - | 1 of 150 runs gave no value: at ff_cold drift=0 sample 21 | open |
| op_bias_drift (own) | trim.op_bias_ua | >= 0.5 uA | - | 1 of 30 runs gave no value: at tt drift=1 sample 24 | open |
| op_gate_drift (own) | trim.vsg_mv | 300 to 2000 mV | - | 1 of 30 runs gave no value: at tt drift=1 sample 24 | open |
| trim_lsb (own) | trimstep.lsb_mv | 0.5 to 1.0 mV | 0.5208 mV | ss_cold | met |
| trim_monotonic (own) | trimstep.step_min_mv | >= 0 mV | 0.059 mV | tt | met |
| trim_range_low (own) | trimstep.range_low_mv | <= -15 mV | -16.75 mV | ss_cold | met |
| trim_range_high (own) | trimstep.range_high_mv | >= 15 mV | 15.56 mV | ss_cold | met |
| shutdown_current (own) | shutdown.off_ua | <= 1 uA | 0.3073 uA | tt cload=1e-10 refpos=0 | met |
| shutdown_current_corners (own) | shutdown.off_ua | <= 5 uA | 0.5372 uA | ff_hot cload=1e-10 refpos=0 | met |
| shutdown_gate (own) | shutdown.gate_mv | <= 50 mV | 0 mV | tt cload=0 refpos=0 | met |
| shutdown_discharge (own) | shutdown.off_us | <= 20 us | 11.39 us | ss_hot cload=1e-10 refpos=1 | met |
| shutdown_vout (own) | shutdown.vout_off_mv | <= 50 mV | 0.4243 mV | ff_hot cload=1e-10 refpos=0 | met |
| op_bias_shutdown (own) | shutdown.op_bias_ua | >= 0.5 uA | 1.752 uA | ss_cold cload=0 refpos=1 | met |
| op_gate_shutdown (own) | shutdown.vsg_mv | 300 to 2000 mV | 459.3 mV | ff_hot cload=0 refpos=0 | met |
| dvdd_absent_vout (own) | dvdd.vout_max_mv | <= 50 mV | - | 1 of 20 runs gave no value: at ff_cold ramp=1 refpos=1 | open |
| dvdd_absent_gate (own) | dvdd.gate_mv | <= 50 mV | - | 1 of 20 runs gave no value: at ff_cold ramp=1 refpos=1 | open |
| dvdd_absent_current (own) | dvdd.off_ua | <= 1 uA | 0.302 uA | tt ramp=1 refpos=1 | met |
| dvdd_absent_current_corners (own) | dvdd.off_ua | <= 5 uA | - | 1 of 20 runs gave no value: at ff_cold ramp=1 refpos=1 | open |
| enable_time (own) | enable.on_us | <= 50 us | 16.85 us | ss_hot ramp=2 refpos=1 | met |
| enable_overshoot (own) | enable.overshoot_mv | <= 100 mV | 20 mV | ff_cold ramp=2 refpos=0 | met |
| enable_settle (own) | enable.settle_mv | -15 to 15 mV | 2.268 mV | ff_hot ramp=0 refpos=1 | met |
| enable_bias (own) | enable.bias_ua | >= 0.5 uA | 1.98 uA | ss_cold ramp=0 refpos=1 | met |
| slowstart_sun_dead (own) | slowstart.sun_dead_mv | <= 300 mV | 120.3 mV | ss_cold refpos=1 | met |
| model_systematic (own) | model.sys_mv | -15 to 15 mV | 2.228 mV | ff_hot | met |
| model_trim_lsb (own) | model.trim_lsb_gap_pct | -3 to 3 % | 0.392 % | ff_hot | met |
| model_trim_code (own) | model.trim_code_gap | <= 1 codes | 0 codes | tt | met |
| model_trim_residual (own) | model.trim_agree_mv | <= 0.5 mV | 0.0618 mV | ff_hot | met |
| op_bias_loop (own) | loop.op_bias_ua | >= 0.5 uA | 1.751 uA | ss_cold cload=0 iload=0.005 refpos=1 | met |
| op_gate_loop (own) | loop.vsg_mv | 300 to 2000 mV | 459.3 mV | ff_hot cload=0 iload=0 refpos=0 | met |
| op_bias_track (own) | track.op_bias_ua | >= 0.5 uA | - | 8 of 750 runs gave no value: at tt refpos=0 sample 6 | open |
| op_gate_track (own) | track.vsg_mv | 300 to 2000 mV | - | 8 of 750 runs gave no value: at tt refpos=0 sample 6 | open |
| op_bias_psrr (own) | psrr.op_bias_ua | >= 0.5 uA | - | 1 of 20 runs gave no value: at ss_cold iload=0.005 refpos=1 | open |
| op_gate_psrr (own) | psrr.vsg_mv | 300 to 2000 mV | - | 1 of 20 runs gave no value: at ss_cold iload=0.005 refpos=1 | open |
| op_bias_step (own) | step.op_bias_ua | >= 0.5 uA | 1.752 uA | ss_cold refpos=1 | met |
| op_gate_step (own) | step.vsg_mv | 300 to 2000 mV | 523.8 mV | ff_hot refpos=0 | met |
| op_bias_func (own) | func.op_bias_ua | >= 0.5 uA | 1.752 uA | ss_cold | met |
| op_gate_func (own) | func.vsg_mv | 300 to 2000 mV | 749.3 mV | ff_hot | met |
| shift_write (own) | shift.write_mv | <= 900 mV | 736.5 mV | ss_cold | met |
| shift_detect_margin (own) | shift.write_margin_mv | >= 60 mV | 121.5 mV | ss_hot | met |
| shift_detect_margin_mismatch (own) | shift.write_margin_mv | >= 60 mV | 112.5 mV | ss_hot sample 10 | met |
| shift_detect_on (own) | shift.det_on_mv | <= 1000 mV | 867.5 mV | ss_cold | met |
| shift_detect_off (own) | shift.det_off_mv | >= 400 mV | 537.7 mV | ss_hot | met |
| shift_hysteresis (own) | shift.hyst_mv | >= 50 mV | 125.9 mV | ff_cold | met |
| shift_enable_on (own) | shift.en_on_mv | <= 1000 mV | 868.2 mV | ss_cold | met |
| shift_iq_vin (own) | shift.iq_vin_na | <= 1000 nA | 485.3 nA | ff_cold | met |
| shift_iq_dvdd (own) | shift.iq_dvdd_na | <= 200 nA | 114.9 nA | ff_hot | met |
| shift_delay (own) | shift.delay_ns | <= 100 ns | 31.46 ns | ss_hot | met |
| shift_ramp_up (own) | shift.up_err_mv | <= 50 mV | 0.001 mV | ff_hot | met |
| shift_ramp_safe (own) | shift.off_peak_mv | <= 200 mV | 48 mV | ss_hot | met |
| shift_ramp_enl (own) | shift.off_enl_mv | <= 50 mV | 0 mV | tt | met |

## Not met

`signoff/pending` lists every open item, and CI prints it. Every row that
was measured in every run is met at the five corners; the open rows are
these:

- **Runs without an operating point.** In some runs ngspice finds no
  operating point at all: Newton, gmin stepping, source stepping and the
  transient fallback each end with every node at NaN, on the kit's PSP
  transistors, mostly at the cold corners. Such a run gives no figure, so
  its rows stay open with the worst figure of the runs that did converge:
  tracking and its track-bench rows (8 of 750 runs; 8.66 mV of 15), PSRR at
  10 kHz with 5 mA and the VREF ramp rows (one run each at ss_cold, 5 mA;
  43.5 dB of 40 and 0.60 mV of 5 from the others), the trimmed tracking (1
  of 150; 2.83 mV of 5), the trim drift (1 of 30; 2.41 mV of 4), the trim
  bench's rows on the state of its operating points (the same two runs) and the
  DVDD-absent rows (one run at ff_cold whose transient stops as DVDD nears
  the detector's threshold; 6.5 mV of 50 from the others). The solution
  itself is well defined where it is found (no node floats: a 1 Gohm shunt
  moves none by more than 18 mV), and the design notes record three
  attempts at the solver's options and seeds, each of which moved the
  failures to other runs ("Operating points that ngspice cannot find").
- **CI's budget.** The same code took 11,245 CPU-s of benches and 26.8 min
  in the CI run of commit 505f538 but 12,189 CPU-s and 28.7 min in the run
  of commit 7cd7a6f, which changed only a comment. The machine's speed
  varies by about 8 % from run to run, and the plan's 12,000 CPU-s sits
  inside that spread. The trim search, the track bench's 770 runs and the
  model take about 60 % of it.
- **The model's fault.** The p diode's planted fault moves the model's
  figure (-72.98 mV against -72.97 mV from the transistors at ff_cold, model
  bench rerun by hand on a copy with the patch), but the sign-off catches it
  with the func bench, because the model bench under the fault found no
  operating point at ff_cold; no fault entry holds the model to it in CI.
- **Two stretch rows** are missed: PSRR at 1 MHz (9.40 dB at ss_hot, VREF
  0.4 V, of 25 dB), because above the 1 to 2 MHz crossover only the output
  capacitor holds VOUT, and gm within 8 % (10.02 % at ff_hot), from the
  hand-over bumps of this topology. The margins issue takes both up.

## Running it

You need the IHP SG13G2 PDK with `PDK_ROOT` set to its root (`.ci/run` sets
`/opt/pdk` when it is unset), ngspice 45, Python 3 with numpy, pytest,
matplotlib and the `klayout` package, the KLayout interpreter `PYTHON_EXE` with gdstk installed
(`.ci/run` takes `/opt/eda/bin/python3` when it is unset), and the sign-off
command `signoff`. The first command builds the gm/ID tables and draws the
input stage into `build/layout/pt_cgm.gds`, then runs the whole regulator at
the typical corner, printing its tracking error `err_mv` at five reference
points (0.4 V, a quarter, half and three quarters of the range, and
VIN - 0.4 V), without mismatch. The second runs the tests, and the third
measures two of the kit's layout rules (LU.b and the wide-line spacing of
Metal1 to Metal5 and TopMetal2) on the drawn input stage with the project's
own script.

```
make && make run
make test
make kitrules
```

`make layout-png` redraws `doc/img/pt_cgm_layout.png` from the GDS. `make
crossings` runs the whole regulator's benches at the crossing corners of
`crossings/crossings.toml`, outside CI; its results are recorded in
`doc/crossings.rst`. `make plots` redraws the datasheet's curves from the last
sign-off run in `build/signoff/protrack`. `make records` runs the model bench
over 10 Hz to 10 MHz at every corner and the gm bench at every crossing, and
writes `doc/records.rst`. `make bench-times` writes the CPU time of each
bench of the last sign-off run in `build/signoff/protrack` into the same
records, and fails on a run folder that lacks its deck or its log. `make
row-table` prints the row table of the last sign-off run, in Markdown for
this README and in RST for the datasheet. `make rppd-noise` compares one kit
resistor's `.noise` with 4kTR.

The Python model in `model/` computes the systematic tracking error, the PSRR,
the output noise and the offset trim (its LSB, its range, the code that a trim
at mid-range picks and the error left over the reference range) from
simulations of the blocks alone at a corner. Its bench, `model` in
`signoff/protrack.toml`, runs those simulations and the whole regulator's
track, psrr, noise and trim decks at the same corner and prints both side by
side (`signoff sim signoff/protrack.toml model --corner tt`).

`.ci/run` installs what it needs, builds everything, runs the tests and the
kit-rule script, and then `signoff run` on each configuration in `signoff/`.


## Sign-off

The project needs the sign-off command `signoff`, installed on the machine.
Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
check that failed is listed in `signoff/pending`, with its best figure and the
reason. In the CI run of commit 505f538 `signoff/protrack.toml` ends SIGNOFF
OPEN with the rows above; the other two end SIGNOFF PASS.

| configuration | kind | what it judges |
|---|---|---|
| `signoff/protrack.toml` | models | every row of the specification and the project's own rows on the whole regulator, with the extracted input stage, the model bench, the p diode's fault (caught by the func bench at tt) and the level shifter's fault (a latch that cannot be written) |
| `signoff/protrack_core.toml` | analog | the drawn input stage alone: DRC, LVS, gm flatness on its extraction, the match of each pair's two drain capacitances (drain_cap bench), the layout fault and the fault of the selector at the published ratio |
| `signoff/protrack_crossings.toml` | models | the loop rows at the two crossings where the first circuit missed |

In that run on a fresh clone with an empty HOME on an idle 8-core machine,
the three sign-offs took 1,492 s, 16 s and 12 s, and the whole of `.ci/run` 26.8 min (1,606 s).
The sign-off's benches took 11,245 CPU-s in the rows' runs and 76 s in the
planted faults' runs, against the plan's budget of 12,000 CPU-s and 30 min;
`doc/records.rst` lists each bench's CPU time (run folder times). The same
code took 12,189 CPU-s and 28.7 min in the CI run of commit 7cd7a6f, so the
CPU budget is met in one run and missed in the other (*Not met*).
The configuration `crossings/crossings.toml` sits outside `signoff/` on
purpose, so that CI does not run it; `doc/crossings.rst` records its runs.

## Licence

protrack is licensed under the Apache License, Version 2.0, as the IHP SG13G2
PDK is (`LICENSE`).
