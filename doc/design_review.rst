Design review
=============

Before any circuit was designed, failing cases were worked through the plan of
protrack at its worst corners. Each finding below is one such case. The plan
was changed for each one, and no limit of the specification was eased. The last column names the row of ``signoff/protrack.toml`` (or of the
locked limits it includes) or the bench that shows the case.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 30 uA minimum load into 200 pF puts the 0 mA output pole at 0.71 MHz,
       below the 1 MHz crossover that 40 dB of PSRR at 10 kHz needs. The
       phase margin falls to about 40 deg at tt and ss_cold.
     - blocks the design
     - 150 pF of MIM, a 60 uA minimum load mirrored from the bias, a crossover
       of at least 1 MHz at the slowest corner with the output pole above it.
       The quiescent budget was set to 94 uA.
     - rows ``phase_margin`` (0 mA, both reference ends), ``psrr_10k``,
       ``quiescent``; the loop bench prints ``ugf_hz`` and ``pole_out_hz``
   * - R2
     - At ss_cold, 2.4 V and VREF 0.4 V the gain stage's diode branch with
       its resistor drops needs 2.3 to 2.56 V, so its bias current collapses.
     - blocks the design
     - Mirrors at gm/ID of at least 20 with g_m R near 1.5 and Ib = 2 I0.
       Each mirror's gates may get their own bias branch if the stack still
       does not fit.
     - rows ``tracking`` and ``function`` at ss_cold; the gm bench at 2.4 V
       prints the gain stage's branch current
   * - R3
     - With VREF at VIN-0.4 V at ff_hot only the n pair works, the p mirror's
       resistor drops the most and OUT cannot lift the pass gate high enough
       to hold the pass at the minimum load. VOUT rises above VREF.
     - misses rows
     - OUT's top drop and the pass VSG at the minimum load (ff_hot) are
       budgeted with 0.1 V between them. The pass channel is 0.5 um long for
       this reason.
     - rows ``phase_margin`` and ``tracking`` at ff_hot, refpos 1, 0 mA; the
       loop and track benches print ``vsg_mv``
   * - R4
     - While the bias is dead during the supply ramp, the pass gate rides on
       Cc and Cgs, the pass conducts and VOUT follows VIN.
     - blocks the design
     - SUN from the bias holds the gate at VIN until the bias conducts and
       VIN is high enough for the amplifier to control the gate.
     - row ``startup_overshoot`` at refpos 0, every corner
   * - R5
     - At VREF = VIN-0.4 V the loop leaves dropout near the end of the ramp,
       and the gate must travel 1.6 V with the class-A current of the gain
       stage. The overshoot reaches 0.1 to 0.3 V.
     - blocks the design
     - A slew boost on the gate that carries current only for a large error.
     - row ``startup_overshoot`` at refpos 1, every corner
   * - R6
     - The undershoot estimate used a mid-load pass gm. At 0.1 mA the pass
       gm is 3 to 4 mS, giving 0.2 V at tt and 0.29 V at ss_hot.
     - misses a row
     - The same boost, acting in both directions. C_out stays at 150 pF.
     - row ``undershoot`` at both ends, every corner
   * - R7
     - Mirror devices as small as a pair device give 13.5 mV of random
       offset at 3 sigma, and a sigma estimated from 30 samples leaves no
       margin.
     - misses a row
     - Random offset budget of 8 mV at 3 sigma (pairs 6 mV, mirrors 5 mV),
       mirror devices of 100 to 200 um2 with their gate pole counted in the
       loop.
     - row ``tracking`` (30 samples, five reference points, every corner)
   * - R8
     - 300 pF of MIM does not fit the area, and a MOS capacitor under the
       MIM moves by 4x between the reference ends.
     - margin
     - MIM only, 150 pF in 0.1 mm2.
     - row ``phase_margin`` at both reference ends
   * - R9
     - At 2.4 V and ss_cold the two input pairs barely overlap in the middle
       of the common-mode range.
     - margin
     - Pair overdrive of 0.15 V, tails of 0.1 V, the p pair's well tied to
       its common source.
     - row ``gm_flat`` at 2.4 V, ss_cold; the crossings run (not built yet)

Second review of the plan
-------------------------

