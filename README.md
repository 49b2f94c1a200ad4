# protrack

protrack is a tracking low-dropout regulator for a microcontroller's analog
supply domain on IHP SG13G2. VOUT follows an external reference VREF from
0.4 V up to VIN - 0.4 V, with VIN from 2.4 V to 3.6 V, loads from 0 to 5 mA
and temperatures from -40 C to 125 C. Its error amplifier carries the
Prodanov-Green constant-gm rail-to-rail input stage, built here on the kit's
sg13_hv devices, so the loop's crossover stays fixed over the whole
reference range.

```
VIN ──┬───────────────┬──────────────────────────────────┬────────
      │               │                                  │
 ┌────┴────┐  BN, BP  │ pt_ea                            │ source
 │ pt_bias │─────────►│ ┌────────┐ DN1 DN2  ┌─────────┐  │
 │ start-up│  SUN     │ │ pt_cgm │ DP1 DP2  │ pt_gain │  G  ┌─────────┐
 └────┬────┘─────────►│ │        │─────────►│ G hold  ├──┬─►│ pt_pass │
      │        VSNS ──┼►│ INP    │          └─────────┘  │  └────┬────┘
      │        VREF ──┼►│ INN    │   ┌──────────┐ pull-up│       │ drain
      │               │ └────────┘   │ pt_drive ├────────┘       ├──── VOUT
      │               │  VSNS, VREF ►│          │     pt_cout ───┤
      │               │              └──────────┘     pt_load ───┘
      │               │   DN2, DP2 ── Cc ── VOUT
VSS ──┴───────────────┴─────────────────────────────────────────────
```

| pin | direction | function |
|---|---|---|
| VIN | supply | input rail, 2.4 V to 3.6 V |
| VSS | supply | ground |
| VREF | input | reference, 0.4 V to VIN - 0.4 V |
| VOUT | output | regulated output, 0 to 5 mA |
| VSNS | input | sense input, tied to VOUT at the load |

VSNS must be tied to VOUT at the load. The regulator works at unity gain
and holds the voltage at VSNS equal to VREF. The external load capacitance on
VOUT must not exceed 100 pF, and VOUT must not be driven back into the
regulator: above about 200 pF, or with current pushed into VOUT at no load,
the phase margin falls below 45 deg. The 150 pF output capacitor is on chip.
VREF may slew at up to 0.05 V/us, where VOUT lags it by at most 10 mV. From
about 0.2 V/us the lag reaches the gate drive's dead band, and VOUT rings by a
few millivolts while VREF falls (5.8 mV peak to peak at 0.2 V/us, ss_cold, no
load).

The circuit is hand-written SPICE, one block a file in `cells/`, on the
kit's sg13_hv devices, rppd resistors and MIM capacitors. Devices are sized
from the gm/ID tables that `tools/gmid/gmid.py` builds from ngspice sweeps.

| cell | function |
|---|---|
| `pt_bias` | beta-multiplier reference on rppd, I0 = 2.5 uA at tt, with start-up and the SUN signal, which rises once the bias runs and VIN exceeds about 1.7 V |
| `pt_cgm` | constant-gm input stage: n and p pairs, four-transistor minimum-current selector at twice a pair device's aspect, 4 I0 tails; drawn by `layout/pt_cgm.py` and extracted |
| `pt_gain` | MOS-R mirror gain stage with rppd source resistors, driving the pass gate; its n mirror's output is cascoded, and while SUN is low the cascode is off and a hold device keeps the gate at VIN |
| `pt_drive` | gate drive out of dropout: a sense n pair on VSNS and VREF whose excess current beyond a dead band is mirrored 20 times into the gate, up to about 100 uA, through a diode that lets it fade before the pass turns off |
| `pt_ea` | level: input stage, gain stage, gate drive, current-buffer compensation (1.84 pF MIM from VOUT to each output mirror source, DN2 and DP2) |
| `pt_pass` | PMOS pass device, 400u/0.5u in 40 fingers |
| `pt_cout` | 150 pF MIM output capacitor, 0.1 mm2 |
| `pt_load` | cascoded minimum load of 24 bias units, 58 uA at tt |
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

![pt_cgm layout](doc/img/pt_cgm_layout.png)

The input stage is drawn as the figure shows: each pair shares one row with
its selector devices, common-centroid, and each row is two PCells that end in
dummies on their own drains, so both halves of a pair have the same
neighbours. The drain buses run CSN, DN1, SEL, DN2 with the selector's straps
over both drains, so each pair's two drains carry the same extracted
capacitance within 1.7 %. The p row sits in an n-well tied to CSP, the p tail
in its own n-well on VIN, and a substrate tie ring surrounds the n rows. It
is 109.7 um by 51.1 um.

## Results

