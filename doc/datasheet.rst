protrack datasheet
==================

protrack is a tracking low-dropout regulator on IHP SG13G2 for a
microcontroller's analog supply domain. Its output VOUT follows an external
reference VREF anywhere from 0.4 V up to 0.4 V below its input VIN, with VIN
from 2.4 V to 3.6 V, loads from 0 to 5 mA and temperatures from -40 C to
125 C. The output returns to the error amplifier at unity gain, so the
amplifier's input common mode spans the whole reference range. Its input
stage is the Prodanov-Green strong-inversion constant-gm stage, built here on
the kit's sg13_hv devices: complementary n and p pairs whose combined tail
current a four-transistor minimum-current selector sets, so the total gm, and
with it the loop's crossover, stays nearly constant from one end of the
reference range to the other.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Function
   * - VIN
     - supply
     - 2.4 V to 3.6 V
     - input rail, and the source of the pass device
   * - VSS
     - supply
     - 0 V
     - ground
   * - VREF
     - input
     - 0.4 V to VIN - 0.4 V
     - reference, a MOS gate; characterised through 1 kohm of source resistance
   * - VOUT
     - output
     - VREF, 0 to 5 mA
     - regulated output, the drain of the pass device
   * - VSNS
     - input
     - VOUT
     - sense input; tie it to VOUT at the load
   * - DVDD
     - supply
     - 0 V or 1.08 V to 1.32 V
     - supply of the control inputs, the microcontroller's 1.2 V core domain;
       it draws only leakage
   * - EN
     - input, DVDD domain
     - 0 V or DVDD
     - high: regulate; low: shut down
   * - TRIM[5:0]
     - input, DVDD domain
     - 0 V or DVDD
     - offset trim, two's complement; code 0 leaves the offset untrimmed

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
     - Reason
   * - VIN
     - 2.4 V to 3.6 V
     - At 2.4 V on the slow, cold corner the stack of an n pair, a p pair
       and their tails only just fits (see *Headroom at 2.4 V*); 3.6 V is
       within the hv devices' ratings.
   * - VREF
     - 0.4 V to VIN - 0.4 V
     - The pass needs 0.4 V at 5 mA with margin (dropout 152 mV at worst);
       0.4 V at the bottom keeps the minimum load's cascode in saturation.
   * - Load current
     - 0 to 5 mA
     - The pass device (400u/0.5u) carries 5 mA at 0.17 V across it at ss,
       125 C; the internal minimum load (58 uA at tt) keeps the output pole
       above the crossover at no load.
   * - VREF slew rate
     - up to 0.05 V/us
     - VOUT lags VREF by at most 10 mV at this rate, with mismatch. From
       about 0.2 V/us the lag reaches the gate drive's dead band, and VOUT
       oscillates while VREF falls.
   * - External load capacitance
     - 0 to 100 pF
     - The 150 pF output capacitor is on chip; phase margin and gain margin
       are characterised with 100 pF more. Above about 200 pF the phase
       margin falls below 45 deg.
   * - Temperature
     - -40 C to 125 C
     - Every row is characterised at both ends, on the slow and the fast
       corner.
   * - DVDD
     - 1.08 V to 1.32 V, or 0 V
     - The level shifters' latches are written from 0.47 V (ff, 125 C) to
       0.74 V (ss, -40 C) of DVDD, and the DVDD detector releases them from
       0.73 V to 0.87 V at the five corners, up to 0.96 V with VIN at 3.6 V
       on the slow process at -40 C, and lower with VIN at 2.4 V on the fast
       process at 125 C, always above the write point. Below the
       detector's threshold the regulator is shut down whatever EN and TRIM
       say.

You must tie VSNS to VOUT at the load. The amplifier holds VSNS, not the
VOUT pin, at VREF, so the drop on the wire between them is removed. VOUT must
not be driven back into the regulator: a current pushed into VOUT at no load
takes the pass current below the minimum load's, which moves the output pole
below the crossover, and the phase margin falls below 45 deg.

Block diagram
-------------

::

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