Three further cases were found by reading the plan and the specification.
Each was checked on the whole regulator at the corner named.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A slew boost that switches a fixed current on outside an error window
       limit-cycles after the load falls from 5 mA to 0. I_min drags VOUT
       back through the window, the boost slams the gate down, and the pass
       overshoots again.
     - misses a row
     - The boost current grows smoothly with the error and is never
       switched.
     - own row ``release_ripple`` (step bench, both reference ends, every
       corner)
   * - S2
     - Start-up was only shown with a 1 mA resistive load, which hides the
       overshoot at no load. If SUN releases the gate before the amplifier
       can control it, the pass charges 150 pF with nothing to drain it.
     - misses a row
     - SUN rises only when the bias runs and VIN is above the supply
       detector's threshold (1.7 V to 1.9 V on the ramp over the corners,
       block testbench of pt_bias alone, schematic).
     - own rows ``startup_settle_noload`` and ``startup_overshoot_noload``
       (start bench, both reference ends, every corner)
   * - S3
     - No load capacitance was defined. 100 pF outside moves the 0 mA output
       pole from 1.1 MHz to 0.66 MHz at tt and cost the first compensation
       about 10 deg of margin (loop bench at tt, schematic).
     - misses a row
     - The largest load capacitance is 100 pF, stated in the README and
       later in the datasheet. The zero resistor was sized with and without
       it.
     - own rows ``phase_margin_cload``, ``undershoot_cload`` and
       ``startup_overshoot_cload``

Review of the start-up change
-----------------------------

The third attempt at the start-up overshoot added a pass current limit and an
output slew sense to the gain stage, with a new port. Because this changed
the architecture, the specification and the changed plan were given to a
reviewer with no part in the design, who worked the cases below on paper.
Each was then run where a bench could show it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - Case
     - Failing case
     - Severity
     - Outcome
     - Covered by
   * - C1
     - The slew-sense loop has a gain near 60 up to 0.75 MHz and crosses
       unity near 15 MHz, past the gate and mirror poles, so it oscillates
       while it acts.
     - blocks the design
     - Confirmed. VOUT oscillated at about 7 MHz with 200 mV peak to peak
       during the soft start at tt. The change was withdrawn.
     - start bench at tt, refpos 1, rerun with 1 ns steps
   * - C2
     - The slew sense is blind for the first 0.7 V to 1.4 V of VOUT rise,
       until its diode conducts.
     - a user would be surprised
     - Applies only to the withdrawn change.
     - none needed
   * - C3
     - The slew sense also limits how fast VOUT follows VREF (0.06 V/us at
       ss_cold and 5 mA).
     - a user would be surprised
     - Applies only to the withdrawn change.
     - none needed
   * - C4
     - Without a boost, the undershoot at ss_hot would be 0.22 V to 0.26 V by
       the plan's linear estimate.
     - misses a row
     - Not confirmed. The step bench gives 151.1 mV at ss_hot, refpos 1,
       and 159.6 mV with 100 pF outside (sign-off run of commit 9d3bb80,
       schematic).
     - row ``undershoot``
   * - C5
     - With 100 pF outside, the phase margin at 0 mA would be about 42 deg at
       tt and ss_cold.
     - misses a row
     - Not confirmed. The loop bench gives 46.0 deg worst, at ff_hot
       (sign-off run of commit 9d3bb80, schematic).
     - row ``phase_margin_cload``
   * - C6
     - The gain stage's mirror-diode feeds (two BN sinks and a PMOS mirror)
       carry their current error into the input at full weight, about
       16 mV at 3 sigma.
     - misses a row
     - Confirmed. With mismatch on these four devices alone the track bench
       gave 6.1 mV sigma at tt (track bench at tt, 30 samples, schematic).
       They are now 8u long, and the tracking row is met (-10.2 mV to
       +12.0 mV, sign-off run of commit 9d3bb80, schematic).
     - row ``tracking``

Review of the first landing
---------------------------

A reader with no part in the design read the cells, benches, configuration,
pending list and design notes of commit 5158606 and reran decks of its
sign-off run, and a run at crossing corners was made beside it. Each case was
reproduced before it was kept. The first three share one cause with the
open PSRR row: the Miller compensation's crossover moved about fifteen to
one over load, reference and corner.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Stability rested on phase margin alone. At ff_cold, 5 mA, VREF 0.4 V
       the crossover was 10.5 MHz, the phase reached -180 deg at 16 MHz and
       the gain margin was 8.3 dB.
     - misses a row
     - The loop bench prints ``gain_margin_db`` at the first -180 deg
       crossing and fails where the phase never reaches it. The
       current-buffer compensation holds the crossover near 1 to 2 MHz, and
       the worst gain margin is 14.5 dB (sign-off run, extracted core).
     - own rows ``gain_margin`` and ``gain_margin_cload``; the test
       ``test_loop_fails_where_the_phase_never_reaches_180``
   * - D2
     - The release overshoot was printed and held by no row: 217 mV at
       ss_hot, VREF 0.4 V.
     - misses a row
     - Held by a row. The faster gate of the new compensation brings it to
       59.5 mV (sign-off run).
     - own row ``release_overshoot``
   * - D3
     - At VREF = VIN - 0.4 V and 5 mA the pass is in triode and the DC loop
       gain falls to 50.6 dB at ss_hot. Nothing reported the regulation
       there.
     - margin
     - Held by a row at 0 and 5 mA, both ends. The track bench prints the
       load regulation from 0 to 5 mA (``load_reg_mv``, -3.1 to -4.3 mV).
     - own row ``tracking_load``
   * - D4
     - The gm bench fed the input stage from ideal current sources.
     - margin
     - The bench runs pt_bias. The worst deviation is 10.02 % at ff_hot.
     - row ``gm_flat``
   * - D5
     - The whole-regulator decks found their operating point only through
       ngspice's transient fallback at the non-typical corners.
     - misses a row if the fallback lands wrong
     - The seed names port nets only (SUN, G, VOUT), and the plain
       operating point gets 300 Newton iterations (``itl1``). Where the fallback still
       happens (mostly mismatch samples with the extracted core), each deck
       prints the bias current and VIN - G from its operating point, and own
       rows hold them to the running state. The README explains the
       remaining sign-off notes.
     - own rows ``op_bias_*`` and ``op_gate_*`` (loop, track with its 30
       samples, psrr, step, func)
   * - D6
     - pt_gain's mirror gate nets GP, GN and PR had no wire load.
     - margin
     - 20 fF, 20 fF and 30 fF of ``cparasitic``.
     - rows ``phase_margin`` and ``gain_margin``
   * - D7
     - A binding loop row missed at crossings that the locked corners do not
       hold: phase margin 43.9 deg at ff with wcs passives, -40 C, 3.6 V,
       5 mA, VREF 0.4 V, and 45.0 deg with 100 pF at ff, 2.4 V, 125 C, 0 mA,
       VREF 2.0 V (loop bench at every crossing on commit 362aabf).
     - misses a row
     - Mended at its cause by the current-buffer compensation. Both corners
       are kept with the loop rows in a configuration of their own.
     - ``signoff/protrack_crossings.toml``; the crossings run
       (``doc/crossings.rst``)