The figures below come from `.ci/run` on a fresh clone of commit 1bc1319,
where it passed with every configuration at SIGNOFF PASS. Commit 6a4e432,
first made and run as 0fe4301 and then placed unchanged on top of the
documentation commits, is the last that changed a cell, bench or
configuration: it rated the VREF slew at 0.05 V/us instead of 0.1 V/us in
the vramp bench, and changed only comments and the sign-off's unit keys
besides. The two vramp
rows marked 6a4e432 come from `signoff sim signoff/protrack.toml vramp` at
each corner in a fresh clone of 0fe4301, where `.ci/run` also passed. The
benches changed after that: the step bench seeds the gate drive's resting
node, and the transient benches were made leaner, which moved no worst
figure of theirs by more than 1 mV (design notes, "Bench CPU time"). The
[datasheet](doc/datasheet.rst) gives the same figures with the main curves, the
pins and operating conditions, and the changes from the published input
stage.
Every whole-regulator figure was simulated with the input stage extracted from
its layout (capacitance only) and the other blocks as schematic (transistor
netlists with junction areas and estimated wire loads), and is the worst over
the five corners of `signoff/protrack.limits.toml`, as printed by `signoff run
signoff/protrack.toml`. The sign-off's own table says "met on the schematic"
for these rows, because it names a configuration that holds any schematic
block that way; the input stage in those runs is still its extracted layout
(the cell's `layout` key in `signoff/protrack.toml`, and the sign-off's note
that lists only the other blocks as simulated from their netlists). The rows
marked (core) come from `signoff run signoff/protrack_core.toml`, which judges
the extracted input stage alone, with the gain stage and the bias as
schematic around it. The bench that makes each figure is named in the row's
figure (bench.figure).

