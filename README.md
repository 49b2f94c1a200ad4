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
 └────┬────┘─────────►│ │        │─────────►│ G hold  ├────►│ pt_pass │
      │        VSNS ──┼►│ INP    │          └─────────┘  │  └────┬────┘
      │        VREF ──┼►│ INN    │    G ── Rz ── Cc ── VOUT     │ drain
      │               │ └────────┘                             ├──── VOUT
      │               │                            pt_cout ────┤
      │               │                            pt_load ────┘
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
VOUT must not exceed 100 pF. The 150 pF output capacitor is on chip.

The circuit is hand-written SPICE, one block a file in `cells/`, on the
kit's sg13_hv devices, rppd resistors and MIM capacitors. Devices are sized
from the gm/ID tables that `tools/gmid/gmid.py` builds from ngspice sweeps.

| cell | function |
|---|---|
| `pt_bias` | beta-multiplier reference on rppd, I0 = 2.5 uA at tt, with start-up and the SUN signal, which rises once the bias runs and VIN exceeds about 1.7 V |
| `pt_cgm` | constant-gm input stage: n and p pairs, four-transistor minimum-current selector at twice a pair device's aspect, 4 I0 tails |
| `pt_gain` | MOS-R mirror gain stage with rppd source resistors, driving the pass gate; holds the gate at VIN while SUN is low |
| `pt_ea` | level: input stage, gain stage, Miller compensation (Rz 39 kohm, Cc 2.5 pF) from the gate to VOUT |
| `pt_pass` | PMOS pass device, 400u/0.5u in 40 fingers |
| `pt_cout` | 150 pF MIM output capacitor, 0.1 mm2 |
| `pt_load` | cascoded minimum load of 24 bias units, 58 uA at tt |
| `protrack` | top level |

The selector is twice, not three times, a pair device's aspect, because the
kit's hv devices at gm/ID 8 to 14 have a gm that grows as ID^0.62 rather than
as its square root. The gain stage feeds both mirror diodes from NMOS sinks on
BN, so it does not use BP.

## Results

Every figure below comes from the schematic (transistor netlists with
junction areas and estimated wire loads, no layout). Each is the worst over
the five corners of `signoff/protrack.limits.toml`, as printed by
`signoff run signoff/protrack.toml` in the run of `.ci/run` on a fresh clone
of commit 9d3bb80. The cells have not changed since, and the benches only
lost a repeated option line in the gm bench, which leaves its figures as they
were. The bench that makes each figure is named in the row's figure
(bench.figure).

| row | figure | limit | worst (schematic) | where | status |
|---|---|---|---|---|---|
| gm_flat | gm.dev_pct | <= 15 % | 10.0 % | ff_hot, VIN 3.6 V | met |
| gm_flat_stretch | gm.dev_pct | <= 8 % | 10.0 % | ff_hot, VIN 3.6 V | missed (stretch) |
| phase_margin | loop.pm_deg | >= 45 deg | 50.5 deg | ff_cold, 5 mA, VREF 0.4 V | met |
| dropout | dropout.dropout_mv | <= 300 mV | 153.6 mV | ss_hot, VIN 2.4 V | met |
| tracking | track.err_mv | +-15 mV, 3 sigma of 30 samples | +12.0 mV | ff_cold, VREF VIN-0.4 V | met |
| quiescent | iq.iq_ua | <= 120 uA | 94.6 uA | tt | met |
| undershoot | step.undershoot_mv | <= 200 mV | 151.1 mV | ss_hot, VREF VIN-0.4 V | met |
| psrr_10k | psrr.psrr_10k_db | >= 40 dB | 39.7 dB | ss_hot, VREF 0.4 V | missed, open |
| psrr_1m_stretch | psrr.psrr_1m_db | >= 25 dB | 6.3 dB | ss_hot, VREF VIN-0.4 V | missed (stretch) |
| startup_bias | start.bias_ua | >= 0.5 uA | 1.98 uA | ss_cold | met |
| startup_settle | start.settle_mv | +-15 mV | +4.8 mV | ff_cold, VREF VIN-0.4 V | met |
| startup_overshoot | start.overshoot_mv | <= 100 mV | 346.8 mV | ff_cold, VREF VIN-0.4 V | missed, open |
| function_typical | func.err_mv | <= 15 mV | 3.5 mV | tt | met |
| function | func.err_mv | <= 15 mV | 5.9 mV | ff_cold | met |
| model_agreement | model.agree_mv | <= 3 mV | not measured | | open, model not built |
| release_ripple (own) | step.ripple_mv | <= 1 mV | below 1e-8 mV | ff_hot, VREF VIN-0.4 V | met |
| startup_settle_noload (own) | start.settle_mv | +-15 mV | +7.2 mV | ff_hot, VREF VIN-0.4 V | met |
| startup_overshoot_noload (own) | start.overshoot_mv | <= 100 mV | 390.2 mV | ff_cold, VREF VIN-0.4 V | missed, open |
| phase_margin_cload (own) | loop.pm_deg | >= 45 deg | 46.0 deg | ff_hot, 0 mA, VREF VIN-0.4 V | met |
| undershoot_cload (own) | step.undershoot_mv | <= 200 mV | 159.6 mV | ss_hot, VREF VIN-0.4 V | met |
| startup_overshoot_cload (own) | start.overshoot_mv | <= 100 mV | 346.6 mV | ff_cold, VREF VIN-0.4 V | missed, open |

Rows marked "own" belong to the project's configuration, not to the
specification's locked limits. The open rows are listed with their reasons in
`signoff/pending`. The design notes record each attempt at them.

## Running it

You need the IHP SG13G2 PDK with `PDK_ROOT` set to its root (`.ci/run` sets
`/opt/pdk` when it is unset), ngspice
45, Python 3 with numpy and pytest, and the sign-off command `signoff`.
The first command builds the gm/ID tables and runs the whole regulator at the
typical corner, printing its tracking error `err_mv` at five reference
points (0.4 V, a quarter, half and three quarters of the range, and
VIN - 0.4 V), without mismatch. The second runs the tests.

```
make && make run
make test
```

`.ci/run` installs what it needs, builds everything, runs the tests and then
`signoff run signoff/protrack.toml`.

## Sign-off

The project needs the sign-off command `signoff`, installed on the machine.
Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
check that failed is listed in `signoff/pending`, with its best figure and the
reason. In the run of `.ci/run` on a fresh clone of commit 9d3bb80 the sign-off
took 185 s on 8 cores, and the whole of `.ci/run` 3 minutes 23 seconds.

## Not built yet

These parts of the specification are not built yet, and each stands in
`signoff/pending`:

- the drawn and extracted input stage (gdstk layout of pt_cgm, its DRC, LVS
  and the simulation of the extracted core inside the regulator),
- the Python model and its bench, so the row model_agreement is not measured,
- the three planted faults,
- the datasheet,
- the crossings run outside CI.

The start-up overshoot at VREF = VIN - 0.4 V and the PSRR at 10 kHz at
ss_hot miss their limits, as the table shows. The slew boost of the plan is
not built.