Review of the compensation change
---------------------------------

The move from Miller to current-buffer compensation changed the
architecture, so the specification and the changed plan, with the cells as
they then stood, were given to a reviewer with no part in the design. The
reviewer ran the cases below on the schematic at the five corners and at
the crossings (ss at 3.6 V, ff at 2.4 V, passives against transistors, sf
and fs), with and without 100 pF outside, 0 to 5 mA and both reference
ends. Mismatch and the extracted core were not part of that review.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - Case
     - Failing case
     - Severity
     - Outcome
     - Covered by
   * - K1
     - The start-up overshoot at VREF = VIN - 0.4 V still misses for every
       VIN from 2.6 V up and for ff at 2.4 V: 158 mV at tt, 177 mV at ff_hot,
       up to 233 mV at ff with wcs passives, 3.6 V, no load. In dropout the
       gate falls to about 20 mV and must then climb about 2.5 V at roughly
       3.5 V/us.
     - misses a row
     - Confirmed (sign-off and crossings runs). The row stays open with its
       three recorded attempts. The reviewer's trial of a pull-up boost (a
       small pair comparing VSNS with VREF at a 25 to 32 mV threshold, driving
       a 40u/0.5u PMOS onto the gate) gave 72 to 78 mV, without mismatch; it
       is not built in this change.
     - rows ``startup_overshoot``, ``startup_overshoot_noload`` and
       ``startup_overshoot_cload``, in ``signoff/pending``
   * - K2
     - Recovery from dropout: VREF 2.9 V with VIN stepped 3.3 V to 2.7 V and
       back in 1 us gives 216 to 261 mV of overshoot at tt, ss_cold and
       ff_hot, from the same gate wind-up.
     - a user would be surprised
     - Not mended, since it shares K1's cause and fix. Stated with the
       start-up row.
     - none yet, listed with the start-up rows in ``signoff/pending``
   * - K3
     - With more than about 200 pF outside, or with current pushed back
       into VOUT, the phase margin at 0 mA falls below 45 deg: 44.9 deg at
       220 pF and 35.8 deg at 470 pF (ff, 2.4 V, 125 C), 40.6 to 43.9 deg with
       40 uA pushed in and 100 pF.
     - a user would be surprised
     - The README states the 100 pF limit and that VOUT must not be driven
       back into the regulator.
     - row ``phase_margin_cload`` at the 100 pF limit
   * - K4
     - The systematic tracking error reaches +4.86 mV at ff_cold (VREF
       3.08 V, 1 mA), above the plan's 4 mV budget, which leaves 7.8 mV for
       the random part at 3 sigma.
     - margin
     - No change. The tracking row with 30 samples is met with 11.8 mV at
       ff_cold (sign-off run, extracted core).
     - row ``tracking``
   * - K5
     - PSRR at 1 MHz is 9.7 to 13.9 dB against the 25 dB stretch row, and the
       rejection dips to -1.2 dB near 14 MHz (ss_cold, 2.4 V, VREF 0.4 V),
       where supply ripple passes slightly amplified.
     - misses a stretch row
     - Not mended. The datasheet will state both.
     - stretch row ``psrr_1m_stretch``; ``psrr_min_db`` printed by the psrr
       bench
   * - K6
     - PSRR at 10 kHz is 41.95 dB at ss, 3.6 V, 125 C, which no locked corner
       holds.
     - margin
     - ss at 3.6 V and 125 C was added to the crossings run, which gives
       41.95 dB there.
     - the crossings run

