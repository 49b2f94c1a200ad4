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

RESULTS_TABLE

## Running it

You need the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), ngspice
45, Python 3 with numpy and pytest, and the sign-off command `signoff`.
The first command builds the gm/ID tables and runs the whole regulator at the
typical corner, printing its tracking error `err_mv` at five reference
points. The second runs the tests.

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
reason. `signoff run signoff/protrack.toml` took SIGNOFF_TIME on 8 cores.

## Not built yet

NOT_BUILT
