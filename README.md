# protrack

protrack is a tracking low-dropout regulator for a microcontroller's analog
supply domain on IHP SG13G2. VOUT follows an external reference VREF from
0.4 V up to VIN - 0.4 V, with VIN from 2.4 V to 3.6 V, loads from 0 to 5 mA
and temperatures from -40 C to 125 C. Its error amplifier carries the
Prodanov-Green constant-gm rail-to-rail input stage, built here on the kit's
sg13_hv devices, so the loop's crossover stays fixed over the whole
reference range.

```
 VIN ──┬──────────────┬───────────────────────────────────┬──────────
       │              │                                   │ S
   ┌───┴────┐  BN,BP  │  pt_ea                            │   pt_pass
   │pt_bias │────────►│ ┌────────┐  DN1 DN2  ┌─────────┐  │   PMOS
   │+start  │  SUN    │ │ pt_cgm │  DP1 DP2  │ pt_gain ├──┴─G
   └───┬────┘────────►│ │        │──────────►│ G hold  │      │ D
       │        VSNS ─┼►│ INP    │           └─────────┘      ├──── VOUT ──┬── pt_cout
       │        VREF ─┼►│ INN    │     Rz, Cc  G ──/\/──||── VOUT          └── pt_load
       │              │ └────────┘                                    
 VSS ──┴──────────────┴───────────────────────────────────────────────────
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