The reviewer found no fault in the loop at any corner or crossing it ran
(phase margin at least 53.0 deg, gain margin at least 14.0 dB, the pass in
triode included), in the load step and release, the line step, dropout,
the quiescent current, start-up at VREF 0.4 V and the headroom at 2.4 V.

Review of the second and third landings
---------------------------------------

Three readers with no part in the design read the cells, benches, layout
script, model and configurations of commit 193d6aa and reran decks of its
sign-off run. Each finding below was reproduced from the named files or runs.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The model's amplifier block held pt_bias, pt_ea, pt_pass and pt_load,
       the whole regulator with VOUT forced, so its offset was the
       transistors' own answer and the agreement could not fail.
     - a row that cannot fail
     - The amplifier block now holds the bias and pt_ea alone, with G loaded
       by the pass gate's capacitances from the pass block's own simulation.
       The pass, the minimum load and the output capacitor are simulated
       apart and joined by the model's equations. The planted fault of the p
       diode's sink is an offset inside the amplifier block, so the model
       still reproduces it (-85.57 mV against -85.56 mV at tt, model bench
       on a copy with the fault) and the row ``model_systematic`` caught it
       until the trim was added. The sign-off now plants it under the row
       ``function_typical`` (design notes, "The fault of the p diode's sink
       moves to the func bench").
     - row ``model_agreement``; model tests that drop one term or set one
       block parameter off by a factor of 2 and see agree_mv exceed 3 mV
   * - R2
     - The pair fingers did not share their surroundings: both INP fingers
       sat at the diffusion ends, DN1 carried 17.4 fF of wiring against
       DN2's 24.0 fF, and SEL coupled 10.65 fF into DN2 and 0.47 fF into DN1.
     - margin
     - Each pair row is two PCells that end in dummies on their own drains,
       so both halves face a dummy and a selector finger, and the drain
       buses run CSN, DN1, SEL, DN2 with the SEL straps over both. The
       extracted drains now differ by 1.0 % (DN) and 1.7 % (DP), against
       24.9 % and 10.6 % before.
     - own rows ``dn_cap_match`` and ``dp_cap_match`` of
       ``signoff/protrack_core.toml`` (drain_cap bench), DRC, LVS and
       ``gm_flat`` there
   * - R3
     - At VREF = VIN - 0.4 V and 5 mA the pass is in triode, and the PSRR at
       10 kHz there was 39.8 dB at ss_hot.
     - margin
     - The n mirror's output is now cascoded from a gate leg referred to
       VSS, which keeps G following VIN. Smaller compensation capacitors
       were tried first and gave only 0.24 dB (design notes).
     - own row ``psrr_10k_5ma``
   * - R4
     - On a 1 ms supply ramp VOUT rose to 0.62 V (tt, VREF 3.2 V, 1 mA) while
       VIN was 0.7 to 0.9 V, because the bias started and xmn2 pulled G down
       against the weak hold.
     - wrong behaviour at power-up
     - The cascode's gate is held at VSS while SUN is low, so the n mirror
       cannot pull G down. VOUT now stays below 0.2 mV until SUN rises.
     - slowstart bench, own rows ``slowstart_hold`` and ``slowstart_sun``
   * - R5
     - Recovery from dropout overshot as the start-up did: 215 mV at 1 mA,
       258 mV at 0 mA (tt, VREF 2.9 V, VIN 3.3 to 2.7 to 3.3 V in 1 us).
     - misses the overshoot limit
     - The gate drive pt_drive.
     - recover bench, own rows ``dropout_recovery`` and
       ``dropout_recovery_settle``

The minor points are mended: pt_load's comment now says that its cascode is
in triode at VOUT 0.4 V, the pair devices' comment gives 0.69 I0 at gm/ID
11.6 (n) and 0.67 I0 at 11.7 (p) at tt, the loop bench prints
``pass_gm_over_cout_hz`` where it printed ``pole_out_hz``, and the README
says why the sign-off's table reads "schematic" where the input stage ran
extracted.

Review of the gate drive
------------------------

The gate drive out of dropout changed the architecture, so the
specification, the section of the plan on the output stage and the changed
cells were given to a reviewer with no part in the design. The reviewer ran
every case below in ngspice on the schematic blocks with the extracted input
stage, at the five corners and at the fifteen crossings of the crossings run.
The drive then had a 1.5 times dead band, a 20 times output straight onto G
and a series switch gated by SUN in place of the cascode.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - Case
     - Failing case
     - Severity
     - Outcome
     - Covered by
   * - G1
     - One mismatch sample of the track bench (ss_cold, refpos 1, sample 20)
       found no operating point at 0 and 5 mA with the drive and the switch
       together, so the locked tracking row could not be measured. Raising
       ``itl1`` to 500 did not mend it.
     - blocks the design
     - Confirmed, with two more cases in sign-off runs. Every
       whole-regulator deck seeds the drive's node SX at VIN, its idle
       state, the recover bench seeds G by its load, and ``itl1`` is 500.
       A run that finds no operating point fails its rows.
     - rows ``tracking`` (750 runs), ``op_bias_*``, ``op_gate_*`` and
       ``drive_idle``
   * - G2
     - A downward VREF ramp of 0.3 V/us at 0 mA (tt) lags by 28 to 31 mV,
       above the dead band, so the drive fires again and again and VOUT -
       VREF swings 35 mV peak to peak at 1.5 MHz. With the drive forced to
       75 nA at equilibrium the phase margin at tt is -15 deg.
     - blocks the design
     - Confirmed with the new vramp bench (35.5 mV). The drive now reaches G
       through a diode of the pass's length, which cuts its pull-up before
       the pass turns off (12.4 mV at 0.3 V/us), and the VREF slew rate is
       rated, first at 0.1 V/us and after case H1 below at 0.05 V/us. A
       wider dead band gave 3.5 mV at 0.3 V/us but 97.5 mV of recovery
       overshoot and was not kept. A drive partly on at the
       operating point stays excluded by ``drive_idle``.
     - own rows ``vramp_ring``, ``vramp_lag`` and ``drive_idle``; the
       datasheet's rating of the VREF slew
   * - G3
     - On recovery at 5 mA the drive fires five times at a 104 ns period
       (tt), and VOUT swings from +6 to +50 mV. The recovery rows still pass.
     - margin
     - The diode before G damps it. The recovery overshoot is at most
       80.9 mV (ff_hot, 0 mA) and its settling within 3.2 mV.
     - own rows ``dropout_recovery`` and ``dropout_recovery_settle``
   * - G4
     - After the boost, G reached VIN - 0.05 V at tt with no load, the pass
       turned off, and VOUT fell from +59 mV to -52 mV against VREF within
       0.3 us.
     - a user would be surprised
     - The diode before G stops the pull-up near the pass's threshold. The
       dip after the overshoot is about 37 mV below the final value at
       ff_cold with 100 pF, the worst ring, and the start-up ring, which
       counts such dips twice, is at most 149 mV.
     - own rows ``startup_ring``, ``startup_ring_noload`` and
       ``startup_ring_cload``
   * - G5
     - G reached its regulating value 0.196 us after the crossing at tt with
       no load and 0.178 us at ff_hot with 1 mA, against the plan's 0.15 us.
       The largest pull-up seen was 34.7 uA at tt and 27.5 uA at ff_hot,
       because the error stays under 60 mV.
     - margin
     - Accepted. The plan's time budget was a means to the 100 mV limit,
       which every overshoot row meets with at least 19 mV to spare. The
       drive's 100 uA is its ceiling, not the current it reaches.
     - rows ``startup_overshoot``, ``startup_overshoot_noload``,
       ``startup_overshoot_cload`` and ``dropout_recovery``
   * - G6
     - The comments of pt_drive gave a 2 times dead band, two thirds of the
       tail and a 10 times output, where the devices are 1.5 times, 60 %
       and 20 times.
     - a user would be surprised
     - Mended.
     - none needed
   * - G7
     - The slowstart bench's window ended at SUN's first rise, which at
       ff_hot is at VIN 0.30 V, because SUN is high from 0.3 V to 0.8 V with
       the bias dead, so the figure covered none of the glitch's range. VOUT
       stayed at most 0.8 mV up to SUN's final rise there.
     - margin
     - Mended. The window ends at SUN's last rise through half of VIN, and
       the own row ``slowstart_sun`` holds that rise above 1.5 V of VIN,
       which the first window would have failed (302.75 mV at ff_hot).
     - own rows ``slowstart_hold`` and ``slowstart_sun``

The reviewer found no fault in the dead band against the equilibrium error
over 30 mismatch samples at every corner (the drive's largest current at an
operating point was 20.8 nA, leakage at ff_hot), at the bottom of the
reference range, in the loop at the five corners and fifteen crossings
(phase margin at least 52.8 deg, gain margin at least 13.0 dB), in the PSRR
at 1 mA, dropout, the quiescent current, the load step and release, start-up
with VREF above VIN during the ramp, or a VREF ramp of 0.1 V/us.

Review of the finished output stage
-----------------------------------

The fixes above added a cascode with its own gate leg to the gain stage and
a diode between the drive and G, so the specification, the same section of
the plan and the changed cells went to a second reviewer with no part in the
design. The reviewer ran the cases below in ngspice on the schematic blocks
with the extracted input stage, with mismatch where stated.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - Case
     - Failing case
     - Severity
     - Outcome
     - Covered by
   * - H1
     - With mismatch (ss_cold, no load, seed 11) the drive fired during a
       0.1 V/us VREF ramp, 5.37 mV peak to peak against the 5 mV row. The
       dead band is 15.8 to 17 mV at every -40 C corner (sigma 1.99 mV over
       30 samples), not the 20 to 25 mV first written, and the lag was
       12.9 mV.
     - misses a row with mismatch
     - Confirmed. The VREF slew is rated at 0.05 V/us, where 12 mismatch
       samples at ss_cold, no load, seed 11 among them, give at most 1.49 mV
       of ring and 9.6 mV of lag (vramp bench at ss_cold with 12 samples).
       The comment of pt_drive now gives 16 to 25 mV.
     - own rows ``vramp_ring`` and ``vramp_lag``, without mismatch in CI;
       the run with samples is recorded in the design notes
   * - H2
     - At 0.2 V/us with no load the drive is active at ss_cold (5.80 mV
       peak to peak) and ss_hot (4.36 mV), not only from 0.3 V/us up.
     - a user would be surprised
     - The README and datasheet give the rating and what happens above it.
     - the datasheet's operating conditions
   * - H3
     - Every operating point at ss_cold falls back to ngspice's transient
       operating point after Newton, gmin and source stepping fail, so the
       plan's claim that 500 iterations converge is false there. The point
       it lands on is right (a 300 us transient gives 1.000 mV against
       1.0002 mV).
     - margin
     - Stated in the README. The sign-off prints the fallback as a note for
       each bench, and the ``op_*`` rows hold each operating point to the
       running state.
     - own rows ``op_bias_*`` and ``op_gate_*``
   * - H4
     - ``signoff sim`` at ss_cold alone reports ``drive_idle``,
       ``startup_ring`` and ``startup_ring_cload`` as not measured, because
       their figures there are far below the limits and the sign-off's unit
       check doubts them.
     - blocks a clean sign-off run
     - The track and start benches declare ``drive_na`` and ``ring_mv`` as
       printed, as slowstart does for ``sunlow_mv`` and step for
       ``ripple_mv``.
     - ``signoff run signoff/protrack.toml``
   * - H5
     - Right after the drive's pull-up VOUT dips below its final value, by
       22.5 mV at tt with 100 pF, 8.8 mV at 1 mA and 14.1 mV at ff_hot with
       100 pF, about 0.1 us after the peak, briefly outside the tracking
       band.
     - a user would be surprised
     - Stated in the datasheet. The ring rows count such a dip twice and
       stay below 150 mV.
     - own rows ``startup_ring``, ``startup_ring_noload`` and
       ``startup_ring_cload``

The reviewer found no fault in the cascode's headroom at 5 mA (ss_cold: G at
1.03 V, VDS 224 mV against a Vdsat of 92 mV), in dropout (106 mV at ss_cold,
151 mV at ss_hot, the cascode then a triode switch), in the phase and gain
margin at ss_cold, ss_hot and ff_cold (at least 53.8 deg with 100 pF and
13.1 dB), in the PSRR at 10 kHz at 1 and 5 mA at every corner (at least
43.4 dB), start-up at 5 mA, the slow ramp at ss_cold, recovery at ff_hot and
tt (at most 80.9 mV), tracking with 30 samples at ss_cold, or the drive's
idle current (13 to 15 nA at ff_hot, below 2 nA elsewhere).