| row | figure | limit | worst | where | source | status |
|---|---|---|---|---|---|---|
| gm_flat | gm.dev_pct | <= 15 % | 10.02 % | ff_hot vdd=3.6 | extracted core | met |
| gm_flat_stretch | gm.dev_pct | <= 8 % | 10.02 % | ff_hot vdd=3.6 | extracted core | missed (stretch) |
| phase_margin | loop.pm_deg | >= 45 deg | 63.56 deg | ff_hot iload=0 refpos=1 | extracted core | met |
| dropout | dropout.dropout_mv | <= 300 mV | 151.3 mV | ss_hot vdd=2.4 | extracted core | met |
| tracking | track.err_mv | -15 to 15 mV | 8.794 mV | ff_hot refpos=1, 3sigma of 30 samples | extracted core | met |
| quiescent | iq.iq_ua | <= 120 uA | 100.4 uA | tt | extracted core | met |
| undershoot | step.undershoot_mv | <= 200 mV | 37.81 mV | ss_hot refpos=1 | extracted core | met |
| psrr_10k | psrr.psrr_10k_db | >= 40 dB | 45.86 dB | ss_hot refpos=0 | extracted core | met |
| psrr_1m_stretch | psrr.psrr_1m_db | >= 25 dB | 9.864 dB | ss_hot refpos=0 | extracted core | missed (stretch) |
| startup_bias | start.bias_ua | >= 0.5 uA | 1.98 uA | ss_cold refpos=1 | extracted core | met |
| startup_settle | start.settle_mv | -15 to 15 mV | 2.297 mV | ff_hot refpos=1 | extracted core | met |
| startup_overshoot | start.overshoot_mv | <= 100 mV | 52.41 mV | ff_hot refpos=1 | extracted core | met |
| function_typical | func.err_mv | <= 15 mV | 2.502 mV | tt | extracted core | met |
| function | func.err_mv | <= 15 mV | 3.368 mV | ff_hot | extracted core | met |
| model_agreement | model.agree_mv | <= 3 mV | 0.0667 mV | ss_cold | model and extracted core | met |
| release_ripple (own) | step.ripple_mv | <= 1 mV | 0.0002231 mV | ss_cold refpos=1 | extracted core | met |
| startup_settle_noload (own) | start.settle_mv | -15 to 15 mV | 3.149 mV | ff_hot loaded=0 refpos=1 | extracted core | met |
| startup_overshoot_noload (own) | start.overshoot_mv | <= 100 mV | 65.94 mV | ff_hot loaded=0 refpos=1 | extracted core | met |
| phase_margin_cload (own) | loop.pm_deg | >= 45 deg | 51.92 deg | ff_hot cload=1e-10 iload=0 refpos=1 | extracted core | met |
| undershoot_cload (own) | step.undershoot_mv | <= 200 mV | 40.67 mV | ss_hot cload=1e-10 refpos=1 | extracted core | met |
| startup_overshoot_cload (own) | start.overshoot_mv | <= 100 mV | 52.84 mV | ff_hot cload=1e-10 refpos=1 | extracted core | met |
| gain_margin (own) | loop.gain_margin_db | >= 10 dB | 13.12 dB | ss_cold iload=0.005 refpos=0 | extracted core | met |
| gain_margin_cload (own) | loop.gain_margin_db | >= 10 dB | 13.66 dB | ss_cold cload=1e-10 iload=0.005 refpos=0 | extracted core | met |
| release_overshoot (own) | step.release_overshoot_mv | <= 200 mV | 59.64 mV | ss_hot refpos=0 | extracted core | met |
| tracking_load (own) | track.err_mv | -15 to 15 mV | 3.149 mV | ff_hot iload=0 refpos=1 | extracted core | met |
| dropout_recovery (own) | recover.overshoot_mv | <= 100 mV | 80.9 mV | ff_hot iload=0 refpos=1 | extracted core | met |
| op_bias_recover (own) | recover.op_bias_ua | >= 0.5 uA | 1.751 uA | ss_cold iload=0.005 refpos=1 | extracted core | met |
| op_gate_recover (own) | recover.vsg_mv | 300 to 2000 mV | 471.1 mV | ff_hot iload=0 refpos=1 | extracted core | met |
| dropout_recovery_settle (own) | recover.settle_mv | -15 to 15 mV | 3.149 mV | ff_hot iload=0 refpos=1 | extracted core | met |
| startup_ring (own) | start.ring_mv | <= 300 mV | 127.2 mV | ff_cold refpos=1 | extracted core | met |
| startup_ring_noload (own) | start.ring_mv | <= 300 mV | 62.06 mV | ff_hot loaded=0 refpos=1 | extracted core | met |
| startup_ring_cload (own) | start.ring_mv | <= 300 mV | 148.5 mV | ff_cold cload=1e-10 refpos=1 | extracted core | met |
| slowstart_hold (own) | slowstart.sunlow_mv | <= 50 mV | 1.222 mV | ff_hot refpos=1 | extracted core | met |
| slowstart_sun (own) | slowstart.sun_vin_mv | >= 1500 mV | 1613 mV | ff_hot refpos=0 | extracted core | met |
| slowstart_overshoot (own) | slowstart.overshoot_mv | <= 100 mV | 9.243 mV | ff_cold refpos=1 | extracted core | met |
| slowstart_settle (own) | slowstart.settle_mv | -15 to 15 mV | 2.297 mV | ff_hot refpos=1 | extracted core | met |
| psrr_10k_5ma (own) | psrr.psrr_10k_db | >= 40 dB | 43.39 dB | ss_hot iload=0.005 refpos=1 | extracted core | met |
| drive_idle (own) | track.drive_na | <= 100 nA | 20.8 nA | ff_hot refpos=1 sample 27 | extracted core | met |
| vramp_ring (own) | vramp.ramp_pp_mv | <= 5 mV | 0.5992 mV | ss_hot iload=0 | extracted core, commit 6a4e432 | met |
| vramp_lag (own) | vramp.lag_mv | <= 15 mV | 7.488 mV | ss_hot iload=0 | extracted core, commit 6a4e432 | met |
| op_bias_vramp (own) | vramp.op_bias_ua | >= 0.5 uA | 1.751 uA | ss_cold iload=0.005 | extracted core | met |
| op_gate_vramp (own) | vramp.vsg_mv | 300 to 2000 mV | 471.1 mV | ff_hot iload=0 | extracted core | met |
| model_systematic (own) | model.sys_mv | -15 to 15 mV | 2.256 mV | ff_hot | model | met |
| op_bias_loop (own) | loop.op_bias_ua | >= 0.5 uA | 1.751 uA | ss_cold cload=1e-10 iload=0.005 refpos=1 | extracted core | met |
| op_gate_loop (own) | loop.vsg_mv | 300 to 2000 mV | 459.3 mV | ff_hot cload=0 iload=0 refpos=0 | extracted core | met |
| op_bias_track (own) | track.op_bias_ua | >= 0.5 uA | 1.626 uA | ss_cold refpos=0.5 sample 11 | extracted core | met |
| op_gate_track (own) | track.vsg_mv | 300 to 2000 mV | 745.5 mV | ff_hot refpos=0 sample 17 | extracted core | met |
| op_bias_psrr (own) | psrr.op_bias_ua | >= 0.5 uA | 1.751 uA | ss_cold iload=0.005 refpos=1 | extracted core | met |
| op_gate_psrr (own) | psrr.vsg_mv | 300 to 2000 mV | 749.3 mV | ff_hot iload=0.001 refpos=0 | extracted core | met |
| op_bias_step (own) | step.op_bias_ua | >= 0.5 uA | 1.752 uA | ss_cold refpos=1 | extracted core | met |
| op_gate_step (own) | step.vsg_mv | 300 to 2000 mV | 523.8 mV | ff_hot refpos=0 | extracted core | met |
| op_bias_func (own) | func.op_bias_ua | >= 0.5 uA | 1.751 uA | ss_cold | extracted core | met |
| op_gate_func (own) | func.vsg_mv | 300 to 2000 mV | 749.3 mV | ff_hot | extracted core | met |
| gm_flat (core) | gm.dev_pct | <= 15 % | 10.02 % | ff_hot vdd=3.6 | extracted core alone | met |
| dn_cap_match (core) | drain_cap.dn_mismatch_pct | <= 10 % | 1.038 % | ss_hot | extracted core alone | met |
| dp_cap_match (core) | drain_cap.dp_mismatch_pct | <= 10 % | 1.745 % | ff_cold | extracted core alone | met |

