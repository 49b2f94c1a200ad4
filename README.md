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
VREF may slew at up to 0.1 V/us, where VOUT lags it by about 10 mV. Above
about 0.2 V/us the lag reaches the gate drive's dead band, and VOUT rings by
up to 12 mV peak to peak while VREF falls (0.3 V/us, tt, no load).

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
its selector devices, common-centroid with dummies at both ends, the p row in
an n-well tied to CSP, the p tail in its own n-well on VIN, and a substrate
tie ring around the n rows. It is 97.9 um by 50.0 um.

## Results

The figures below come from `.ci/run` on a fresh clone of commit 7496872, the
last commit that changed a cell, bench, model or configuration. The
[datasheet](doc/datasheet.rst) gives the same figures with the main curves, the
pins and operating conditions, and the changes from the published input
stage.
Every whole-regulator figure was simulated with the input stage extracted from
its layout (capacitance only) and the other blocks as schematic (transistor
netlists with junction areas and estimated wire loads), and is the worst over
the five corners of `signoff/protrack.limits.toml`, as printed by `signoff run
signoff/protrack.toml`. The row gm_flat (core) comes from `signoff run
signoff/protrack_core.toml`, which judges the extracted input stage alone, with
the gain stage and the bias as schematic around it. The bench that makes each
figure is named in the row's figure (bench.figure).

| row | figure | limit | worst | where | source | status |
|---|---|---|---|---|---|---|
| gm_flat | gm.dev_pct | <= 15 % | 10.02 % | ff_hot vdd=3.6 | extracted core | met |
| gm_flat_stretch | gm.dev_pct | <= 8 % | 10.02 % | ff_hot vdd=3.6 | extracted core | missed (stretch) |
| phase_margin | loop.pm_deg | >= 45 deg | 65.59 deg | ff_hot iload=0 refpos=1 | extracted core | met |
| dropout | dropout.dropout_mv | <= 300 mV | 152.1 mV | ss_hot vdd=2.4 | extracted core | met |
| tracking | track.err_mv | -15 to 15 mV | 11.76 mV | ff_cold refpos=0 3 sigma of 30 samples | extracted core | met |
| quiescent | iq.iq_ua | <= 120 uA | 94.61 uA | tt | extracted core | met |
| undershoot | step.undershoot_mv | <= 200 mV | 37.79 mV | ss_hot refpos=1 | extracted core | met |
| psrr_10k | psrr.psrr_10k_db | >= 40 dB | 42.94 dB | ff_hot refpos=0 | extracted core | met |
| psrr_1m_stretch | psrr.psrr_1m_db | >= 25 dB | 9.673 dB | ss_hot refpos=0 | extracted core | missed (stretch) |
| startup_bias | start.bias_ua | >= 0.5 uA | 1.98 uA | ss_cold refpos=1 | extracted core | met |
| startup_settle | start.settle_mv | -15 to 15 mV | 4.841 mV | ff_cold refpos=1 | extracted core | met |
| startup_overshoot | start.overshoot_mv | <= 100 mV | 177 mV | ff_hot refpos=1 | extracted core | missed, open |
| function_typical | func.err_mv | <= 15 mV | 3.489 mV | tt | extracted core | met |
| function | func.err_mv | <= 15 mV | 5.89 mV | ff_cold | extracted core | met |
| model_agreement | model.agree_mv | <= 3 mV | 0.1785 mV | ff_hot | model and extracted core | met |
| release_ripple (own) | step.ripple_mv | <= 1 mV | 1.127e-07 mV | ff_cold refpos=1 | extracted core | met |
| startup_settle_noload (own) | start.settle_mv | -15 to 15 mV | 7.168 mV | ff_hot loaded=0 refpos=1 | extracted core | met |
| startup_overshoot_noload (own) | start.overshoot_mv | <= 100 mV | 216.7 mV | ff_hot loaded=0 refpos=1 | extracted core | missed, open |
| phase_margin_cload (own) | loop.pm_deg | >= 45 deg | 54.48 deg | ff_hot 100 pF iload=0 refpos=1 | extracted core | met |
| undershoot_cload (own) | step.undershoot_mv | <= 200 mV | 40.75 mV | ss_hot 100 pF refpos=1 | extracted core | met |
| startup_overshoot_cload (own) | start.overshoot_mv | <= 100 mV | 177.5 mV | ff_hot 100 pF refpos=1 | extracted core | missed, open |
| gain_margin (own) | loop.gain_margin_db | >= 10 dB | 14.52 dB | ff_cold iload=0.001 refpos=1 | extracted core | met |
| gain_margin_cload (own) | loop.gain_margin_db | >= 10 dB | 15.35 dB | ff_cold 100 pF iload=0.005 refpos=0 | extracted core | met |
| release_overshoot (own) | step.release_overshoot_mv | <= 200 mV | 59.51 mV | ss_hot refpos=0 | extracted core | met |
| tracking_load (own) | track.err_mv | -15 to 15 mV | 7.167 mV | ff_hot iload=0 refpos=1 | extracted core | met |
| model_systematic (own) | model.sys_mv | -15 to 15 mV | 4.811 mV | ff_cold | model | met |
| op_bias_loop (own) | loop.op_bias_ua | >= 0.5 uA | 1.751 uA | ss_cold iload=0.005 refpos=1 | extracted core | met |
| op_gate_loop (own) | loop.vsg_mv | 300 to 2000 mV | 459.3 mV | ff_hot iload=0 refpos=0 | extracted core | met |
| op_bias_track (own) | track.op_bias_ua | >= 0.5 uA | 1.626 uA | ss_cold refpos=0.5 sample 11 | extracted core | met |
| op_gate_track (own) | track.vsg_mv | 300 to 2000 mV | 746 mV | ff_hot refpos=0 sample 14 | extracted core | met |
| op_bias_psrr (own) | psrr.op_bias_ua | >= 0.5 uA | 1.751 uA | ss_cold refpos=1 | extracted core | met |
| op_gate_psrr (own) | psrr.vsg_mv | 300 to 2000 mV | 749.4 mV | ff_hot refpos=0 | extracted core | met |
| op_bias_step (own) | step.op_bias_ua | >= 0.5 uA | 1.752 uA | ss_cold refpos=1 | extracted core | met |
| op_gate_step (own) | step.vsg_mv | 300 to 2000 mV | 523.8 mV | ff_hot refpos=0 | extracted core | met |
| op_bias_func (own) | func.op_bias_ua | >= 0.5 uA | 1.751 uA | ss_cold | extracted core | met |
| op_gate_func (own) | func.vsg_mv | 300 to 2000 mV | 749.4 mV | ff_hot | extracted core | met |
| gm_flat (core) | gm.dev_pct | <= 15 % | 10.02 % | ff_hot vdd=3.6 | extracted core alone | met |