Review of the control pins
--------------------------

Before the enable and the trim were built, one reader with no part in the
plan worked concrete cases through its section on the control pins, using the
cells, the gm/ID tables and a bias operating point at each corner. Each fix
below was made in the plan before any circuit was drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A two's-complement TRIM read by a DAC that steers one magnitude to
       either side is not monotonic: from code 0 to -1 VOUT moves by 31 LSB
       (about 20 mV at tt), and a binary search lands on the wrong code.
     - misses a row
     - TRIM[4:0] sink binary-weighted unit currents from DN2 and TRIM[5]
       sinks 32 units from DN1, so the code is two's complement with no
       logic and code 0 injects nothing (pt_trim).
     - own rows ``trim_monotonic`` (every step of the 64 codes rises),
       ``trim_lsb``, ``trim_range_low``, ``trim_range_high``; the trim
       bench's search and ``tracking_trimmed``
   * - V2
     - Shutdown with the core stopped turns the start-up on: BN at VSS turns
       xpw on, START rises and xinj pulls BP down (about 0.6 mA); with START
       held low DET floats and SUN is undefined; xmcp draws 0.24 uA in every
       state.
     - misses a row
     - ENL holds BN at VSS, START and DET low and cuts xpw's supply; ENH
       holds BP at VIN; ENH drives a gate hold of its own (xmoff); ENL
       switches xmcp off and the output discharge on. Building it found a
       path the review had not: the n pair, the selector and the p pair
       carry 28.3 uA in shutdown with VREF high and VOUT discharged, opened
       by a switch below the n mirror's resistors (design notes).
     - own rows ``shutdown_current`` (1 uA at tt), ``shutdown_current_corners``
       (5 uA), ``shutdown_gate``, ``shutdown_discharge``, ``shutdown_vout``
       at every corner, both reference ends, with and without 100 pF
   * - V4
     - A DVDD ramp lets the latches' random power-up states through: the
       detector trips at 0.51 to 0.74 V and the latches are written at 0.66
       to 0.88 V, so between them EN can read high with a random TRIM.
     - wrong behaviour at power-up
     - The detector holds every latch in its safe state (EN low, TRIM 0) and
       cuts the write path while it holds, so holding never fights a write.
       It is a replica of the latch's write leg with a weaker pull-down, so
       it releases at least 90 mV above the write point at every corner,
       with hysteresis.
     - own rows ``shift_detect_margin`` (with mismatch at ss_hot as well),
       ``shift_detect_on``, ``shift_hysteresis``, ``shift_ramp_safe``; the
       dvdd bench's rows ``dvdd_absent_vout``, ``dvdd_absent_gate``,
       ``dvdd_absent_current`` with DVDD at 0 V and ramping with TRIM at
       -32; the fault ``shift_latch_unwritable``

