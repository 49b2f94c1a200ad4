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
   * - External load capacitance
     - 0 to 100 pF
     - The 150 pF output capacitor is on chip; phase margin and gain margin
       are characterised with 100 pF more. Above about 200 pF the phase
       margin falls below 45 deg.
   * - Temperature
     - -40 C to 125 C
     - Every row is characterised at both ends, on the slow and the fast
       corner.

You must tie VSNS to VOUT at the load. The amplifier holds VSNS, not the
VOUT pin, at VREF, so the drop on the wire between them is removed. VOUT must
not be driven back into the regulator: a current pushed into VOUT at no load
takes the pass current below the minimum load's, which moves the output pole
below the crossover, and the phase margin falls below 45 deg.

Block diagram
-------------

::

    VIN ──┬───────────────┬──────────────────────────────────┬────────
          │               │                                  │
     ┌────┴────┐  BN, BP  │ pt_ea                            │ source
     │ pt_bias │─────────►│ ┌────────┐ DN1 DN2  ┌─────────┐  │
     │ start-up│  SUN     │ │ pt_cgm │ DP1 DP2  │ pt_gain │  G  ┌─────────┐
     └────┬────┘─────────►│ │        │─────────►│ G hold  ├────►│ pt_pass │
          │        VSNS ──┼►│ INP    │          └─────────┘  │  └────┬────┘
          │        VREF ──┼►│ INN    │   DN2, DP2 ── Cc ── VOUT     │ drain
          │               │ └────────┘                             ├──── VOUT
          │               │                            pt_cout ────┤
          │               │                            pt_load ────┘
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
       pairs' currents into the gate G and holds G at VIN while SUN is low.
   * - Cc
     - 1.84 pF MIM from VOUT to each output-mirror source (DN2, DP2),
       current-buffer compensation.
   * - pt_pass
     - PMOS pass device, 400u/0.5u in 40 fingers.
   * - pt_cout
     - 150 pF MIM output capacitor, 0.1 mm2.
   * - pt_load
     - Cascoded minimum load of 24 bias units, 58 uA at tt, counted in the
       quiescent current.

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
runs. With VREF near VIN - 0.4 V the regulator sits in dropout while VIN
ramps, and the gate must then swing back on the gain stage's class-A current,
which causes the start-up overshoot listed under *What is not met*.

Results
-------