.. list-table::
   :header-rows: 1

   * - Block
     - What it does
   * - pt_bias
     - Beta-multiplier reference on an rppd resistor, I0 = 2.5 uA at tt,
       with its start-up. Its SUN output rises once the reference runs and
       VIN exceeds about 1.7 V.
   * - pt_cgm
     - The constant-gm input stage: n pair (12u/6u), p pair (12u/2u) in a
       well on its common source, 4 I0 tails, and the selector. This block
       is drawn and extracted.
   * - pt_gain
     - MOS-R mirror gain stage with rppd source resistors. It sums the two
       pairs' currents into the gate G. The n mirror's output is cascoded
       from a gate leg referred to VSS, which is held off while SUN is low,
       so that a hold device keeps G at VIN.
   * - pt_drive
     - Gate drive out of dropout. A sense n pair on VSNS and VREF compares
       its two currents through a 1:1 mirror, and pt_trim sinks current from
       the reference side, which sets the dead band (15 to 28 mV at code 0,
       cold to hot) and moves it with the trim code. The excess of the VSNS
       side beyond it is mirrored 25 times into G, up to about 100 uA at tt.
       A diode of the pass's length between the drive and G lets the
       pull-up fade before the pass turns off. It draws 2 I0 (5 uA at tt).
   * - Cc
     - 1.84 pF MIM from VOUT to each output-mirror source (DN2, DP2),
       current-buffer compensation.
   * - pt_pass
     - PMOS pass device, 400u/0.5u in 40 fingers.
   * - pt_cout
     - 150 pF MIM output capacitor, 0.1 mm2.
   * - pt_load
     - Cascoded minimum load of 24 bias units, 58 uA at tt, counted in the
       quiescent current. In shutdown its cascode leg is off and a 10 kohm
       rppd resistor (1u/38u) with a switch discharges VOUT.
   * - pt_shift
     - One level shifter a bit, from DVDD to VIN: a thin-oxide inverter on
       DVDD drives a cross-coupled hv latch with no static current. A DVDD
       detector on the VIN side, its threshold above the latches' write
       point with hysteresis, holds every latch in its safe state (EN low,
       TRIM 0) while DVDD is absent or ramping. It draws 0.30 uA from VIN at
       tt.
   * - pt_trim
     - Offset trim DAC: 63 NMOS units on BN, each about I0/110. TRIM[4:0]
       sink 1 to 16 units from DN2 and TRIM[5] 32 units from DN1, so code 0
       injects nothing. A second set of sinks on BN feeds the gate drive's
       reference side: TRIM[4:0] switch 1 to 16 drive units (1.4u fingers)
       and 32 more (1.25u fingers) flow while TRIM[5] is low, so that the
       drive's dead band follows the code. An off bit's current is steered
       to VIN by a switch on the bit's complement, so the block draws the
       same current at every code (the amplifier's 63 units 1.43 uA at tt;
       the plan's budget gave them 1 uA at full scale, and the quiescent
       current at tt, 104.8 uA, stays within the plan's 106 uA).

How it works
------------

The error amplifier compares VSNS with VREF. Near VSS only the p pair
conducts, near VIN only the n pair, and in mid-range both share the tail
current that the selector leaves them, so the sum of their transconductances
changes by at most 10 % over the range (figure below). The gain stage turns
the pairs' four drain currents into the gate voltage of the PMOS pass device.
The compensation capacitors take VOUT's current into the sources of the
output mirror devices, which pass it on to the gate as common-gate buffers.
The crossover is therefore set by the input stage's gm over Cc and stays
between 1.0 MHz and 2.2 MHz at every load, reference and corner.

At power-up SUN holds the gate at VIN, so the pass stays off until the bias
runs, on a 10 us ramp and on a 1 ms ramp alike. With VREF near VIN - 0.4 V the
regulator sits in dropout while VIN ramps, or while VIN dips, and the gate
winds down near VSS. When VOUT reaches VREF the gate must climb about 2.5 V
while VIN still rises. The gain stage's class-A current alone moved it at
4 to 7 V/us, and VOUT overshot by 177 mV to 217 mV. Once VSNS exceeds VREF by
more than the dead band, pt_drive adds a pull-up that grows with the error,
and the overshoot stays below 66 mV at start-up and 81 mV on recovery from a
dip. The drive carries nothing at the operating point (at most 21 nA, which
is leakage at ff_hot), because a drive that is on there would be a second
path from the input to the gate around the compensation. A trim code moves
the amplifier's balance point up to about 31 mV away from VREF, so pt_trim
moves the drive's dead band with the code, and the band between the balance
point and the drive's threshold stays between 14 and 37 mV at every code and
corner.

Modes, trim and power-up
------------------------

The figures of this section come from the CI run of commit 505f538 (``.ci/run``
on a fresh clone, ``signoff run signoff/protrack.toml``), worst over the
five corners, schematic blocks with the extracted input stage.

.. list-table::
   :header-rows: 1

   * - Mode
     - Condition
     - Current from VIN and DVDD
     - Output
   * - Regulate
     - EN high, DVDD present
     - 102.4 uA at tt, no load (iq bench)
     - VOUT at VREF
   * - Shutdown
     - EN low
     - 0.307 uA at tt; 0.116 uA (ss_hot) to 0.537 uA (ff_hot)
       (shutdown bench, 75 to 95 us after EN falls)
     - G at VIN; VOUT discharged through the 10 kohm rppd below 50 mV
       within 11.4 us with 100 pF at VREF = VIN - 0.4 V; the bias, the
       stages and the minimum load carry no current
   * - DVDD absent
     - DVDD at 0 V, or ramping in 10 us with EN low and TRIM at -32
     - 0.30 uA at tt, at most 0.51 uA (dvdd bench)
     - as in shutdown, VOUT below 6.5 mV, whatever EN and TRIM say

TRIM[5:0] is two's complement, and VOUT rises with the code. Code 0 injects
nothing, so every untrimmed figure holds with TRIM at 0. The step is
0.71 mV at tt, 0.52 mV (ss_cold) to 0.97 mV (ff_hot); every one of the 63
steps is positive (smallest 0.059 mV, tt); the range is -16.7 mV to
+15.6 mV at its narrowest (ss_cold) and -22.7 mV to +19.2 mV at tt
(trimstep bench, all 64 codes in one transient at mid-range and 1 mA). At
the top of the range, where the gate drive's dead band is reached, the last
codes add less.

.. list-table::
   :header-rows: 1

   * - Code
     - TRIM[5:0]
     - Nominal change of VOUT at tt
   * - -32
     - 100000
     - -22.7 mV
   * - -8
     - 111000
     - -5.6 mV
   * - -1
     - 111111
     - -0.7 mV
   * - 0
     - 000000
     - 0
   * - +1
     - 000001
     - +0.7 mV
   * - +8
     - 001000
     - +5.6 mV
   * - +31
     - 011111
     - +19.2 mV

Trim each part at mid-range (VREF = VIN / 2) and 1 mA: a binary search on
the code for the smallest VOUT - VREF at VSNS. With that code the tracking
error over the whole reference range is 2.83 mV, mean + 3 sigma of 30
mismatch samples at ff_hot, against 8.66 mV untrimmed (trim and track
benches; one sample of 30 at ff_cold found no operating point, see *What is
not met*). A part trimmed at 27 C moves by at most 2.41 mV at -40 C or
125 C (mean + 3 sigma, 29 of 30 samples at tt).

Every power-up order of VIN, DVDD and EN is safe:

- VIN first, DVDD later: the DVDD detector releases the latches only above
  0.73 V to 0.87 V of DVDD at the five corners (hysteresis 131 to 139 mV),
  lower with VIN at 2.4 V on the fast process at 125 C, and always above the
  write point of every latch (0.47 V to 0.74 V at the five corners), so the
  regulator stays shut down until DVDD is valid and EN is high.
- DVDD first, VIN later, EN tied high: SUN holds the gate at VIN until the
  bias runs; VOUT settles within the tracking limit 16.9 us after the start
  of a 10 us VIN ramp at worst (ss_hot), overshoot at most 20.0 mV.
- EN rising at full VIN: VOUT settles 4.5 us (tt) to 10.3 us (ss_hot) after
  the edge.

Results
-------

The table below is written by ``tools/rowtable/rowtable.py`` (``make
row-table``) from the report of the CI run of commit 505f538: ``.ci/run`` on a
fresh clone with an empty HOME, ``signoff run signoff/protrack.toml``. The
whole-regulator figures were simulated with the input stage extracted from
its layout (capacitance only) and the other blocks as schematic (transistor
netlists with junction areas and estimated wire loads); the sign-off words
such a run "on the schematic". Each figure is the worst over the five corners
(tt 3.3 V 27 C; ss at 2.4 V, -40 C and 125 C; ff at 3.6 V, -40 C and 125 C).
Rows marked *own* are the project's additions to the specification's rows;
the figure names its bench (bench.figure). A row marked *open* lost some of
its runs to operating points that ngspice did not find; the worst figure of
its other runs is in *What is not met*. The input stage alone (``signoff run
signoff/protrack_core.toml``) gives a gm flatness of 10.02 % at ff_hot,
3.6 V, and its two drains of each pair differ by at most 1.04 % (n pair) and
1.75 % (p pair) in extracted capacitance.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Worst
     - Where
     - Status
   * - gm_flat
     - gm.dev_pct
     - <= 15 %
     - 10.02 %
     - ff_hot vdd=3.6
     - met
   * - phase_margin
     - loop.pm_deg
     - >= 45 deg
     - 62.42 deg
     - ff_hot iload=0 refpos=1
     - met
   * - dropout
     - dropout.dropout_mv
     - <= 300 mV
     - 151.4 mV
     - ss_hot vdd=2.4
     - met
   * - tracking
     - track.err_mv
     - -15 to 15 mV
     - -
     - 8 of 750 runs gave no value: at tt refpos=0 sample 6
     - open
   * - quiescent
     - iq.iq_ua
     - <= 120 uA
     - 102.4 uA
     - tt
     - met
   * - undershoot
     - step.undershoot_mv
     - <= 200 mV
     - 39.06 mV
     - ss_hot refpos=1
     - met
   * - psrr_10k
     - psrr.psrr_10k_db
     - >= 40 dB
     - 45.73 dB
     - ss_hot refpos=0
     - met
   * - startup_bias
     - start.bias_ua
     - >= 0.5 uA
     - 1.98 uA
     - ss_cold refpos=1
     - met
   * - startup_settle
     - start.settle_mv
     - -15 to 15 mV
     - 2.268 mV
     - ff_hot refpos=1
     - met
   * - startup_overshoot
     - start.overshoot_mv
     - <= 100 mV
     - 20 mV
     - ff_cold refpos=0
     - met
   * - function_typical
     - func.err_mv
     - <= 15 mV
     - 3.022 mV
     - tt
     - met
   * - function
     - func.err_mv
     - <= 15 mV
     - 3.949 mV
     - ss_hot
     - met
   * - model_agreement
     - model.agree_mv
     - <= 3 mV
     - 0.0466 mV
     - ff_hot
     - met
   * - release_ripple (own)
     - step.ripple_mv
     - <= 1 mV
     - 1.602e-05 mV
     - ss_cold refpos=0
     - met
   * - startup_settle_noload (own)
     - start.settle_mv
     - -15 to 15 mV
     - 3.12 mV
     - ff_hot loaded=0 refpos=1
     - met
   * - startup_overshoot_noload (own)
     - start.overshoot_mv
     - <= 100 mV
     - 21.56 mV
     - ff_cold loaded=0 refpos=1
     - met
   * - phase_margin_cload (own)
     - loop.pm_deg
     - >= 45 deg
     - 50.9 deg
     - ff_hot cload=1e-10 iload=0 refpos=1
     - met
   * - undershoot_cload (own)
     - step.undershoot_mv
     - <= 200 mV
     - 42.1 mV
     - ss_hot cload=1e-10 refpos=1
     - met
   * - startup_overshoot_cload (own)
     - start.overshoot_mv
     - <= 100 mV
     - 21.05 mV
     - ff_cold cload=1e-10 refpos=1
     - met
   * - gain_margin (own)
     - loop.gain_margin_db
     - >= 10 dB
     - 13.12 dB
     - ss_cold iload=0.005 refpos=0
     - met
   * - gain_margin_cload (own)
     - loop.gain_margin_db
     - >= 10 dB
     - 13.66 dB
     - ss_cold cload=1e-10 iload=0.005 refpos=0
     - met
   * - release_overshoot (own)
     - step.release_overshoot_mv
     - <= 200 mV
     - 62.39 mV
     - ss_hot refpos=0
     - met
   * - tracking_load (own)
     - track.err_mv
     - -15 to 15 mV
     - 3.118 mV
     - ff_hot iload=0 refpos=1
     - met
   * - dropout_recovery (own)
     - recover.overshoot_mv
     - <= 100 mV
     - 81.61 mV
     - ff_hot iload=0 refpos=1
     - met
   * - op_bias_recover (own)
     - recover.op_bias_ua
     - >= 0.5 uA
     - 1.751 uA
     - ss_cold iload=0.005 refpos=1
     - met
   * - op_gate_recover (own)
     - recover.vsg_mv
     - 300 to 2000 mV
     - 471.1 mV
     - ff_hot iload=0 refpos=1
     - met
   * - dropout_recovery_settle (own)
     - recover.settle_mv
     - -15 to 15 mV
     - 3.12 mV
     - ff_hot iload=0 refpos=1
     - met
   * - startup_ring (own)
     - start.ring_mv
     - <= 300 mV
     - 26.9 mV
     - tt refpos=1
     - met
   * - startup_ring_noload (own)
     - start.ring_mv
     - <= 300 mV
     - 108.6 mV
     - ff_cold loaded=0 refpos=1
     - met
   * - startup_ring_cload (own)
     - start.ring_mv
     - <= 300 mV
     - 42.15 mV
     - ff_cold cload=1e-10 refpos=1
     - met
   * - slowstart_hold (own)
     - slowstart.sunlow_mv
     - <= 50 mV
     - 0.2072 mV
     - ff_hot refpos=1
     - met
   * - slowstart_sun (own)
     - slowstart.sun_vin_mv
     - >= 1500 mV
     - 1645 mV
     - ff_hot refpos=1
     - met
   * - slowstart_overshoot (own)
     - slowstart.overshoot_mv
     - <= 100 mV
     - 9.248 mV
     - ff_cold refpos=1
     - met
   * - slowstart_settle (own)
     - slowstart.settle_mv
     - -15 to 15 mV
     - 2.268 mV
     - ff_hot refpos=1
     - met
   * - psrr_10k_5ma (own)
     - psrr.psrr_10k_db
     - >= 40 dB
     - -
     - 1 of 10 runs gave no value: at ss_cold iload=0.005 refpos=1
     - open
   * - drive_idle (own)
     - track.drive_na
     - <= 100 nA
     - -
     - 8 of 750 runs gave no value: at tt refpos=0 sample 6
     - open
   * - vramp_ring (own)
     - vramp.ramp_pp_mv
     - <= 5 mV
     - -
     - 1 of 15 runs gave no value: at ss_cold iload=0.005
     - open
   * - vramp_lag (own)
     - vramp.lag_mv
     - <= 15 mV
     - -
     - 1 of 15 runs gave no value: at ss_cold iload=0.005
     - open
   * - op_bias_vramp (own)
     - vramp.op_bias_ua
     - >= 0.5 uA
     - -
     - 1 of 15 runs gave no value: at ss_cold iload=0.005
     - open
   * - op_gate_vramp (own)
     - vramp.vsg_mv
     - 300 to 2000 mV
     - -
     - 1 of 15 runs gave no value: at ss_cold iload=0.005
     - open
   * - tracking_trimmed (own)
     - trim.err_mv
     - <= 5 mV
     - -
     - 1 of 150 runs gave no value: at ff_cold drift=0 sample 21
     - open
   * - trim_drift (own)
     - trim.drift_mv
     - <= 4 mV
     - -
     - 1 of 30 runs gave no value: at tt drift=1 sample 24
     - open
   * - op_bias_trim (own)
     - trim.op_bias_ua
     - >= 0.5 uA
     - -
     - 1 of 150 runs gave no value: at ff_cold drift=0 sample 21
     - open
   * - op_gate_trim (own)
     - trim.vsg_mv
     - 300 to 2000 mV
     - -
     - 1 of 150 runs gave no value: at ff_cold drift=0 sample 21
     - open
   * - op_bias_drift (own)
     - trim.op_bias_ua
     - >= 0.5 uA
     - -
     - 1 of 30 runs gave no value: at tt drift=1 sample 24
     - open
   * - op_gate_drift (own)
     - trim.vsg_mv
     - 300 to 2000 mV
     - -
     - 1 of 30 runs gave no value: at tt drift=1 sample 24
     - open
   * - trim_lsb (own)
     - trimstep.lsb_mv
     - 0.5 to 1.0 mV
     - 0.5208 mV
     - ss_cold
     - met
   * - trim_monotonic (own)
     - trimstep.step_min_mv
     - >= 0 mV
     - 0.059 mV
     - tt
     - met
   * - trim_range_low (own)
     - trimstep.range_low_mv
     - <= -15 mV
     - -16.75 mV
     - ss_cold
     - met
   * - trim_range_high (own)
     - trimstep.range_high_mv
     - >= 15 mV
     - 15.56 mV
     - ss_cold
     - met
   * - shutdown_current (own)
     - shutdown.off_ua
     - <= 1 uA
     - 0.3073 uA
     - tt cload=1e-10 refpos=0
     - met
   * - shutdown_current_corners (own)
     - shutdown.off_ua
     - <= 5 uA
     - 0.5372 uA
     - ff_hot cload=1e-10 refpos=0
     - met
   * - shutdown_gate (own)
     - shutdown.gate_mv
     - <= 50 mV
     - 0 mV
     - tt cload=0 refpos=0
     - met
   * - shutdown_discharge (own)
     - shutdown.off_us
     - <= 20 us
     - 11.39 us
     - ss_hot cload=1e-10 refpos=1
     - met
   * - shutdown_vout (own)
     - shutdown.vout_off_mv
     - <= 50 mV
     - 0.4243 mV
     - ff_hot cload=1e-10 refpos=0
     - met
   * - op_bias_shutdown (own)
     - shutdown.op_bias_ua
     - >= 0.5 uA
     - 1.752 uA
     - ss_cold cload=0 refpos=1
     - met
   * - op_gate_shutdown (own)
     - shutdown.vsg_mv
     - 300 to 2000 mV
     - 459.3 mV
     - ff_hot cload=0 refpos=0
     - met
   * - dvdd_absent_vout (own)
     - dvdd.vout_max_mv
     - <= 50 mV
     - -
     - 1 of 20 runs gave no value: at ff_cold ramp=1 refpos=1
     - open
   * - dvdd_absent_gate (own)
     - dvdd.gate_mv
     - <= 50 mV
     - -
     - 1 of 20 runs gave no value: at ff_cold ramp=1 refpos=1
     - open
   * - dvdd_absent_current (own)
     - dvdd.off_ua
     - <= 1 uA
     - 0.302 uA
     - tt ramp=1 refpos=1
     - met
   * - dvdd_absent_current_corners (own)
     - dvdd.off_ua
     - <= 5 uA
     - -
     - 1 of 20 runs gave no value: at ff_cold ramp=1 refpos=1
     - open
   * - enable_time (own)
     - enable.on_us
     - <= 50 us
     - 16.85 us
     - ss_hot ramp=2 refpos=1
     - met
   * - enable_overshoot (own)
     - enable.overshoot_mv
     - <= 100 mV
     - 20 mV
     - ff_cold ramp=2 refpos=0
     - met
   * - enable_settle (own)
     - enable.settle_mv
     - -15 to 15 mV
     - 2.268 mV
     - ff_hot ramp=0 refpos=1
     - met
   * - enable_bias (own)
     - enable.bias_ua
     - >= 0.5 uA
     - 1.98 uA
     - ss_cold ramp=0 refpos=1
     - met
   * - slowstart_sun_dead (own)
     - slowstart.sun_dead_mv
     - <= 300 mV
     - 120.3 mV
     - ss_cold refpos=1
     - met
   * - model_systematic (own)
     - model.sys_mv
     - -15 to 15 mV
     - 2.228 mV
     - ff_hot
     - met
   * - model_trim_lsb (own)
     - model.trim_lsb_gap_pct
     - -3 to 3 %
     - 0.392 %
     - ff_hot
     - met
   * - model_trim_code (own)
     - model.trim_code_gap
     - <= 1 codes
     - 0 codes
     - tt
     - met
   * - model_trim_residual (own)
     - model.trim_agree_mv
     - <= 0.5 mV
     - 0.0618 mV
     - ff_hot
     - met
   * - op_bias_loop (own)
     - loop.op_bias_ua
     - >= 0.5 uA
     - 1.751 uA
     - ss_cold cload=0 iload=0.005 refpos=1
     - met
   * - op_gate_loop (own)
     - loop.vsg_mv
     - 300 to 2000 mV
     - 459.3 mV
     - ff_hot cload=0 iload=0 refpos=0
     - met
   * - op_bias_track (own)
     - track.op_bias_ua
     - >= 0.5 uA
     - -
     - 8 of 750 runs gave no value: at tt refpos=0 sample 6
     - open
   * - op_gate_track (own)
     - track.vsg_mv
     - 300 to 2000 mV
     - -
     - 8 of 750 runs gave no value: at tt refpos=0 sample 6
     - open
   * - op_bias_psrr (own)
     - psrr.op_bias_ua
     - >= 0.5 uA
     - -
     - 1 of 20 runs gave no value: at ss_cold iload=0.005 refpos=1
     - open
   * - op_gate_psrr (own)
     - psrr.vsg_mv
     - 300 to 2000 mV
     - -
     - 1 of 20 runs gave no value: at ss_cold iload=0.005 refpos=1
     - open
   * - op_bias_step (own)
     - step.op_bias_ua
     - >= 0.5 uA
     - 1.752 uA
     - ss_cold refpos=1
     - met
   * - op_gate_step (own)
     - step.vsg_mv
     - 300 to 2000 mV
     - 523.8 mV
     - ff_hot refpos=0
     - met
   * - op_bias_func (own)
     - func.op_bias_ua
     - >= 0.5 uA
     - 1.752 uA
     - ss_cold
     - met
   * - op_gate_func (own)
     - func.vsg_mv
     - 300 to 2000 mV
     - 749.3 mV
     - ff_hot
     - met
   * - shift_write (own)
     - shift.write_mv
     - <= 900 mV
     - 736.5 mV
     - ss_cold
     - met
   * - shift_detect_margin (own)
     - shift.write_margin_mv
     - >= 60 mV
     - 121.5 mV
     - ss_hot
     - met
   * - shift_detect_margin_mismatch (own)
     - shift.write_margin_mv
     - >= 60 mV
     - 112.5 mV
     - ss_hot sample 10
     - met
   * - shift_detect_on (own)
     - shift.det_on_mv
     - <= 1000 mV
     - 867.5 mV
     - ss_cold
     - met
   * - shift_detect_off (own)
     - shift.det_off_mv
     - >= 400 mV
     - 537.7 mV
     - ss_hot
     - met
   * - shift_hysteresis (own)
     - shift.hyst_mv
     - >= 50 mV
     - 125.9 mV
     - ff_cold
     - met
   * - shift_enable_on (own)
     - shift.en_on_mv
     - <= 1000 mV
     - 868.2 mV
     - ss_cold
     - met
   * - shift_iq_vin (own)
     - shift.iq_vin_na
     - <= 1000 nA
     - 485.3 nA
     - ff_cold
     - met
   * - shift_iq_dvdd (own)
     - shift.iq_dvdd_na
     - <= 200 nA
     - 114.9 nA
     - ff_hot
     - met
   * - shift_delay (own)
     - shift.delay_ns
     - <= 100 ns
     - 31.46 ns
     - ss_hot
     - met
   * - shift_ramp_up (own)
     - shift.up_err_mv
     - <= 50 mV
     - 0.001 mV
     - ff_hot
     - met
   * - shift_ramp_safe (own)
     - shift.off_peak_mv
     - <= 200 mV
     - 48 mV
     - ss_hot
     - met
   * - shift_ramp_enl (own)
     - shift.off_enl_mv
     - <= 50 mV
     - 0 mV
     - tt
     - met

The stretch rows: gm flatness within 8 %, 10.02 % at ff_hot, 3.6 V; PSRR at
1 MHz of at least 25 dB, 9.40 dB at ss_hot, VREF 0.4 V; trimmed tracking
within 3 mV, not measured in 1 of 150 runs (ff_cold, sample 21), while the
other 149 give 2.83 mV at ff_hot, within it.

The own rows op_bias_* and op_gate_* hold each bench's operating point to
the running state (bias current at least 0.5 uA, VIN - G between 0.3 V and
2 V), because ngspice finds some operating points only through its transient
fallback; they are met at every corner and are listed in the README.

Further figures, which no row bounds, from the CI run of commit 1bc1319,
before the control pins were added; today's circuit adds the shutdown
devices, the trim DAC on the input pair's drains and SUN's filter, and the
quiescent current at tt rose from 100.4 uA to 102.4 uA:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - Quiescent current at no load, each corner
     - 100.4 uA (tt), 68.7 uA (ss_cold), 105.0 uA (ss_hot), 101.2 uA
       (ff_cold), 147.1 uA (ff_hot)
     - extracted core, iq bench at each corner on commit 1bc1319
   * - Load regulation, 0 to 5 mA, both reference ends
     - -0.70 mV to -1.57 mV
     - extracted core, track bench at every corner, no mismatch
   * - Line regulation (rejection at 100 Hz, 1 mA)
     - 55.4 dB to 73.7 dB, so 0.21 mV/V to 1.7 mV/V
     - extracted core, psrr bench at every corner, both reference ends
   * - Supply rejection at its worst, above the crossover
     - -1.9 dB near 14 MHz at 1 mA and -6.1 dB near 22 MHz at 5 mA
       (ss_cold, VREF 0.4 V), so supply ripple there reaches VOUT amplified
     - extracted core, psrr bench
   * - Output noise, 10 Hz to 100 kHz, 1 mA
     - 36.1 uV to 57.6 uV rms
     - extracted core; the model gives the same within 0.02 uV
   * - Crossover, 0 to 5 mA, with and without 100 pF
     - 1.03 MHz to 2.21 MHz
     - extracted core, loop bench
   * - Dip below the final value right after the drive's pull-up
     - 8.8 mV at tt with 1 mA, 22.5 mV at tt with 100 pF, for about 0.1 us
     - schematic blocks and extracted core, start bench rerun by the second
       reviewer of the output stage
   * - Input-stage gm
     - mean 33.5 uS to 47.4 uS over corners and supplies, 38.4 uS (2.4 V) and
       41.0 uS (3.6 V) at tt
     - extracted core, gm bench

Curves
------

All curves come from the same run as the table and are drawn by
``doc/plots.py`` (``make plots`` after a sign-off run).

.. image:: img/gm.png

The input-stage gm against the input common mode at 2.4 V and 3.6 V. The
bumps where one pair hands over to the other are the deviation that the gm
flatness row bounds.

.. image:: img/loop.png

Loop gain and phase, broken at VSNS, at 0 and 5 mA and both reference ends.
At 5 mA with VREF = VIN - 0.4 V the pass device works in its linear region,
so the DC loop gain falls to 68.7 dB at tt (62.3 dB at ss_hot), while the
crossover does not move.

.. image:: img/psrr.png

Supply rejection at 1 mA. Above the crossover the output capacitor alone
holds VOUT, and near 14 MHz the rejection falls to -1.9 dB at ss_cold (the
psrr bench's minimum), so supply ripple near 14 MHz passes to VOUT slightly
amplified. At 5 mA the minimum is -6.1 dB near 22 MHz.

.. image:: img/noise.png

Output noise density at 1 mA, VREF 0.4 V. Flicker noise dominates below
about 10 kHz; the model's curves lie on the transistors'.

.. image:: img/startup.png

Start-up from a 10 us VIN ramp with a 1 mA resistive load. VOUT stays at
zero until SUN rises near VIN 1.7 V. At VREF = VIN - 0.4 V the regulator
leaves dropout late in the ramp, and the gate drive brings the gate back
before VIN has risen much further.

.. image:: img/recovery.png

Recovery from dropout at VREF = VIN - 0.4 V, with VIN back from a 0.6 V dip
in 1 us, at 0, 1 and 5 mA. The overshoot is largest with no load, where the
pass must come back to the minimum load's current alone.

.. image:: img/step.png

A 0.1 to 5 mA load step and its release, both with 1 us edges, at tt.

.. image:: img/pt_cgm_layout.png

The drawn input stage, 109.7 um by 51.1 um. Each pair shares one row with
its selector devices, common-centroid, and each row is two PCells that end in
dummies on their own drains, so both halves of a pair have the same
neighbours and sit equally far from the diffusion ends. The drain buses run
CSN, DN1, SEL, DN2 below the row, with the SEL straps over both drains, so
the extracted drain capacitances of each pair agree within 1.7 %. The p row
sits in an n-well tied to CSP, the p tail in its own n-well on VIN, and a
substrate tie ring surrounds the n rows. It has zero DRC errors and matches
its schematic in LVS. The other blocks are not drawn.

Changes from the published input stage
--------------------------------------

The stage follows V. I. Prodanov and M. M. Green, "Simple Rail-to-Rail
Constant-Transconductance Input Stage Operating in Strong Inversion"
(sections II and III), with these changes.

n-to-p beta matching over this kit's corners
   The published stage matches beta by the widths at equal length and shows
   the effect of a +-15 % mobility ratio (section II, Fig. 3). Here both
   pairs are 12 um wide, and the n pair is 6 um long against the p pair's
   2 um, so the two have equal gm/ID (13) at I0/2 at tt and the n devices get
   the area that their offset needs. The kit's sf and fs corners move the
   n-to-p ratio as the paper's study does: the gm flatness is 8.86 % at sf
   and 10.05 % at fs (125 C, 3.6 V), against 10.02 % at the locked ff_hot
   corner (the crossings run of commit a70e243 recorded in ``doc/crossings.rst``). The gain
   stage's MOS-R mirrors at g_m R near 1.5 lower this sensitivity, as the
   paper's section III describes.

   The selector devices are twice, not three times, a pair device's aspect.
   At these devices' inversion level gm grows as ID^0.62 rather than as its
   square root, so the published ratio left the rails 20 % above mid-range,
   and the deviation from the mean reaches 20.1 % at ff_hot on the extracted
   stage (the planted fault below).

The kit's resistor in the mirrors
   Both MOS-R mirrors use the kit's rppd resistor, 15 kohm (2 um by 116 um),
   as their source resistors, at g_m R near 1.5. Its value follows its own
   corner (wcs with ss, bcs with ff), and it carries thermal noise in
   ``.noise`` (sqrt(4kTR) to within 0.01 %, ``make rppd-noise``) but no
   flicker noise. The mirror diodes are fed by two sinks on BN instead of the
   published floating current source, because the published diode branch
   (p diode, floating source, n diode and both resistor drops) was estimated
   at 2.2 V to 2.45 V at ss and -40 C, more than the 2.4 V supply leaves.

Headroom at 2.4 V
   The published stage works in strong inversion with room to spare. At
   2.4 V on the slow, cold corner an n pair's gate-source voltage, a p
   pair's and their two tails nearly fill the supply, so the pairs overlap
   over only a narrow band in mid-range. The pairs therefore run at gm/ID 13
   (about 0.15 V of overdrive, at the edge of strong inversion), their tails
   at gm/ID 16, and the p pair's well sits on its common source to remove its
   body effect. That tie is margin rather than a need: with the well on VIN
   the gm flatness at 2.4 V stayed within 7.9 % (gm bench at tt, ss_cold and
   ss_hot on the schematic input stage). The n pair's body stays at VSS, because the kit has no
   isolated hv NMOS model. At 2.4 V the gain stage still carries 15.0 uA at
   ss_cold (20.1 uA at tt), and the gm flatness is at most 8.53 % (ss_cold).

The model
---------

``model/`` holds a Python model of the regulator. It takes its parameters
from simulations of the blocks alone at the same corner and joins them by its
equations: the amplifier with its bias and gate drive (its open-loop curve,
its small-signal gains from VOUT and from VIN and its ``.noise``, with G
loaded by the pass gate's capacitances), the pass device's current curves and
admittances, the minimum load and the output capacitor, each simulated apart.
It computes the systematic tracking error, the PSRR against frequency and
the output noise. The model bench (``model`` in ``signoff/protrack.toml``)
prints them beside the whole regulator's figures at the same corner. The
systematic tracking errors agree within 0.067 mV (ss_cold) at every corner, and the model's tests
show the agreement exceeding 3 mV when one of its terms is dropped or one
block parameter is off by a factor of 2. ``make records`` runs the model over
10 Hz to 10 MHz at every corner, and the gm bench at every crossing, and
writes ``doc/records.rst``.

Planted faults
--------------

The sign-off plants three faults in a copy of the project and requires each
to fail the check that guards it:

.. list-table::
   :header-rows: 1

   * - Fault
     - Caught by
   * - The p diode's bias sink drawn at the bias unit's W/L, 45 % too much
       current (``tests/faults/p_diode_sink_at_unit_ratio.patch``)
     - the whole regulator's tracking error at tt (91.3 mV against 15 mV,
       func bench on a copy with the fault)
   * - The selector at the published three times a pair device, netlisted and
       drawn (``tests/faults/selector_at_published_ratio.patch``)
     - gm flatness on the extracted input stage (about 20 % at ff_hot)
   * - The input stage's substrate tie ring drawn without its pSD implant
       (``tests/faults/n_ring_without_psd.patch``)
     - the project's LU.b check (``make kitrules``)

What is not met
---------------

Every row that was measured in every run is met at the five corners. The
rows below stay open in ``signoff/pending`` because some of their runs found
no operating point (ngspice's Newton, gmin and source stepping and transient
fallback all end at NaN on the kit's PSP transistors); the figure is the
worst of the runs that converged in the CI run of commit 505f538.

.. list-table::
   :header-rows: 1

   * - Rows
     - Runs without a figure
     - Worst of the other runs
   * - Tracking, 0 to 5 mA, whole range (tracking), and the track bench's own rows drive_idle, op_bias_track, op_gate_track
     - 8 of 750 runs (tt, ff_cold, ss_cold)
     - 8.66 mV of 15 mV at ff_hot, VREF = VIN - 0.4 V; gate drive at most 20.1 nA of 100 nA
   * - PSRR at 10 kHz with 5 mA (psrr_10k_5ma), op_bias_psrr, op_gate_psrr
     - 1 of 10 (ss_cold, 5 mA, VREF = VIN - 0.4 V)
     - 43.5 dB of 40 dB at ss_hot
   * - VREF ramp at 0.05 V/us (vramp_ring, vramp_lag), op_bias_vramp, op_gate_vramp
     - 1 of 15 (ss_cold, 5 mA)
     - ring 0.60 mV of 5 mV, lag 7.47 mV of 15 mV at ss_hot
   * - Trimmed tracking (tracking_trimmed, own), op_bias_trim, op_gate_trim
     - 1 of 150 (ff_cold, sample 21)
     - 2.83 mV of 5 mV at ff_hot; bias at least 1.58 uA, VIN - G 751 to 998 mV over every operating point of the search
   * - Trim drift (trim_drift, own), op_bias_drift, op_gate_drift
     - 1 of 30 (tt, sample 24)
     - 2.41 mV of 4 mV; bias at least 1.91 uA, VIN - G 815 to 822 mV
   * - DVDD absent (dvdd_absent_vout, dvdd_absent_gate, dvdd_absent_current_corners, own)
     - 1 of 20 (ff_cold, DVDD ramping, VREF = VIN - 0.4 V): the transient stops as DVDD nears the detector's threshold
     - VOUT 6.5 mV of 50 mV, G within 0.09 mV of VIN, 0.51 uA of 5 uA

In that run the sign-off's benches took 11,245 CPU-s, and the whole
``.ci/run`` 26.8 min (1,606 s), within the plan's 12,000 CPU-s and 30 min;
the same code took 12,189 CPU-s and 28.7 min in the CI run of commit
7cd7a6f, so the CPU budget is met in one run and missed in the other.
Two stretch rows are missed:
PSRR at 1 MHz (9.40 dB at ss_hot, VREF 0.4 V), because above the 1 to 2 MHz
crossover only the output capacitor holds VOUT, and gm flatness within 8 %
(10.02 % at ff_hot, 3.6 V), from the hand-over bumps of this topology.

Keep these limits in mind when you use protrack: VREF may slew at up to
0.05 V/us, the external load capacitance must not exceed 100 pF, and VOUT must
not be driven back into the regulator. The quiescent current, which the
specification bounds at tt, was 147.1 uA at ff_hot (iq bench, commit 1bc1319), because the minimum load
follows the bias current.