The minor points are taken up: the trimmed rows cover the whole reference
range, and the drift row the temperature range; the level shifters' worst
pairing (DVDD 1.08 V with VIN 3.6 V, cold) is in the crossings; the trim search
uses ``alter`` on the TRIM sources and DC sweeps, never ``reset``; the enable
bench raises EN at full VIN and halfway up the supply ramp at every corner.

Review of the gate-drive landing
--------------------------------

The run of ``.ci/run`` on a fresh clone of the signed-off gate drive, the
changed cells and benches, and stress decks of the whole regulator at the five
corners were read and rerun by a reader with no part in the design. The cases
below are the ones this version repairs; the pull-down of G, the supply
rejection above the loop's bandwidth and the start-up ring with 100 pF belong
to the output stage's margins, which come next.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The README's table of results starts at line 111, after the cell
       table, the layout and a paragraph on commits.
     - a user cannot see at a glance what the IP does
     - The README opens with the IP, its block diagram and pins, then a
       table of every row of the specification with its limit, worst figure,
       where and margin, the trimmed tracking and the shutdown current, and
       one line naming the run.
     - the README
   * - L2
     - The step bench finds no operating point at ff, -40 C, 3.6 V, wcs
       passives, VREF 0.4 V; six rows of the crossings run had no figure.
     - a row not measured where the specification's ranges allow
     - The gate drive's node DO rested on femtoamperes, and Newton threw it
       to NaN. It was first seeded in the step deck, then tied to G in the
       circuit by a long PMOS (xmb), which the trim bench at ff_cold needed
       as well (design notes).
     - ``make crossings`` on commit 2acaed8, recorded in
       ``doc/crossings.rst``: the step bench measured all six rows at that
       crossing and at every other. The run is not clean: two runs of the
       recover and vramp benches found no operating point and two 1 ms ramps
       stopped, so 18 row verdicts have no figure (listed there as misses of
       the run); the loop bench's eight, lost the same way, were measured on
       a rerun
   * - L3
     - The sign-off's benches grew from about 2,100 to 5,400 CPU-s, with the
       trim search and the extracted top level still to come.
     - CI could outgrow its limit
     - The transient benches spend fine steps only where their figures are
       read (start, step, slowstart, vramp, recover), the track bench skips
       the load regulation in mismatch samples, and every running deck
       seeds the level shifters and the bias's detector, without which its
       operating point at ss_cold took 18 s instead of 0.3 s.
     - each bench's CPU time in ``doc/records.rst``, written by
       ``make bench-times`` from the CI run of commit 505f538: ``.ci/run``
       took 26.8 min, within its 30 min, and the benches 11,245 CPU-s (76 s
       more in the faults' runs), within 12,000; the run of commit 7cd7a6f,
       the same code, took 28.7 min and 12,189 CPU-s, so ``ci_budget``
       stays in ``signoff/pending``. The step
       bench's hold after the release was shortened, the trim's drift runs
       skip the range points, the trim search starts at its own operating
       point and runs its code over the range in one transient, the model's
       untrimmed sweeps step coarser, the loop bench runs no separate
       operating point, the start bench steps 4 ns instead of 2 ns, and the
       p diode's fault moved from the model bench to the func bench
       (design notes).
   * - L6
     - At hot corners SUN is high while VIN is 0.3 to 0.8 V and the bias
       carries no current; with EN and the DVDD detector, SUN must mean that
       the bias runs.
     - wrong behaviour at power-up
     - A rise filter on SUN (0.3u/40u pull-up into 1 pF, then two
       inverters, the first with its threshold raised): at low VIN the
       pull-up is too weak to lift SUN, at full VIN SUN rises within a few
       microseconds. A 0.3u/20u pull-up let SUN reach 794 mV at ff_hot. A dead-bias leg was tried first and
       left SUN at 811 to 847 mV (design notes).
     - own row ``slowstart_sun_dead`` (SUN while the bias copy carries less
       than 0.5 uA, at most 300 mV) at every corner, both reference ends

Corrections to the documents
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The 0.2 V/us ring figure predates the current circuit, which
       oscillates; the detector releases below the stated 0.73 V at ff,
       125 C, VIN 2.4 V.
     - misleads a user
     - Figure withdrawn, range narrowed to the five corners.
     - the datasheet's operating conditions

Review of the trim's gate drive
-------------------------------

Moving the gate drive's dead band with the trim code changed pt_drive and
pt_trim, so the specification and the changed plan, with the changed cells,
went to a reviewer with no part in the design. The reviewer ran the cases
below in ngspice on the schematic blocks with the extracted input stage, on
the first sizing of the change (the drive's units as 1u fingers).

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - Case
     - Failing case
     - Severity
     - Outcome
     - Covered by
   * - T1
     - At TRIM +31 the balance point passes the drive's fixed dead band, so
       the drive conducts and the loop oscillates (-35.9 deg, tt).
     - misses a row
     - The drive's dead band moves with the code.
     - own rows ``phase_margin_trim``, ``gain_margin_trim``
   * - T2
     - With 100 pF, ff_hot, code 31, VREF = VIN - 0.4 V, no load and 30
       mismatch samples, the phase margin fell to 41.9 deg (5 samples below
       45 deg); the drive idled at 44 to 88 nA.
     - misses a project row at a code that CI does not run
     - The drive's units are now 1.4u fingers and code 0's 1.25u, so the
       band at ff_hot, code 31 is 21.7 mV (design notes).
     - the same 30 samples rerun on the final sizing: 49.2 to 50.8 deg,
       band 18.2 to 31.8 mV (the reviewer's deck, not kept); own rows
       ``phase_margin_trim`` and ``drive_idle_trim`` without mismatch
   * - T3
     - One drive unit moved the threshold by 0.75 to 0.87 amplifier LSB at
       every corner, so the band narrowed towards code 31 (7.2 mV at
       ff_hot).
     - margin
     - Resized as in T2; the band is 13.7 to 37.1 mV over the codes and
       corners.
     - the band table of the design notes
   * - T4
     - At ff_hot, code 0, with 100 pF the phase margin was 48.8 deg against
       50.9 deg before the change, and the drive idled at 38.8 nA against
       16.7 nA.
     - margin
     - With the final sizing 49.8 deg (loop bench at every corner).
     - ``phase_margin_cload``; ``drive_idle`` with mismatch
   * - T5
     - The start-up ring at ff_cold, VREF = VIN - 0.4 V, no load was
       170.9 mV at code 0 and 236.2 mV at code 31 (108.6 mV before).
     - margin
     - 104.8 mV at code 0 with the final sizing (start bench at ff_cold).
     - own row ``startup_ring_noload``
   * - T6
     - Writing TRIM from 31 to -32 while the regulator runs drops the
       drive's threshold at once while VSNS is still high: the drive fires
       (up to 9.5 uA) and VOUT undershoots its new level by 29.8 mV (tt, no
       load) to 34.6 mV (ff_hot, 5 mA). Steps of 20 codes gave at most
       2.1 mV.
     - a user would be surprised
     - Not changed. The datasheet asks for large changes of the code in
       steps of at most 16 codes, or with EN low.
     - the datasheet's trim section
   * - T7
     - The loop bench at tt, code -32, 5 mA, VREF = 0.4 V found no
       operating point.
     - a row without a figure
     - The loop deck seeds the gate by its load, as the recover deck does.
       Runs that still find none are listed in ``signoff/pending``.
     - own rows ``op_code_trim_bottom`` and the other state rows
   * - T8
     - PSRR at 10 kHz, 1 mA, ff_hot, code -32, VREF = VIN - 0.4 V is
       38.6 dB (code -16: 43.1 dB, code 0: 49.6 dB); the circuit before the
       change gave 38.5 dB.
     - misses a row of the specification at a code that the pins accept
     - Not mended by this change, which does not cause it; listed in
       ``signoff/pending``.
     - none yet

The reviewer found no fault in the loop over 280 points (codes -32, -16,
-1, 0, 1, 16 and 31, 0 and 5 mA, both reference ends, 0 and 100 pF, five
corners; at least 57.9 deg without 100 pF), in a write of code -1 to 0
while running (at most 2.5 mV), in dropout recovery at the end codes (at
most 82.1 mV), start-up overshoot (25.8 mV), the load step (39.9 mV), the
VREF ramp at 0.05 V/us (3.75 mV at ss_hot, code -32) or the quiescent
current (104.2 uA at tt). It did not run the trim, trimstep, enable, dvdd,
slowstart, shutdown, dropout or model benches at the end codes, mismatch with
100 pF at corners other than ff_hot, or a whole sign-off, and some of its
bench copies at ff_cold and ss_cold found no operating point. The failing
cases' figures are of the first sizing, and the outcomes give the final
sizing's.