Every figure below comes from ``.ci/run`` on a fresh clone of commit 7496872,
the last commit that changed a cell, bench, model or configuration. The
whole-regulator figures were simulated with the input stage extracted from
its layout (capacitance only) and the other blocks as schematic (transistor
netlists with junction areas and estimated wire loads), by ``signoff run
signoff/protrack.toml``; each is the worst over the five corners (tt 3.3 V
27 C; ss at 2.4 V, -40 C and 125 C; ff at 3.6 V, -40 C and 125 C). Figures
marked *model* are printed by the model bench at the same corners, and the
last row comes from ``signoff run signoff/protrack_core.toml``, which judges
the extracted input stage alone. Rows marked *own* are the project's
additions to the specification's rows.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 24 12 8

   * - Row
     - Limit
     - Worst
     - Where
     - Source
     - Status
   * - gm flatness, deviation from the mean
     - <= 15 %
     - 10.02 %
     - ff_hot, 3.6 V
     - extracted core
     - met
   * - gm flatness (stretch)
     - <= 8 %
     - 10.02 %
     - ff_hot, 3.6 V
     - extracted core
     - missed
   * - Phase margin, 0 to 5 mA, both reference ends
     - >= 45 deg
     - 65.6 deg
     - ff_hot, 0 mA, VIN - 0.4 V
     - extracted core
     - met
   * - Dropout at 5 mA, VIN 2.4 V
     - <= 300 mV
     - 152.1 mV
     - ss_hot
     - extracted core
     - met
   * - Tracking error at 1 mA, 3 sigma of 30 mismatch samples
     - +-15 mV
     - 11.76 mV
     - ff_cold, VREF 0.4 V
     - extracted core
     - met
   * - Quiescent current at no load, tt
     - <= 120 uA
     - 94.6 uA
     - tt
     - extracted core
     - met
   * - Undershoot, 0.1 to 5 mA in 1 us
     - <= 200 mV
     - 37.8 mV
     - ss_hot, VIN - 0.4 V
     - extracted core
     - met
   * - PSRR at 10 kHz, 1 mA
     - >= 40 dB
     - 42.9 dB
     - ff_hot, VREF 0.4 V
     - extracted core
     - met
   * - PSRR at 1 MHz, 1 mA (stretch)
     - >= 25 dB
     - 9.67 dB
     - ss_hot, VREF 0.4 V
     - extracted core
     - missed
   * - Bias current after start-up
     - >= 0.5 uA
     - 1.98 uA
     - ss_cold, VIN - 0.4 V
     - extracted core
     - met
   * - VOUT - VREF at the end of start-up
     - +-15 mV
     - 4.84 mV
     - ff_cold, VIN - 0.4 V
     - extracted core
     - met
   * - Start-up overshoot, 1 mA
     - <= 100 mV
     - 177.0 mV
     - ff_hot, VIN - 0.4 V
     - extracted core
     - missed, open
   * - Function at tt (VREF ramped over its range and back)
     - <= 15 mV
     - 3.49 mV
     - tt
     - extracted core
     - met
   * - Function at every corner
     - <= 15 mV
     - 5.89 mV
     - ff_cold
     - extracted core
     - met
   * - Model agreement, systematic tracking error at 1 mA
     - <= 3 mV
     - 0.18 mV
     - ff_hot
     - model and extracted core
     - met
   * - Model's systematic tracking error (own)
     - +-15 mV
     - 4.81 mV
     - ff_cold
     - model
     - met
   * - Phase margin with 100 pF (own)
     - >= 45 deg
     - 54.5 deg
     - ff_hot, 0 mA, VIN - 0.4 V
     - extracted core
     - met
   * - Gain margin (own)
     - >= 10 dB
     - 14.5 dB
     - ff_cold, 1 mA, VIN - 0.4 V
     - extracted core
     - met
   * - Gain margin with 100 pF (own)
     - >= 10 dB
     - 15.3 dB
     - ff_cold, 5 mA, VREF 0.4 V
     - extracted core
     - met
   * - Undershoot with 100 pF (own)
     - <= 200 mV
     - 40.8 mV
     - ss_hot, VIN - 0.4 V
     - extracted core
     - met
   * - Release overshoot, 5 mA to 0 in 1 us (own)
     - <= 200 mV
     - 59.5 mV
     - ss_hot, VREF 0.4 V
     - extracted core
     - met
   * - Ripple 50 to 100 us after the release (own)
     - <= 1 mV
     - 1.1e-7 mV
     - ff_cold, VIN - 0.4 V
     - extracted core
     - met
   * - Tracking without mismatch at 0 and 5 mA (own)
     - +-15 mV
     - 7.17 mV
     - ff_hot, 0 mA, VIN - 0.4 V
     - extracted core
     - met
   * - VOUT - VREF after start-up, no load (own)
     - +-15 mV
     - 7.17 mV
     - ff_hot, VIN - 0.4 V
     - extracted core
     - met
   * - Start-up overshoot, no load (own)
     - <= 100 mV
     - 216.7 mV
     - ff_hot, VIN - 0.4 V
     - extracted core
     - missed, open
   * - Start-up overshoot with 100 pF (own)
     - <= 100 mV
     - 177.5 mV
     - ff_hot, VIN - 0.4 V
     - extracted core
     - missed, open
   * - gm flatness of the input stage alone
     - <= 15 %
     - 10.02 %
     - ff_hot, 3.6 V
     - extracted core alone
     - met

The own rows op_bias_* and op_gate_* hold each bench's operating point to
the running state (bias current at least 0.5 uA, VIN - G between 0.3 V and
2 V), because ngspice finds some operating points only through its transient
fallback; they are met at every corner and are listed in the README.