Rows marked "own" belong to the project's configuration, not to the
specification's locked limits. The open rows are listed with their reasons in
`signoff/pending`. The design notes record each attempt at them. The rows
op_bias_* and op_gate_* hold the bias current and VIN - G at each bench's
operating point to the running state, because ngspice still finds some
operating points only through its transient fallback, which the sign-off
prints as a note for the track bench (14 of its 770 runs) and the func bench
(1 of 5).

At the crossings that the specification's ranges allow, every loop row, the
PSRR, dropout, undershoot, tracking at the load ends and gm flatness hold;
the start-up overshoot at VREF = VIN - 0.4 V misses there as at the locked
corners ([crossings run](doc/crossings.rst)). The two crossings where the
first, Miller-compensated circuit lost its phase margin are kept as rows in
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
writes `doc/records.rst`. `make rppd-noise` compares one kit resistor's
`.noise` with 4kTR.

The Python model in `model/` computes the systematic tracking error, the PSRR
and the output noise from simulations of the blocks alone at a corner. Its
bench, `model` in `signoff/protrack.toml`, runs those simulations and the
whole regulator's track, psrr and noise decks at the same corner and prints
both side by side (`signoff sim signoff/protrack.toml model --corner tt`).

`.ci/run` installs what it needs, builds everything, runs the tests and the
kit-rule script, and then `signoff run` on each configuration in `signoff/`.

## Sign-off

The project needs the sign-off command `signoff`, installed on the machine.
Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
check that failed is listed in `signoff/pending`, with its best figure and the
reason. There are three configurations:

| configuration | kind | what it judges |
|---|---|---|
| `signoff/protrack.toml` | models | every row of the specification and the project's own rows on the whole regulator, with the extracted input stage, the model bench, and the fault of the p diode's bias sink |
| `signoff/protrack_core.toml` | analog | the drawn input stage alone: DRC, LVS, gm flatness on its extraction, the layout fault and the fault of the selector at the published ratio |
| `signoff/protrack_crossings.toml` | models | the loop rows at the two crossings where the first circuit missed |

In the run of `.ci/run` on a fresh clone of commit 7496872 with an empty HOME,
the three sign-offs took 276 s, 10 s and 3 s on 8 cores, and the whole of
`.ci/run` 5 minutes 36 seconds. The configuration `crossings/crossings.toml`
sits outside `signoff/` on purpose, so that CI does not run it.

## Not met

Every part of the specification is built. The start-up overshoot at
VREF = VIN - 0.4 V misses its limit at 3.3 V and 3.6 V, as the table shows,
and recovery from dropout overshoots the same way (216 to 261 mV in a review
run, with no bench yet). The slew boost that would carry both is not built.
Both stand in `signoff/pending` with their best figures and reasons, and the
design notes record three attempts at the start-up overshoot.

## Licence

protrack is licensed under the Apache License, Version 2.0, as the IHP SG13G2
PDK is (`LICENSE`).