Rows marked "own" belong to the project's configuration, not to the
specification's locked limits. No row is open, and `signoff/pending` is
empty. The rows op_bias_* and op_gate_* hold the bias current and VIN - G at
each bench's operating point to the running state, because ngspice still
finds some operating points only through its transient fallback, which the
sign-off prints as a note for each such bench (every operating point at
ss_cold among them). The row drive_idle holds the gate drive's current at
every operating point of the track bench, 30 mismatch samples included, to
show that the drive rests there.

The quiescent current, which the specification bounds at tt only, is
100.4 uA at tt, 68.7 uA at ss_cold, 105.0 uA at ss_hot, 101.2 uA at ff_cold
and 147.1 uA at ff_hot (`signoff sim` of the iq bench at each corner on
commit 1bc1319). The minimum load follows the bias current, so it is largest
at ff_hot.

At the fifteen crossings that the specification's ranges allow, every
binding row that was measured holds ([crossings run](doc/crossings.rst) on
commit 1bc1319): phase margin at least 63.2 deg (51.6 deg with 100 pF), gain
margin at least 12.5 dB, PSRR at 10 kHz at least 46.4 dB, start-up overshoot
at most 70.2 mV and recovery overshoot at most 86.4 mV (both at ss, 3.6 V,
125 C), and the VREF ramp at 0.1 V/us rings by at most 1.2 mV. The step
bench found no operating point at ff with wcs passives, -40 C, VREF 0.4 V
in that run, so its six rows have no figure there. The step bench now
seeds the gate drive's resting node and measures all six at that crossing
(design notes, "No operating point at ff, wcs, -40 C, 3.6 V, VREF 0.4 V");
the crossings run has not been repeated since. The two crossings where the first,
Miller-compensated circuit lost its phase margin are kept as rows in
`signoff/protrack_crossings.toml`.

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
rppd-noise` compares one kit resistor's `.noise` with 4kTR.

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
reason. Every configuration ends SIGNOFF PASS now. There are three
configurations:

| configuration | kind | what it judges |
|---|---|---|
| `signoff/protrack.toml` | models | every row of the specification and the project's own rows on the whole regulator, with the extracted input stage, the model bench, and the fault of the p diode's bias sink |
| `signoff/protrack_core.toml` | analog | the drawn input stage alone: DRC, LVS, gm flatness on its extraction, the match of each pair's two drain capacitances (drain_cap bench), the layout fault and the fault of the selector at the published ratio |
| `signoff/protrack_crossings.toml` | models | the loop rows at the two crossings where the first circuit missed |

In the run of `.ci/run` on a fresh clone of commit 0fe4301 (now 6a4e432) with an empty HOME,
the three sign-offs took 1214 s, 20 s and 6 s on 8 cores, and the whole of
`.ci/run` 22 minutes, within its 30-minute aim (25 minutes 29 seconds for
1bc1319). The crossings run shared the machine during both. The start bench's 1 ns steps, the
recovery and slow-ramp benches and the 750 mismatch runs of the track bench
took most of it. These benches now take their fine steps only where a
figure is measured, which cut their CPU time by about two thirds (design
notes, "Bench CPU time"), and `make bench-times` lists each bench's CPU
time from the last sign-off run. The configuration `crossings/crossings.toml` sits outside
`signoff/` on purpose, so that CI does not run it.

## Not met

Every row of the specification and every own row is met at the five
corners. The two stretch rows are missed: PSRR at 1 MHz (9.86 dB at ss_hot), because
above the 1 to 2 MHz crossover only the output capacitor holds VOUT, and gm
within 8 % (10.02 % at ff_hot), from the hand-over bumps of this topology.
The design notes record each attempt, the four at the start-up overshoot
among them.

`signoff run signoff/protrack.toml --release` was run once, in a fresh clone
of the code of commit 6a4e432 (run before that commit was placed on top of
the documentation commits; its cells, benches and configuration are the
same). It ended SIGNOFF PASS with all 51 rows and the planted fault passed
and nothing open, in 28 minutes while other runs shared the machine.

## Licence

protrack is licensed under the Apache License, Version 2.0, as the IHP SG13G2
PDK is (`LICENSE`).