Further figures of the same run, which no row bounds:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - Load regulation, 0 to 5 mA, at the five reference points
     - -2.9 mV to -5.5 mV
     - extracted core, the track deck of the model bench at every corner, no mismatch
   * - Line regulation (rejection at 100 Hz, 1 mA)
     - 43.8 dB to 47.6 dB, so 4.2 mV/V to 6.5 mV/V
     - extracted core, psrr bench at every corner, both reference ends
   * - Output noise, 10 Hz to 100 kHz, 1 mA
     - 35.7 uV to 57.2 uV rms (ss_hot, VREF 0.4 V)
     - extracted core; the model gives the same within 0.02 uV
   * - Crossover, 0 to 5 mA, with and without 100 pF
     - 1.04 MHz to 2.19 MHz
     - extracted core, loop bench
   * - Input-stage gm
     - 32 uS to 52 uS over corners, 38.4 uS (2.4 V) and 41.0 uS (3.6 V) mean at tt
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
so the DC loop gain falls to 56.8 dB at tt (50.6 dB at ss_hot), while the
crossover does not move.

.. image:: img/psrr.png

Supply rejection at 1 mA. Above the crossover the output capacitor alone
holds VOUT, and near 14 MHz the rejection touches 0 dB at ss_cold (the psrr
bench's minimum is -1.2 dB there), so supply ripple near 14 MHz passes to
VOUT unattenuated.

.. image:: img/noise.png

Output noise density at 1 mA, VREF 0.4 V. Flicker noise dominates below
about 10 kHz; the model's curves lie on the transistors'.

.. image:: img/startup.png

Start-up from a 10 us VIN ramp with a 1 mA resistive load. VOUT stays at
zero until SUN rises near VIN 1.7 V. At VREF = VIN - 0.4 V the regulator
leaves dropout late in the ramp and overshoots.

.. image:: img/step.png

A 0.1 to 5 mA load step and its release, both with 1 us edges, at tt.

.. image:: img/pt_cgm_layout.png

The drawn input stage, 97.9 um by 50.0 um. Each pair shares one row with its
selector devices, common-centroid with dummies at both ends; the p row sits
in an n-well tied to CSP, the p tail in its own n-well on VIN, and a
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
   corner (the crossings run recorded in ``doc/crossings.rst``). The gain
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
from simulations of the blocks alone at the same corner (the amplifier's
open-loop curve, its small-signal gains from VOUT and from VIN and its
``.noise``, the pass device's current curves, the minimum load and the output
capacitor), and computes the systematic tracking error, the PSRR against
frequency and the output noise. The model bench (``model`` in
``signoff/protrack.toml``) prints them beside the whole regulator's figures
at the same corner. The systematic tracking errors agree within 0.18 mV, the
PSRR at 10 kHz and 1 MHz within 0.15 dB, and the integrated noise within
0.1 %. ``make records`` runs it over 10 Hz to 10 MHz at every corner, and
the gm bench at every crossing, and writes ``doc/records.rst``.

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
     - the model's systematic tracking error (about -86 mV at tt)
   * - The selector at the published three times a pair device, netlisted and
       drawn (``tests/faults/selector_at_published_ratio.patch``)
     - gm flatness on the extracted input stage (about 20 % at ff_hot)
   * - The input stage's substrate tie ring drawn without its pSD implant
       (``tests/faults/n_ring_without_psd.patch``)
     - the project's LU.b check (``make kitrules``)

What is not met
---------------

.. list-table::
   :header-rows: 1

   * - Row
     - Best figure
     - Reason
   * - Start-up overshoot, 1 mA, no load and with 100 pF
     - 177.0 mV, 216.7 mV and 177.5 mV at ff_hot, VREF = VIN - 0.4 V (at
       most 33 mV at 2.4 V and at VREF 0.4 V)
     - After dropout the gate must climb about 2.5 V on the gain stage's
       class-A current while VIN still rises. The slew boost that would carry
       it is not built; three attempts are recorded in the design notes.
   * - Recovery from dropout
     - 216 mV to 261 mV of overshoot (VREF 2.9 V, VIN 3.3 V to 2.7 V and
       back in 1 us), from a review run; no bench holds it yet
     - the same missing slew boost
   * - PSRR at 1 MHz (stretch)
     - 9.67 dB at ss_hot
     - Above the 1 to 2 MHz crossover only the output capacitor holds VOUT.
   * - gm flatness within 8 % (stretch)
     - 10.02 % at ff_hot, 3.6 V
     - the hand-over bumps of this topology

Keep these in mind when you use protrack: with VREF near the top of its range,
ramp VREF after VIN, or allow about 0.2 V of overshoot at start-up and when
VIN returns from a dip into dropout.
