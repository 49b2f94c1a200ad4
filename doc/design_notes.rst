Design notes
============

Each design failure met while building protrack is kept here with its cause
and fix. Figures come from the schematic unless a note says that the
extracted input stage was in place, and each names the run that made it, in
one of these forms:

- *sign-off run*: ``signoff run signoff/protrack.toml`` in the run of
  ``.ci/run`` on a fresh clone of the commit that the README names. The input
  stage is the extracted layout there.
- *first sign-off run*: the same in the run of ``.ci/run`` on a fresh clone
  of commit 9d3bb80, with the Miller-compensated circuit, all schematic.
- *crossings run*: ``make crossings`` at the commit that ``doc/crossings.rst``
  names.
- *BENCH bench at CORNER*: ``signoff sim signoff/protrack.toml BENCH
  --corner CORNER`` on the circuit as it stood at the step the note
  describes.
- *block testbench*: an ngspice deck of one block alone, run by hand while
  the block was designed and not kept in the project.

gm/ID tables
------------

Transit frequency read high
   PSP's ``cgg`` leaves out the overlap capacitances, so fT came out about
   14 % high for the NMOS at L 2 um. The table's gate capacitance is now
   ``cgg + cgsol + cgdol + lp_cgbov``. It agrees with the gate current of an
   AC run at 1 MHz (54.90 fF for the NMOS at gm/ID 15, L 2 um, W 10 um,
   block testbench of one device against ``make gmid``).

Spurious gm/ID near zero gate voltage
   The PMOS at the ff and sf corners, -40 C and L of 1 um and above, shows
   gm/ID of 58 to 7800 at VGS 0, where the current is about 1e-17 A
   (tables of ``make gmid``). The
   reader interpolates only on the rising branch from strong inversion to
   the real peak, so it never lands there.

Bias and start-up (pt_bias)
---------------------------

Supply detector never switched
   The detector's I0/2 source equalled its two pull-down sinks of I0/4, so
   its output sat at mid-rail (0.57 V, block testbench of pt_bias at tt).
   The sinks are now I0/8 each.

SUN rose at VIN 0.7 V while the bias was dead
   BP lags VIN behind its load capacitance during the ramp, so the
   detector's PMOS source conducted. The start-up pull-up was also gated by
   SUN and shut itself off, so the bias started only at VIN 2.5 V (block
   testbench of pt_bias, 10 us ramp at tt). The
   pull-up gate now goes to BN, and SUN is NOR(START, inverted detector), so
   a high START always holds SUN low.

START stayed low during the ramp
   The 0.3u/100u pull-up is far too weak below threshold. A 150 fF MIM
   capacitor from VIN to START now lifts it with the ramp, and the bias
   starts at VIN 0.77 to 1.04 V over the five corners (block testbench of
   pt_bias, 10 us ramp).

Minimum load (pt_load)
----------------------

Load current rose with VOUT
   A plain 24-unit mirror rose 19 % from VOUT 0.4 V to 3.2 V at tt (58.4 to
   69.6 uA), which would take 8 uA of the quiescent budget. A cascode now
   holds it within 1.2 % (58.1 to 58.8 uA, block testbench of pt_load at
   tt). Its gate first came from a leg on
   BN, which starved at ss_hot, so the gate leg is now a long PMOS from VIN
   into an NMOS diode.

Input stage (pt_cgm)
--------------------

Selector at three times a pair device
   With the published ratio of 3, a block testbench of pt_cgm into pt_gain
   gave a span of 24.3 % of the mean at tt, with the rails 20 % above mid-range. At gm/ID 8 to 14 these
   devices' gm grows as ID^0.62, not as the square root (gm(4I)/gm(I) is 2.3
   to 2.4 at every L from 2u to 10u, in the same block testbench). The selector is now twice a pair
   device, the best ratio by the same scaling (about 2.05).

Flatness limited by the transition bumps
   n pairs from 6u/3u to 16u/8u, p pairs from 10u to 14u and selector ratios
   from 1.8 to 2.2 all left the worst corner's deviation from the mean near
   10 % (block testbench of pt_cgm into pt_gain, every corner). The bumps
   where one pair hands over to the other remain in this topology, so the
   8 % stretch row is missed (10.0 % at ff_hot, first sign-off run).

Figure of the gm bench
   The bench first printed the span (max - min) over the mean, which reads
   twice the deviation that the specification bounds. ``dev_pct`` is now the
   largest deviation from the mean, and the span is printed as ``span_pct``.

Bias of the gm bench
   The gm bench first fed the input stage from ideal 2.5 uA sources. It now
   runs pt_bias itself, so I0 follows its corner. The worst deviation moved
   from 10.0 % to 10.02 % at ff_hot, 3.6 V, and at tt from 8.43 % to 8.78 %
   (gm bench at every corner, schematic core). The extracted core gives the
   same figures to within 0.01 % (sign-off run).

Drawn input stage
   ``layout/pt_cgm.py`` places the kit's PCells with gdstk. Each pair row is
   two eight-finger PCells side by side. The left one holds the fingers
   D A C E E C B D and the right one the mirror order, where A and B are the
   pair halves, C and E the selector halves and D a dummy. Every device has
   its centroid at the row's middle and one finger in each current
   direction. Each tail carries a dummy finger at both ends. The p row sits
   in an n-well tied to CSP, the p tail in its own n-well on VIN, and a pSD
   tie ring on VSS surrounds the n rows. The cell is 109.7 um by 51.1 um.
   ``signoff run signoff/protrack_core.toml`` gives zero DRC errors and an
   LVS match, and the project's own kit-rule script (``make kitrules``)
   finds the farthest N+ point 10.6 um from a tie. The INP gate stubs still
   cross the INN bus, which loads the inputs and not the drains.

   The first drawing used the order A C E E C B B C E E C A in one PCell,
   with separate dummies 0.6 um away. Both INP fingers sat at the diffusion
   ends, and the hv model takes no sa or sb, so no simulation showed the
   stress offset. DN1's bus also lay beside the pair's row while SEL ran
   beside DN2, so SEL coupled 10.65 fF into DN2 and 0.47 fF into DN1
   (extracted netlist at tt). A pair half split about the middle has no
   finger of its own to share a drain strip with, so each pair finger's
   drain now faces an end dummy whose gate and both strips are on that
   drain. LVS drops these shorted dummies, and A and B have the same
   neighbours (a dummy and a C finger). The drain buses are ordered CSN,
   DN1, SEL, DN2, CSN from the row, so each drain bus has SEL on one side
   and CSN on the other. SEL now couples 12.2 fF into DN1 and 11.9 fF into
   DN2 (extracted netlist at tt).

   The ``drain_cap`` bench holds each drain of the extracted stage at the
   voltage that pt_gain sets on a twin stage and reads its total
   capacitance from a 10 MHz drive. Its rows hold each pair's drains within
   10 % of each other at VREF 0.4 V, mid-range and VIN-0.4 V. The table
   gives the drain capacitances at tt and mid-range and the worst mismatch
   over the corners (``signoff sim signoff/protrack_core.toml drain_cap``
   on each drawing).

   ======== ======== ======== =========== ======== ======== ===========
   Drawing  DN1 (fF) DN2 (fF) DN mismatch DP1 (fF) DP2 (fF) DP mismatch
   ======== ======== ======== =========== ======== ======== ===========
   First    22.3     26.0     24.9 %      11.0     11.7     10.6 %
   Redrawn  99.2     100.1    1.0 %       44.3     43.7     1.7 %
   ======== ======== ======== =========== ======== ======== ===========

   The dummies add most of the increase, about 29 fF for each n dummy
   and 17 fF for each p dummy (block testbench of one device with gate, drain and
   source joined), and the drain buses between CSN and SEL add the rest.
   Each drain already carries about 740 fF from pt_gain (block testbench of
   pt_cgm with pt_gain at tt), so the loop's worst phase margin moved from
   65.6 deg to 65.4 deg and its worst gain margin from 14.5 dB to 14.2 dB
   (loop bench at every corner). The schematic carries neither dummies nor
   wiring, so the bench gives 4.9 fF for DN1 and DN2 there.

Gain stage (pt_gain)
--------------------

Diode feeds from BN and BP
   With the p diode fed by an NMOS sink on BN and the n diode by a PMOS
   source on BP, the systematic offset was -13 mV at tt and OUT rested at
   3.13 V (block testbench of pt_cgm with pt_gain). The BN sink at 2.5 V of drain voltage carries about 8 % more than
   its reference (the hv NMOS at L 2u has an Early voltage near 20 V). Both
   diode currents now come from BN sinks at nearly equal drain voltage, the
   n diode's through a local PMOS mirror, so BP is unused in pt_gain. The n
   diode feed is 92u instead of 96u wide to place OUT's balance point near
   VIN - 1 V. These feeds were later made 8u long (see the tracking notes),
   where the same ratio is 373u to 192u.

Cascode on the BN sink
   A cascode gated from the n mirror's gate starved the sink (offset +18 to
   +30 mV, block testbench of pt_cgm with pt_gain) and was dropped.

Mirror gate wire loads
   The mirror gate nets GP, GN and PR had no wire load, although they set
   the mirror poles that the loop reaches at heavy load. They now carry
   20 fF, 20 fF and 30 fF, for about 150 um of Metal1 and Metal2 each. The
   phase margin at tt moved from 68.7 deg to 68.5 deg (loop bench at tt).

Self-cascode n mirror
   It added only 2 to 4 dB of gain (block testbench of pt_cgm with
   pt_gain), because its devices work in weak inversion, and was dropped.

Loop
----

Phase margin at 0 mA
   With Rz at 2.6 kohm the zero sat near 38 MHz and the margin at 0 mA was
   36 deg at tt (loop bench at tt), with the output pole at 1.1 MHz and
   the crossover at 1.0 MHz. Rz of 31 kohm moved the zero near the output
   pole and gave 53 to 57 deg at 0 mA (loop bench at tt, ss_cold, ss_hot and
   ff_hot). A longer resistor (41 kohm) raised the crossover at 5 mA to
   8 MHz and left 44.7 deg at ff_cold (loop bench at every corner). 39 kohm
   held at least 52.8 deg over every load and corner, and 45.9 deg with
   100 pF outside (row phase_margin_cload, ff_hot), in a sign-off run of the
   circuit before the feed change. With the longer diode feeds of the gain
   stage these are 50.5 deg and 46.0 deg (first sign-off run).

Crossover spread of the Miller compensation
   With Cc 2.5 pF and Rz 39 kohm from the gate to VOUT, the zero sat at
   1/(2 pi Rz Cc) = 1.6 MHz. Above it the loop gain is gm_ea Rz times the
   output stage's gm_pass / (2 pi f C_out), so the crossover followed the
   pass current: 0.68 MHz at ss_hot, 0 mA with 100 pF outside, 10.5 MHz at
   ff_cold, 5 mA, refpos 0, where the phase reaches -180 deg at 16 MHz
   through the mirror poles. The gain margin there was 8.3 dB (loop bench at
   every corner with the gain margin measure), and 8.1 dB at the crossing
   ff_cold_wcs, where the phase margin also fell to 43.9 deg (loop bench at
   every crossing, on commit 362aabf with the current loop deck). A smaller
   Rz would have cost the 0 mA margin, which the zero held up against the
   low output pole.

   The compensation now runs through the gain stage's output mirror
   devices as current buffers (current-buffer compensation, the fallback
   that the plan named): 1.84 pF from VOUT to DN2 and 1.84 pF from VOUT to
   DP2, the source nodes of xmp2 and xmn2, with no Rz and nothing from the
   gate to VOUT. The non-dominant pole moves up from gm_pass / C_out by
   about Cc / C_G, so the 0 mA margin no longer needs a zero, and the
   crossover stays near g'_mT / (2 pi Cc) at every load. The first cut with
   1.26 pF each gave a crossover near 2.2 MHz at tt and 41.3 deg at 0 mA with
   100 pF; 1.84 pF each gave 1.04 to 2.19 MHz over every load, reference end
   and corner, at least 54.6 deg and 14.5 dB (loop bench at every corner,
   schematic core). In the sign-off run with the extracted core the worst
   figures are 65.6 deg, 54.5 deg with 100 pF, and a gain margin of 14.5 dB.
   Because the gate now carries only its own capacitance, it also slews
   about three times faster: the undershoot fell from 151 mV to 37.8 mV and
   the release overshoot from 217 mV to 59.5 mV (sign-off run).

Operating point found only by the transient fallback
   Every deck of the whole regulator needed ngspice's transient operating
   point, because gmin and source stepping failed on the bias start-up
   node. A ``.nodeset`` of BN, BP, SUN, the gate, VOUT and the bias
   start-up nodes at their running values lets the plain operating point
   converge at tt. The answer moved by 1 uV (track bench at tt, rerun by
   hand from its run folder). Other corners still fall back
   to the transient operating point, which the sign-off prints as a note.
   Raising ``itl1`` to 1000 made the plain operating point converge there
   too, but in one mismatch sample at ss_cold it converged to a false
   solution with the gate at 5.8 V on a 2.4 V supply and a tracking error
   of -1.4 V (sign-off run of the tracking row with the option, sample 25
   at refpos 0.5). The option was removed, and the same sample gives -6.6 mV
   through the transient operating point (its deck rerun by hand).

   The BN and BP values of the seed were those of tt and were wrong at the
   slow corners, where the NMOS threshold is higher. With the seed on SUN,
   the gate and VOUT alone, the loop, track, psrr and iq decks converged
   without the fallback at all five corners on the schematic core (their
   decks rerun by hand), except psrr at tt and ss_cold, refpos 0. With the
   extracted core in place the fallback returned for 130 of the 885 runs of
   the loop, track, step, psrr and func benches (``signoff run
   signoff/protrack.toml`` in the work tree at commit abc2fa1, most of them
   mismatch samples of the track bench). Seeding alone therefore cannot remove it. Each of these benches
   now prints the bias branch current (``op_bias_ua``, the drain current of
   the bias unit xm1) and VIN - G (``vsg_mv``) from its operating point,
   and own rows hold them to the running state: at least 0.5 uA, where a
   dead bias carries nanoamperes, and VIN - G between 0.3 V and 2 V, which
   the false solution above (G at 5.8 V) would fail. The tracking row's 30
   samples are held the same way.

   The first crossings run then found an operating point that did not
   converge at all: the step bench at ss, 3.6 V, -40 C, refpos 0 stopped
   with "Transient op failed, timestep too small" (crossings run on commit
   c0b77b7). A 1 Tohm shunt from every node to ground (ngspice's ``rshunt``)
   mended that case, but left three mismatch samples of the track bench at
   tt without any operating point (``.ci/run`` on a fresh clone of commit
   0970273). About half of the remaining fallbacks of the track bench came
   from its load-regulation DC sweep, whose first point starts afresh; it now
   steps the load with ``alter`` and two operating points. With ``itl1`` at
   300 Newton iterations and no shunt, the track bench fell back in 6, 7 and
   1 of its 154 runs at tt, ff_cold and ss_cold, against 15, 30 and 25
   before, with the same figures, and the loop, psrr and step benches not at
   all at the five corners (each bench at those corners). A false solution
   such as the one that ``itl1`` at 1000 once gave would now fail the
   ``op_*`` rows. In the sign-off run the fallback is left in 14 of the
   770 runs of the track bench and 1 of the 5 runs of the func bench.

Start-up overshoot at VREF = VIN - 0.4 V
----------------------------------------

With VREF near the top of its range the loop sits in dropout, with the gate
pulled near VSS, until VOUT reaches VREF close to the end of the supply ramp.
The gate must then rise about 1.6 V at the gain stage's class-A current while
VIN still rises, and VOUT overshoots. Without a boost the start bench gave
322 mV at tt, 345 mV at ff_cold and 335 mV at ff_hot with the 1 mA load, and
386 mV at tt with no load (start bench at each of those corners). The final
circuit gives 347 mV at ff_cold and 390 mV with no load (first sign-off run).

With the current-buffer compensation the gate no longer carries Cc, and the
overshoot fell to 177 mV at ff_hot with 1 mA and 217 mV with no load (sign-off
run). At 2.4 V (ss_cold, ss_hot) it is at most 33 mV. The row stays open.

Attempt 1, a boost from copies of the mirror outputs
   Each mirror output device got two 1/16 copies on the same source nodes.
   Two detectors with dead bands of 18 % and 25 % compared the copies and
   drove pull-up and pull-down boost mirrors into the gate, so the boost
   grew with the imbalance and was never switched. Leakage bleeds of I0/16
   and followers that cut each path near its rail were added after the
   first version latched the gate at a rail and leaked 50 to 250 nA into
   it. The overshoot fell to 143 mV at tt and 134 mV at ff_cold (start and
   step benches at tt, ff_cold and ss_hot, on a copy of the cells), still over
   the 100 mV limit, while the undershoot rose (176 mV at ss_hot against
   154 mV) and the crossover at 5 mA moved from 2.6 MHz to 6.8 MHz for a
   reason not found. The pull-up fired only 0.2 us after VOUT crossed VREF,
   because the n mirror's output device is in triode while the gate is
   below 0.3 V and inflates its copy. This attempt was not kept.

Attempt 2, a gate drive limit with a supply ramp sense
   A 1u/0.5u replica of the pass, gated by G, was compared with a 50 uA
   sink of 20 bias units. Its excess pulled DN1, which the loop reads as a
   positive error, so in dropout the gate stopped where the pass would
   carry about 18 mA in saturation at tt. The limit alone left 213 mV of
   overshoot at tt (290 mV with no load), because the dropout row needs 13
   to 18 mA of drive at ss and the gate still had more than 1 V to travel.
   A 25 uA reference gave 152 mV but 294 mV of dropout at ss_cold. These
   figures and those below come from the start, step, loop and dropout
   benches at every corner, on a copy of the cells. A 5 pF
   capacitor from VIN, mirrored x60 into the limit, then held VOUT low until
   the ramp ended and brought the overshoot under 3 mV at every corner. A
   supply rise of 0.6 V in 2 us at 5 mA then pulled VOUT down by 2.6 V at
   tt (a deck of the whole regulator with that supply step, run by hand and
   not kept), so this attempt was not kept.

Attempt 3, the same limit with an output slew sense
   The capacitor was moved from VIN to VOUT, so the limit closed whenever
   VOUT rose faster than about 0.17 V/us, and the start bench gave at most
   5 mV of overshoot at every corner (its decks rerun by hand on a copy of
   the cells). The review of this change showed on
   paper that the slew-sense path has a loop gain near 60 up to 0.75 MHz and
   crosses unity near 15 MHz, past the gate and mirror poles. The start
   bench at tt, refpos 1, rerun with 1 ns steps, confirmed it: VOUT
   oscillated at about 7 MHz with 200 mV peak to peak for the whole soft
   start, from 5 us to 20 us, which the overshoot figure does not see
   because the oscillation ends below VREF. This attempt was not kept
   either, and the row stays open. A slew-sense path would need a dominant
   pole below about 15 kHz, which is out of reach on chip at these
   currents. A soft start of the reference that the amplifier sees, or a
   gate boost that is fast only for a large error, remain to be tried.

Attempt 4, a gate drive from a sense pair's imbalance (kept)
   The gate climbs on the class-A current of the MOS-R mirror, which cannot
   exceed a few I0 because the source resistor degenerates xmp2. At ff_hot,
   refpos 1, no load, VOUT crossed VREF 8.9 us into the ramp with G at
   0.2 V, and G reached its regulating value (3.13 V) only at 9.6 us, while
   VIN rose a further 0.25 V (start bench at ff_hot, its deck rerun by hand
   with the gate and the mirror nodes saved). pt_drive now adds a pull-up
   that only a large positive error turns on. A second n pair (20u/2u on a
   2 I0 tail) sees VSNS and VREF directly, so it leads the gain stage. Its
   VREF side's current, mirrored 1.5 times, holds SX at VIN until the VSNS
   side carries 60 % of the tail, and the excess beyond that flows in the
   diode xmd and is mirrored 20 times into G. The pull-up grows with the
   error and is never switched: zero in the dead band near the balance
   point, then up to 20 x 2 I0 (100 uA at tt). Its only quiescent
   current is its tail, because the reference side's copy carries the sense
   side's own current while SX rests at VIN.

   The first cut mirrored the excess 10 times with the reference side
   doubled: 74 mV at 1 mA and 88.6 mV with no load at ff_hot. A 20 times
   output gave 68 and 79 mV, and the 1.5 times reference 49.6 and 61.3 mV
   (start bench at ff_hot, each cut). Near the balance point the drive must
   carry nothing, because a drive that is on there is a second path from
   the input to G around the compensation. The track bench prints its
   output current at the operating point (``drive_na``), and the own row
   ``drive_idle`` holds it below 100 nA in every mismatch sample. Over 30
   samples it is 14 to 21 nA at ff_hot, where it is xmo's leakage, and
   below 2 nA at the other corners (track bench at every corner, refpos 0.5
   to 1, 30 samples). The sign-off figures of the finished circuit are in
   the README.

Recovery from dropout
   The recover bench (VREF = VIN - 0.4 V, VIN down 0.6 V in 1 us, 20 us in
   dropout, back in 1 us, at 0, 1 and 5 mA) gave 216 to 261 mV without the
   drive (review runs at tt, ss_cold and ff_hot) and, with it, 76 mV at
   ff_hot and 0 mA, 62 mV at 1 mA and 50 mV at 5 mA (recover bench at
   ff_hot). The drive can fire twice on the way back, because the first
   pull-up lifts G a little past its regulating value, VOUT sags by about
   30 mV and returns, and the second pull-up is smaller.

Ring of the start bench
   The overshoot figure could not see the oscillation of attempt 3, because
   it ended below VREF. The start bench now also prints ``ring_mv``, the
   travel of VOUT over the run beyond one rise to its peak and one fall to
   its final value, from a 1 ns grid, with the transient held to 1 ns steps
   (at 5 ns the gear method damped the ring). A sustained ring adds twice its
   amplitude every cycle. Attempt 3 was not kept in the project, so it was
   rebuilt from its description above on a copy, with the Miller
   compensation of that time (``tests/cases/slew_sense_attempt.patch``).
   On that copy the start bench at tt, refpos 1 gave an overshoot of
   0.002 mV, which the overshoot row would pass, and a ring of 37.5 V, with
   VOUT oscillating near 3.5 MHz and about 300 mV peak to peak from 5 us to
   20 us (the run's curve, viewed). The rebuilt circuit rings at half the
   frequency that the review found, so it is close to, not the same as,
   attempt 3. The own rows ``startup_ring``, ``startup_ring_noload`` and
   ``startup_ring_cload`` hold the ring to 300 mV, three times the
   overshoot limit.

Drive against a ramping reference
   The review of the drive showed that a VREF ramp of 0.3 V/us downwards at
   0 mA leaves the loop lagging by 28 to 31 mV, above the drive's dead band
   of 20 to 24 mV at tt, and that the drive then fires again and again,
   with VOUT - VREF swinging 35 mV peak to peak at about 1.5 MHz. A drive
   that is partly on is a second path from the input to G, and with its
   output forced to 75 nA the loop's phase margin at tt was -15 deg (the
   reviewer's decks). The vramp bench now ramps VREF from VIN - 0.4 V to
   mid-range and back and prints the peak to peak of VOUT - VREF over the
   middle of each ramp. A dead band of 2 times instead of 1.5 times gave
   3.5 mV there but 83 mV of start-up overshoot and 97.5 mV of recovery
   overshoot at ff_hot, no load (start, vramp and recover benches at tt and
   ff_hot). The drive instead reaches G through xmg, a PMOS diode of the
   pass's length, so its pull-up fades as G nears VIN minus a threshold and
   it can no longer turn the pass off. At 0.3 V/us the ring fell to 12.4 mV
   at 0 mA and 6.2 mV at 1 mA, still not clean, with 65.9 mV of start-up
   and 80.8 mV of recovery overshoot at ff_hot (same benches). The VREF
   slew rate was then rated at 0.1 V/us, where the loop lags about 10 mV
   and the ring was 0.5 to 1.2 mV at every corner (sign-off run of commit
   1bc1319). The second review found the drive firing there in one
   mismatch sample at ss_cold (5.37 mV), because the dead band is only 16
   to 17 mV at -40 C. The rating is now 0.05 V/us. There, 12 mismatch
   samples at ss_cold with no load, the failing one among them, give at
   most 1.49 mV of ring and 9.6 mV of lag (vramp bench at ss_cold, 12
   samples), and the rows ``vramp_ring`` and ``vramp_lag`` hold it at every
   corner without mismatch.

Gate hold on a slow supply ramp
   On a 1 ms ramp at tt, VREF 2.9 V, VOUT rose to 577 mV while SUN was low
   (slowstart bench at tt), because the bias started near VIN 0.7 V and the
   n mirror's output pulled G down for about 50 us against the 2u/0.5u
   hold. First a series NMOS gated by SUN opened the n mirror's output
   while SUN was low (0.19 mV, same bench). That switch is now the cascode
   below, whose gate is held at VSS while SUN is low. At hot corners SUN
   is high for a while with VIN between 0.3 V and 0.8 V and the bias still
   dead, because the detector's output leaks high (slowstart bench at
   ff_hot, its deck rerun with SUN and BN saved), so the bench measures up
   to the last time SUN rises through half of VIN. VOUT stayed below
   0.2 mV over that window at ff_hot.

Operating point with the drive
   With the drive and the switch together, the step bench's operating point
   at ss_cold, refpos 1 failed ("Transient op failed"), and so did one
   mismatch sample of the track bench and the recover bench at ss_cold,
   5 mA, while either part alone converged (decks rerun by hand). Seeding
   the drive's comparison node SX at VIN, its idle state, converged every
   one of these, where 500 Newton iterations or a smaller gmin did not mend
   the recover case. Every whole-regulator deck now seeds SX, which the
   row ``drive_idle`` proves at the track bench's operating points. One
   mismatch sample (ff_cold, refpos 0.25, sample 30) still failed with the
   seed and 300 iterations and converged with 500, so ``itl1`` is 500.

No operating point at ff, wcs, -40 C, 3.6 V, VREF 0.4 V
   The step bench found no operating point at the crossing ff_cold_wcs,
   refpos 0, with and without 100 pF: the plain Newton iteration, both gmin
   steppings, source stepping and the transient operating point all failed,
   and the run log showed every node at NaN (step bench at ff_cold_wcs in
   the crossings configuration). The cause is the gate drive's node DO,
   between xmo and xmg. While the drive rests, xmo is off and xmg is below
   its threshold, so at -40 C DO carries femtoamperes and sits about 0.3 V
   above G, with a conductance of about 6 fS to the rest of the circuit
   (the sum of the device conductances at DO, from the operating point of
   a copy of the deck). The kit's OSDI models limit no Newton step, so the
   first steps can throw DO far enough that a model returns NaN. After that
   every fallback failed as well, even with the plain iteration cut to two
   steps.

   Which corner fails depends on where the seed starts Newton. Over the 80
   operating points of the step bench (the five corners and the fifteen
   crossings, both reference ends, 0 and 100 pF), a gate seed of
   VIN - 0.9 V failed these two, VIN - 0.7 V and VIN - 1.1 V two others
   each, and VIN - 0.5 V 26, all cold (copies of the step deck that stop
   after the operating point). With DO seeded 0.3 V above the gate's seed,
   all 80 converge at gate seeds of 0.7, 0.9 and 1.1 V, and with ``itl1``
   at 400, 500 and 600, and the solution is the one found without the
   seed, within 0.2 mV of VIN - G. A gate seed of VIN - 0.5 V still fails
   26 of them, with or without DO seeded. The step deck now seeds DO at
   VIN - 0.6 V. At the crossing it gives 1.907 uA of bias, VIN - G of
   674.0 and 685.0 mV, an undershoot of 24.2 and 25.2 mV (25.5 and
   27.0 mV with 100 pF), a release overshoot of 42.2 and 18.5 mV (40.2 and
   27.6 mV) and a ripple below 0.001 mV at refpos 0 and 1 (step bench at
   ff_cold_wcs in the crossings configuration). There the plain iteration
   at refpos 0 still stops short and gmin stepping finishes it, while
   copies of the deck that differ only in an unused line converge in the
   plain iteration: at 6 fS the path that Newton takes turns on rounding.

   A 1 Tohm shunt from every node to ground (ngspice's ``rshunt``) also
   converged all 80, but it pulled DO down to 0.006 V at ss_cold and to
   1.37 V at ff_cold, refpos 1, where it rests at 1.91 V and 3.18 V. The
   drive fires on the load release at VREF = VIN - 0.4 V, so the release
   overshoot there moved from 27.2 to 20.5 mV at ff_cold and from 22.4 to
   26.4 mV at ss_cold (step bench at every corner with the shunt). The
   shunt was not kept.

   The seed was then replaced in the circuit. The same NaN stopped a
   mismatch sample of the trim bench at ff_cold at its first operating
   point, with every other node seeded (trim bench at ff_cold, sample 1,
   rerun by hand with the deck stopped after the operating point). A long
   PMOS (xmb, 0.3u/20u, gate at VSS) now ties DO to G, so DO rests at G with
   about 1 uS and carries nothing; with the drive on it adds about 1 uA to
   the drive's up to 100 uA. That sample then converged in 316 Newton
   iterations where it had failed after 40,711, and no deck seeds DO.

Dropout bench
   With the gate drive limit of attempt 2 the DC sweep of the dropout bench
   fell back to a transient operating point at every one of its 501 points,
   and one run at ss_cold took more than 7 minutes. The bench now ramps the
   reference slowly past the supply in a transient (1 V in 200 us). Without
   the limit it gives 105.5 mV at tt and 155.2 mV at ss_hot (dropout bench
   at tt and ss_hot), within 3 mV of the DC sweep (sign-off run of the
   circuit before the change, 104.8 mV and 152.7 mV).

PSRR at 10 kHz, ss_hot
----------------------

The first circuit gave 39.9 dB at ss_hot, refpos 0, against 40 dB, and the
Miller-compensated circuit gives 39.7 dB (first sign-off run). The crossover at 1 mA there is the
lowest of the five corners.

Attempt 1, a smaller Miller capacitor
   Cc of 2.28 pF (39u x 39u) raised the rejection at ss_hot to 40.5 dB
   (psrr bench at ss_hot), but
   the phase margin with 100 pF outside fell to 42.7 deg at ff_hot and
   43.3 deg at ff_cold (loop bench at ff_hot and ff_cold). Rz of 43 kohm,
   which restores the zero, left 44.1 deg at ff_hot with 100 pF and 42.2 deg
   at ff_cold, 5 mA, with none (loop bench at every corner). The values of Cc 2.5 pF and Rz 39 kohm were kept.

Attempt 2, larger mirror-diode feeds
   With the long feed devices at 2.9 I0 (see the tracking notes) the
   rejection at ss_hot reached 40 dB, because the mirrors' higher gm raises
   the crossover, but the phase margin at ff_cold, 5 mA, fell to 41.3 deg
   (a sign-off run of that circuit).
   At 2 I0 the row gives 39.7 dB and stays open.

Attempt 3, current-buffer compensation
   The compensation change above (see the loop notes) keeps the crossover
   near 1 to 2 MHz at every load, so the rejection at 10 kHz no longer
   trades against the 0 mA phase margin. The row is met with 42.9 dB worst,
   at ff_hot, refpos 0 (sign-off run, extracted core), and 41.95 dB at the
   crossing ss at 3.6 V, 125 C (crossings run). The 1 MHz stretch row is still
   missed, 9.7 dB at ss_hot, because the crossover is near 1 MHz there.

PSRR at 10 kHz and 5 mA
-----------------------

At VREF = VIN - 0.4 V and 5 mA the pass is in triode, and the rejection at
10 kHz was 39.74 dB at ss_hot against the 40 dB of the own row
``psrr_10k_5ma`` (first sign-off run of the drive). The low-frequency floor
there is set by how closely G follows VIN, because xmn2 holds G towards VSS
far harder than xmp2 holds it towards VIN.

Attempt 1, smaller compensation capacitors
   33u by 33u instead of 35u by 35u (about 11 % less) gave 39.98 dB (psrr
   bench at ss_hot), since the floor, not the crossover, sets the figure
   here. Not kept.

Attempt 2, a cascode on xmn2
   The n mirror's output drives G through an NMOS cascode whose gate sits
   two diode drops above VSS, fed I0/4 from BP, so xmn2's drain stays still
   while VIN moves. It gave 43.45 dB at 5 mA and 46.2 dB at 1 mA at ss_hot,
   refpos 1 (psrr bench at ss_hot). The cascode took the systematic
   tracking error to -2.4 to -7.6 mV over the corners, because the n
   mirror's output no longer loses current to its low output resistance.
   xmbp at exactly twice xmpr (384u, was 373u) centred it again at -0.5 to
   +3.1 mV from 0 to 5 mA (track bench at every corner without mismatch).
   A gate leg from an inverter of SUN holds the cascode off while SUN is
   low, which also keeps G at VIN on a slow ramp. Kept.

Wire loads of the cascode's nets
   The cascode's drain NO and its gate CG carry no estimated wire load. 5 fF
   on each made the 1 ms ramp's transient stop at ff_cold, refpos 1, with
   "Timestep too small" at 462 us, where VIN is 1.66 V and SUN rises
   (``.ci/run`` on a fresh clone of commit 472e1a2, not kept). Both nets are
   short and local, and the devices on them already put several times that
   on each (xmn2's and xmcas's drains on NO, xmcas's gate on CG), so they
   were left as they were, and the figures of the README come from the
   circuit without them.

Open-loop amplifier decks of the model
   With the cascode, G sees several hundred megohms, and the default
   tolerances left the open-loop amplifier's operating point loose by a
   quarter of a volt: the model's AC deck found VIN - G at 625 mV where its
   own DC curve gave 857 mV at the same input (model bench at ff_cold). The
   two decks now run at reltol 1e-6 and abstol 1e-15, which gives 856.7 mV
   (that deck rerun by hand), and the AC deck is biased at the input where
   the DC curve puts the gate at the pass's need rather than at the
   model's tracking error.

Tracking error with mismatch
----------------------------

The first circuit gave a random part of 4.8 mV sigma at tt (track bench
at tt, refpos 0.5, 30 samples) against the 2.7 mV that the plan's 8 mV at
3 sigma allows, and the row missed by 5.4 mV at ss_hot (a sign-off run of
the first circuit). The share of each group was
found by keeping the kit's mismatch on one group of devices and switching
it off (``mm_ok=0``) on all others, in a copy of the cells (track bench at
tt, refpos 0.5, 30 samples each):

.. list-table::
   :header-rows: 1

   * - Devices with mismatch
     - Sigma at tt, refpos 0.5
   * - all
     - 4.8 mV
   * - input stage (pairs, selector, tails)
     - 1.0 mV
   * - gain stage mirrors
     - 1.1 mV
   * - gain stage rppd resistors
     - 0.4 mV
   * - gain stage diode feeds (xmbn, xmbr, xmpr, xmbp)
     - 6.1 mV
   * - bias, minimum load and pass
     - 0.14 mV

The feeds carry 2 I0 into the mirror diodes at gm/ID 16.5, so their current
error reaches the input at full weight, as case C6 of the review of the
start-up change predicted. The first try kept their W/L and made them four
times longer (L 8u, 16 times the area). The random part at tt fell to
2.2 mV sigma (track bench at tt, refpos 0.5, 30 samples), but the long
devices carry 1.45 times the unit's current at equal W/L (loop bench decks
at tt, ss_cold and ff_hot, rerun by hand to print the device currents), so
the mirror diodes ran at 2.9 I0 and the phase margin at ff_cold, 5 mA,
refpos 0 fell to 41.3 deg (a sign-off run of that circuit). The feeds
now have L 8u and W/L 11 (xmbn 88u, xmbr 44u), which restores 2 I0 and
50.5 deg (loop bench at ff_cold), and xmbp's width (373u) centres the
systematic part at -3.3 mV (ss_hot) to +4.8 mV (ff_cold) (track bench at
every corner without mismatch). The tracking row is met with -10.2 mV to
+12.0 mV over the five corners (first sign-off run, schematic).


Control pins and shutdown (pt_shift, pt_trim)
---------------------------------------------

Selector path in shutdown
   The first shutdown bench at tt, refpos 1 drew 28.3 uA from VIN with EN
   low. VREF at 2.9 V holds the n pair on and the discharged VOUT holds the
   p pair on, and with both tails off the selector joins the two common
   sources, so current runs from VIN through xrp2, the n pair, the selector
   and the p pair into xrn1 (DP1 at 0.43 V). A switch above the p mirror's
   resistors, gated by ENL, left 16.7 uA, which then ran through the gate
   holds and G into xmp2 backwards and pulled G 23 mV below VIN. A switch
   below the n mirror's resistors (xmbot, gated by ENH) opens the path: 6.5
   nA (shutdown bench at tt, both with a first level shifter in place of
   pt_shift). It is common to both resistors, so it moves no offset. The
   shutdown current is now 0.10 to 0.49 uA over the corners, and the DVDD
   detector's own 0.1 to 0.5 uA is most of it (shutdown bench at the five
   corners).

Operating points with the control pins
   With the level shifters in place, the track bench at tt, refpos 0, found
   no operating point: the latches start from 0 V on both sides. Every
   whole-regulator deck now seeds ENH at VIN and ENL at 0 V beside SUN. The
   benches that start in shutdown (dvdd, enable) instead ramp VIN from 0 V,
   because an operating point in shutdown at ff_cold, refpos 0 failed
   (dvdd bench at ff_cold) while one at zero is plain.

   Seeding ENH and ENL was not enough at ss_cold: the track bench's first
   operating point took 18.2 s and 8,657 Newton iterations there, against
   0.14 s and 148 before the control pins (an operating point of the track
   deck at ss_cold, refpos 0.5, no mismatch, on both circuits). Seeding
   every circuit node from a converged solution brought it to 27
   iterations, so the trouble was the start, not the matrix. Of the node
   groups, the level shifters' nodes alone gave 137 iterations and the
   bias's nodes or the trim DAC's none of that gain. Every running deck now
   seeds the latches, the shifters' drivers and T0 to T5 at code 0 (func at
   its code -3), and the bias's detector and SUN filter: 100 iterations,
   0.3 s.

NaN operating points from the input inverters
   The 1.2 V input inverters of pt_shift were first 0.5u and 0.3u wide at L
   0.13u. At ff_cold the whole regulator's operating point then ended with
   every node at NaN (track bench at ff_cold, refpos 0, 1 mA), and the trim
   step bench stopped at the first TRIM edge. The same deck with the two lv
   devices at 1u and 0.5u wide, or 0.5u long, converged; the inverters are
   now 1u and 0.5u wide at L 0.5u (track bench at ff_cold, every reference
   point).

Level shifters released during a VIN ramp
   With DVDD at 0 V and VIN ramping from 0 V over 10 us, ENH first reached
   1.43 V at tt (shift bench at tt). The detector's long PMOS draws its
   channel charge from the detector node as VIN rises, which held that node
   low and released the latches. A 54 fF capacitor from VIN to the node
   (xcx) makes it follow VIN, and the outputs' peak fell to 51 to 113 mV
   with the capacitor's size. With mismatch at ff_hot, the outputs still
   reached 0.3 V while VIN was below 0.5 V, where every device is below
   threshold; a hold device 3u wide instead of 1u and 54 fF from VIN to HOLD
   (xch) brought that to at most 94 mV over 40 samples (shift bench at
   ff_hot and ss_hot with 20 samples each).

Detector threshold against VIN
   The detector works in moderate inversion, and its threshold moves about
   120 mV between VIN 2.4 V and 3.6 V. With its NMOS at L 5u it released the
   latches at 1011 mV of DVDD at ss, -40 C and VIN 3.6 V, too near the
   lowest DVDD of 1.08 V; at L 4u it is 959 mV there (shift bench with
   ``--at vdd=3.6 --at dvdd=1.08`` at ss_cold). The capacitor xcx also slows
   the detector near its threshold: on the bench's 33 mV/us ramp it rises 14
   to 26 mV later and falls 30 to 50 mV later than at DC, so the margin above
   the write point at ss_hot is about 93 mV at DC against 118 mV on the
   ramp.

Shift bench measures
   The first measures of the shift bench found a crossing at t = 0, where
   VIN and the outputs are both at 0 V; they now start at 14 us. The bench
   first ran four whole blocks at 10 ns steps (55 s a corner); it now runs
   two blocks and one latch at 100 ns steps, 7 to 8 s a corner, where 500 ns
   steps moved the write point.

SUN while the bias is dead
   The 1 ms ramp bench's new figure, the highest SUN while the bias copy
   carries under 0.5 uA, first read 813 mV at ff_hot, 648 mV at ss_hot and
   66 mV at tt (slowstart bench at those corners, refpos 1). Two things lift
   SUN. At VIN 0.35 to 0.51 V, xpu's leakage pulls DET above xnx at hot
   corners, and SUN follows VIN. At VIN 0.80 V, for about 3.5 us while the
   bias starts (0.22 uA, BN at 0.35 V), the detector's threshold, which rests
   on the bias currents, falls to VIN itself.

   Attempt 1 was a dead-bias leg: a long PMOS pulling a node up against a
   bias unit on BN, and that node pulling DET low. With three sizings (the
   unit alone, four units stacked, two small devices stacked) it gave 811 to
   847 mV, because at VIN 0.8 V the bias unit already wins over the long
   PMOS (slowstart deck at ff_hot to 0.6 ms, rerun by hand with each change).

   Attempt 2, a rise filter on SUN: the NOR's pull-up through a 0.3u/20u
   PMOS into 1 pF, and two inverters to buffer it. At VIN 0.8 V that PMOS
   carries tens of nanoamperes, too little to lift 1 pF in 3.5 us, and the
   figure fell to 52 to 131 mV at the five corners (slowstart bench). In the
   sign-off run of commit fb7c9f5 it read 794 mV at ff_hot, refpos 1, all
   the same: DET stays high by leakage for about 100 us while VIN passes
   0.35 to 0.79 V, the pull-up lifted SUNR to 0.41 V in that time, just over
   the buffer's threshold at VIN/2, and SUN rose for 0.3 us as the bias
   started (that run, rerun by hand with the nodes saved). The dead-bias
   leg was removed.

   Kept: the same filter with the pull-up at 0.3u/40u and the first buffer
   skewed (4u/0.5u PMOS against a 0.5u/2u NMOS), so that it trips near two
   thirds of VIN. The figure is 48 to 120 mV at the five corners, highest at
   ss_cold, and SUN rises at VIN 1.65 to 1.83 V on the 1 ms ramp (slowstart
   bench at the five corners). SUN now rises a few microseconds after a 10 us
   supply ramp has ended, so the worst start-up overshoot fell from 52.7 mV
   (ff_hot, VREF = VIN - 0.4 V) to 20.0 mV (ff_cold, VREF = 0.4 V) and the
   worst ring with 1 mA from 128.7 mV to 26.9 mV (start bench at ss_cold,
   ff_cold and ff_hot), and enabling takes up to 14.3 us (enable bench at
   the same corners).

Trim LSB over the corners
   With a unit finger of 1u/12u the LSB ran from 0.60 mV at ss_cold to
   1.10 mV at ss_hot and ff_hot, above the row's 1.0 mV at both hot corners
   (trim step bench at the five corners). The LSB follows I0/gm_T, which
   grows 1.85 times from ss_cold to the hot corners, so the unit was only
   rescaled: at 1u/13.7u the LSB is 0.52 mV at ss_cold, 0.71 mV at tt, 0.96
   mV at ss_hot and 0.97 mV at ff_hot (trim step bench at those corners).

Trim range against the gate drive
   Above code 22 at tt the steps shrank to about 0.05 mV, and this note took
   it for the gate drive holding VOUT near VREF plus its dead band (19.2 mV
   at tt, 15.7 mV at ss_cold). It was a limit cycle: the drive conducted at
   the operating point, the loop oscillated, and the bench's average over
   the last microsecond of each code read as a small step (see *Loop
   unstable at the upper trim codes*). The LSB is taken from codes -8 to 8.

Trim step bench
   The first step bench ran 64 operating points, one a code, with ``alter``.
   It took 426 s at ss_cold, where most operating points end in the
   transient fallback, and at ff_cold it landed on a false solution 1.8 V
   low at code -32 after 1109 s (trim step bench at those corners). The
   bench is now one transient whose pulse sources count the code from -32 to
   31, 5 us a code, with the level taken over the last microsecond of each.
   A 100 ns step limit is needed: without it ngspice stopped with a time
   step too small on a TRIM edge at ff_hot. At ff_cold the same stop came on
   the first edge of TRIM[5] with 2 ns edges, and the bench's TRIM edges are
   20 ns (trim step bench at ff_cold, rerun by hand with each change). Both
   were met with the first, switched DAC.

Trim search
   The search first moved VREF with ``alter`` for the range, and 4 of its 14
   operating points fell back to the transient operating point (30 s at tt).
   Two DC sweeps of VREF that start at mid-range, where the seeds hold, gave
   42 points in about a second, and ``option temp=-40`` followed by an
   operating point failed at -40 C, so the drift was swept in temperature
   from 27 C. At ss_cold and ff_cold most of the search's own operating
   points still ended in the transient fallback, 68 to 92 s a run against 3
   to 5 s at the other corners. A 1 Tohm shunt, leaving out gmin or source
   stepping, a shorter transient operating point or fewer Newton iterations
   were each tried on a copy of the ss_cold run, and each was slower or
   landed on a wrong code.

   Attempt 2 seeded the trim latches at the code through parameters and
   restarted the operating point with ``reset`` at each code. At ff_cold the
   operating point at code -17 still failed, and at code -3 of one mismatch
   sample it failed even with the latches' and the DAC's drain nodes seeded
   at that code (trim bench at ff_cold, samples 1 to 3, rerun by hand).
   Operating points at code 0 converge, because the seeds of every
   running deck hold there.

   Kept: every step of the search is a 4 us transient that starts at code 0
   and writes the code through the pins at 0.5 us, so only the circuit, not
   Newton, moves the latches; the code is read over the last microsecond
   (within 0.02 mV of a 7 us step at tt, ss_cold and ff_hot). The range is
   four more such transients with the chosen code, at 0.4 V, a quarter,
   three quarters and VIN - 0.4 V, each after a ``reset`` that moves VREF;
   mid-range is the search's own run of that code. Such a transient first
   stopped on a time step too small at the 32-unit sink's drain, which
   swung 2.5 V on each edge; the DAC now steers each bit's current into VIN
   while the bit is off (see *Trim DAC drains*). The drift first ran two
   more transients at -40 C and 125 C, and the operating point at -40 C
   failed in 2 of 20 samples at tt. The drift is now swept in temperature
   from 27 C with the code held in DC sources and the latches seeded at it
   after one ``reset``, which held in all 20 (trim bench at tt, 20 samples).
   The stub tests found that the first version of the neighbour choice could
   keep an end of the range that the search never ran; it now keeps a side
   only where it was run.

Trim DAC drains
   Switched off by a series switch, a bit's sink sat at VSS and its drain
   node was held by leakage; switched on, the drain jumped to about
   VIN - 0.8 V. The 32-unit sink then kicked BN through its overlap
   capacitance on each edge of TRIM[5], and ngspice stopped on a time step
   too small at that node in one of three mismatch samples at tt (trim
   bench at tt). Each bit now has a second switch to VIN, driven by the
   bit's complement, so its current flows all the time and its drain stays
   near VIN - 0.8 V at every code. The DAC draws 63 units, 1.43 uA at tt,
   at every code, where the plan's budget gave the switched DAC 1 uA at full
   scale; the quiescent current at tt stays within the plan's 106 uA.

Latch node NS at rest
   With the shifters' write path as first drawn, the READY switch sat above
   the input device, and with the input low their middle node NS rested on
   the input device's leakage. Five of 750 track runs at tt and eight of 150
   trim runs then ended with every node at NaN (sign-off run of commit
   d324fe1). The READY switch now sits below, so NS rests at VSS; the track
   bench's 30 samples at tt, refpos 0.25, which held one of the failures,
   all converge, and the shift rows moved by at most 3 mV (shift bench at
   the five corners).

Operating points at 5 mA
   The track bench found its operating point at the load of each run, and at
   ss_cold, 5 mA, VREF = VIN - 0.4 V that failed, as did the load
   regulation's operating points at 0 and 5 mA at the cold corners (track
   bench at ss_cold and ff_cold, and the model bench's track runs there). The
   bench now finds its operating point at 1 mA and takes 0 and 5 mA from DC
   sweeps that start there; the errors agree with the old operating points
   within 0.02 mV where both converged (track bench at tt, ss_cold and
   ff_cold, both reference ends, three loads).

Model
-----

The model (``model/``) splits the regulator into five blocks, each simulated
alone at the corner, and joins them by the equations of
``model/protrack_model.py``. The model bench runs the whole regulator's
track, psrr, noise and trim decks beside it at the same corner, without
mismatch.

.. list-table::
   :header-rows: 1

   * - Block
     - Decks
     - Parameters
   * - Error amplifier with its bias, G loaded by the pass gate's capacitance,
       BN loaded by the minimum load's gate
     - ``ea_dc.sp``, ``ea_ac.sp``
     - V_os, A_0, BN, A, K, Y_ea, J, B_o, B_i, input-referred noise, DN1
       and DN2, and the shift of V_os with the trim DAC's currents sunk from
       DN1 and DN2 (F_0, F_1)
   * - Trim DAC on the bias block's BN, DN1 and DN2 held where the amplifier
       block puts them at mid-range
     - ``trim_dac.sp``
     - Each bit's current into DN1 and DN2, the unit current
   * - Pass device at V_SG,need and VOUT = VREF
     - ``pass_dc.sp``, ``pass_ac.sp``
     - V_SG,need, g_m, g_ds, P_g, P_o, C_gs, C_gd
   * - Minimum load at the amplifier block's BN
     - ``load.sp``
     - I_min, g_L, L_o, L_b, L_i
   * - Output capacitor with the VOUT and VSNS wires
     - ``cout.sp``
     - Y_C

Resistor noise in .noise
   One rppd resistor (w 1u, l 92u) at tt and 27 C measures 23.71 kohm, and
   its ``.noise`` density is 19.82 nV/sqrt(Hz) at 10 Hz and at 1 MHz, equal
   to sqrt(4kTR) = 19.82 nV/sqrt(Hz) (``make rppd-noise``). The kit's
   resistors therefore carry thermal noise in this ngspice, and no flicker
   noise. No noise deck sets KLU.

Amplifier curve too narrow for a large offset
   The first amplifier deck swept VOUT - VREF over +-20 mV. With the planted
   fault of the p diode's sink (an offset near -86 mV) the curve never
   reached the gate drive, and the bench failed instead of reporting the
   offset (model bench at tt with the fault's patch applied by hand). The
   curve is now found over +-300 mV in 100 uV steps and then swept again
   over +-1.5 mV in 2 uV steps around its crossing, which gave -85.6 mV from
   the model against -85.6 mV from the transistors there.

PSRR at 1 MHz read 0.7 to 1 dB high
   The first model took the minimum load as an admittance on VOUT only, and
   its PSRR at 1 MHz was 0.7 to 1.0 dB above the transistors' at every
   corner (12.34 against 11.56 dB at tt, refpos 0), while 10 kHz agreed
   within 0.2 dB (model bench at every corner). The load's mirror gate hangs
   on BN, which moves with VIN, so the load injects supply current straight
   into VOUT. The model now takes that current as the term M, from the load
   block's gain from BN and the amplifier block's BN against VIN, and the
   1 MHz figures agree within 0.03 dB (11.56 against 11.56 dB at tt; model
   bench at every corner).

Agreement that could not fail
   The first amplifier block held the bias, the amplifier, the pass device
   and the minimum load, with VOUT forced. That is the whole regulator with
   its loop opened at VOUT, so the figure checked little beyond the
   linearisation. The amplifier block now holds no pass device and no
   minimum load. G drives the pass gate's capacitance as the pass block
   measures it where the pass carries 1 mA plus the minimum load (C_gs 0.62
   to 0.70 pF to VIN, C_gd 0.064 to 0.086 pF to VOUT). The minimum load's
   gate stays on BN, and its drain current goes unmeasured into the VOUT
   source. The pass device, the minimum load and the output capacitor come
   from their own decks, and the equations join all four blocks for the
   tracking error, the PSRR and the noise. The model's tests show agree_mv
   above 3 mV when any one term of the tracking error is dropped or any one
   block parameter is off by a factor of 2 (5.0 to 42.5 mV, on a low-gain
   case whose error of 34.648 mV is worked by hand).

   The figures below are the model bench at each corner in the sign-off run
   of commit 1bc1319 (``.ci/run`` on a fresh clone), with the gate drive and
   the cascode in place, on the schematic with the extracted input stage.
   PSRR is the lower of the two reference ends and noise (10 Hz to 100 kHz)
   the higher, model against transistors.

   .. list-table::
      :header-rows: 1

      * - Corner
        - agree_mv (mV)
        - Systematic error (mV)
        - PSRR 10 kHz (dB)
        - PSRR 1 MHz (dB)
        - Noise (uV rms)
      * - tt
        - 0.0027
        - +1.312 / +1.313
        - 48.18 / 48.18
        - 11.70 / 11.70
        - 45.23 / 45.23
      * - ss_cold
        - 0.0667
        - +0.668 / +0.668
        - 46.61 / 46.61
        - 10.36 / 10.36
        - 40.59 / 40.58
      * - ss_hot
        - 0.0044
        - +1.053 / +1.057
        - 45.86 / 45.86
        - 9.86 / 9.86
        - 57.62 / 57.62
      * - ff_cold
        - 0.0059
        - +1.513 / +1.517
        - 50.44 / 50.44
        - 13.77 / 13.77
        - 36.08 / 36.07
      * - ff_hot
        - 0.0466
        - +2.256 / +2.299
        - 49.53 / 49.54
        - 13.13 / 13.13
        - 49.45 / 49.45

   The pass gate draws no DC current, so the split moved the tracking error
   by less than 0.01 mV (model bench at tt before and after, on the circuit
   before the drive). In the run above the largest term is the amplifier's
   own offset (-0.12 to +1.91 mV), followed by the input that the amplifier
   needs to move the gate from 1 V to where the pass carries 1 mA plus the
   minimum load (up to +0.38 mV).

   The planted fault of the p diode's sink still agrees, within 0.010 mV
   (-85.567 mV from the model against -85.556 mV from the transistors; model
   bench at tt on a copy with the fault's patch, on the circuit before the
   drive, and the sign-off of commit 1bc1319 catches it again). Its error is an offset of
   the amplifier itself, which the amplifier block alone gives (V_os -77.7 to
   -86.2 mV over the reference range), so the model_systematic row catches
   it and the agreement must not. A slip that the blocks do not share moves
   the agreement: the minimum load biased from BP instead of BN in the top
   level gives 2.44 mV at tt, and its PSRR at 1 MHz falls to 1.76 dB against
   the model's 11.56 dB (model bench at tt with that change made by hand, on
   the circuit before the drive).

Planted circuit faults
   Three slips were tried as faults. The p pair and its selector halves with
   their well on VIN instead of CSP left the gm flatness at 7.2 % to 9.8 %
   (gm bench at tt, ss_cold and ss_hot, schematic input stage changed by
   hand), so no row catches it and it was not kept. The selector at the
   published three times a pair device, netlisted and drawn, gives 20.1 % at
   ff_hot on the extracted stage (``signoff run
   signoff/protrack_core.toml`` on a copy with that change) and is kept
   against the gm flatness row. The p diode's bias sink at the unit's W/L
   of 16 moves the model's systematic tracking error to -85.6 mV at tt
   (model bench at tt with the change) and is kept against the model's own
   row.

Offset trim in the model
   The trim joins two more block runs to the tracking error. ``trim_dac.sp``
   holds pt_trim on pt_bias's BN with DN1 and DN2 at the voltages that the
   amplifier block gives at mid-range, and measures the current of each bit
   into both nodes. ``ea_dc.sp`` then sinks those currents from DN1 and DN2
   by test sources at codes 8, 16, 24, 31, -32 and -1, at both ends of the
   reference range and at mid-range, and gives the shift of the input at which the amplifier
   puts the gate where the pass carries the load. Between those codes the
   model is straight in the current at DN2, on the half of the code range
   that TRIM[5] selects, and the loop passes the shift to VOUT as it passes
   the amplifier's own offset. The model bench compares the LSB (codes -8 to
   8), the range (codes -32 and 31), the code of a trim at mid-range and the
   error left with that code against the trim bench without mismatch and
   ``reg_trim.sp``, which sets codes 0, 8, -8, 31 and -32 on the whole
   regulator's TRIM pins at mid-range, each in a transient from code 0 as
   the trim bench does.

   The figures below come from the model bench at each corner
   (``signoff sim signoff/protrack.toml model --corner NAME`` on commit
   bf58fbe), with the input stage extracted and the other blocks as
   schematic. The level shifter in those runs was a placeholder netlist
   outside the project, which at DC only passes VIN or VSS to the DAC's
   switches. Each cell gives the model, then the transistors. The residual is
   the largest over the reference range (five points for the model, the trim
   bench's 41 for the transistors). These runs predate the DAC's steering,
   the trim bench's transients and the model's three points, and were not
   repeated; the model bench in the sign-off run gives the current figures.

   .. list-table::
      :header-rows: 1

      * - Corner
        - LSB (mV)
        - Range (mV)
        - Code
        - Residual (mV)
        - trim_agree_mv
      * - tt
        - 0.7069 / 0.7058
        - -22.75 to +19.20 / -22.74 to +19.20
        - -1 / -1
        - 0.701 / 0.703
        - 0.0026
      * - ss_cold
        - 0.5214 / 0.5208
        - -16.75 to +15.57 / -16.75 to +15.57
        - -1 / -1
        - 0.475 / 0.475
        - 0.0003
      * - ss_hot
        - 0.9646 / 0.9628
        - -31.05 to +25.52 / -31.05 to +25.52
        - -1 / -1
        - 0.873 / 0.869
        - 0.0040
      * - ff_hot
        - 0.9702 / 0.9670
        - -31.58 to +24.62 / -31.58 to +24.62
        - -2 / -2
        - 0.890 / 0.828
        - 0.0613

Trim gains from one test current
   The first trim model took G_DN1 and G_DN2 from 8 units sunk at each node
   alone and added the two. At ff_hot it put the step from code -1 to 0 at
   1.077 mV, where the whole regulator gives 0.762 mV, and picked code -1
   where the trim bench finds -2 (model bench at ff_hot). TRIM[5]'s 32 units
   are 1.35 uA there, 37 % of I0, and they move the mirror's operating point:
   with them on, the gain from DN2 is 23.63 mV/uA instead of 23.18 mV/uA,
   and G_DN1 at the full 32 units is 0.9 % above its value at 8 units
   (amplifier block at ff_hot rerun by hand over a grid of both currents).
   One per cent of the 31 mV full scale is 0.3 mV. The amplifier block now
   runs with the DAC's own currents at a few codes of each half, both nodes
   at once. The step is then 0.762 mV from the model as well, and both pick
   code -2.

Range at code 31 from a straight line
   The gain from DN2 near code 0 (25.8 mV/uA at tt, mid-range) puts code 31
   at +22.0 mV, where the whole regulator gives +19.2 mV (``reg_trim.sp`` in
   the model bench at tt). From about 10 mV of
   VSNS - VREF the gate drive starts to pull G up and holds VOUT back. The
   amplifier block holds the drive, so running it at code 31 gives the
   clamp. A straight F_0 from code 8 to 31 then left the codes between them
   up to 2.4 mV low at ff_hot (code 22) against the levels of the trimstep
   deck rerun by hand with its levels written out. Runs at codes 16 and 24
   bring every code within 0.52 mV of that transient (code 27). The
   transient itself reads code 0 about 0.07 mV below the DC value, because
   it takes each level 3 to 4 us after the switch and the carry into code 0
   moves all six bits.

Offset shift taken at V_SG,0
   With the shifts taken where the amplifier puts the gate at 1 V, code 31
   read +19.32 mV at tt against +19.20 mV from the transistors. Near code 31
   the drive raises the amplifier's gain from about 800 to 7000, which
   shrinks the input that moves the gate from 1 V to the pass's need by
   about 0.12 mV. The shifts are now taken at V_SG,need, and code 31 gives
   +19.199 mV. The same gain left too few points of the 5 uV fine sweep near
   the crossing, and the bench stopped at tt (refpos 1, code 31), so the
   trim's fine sweeps take 1 uV steps over +-0.6 mV.

Figures of other plots
   The trim bench prints vectors from the constants plot and its last DC
   plot, which ngspice prefixes with the plot's name (``const.trim_code``,
   ``dc11.bottom_mv``). The model's log reader took them as missing and the
   bench failed at tt. The reader now accepts a plot prefix and still
   refuses a name that is printed twice.

Bench CPU time
--------------

The sign-off's benches took about 5,400 CPU-s in the run of ``.ci/run`` on a
fresh clone of commit 2a72929 on an idle 8-core machine, most of it in six
transient benches, while the budget to the end of version 2 is
12,000 CPU-s with the trim search and the extracted top level still to come.
Each transient bench now takes its fine steps only where a figure is
measured and ends once its figures have settled well inside their windows.
``make bench-times`` prints the CPU time of each bench from the last
sign-off run in ``build/signoff/protrack`` and writes its table into the
long records. The figures of this section come from ``signoff sim`` of
each bench at the five corners, before and after its change, on a machine
that other runs shared, so a run took 12 to 34 % longer than on the idle
machine of the figures above.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs a sign-off
     - CPU-s a run, before
     - CPU-s a run, after
     - CPU-s a sign-off, before
     - CPU-s a sign-off, after
   * - start
     - 30
     - 67.4
     - 17.2
     - 2023
     - 516
   * - step
     - 20
     - 45.6
     - 28.4
     - 912
     - 569
   * - slowstart
     - 10
     - 62.8
     - 6.9
     - 628
     - 69
   * - vramp
     - 15
     - 40.8
     - 12.6
     - 612
     - 189
   * - recover
     - 15
     - 43.0
     - 12.0
     - 645
     - 180
   * - track
     - 770
     - 1.57
     - 0.72
     - 1206
     - 555

In a whole sign-off run after these changes (``signoff run
signoff/protrack.toml -j 2`` in the work tree at commit 6258376, SIGNOFF
PASS with all 51 rows and the planted fault) the benches took 2,916 CPU-s
over 1,036 runs, which the long records list bench by bench. The track
bench fell back to the transient operating point in 10 of its 770 runs,
against 161 before (track bench at every corner), because the rest were in
the operating points of the load regulation.

Every row of these benches gives the same worst figure within 1 mV at the
same corner as before. The largest changes are the start-up ring at ff_cold,
refpos 1 (127.2 to 126.2 mV, 148.5 to 148.0 mV with 100 pF), the 1 ms
ramp's overshoot at tt, refpos 0 (4.63 to 5.29 mV, explained below) and the
step bench's release overshoot at ss_cold, refpos 1, with 100 pF (24.0 to
24.6 mV). The track bench's figures are identical. The waveforms at each
bench's worst corner, viewed before and after, lie on one another.

Step size for a ring
   The gear method of second order damps an oscillation at frequency f by
   a factor that depends on 2 pi f h alone. At 7 MHz, the ring of the third
   start-up attempt, it takes 1.5 % of the amplitude every period at 5 ns
   steps, 0.1 % at 2 ns and 0.01 % at 1 ns, so a ring that grows more
   slowly than that looks as if it decays. The start bench, whose ring
   figure is there to see that ring, steps at 2 ns. The rebuilt attempt
   (``tests/cases/slew_sense_attempt.patch``, which applies to the cells of
   the parent of commit 2c66da7 and not to the present pt_gain) rings at
   3.5 MHz, and the leaner start bench gives 37.47 V of ring at tt, refpos
   1, against 37.50 V from the old bench, with the same curve. It gives
   37.44 V at 3 ns and 37.40 V at 5 ns as well, so it cannot tell these
   steps apart, and the 2 ns rests on the damping figures.

Start bench
   The run ends at 30 us instead of 60 us, and the settle and bias windows
   are 25 to 30 us. Every corner settles within 0.2 mV by 15 us, 5 us after
   the ramp, and the settle figure moved by at most 0.05 mV (ss_cold,
   refpos 0). The ring figure integrates the travel over the shorter run,
   which leaves out only the tail below 0.2 mV.

Step bench
   The load steps up at 10 us and is released at 30 us, and the run ends at
   130 us instead of 200 us. Either edge settles within 0.1 mV in 3 us at
   every corner, so 5 us before the step and 20 us at 5 mA leave the
   undershoot and the release overshoot as they were. The ripple window is
   still 50 to 100 us after the release. The step stays at 5 ns over the
   whole run, because the ripple window is there to see a ring.

1 ms ramp bench
   The steps are at most 200 ns instead of 20 ns, 5,700 points instead of
   55,000. The supply moves 0.7 mV a step, and the step control refines
   SUN's rise and VOUT's arrival at VREF by itself. The overshoot at ff_hot,
   refpos 0, where VOUT reaches 0.4 V as SUN rises, reads 4.76, 4.79, 5.00,
   5.31 and 5.31 mV at 10, 20, 50, 100 and 200 ns (its deck rerun by hand),
   so the coarser steps read it 0.5 mV high. At ff_cold, refpos 1, the
   worst corner, it is 9.245 against 9.243 mV. A 1 us step also moved SUN's
   rise by 0.3 us and was not taken.

VREF ramp bench
   The ramps now start after 2 us and turn after 4 us at mid-range, where
   the lag settles within 1 us, and the run ends with the second window
   instead of 10 us after the ramp. At 5 ns steps instead of 2 ns the
   figures agree within 0.001 mV at every corner. At 0.2 V/us, where the
   drive fires again and again, the ring at ss_cold with no load reads
   5.78 mV against 5.80 mV at 2 ns (the lean deck rerun by hand with that
   slew rate).

Recovery bench
   The run ends 18 us after the supply returns instead of 38 us, with the
   settle window 13 to 18 us after it. Every corner settles within 0.02 mV
   4 us after the return. At 5 ns steps the overshoot reads within 0.2 mV
   of 2 ns at every corner, also at 5 mA, where the drive fires five times
   in a row, and the worst is 80.87 against 80.90 mV at ff_hot with no
   load.

Track bench
   Each run found three operating points, but the two of the load
   regulation serve only the runs without mismatch. The kit's mismatch
   models give every device its own threshold shift (``delvto``), and the
   models without mismatch give none, so the deck reads the shift of the
   bias unit and skips the load regulation in the 750 mismatch samples.


Operating points that ngspice cannot find
-----------------------------------------

In the CI run of commit c4cfc07 (``.ci/run`` on a fresh clone, 39 min), 18
runs of the sign-off's benches found no operating point and voided 16 rows:
8 of the track bench's 750 mismatch runs (tt, ff_cold, ss_cold), one psrr
run and one vramp run at ss_cold with 5 mA, 6 trim runs at ff_cold and one
drift run at tt (each at an operating point after a ``reset``), and one
dvdd run at ff_cold, whose transient stopped as DVDD neared the detector's
threshold. In each, Newton, dynamic and true gmin stepping, source stepping
and the transient fallback all end with every node at NaN. With ngspice's
``ngdebug`` the first NaN appears during gmin stepping (at 6e-8 S, track
run at tt, sample 6), after several successful steps. A converged solution
of the same deck has no floating node: a 1 Gohm shunt on every node moves
no node by more than 18 mV (the selector's common source) at ff_cold, so
the failure lies in the path that Newton takes, not in the circuit's
solution. The runs were rerun by hand, each in a copy of its run folder
with only the options line or the seeds changed:

1. Without the 1 Tohm shunt (``rshunt``) all 18 converge, most in the plain
   iteration within a second, but 24 of the 31 runs that failed before the
   shunt was added (sign-off run in the work tree before commit 8645dd2)
   fail again. The shunt and its absence each fail where the other
   converges.
2. ``pivtol=1e-10`` or ``pivrel=1e-2`` with the shunt: 5 and 3 of the 49
   hard runs still fail, and ``pivtol`` broke one of 50 runs that converge
   today. ``gmin=1e-11``, ``rshunt=1e10``, ``rshunt=1e13``, ``klu`` and
   ``noopiter`` each mended the first four runs tried and failed others.
   Leaving out gmin and source stepping (``gminsteps=0 srcsteps=0``, with
   and without ``noopiter``) or a longer or ramped transient operating
   point (``optran``) failed in 4 to 29 of the hard runs. Replacing the
   kit's rppd resistor model by a plain resistor did not mend the track run
   at tt, sample 6, so the NaN comes from the PSP transistors.
3. Seeds for 28 more nodes (the bias core, the gain stage, the cascode and
   drain nodes, the input stage's tails, the gate drive and the minimum
   load, at values that hold within about 0.15 V over the five corners):
   every run converged quickly where the seeds fit, but 5 of the 49 hard
   runs and 3 of 46 that converge today failed, where a node that follows
   VREF sat far from its seed.

None of the three clears every case, and each moves the failures to other
runs. The sixteen rows stay in ``signoff/pending`` with their figures from
the runs that converged; the circuit's solution at every failing point is
left unproven. A deck that found its operating points by a power-up
transient, as the start bench does, would not depend on Newton's path;
it would cost each of the 1,000 runs a transient of some 30 us.

The fault of the p diode's sink moves to the func bench
-------------------------------------------------------

With the trim, the model bench runs the amplifier block at a few codes of
the DAC. On the copy with the planted fault of the p diode's sink, whose
offset is about -73 mV, one of those DC sweeps found no operating point at
ff_cold (CI runs of commits f2fa53b and c4cfc07), so the fault's run gave
no figure and the sign-off failed. The model still reproduces the fault,
-72.98 mV against -72.97 mV from the transistors at ff_cold (model bench
rerun by hand on a copy with the patch, schematic input stage). The fault
is now planted under the row ``function_typical``: the whole regulator's
func bench at tt reads 91.3 mV against its limit of 15 mV on the copy with
the patch (``signoff sim`` of the func bench at tt, schematic). The model
bench's run in the fault had taken 450 s of the CI run's wall time.

Trim range points without a reset
   The four points of the reference range after the search each restarted
   the operating point with ``reset`` at the new VREF, and 5 of the 30
   mismatch samples at ff_cold found none there (CI run of commit c4cfc07).
   Each point is now a 10 us transient from the search's own operating point
   at mid-range, with VREF stepped to the point between 1 and 3 us by a
   source in series with the reference, and VOUT - VREF read over the last
   microsecond. All five samples converge, and in four samples that
   converged before (tt, ss_cold, ss_hot, ff_hot, sample 1) the chosen code
   and the errors at the ends of the range agree within 0.008 mV (run
   folders of that CI run rerun by hand with the new deck). Sample 21 at
   ff_cold still fails at its first operating point, before the search.

Trim search window
   The search's transients now end at 3 us and read VOUT over 2 to 3 us
   instead of 3 to 4 us. In one mismatch sample at tt, ss_cold, ss_hot and
   ff_cold the two windows of the same transients agree within 10 uV at
   every step of the search (both windows measured in one rerun by hand of
   sample 3's run folder from the CI run of commit c4cfc07, with the range
   points already as reference steps), where the codes lie 0.5 to 1 mV
   apart.

Trim range points: shorter settle
   The reference now moves between 0.5 and 2.5 us and VOUT - VREF is read
   over 6.5 to 7.5 us instead of 9 to 10 us. The slowest tail, the fall to
   0.4 V at ss_hot, has settled within about 15 uV there: in one run of
   seven mismatch samples over the corners (run folders of the CI run of
   commit 62b9b19, rerun by hand), the ends of the range moved by at most
   0.009 mV against the 10 us runs, and the chosen codes did not move.

Model's trim sweeps
   To save CPU time, the coarse sweeps of the amplifier block with the DAC's
   currents were narrowed from +-80 mV to +-45 mV around the untrimmed
   offset, which still holds the DAC's largest shift (31.6 mV at ff_hot),
   and the model's trim rows moved by at most 0.006 mV at ff_hot and ss_cold
   (``signoff sim`` of the model bench). In the CI run of commit 9801020 the
   narrower sweep at ff_cold, code +24, VREF 0.4 V, started where ngspice
   found no operating point, and the model bench failed there; the +-80 mV
   window is back. Narrowing the fine window from +-0.6 mV to +-0.3 mV was
   tried first and missed the V_SG that the load needs at ff_hot, code +8.

CPU time with the control pins
   The sign-off's benches took about 14,100 CPU-s in the CI run of commit
   c4cfc07 (39 min for ``.ci/run``), 4,990 of them in the trim search and
   3,000 in the model bench and its rerun under the p diode's fault. The
   step bench's hold after the release (130 to 80 us), the drift runs' range
   points, the trim's reset operating points and its 4 us search transients
   (now 3 us), and the fault's move to the func bench brought the run of
   commit f655622 to 12,667 CPU-s in the rows' runs and 69 s of faults, and
   ``.ci/run`` to 29.6 min. The plan's 12,000 CPU-s is still missed; the
   largest remaining costs are the trim search (4,305), the track bench's
   750 mismatch runs (2,099, of which its 8 runs without an operating point
   spend some 40 s each in ngspice's fallbacks), the model (1,535) and the
   start bench's 2 ns steps (1,090). A narrower sweep in the model saved
   about 280 CPU-s and was withdrawn (see "Model's trim sweeps").

Trim search from its own operating point
   The search's operating point at code 0 is now its first step, so five
   halvings of the 32 codes that it leaves on one side take five 3 us
   transients instead of six. The chosen code then runs over the range in
   one 28.5 us transient instead of four of 7.5 us: the code is written once
   at 0.5 us, and the reference falls from mid-range to 0.4 V, then climbs to
   a quarter, three quarters and VIN - 0.4 V, each move over 2 us and each
   read over the last microsecond of the 5 us after it, as before. Writing
   the code costs about 110 of the 160 steps of a search transient, where
   the level shifters switch, so each write saved counts. Over the 150
   mismatch samples of the five corners (``signoff sim`` of the trim bench
   at each corner, against the run folders of the CI run of commit e00182d)
   every chosen code is the same and the figures moved by at most
   0.004 mV. The 30 samples at tt took 500 CPU-s instead of 677, at ff_cold
   799 instead of 1,065 and at ss_cold 743 instead of 1,061 (the crossings
   run ran beside them at low priority). Sample 21 at ff_cold still finds no
   operating point.

Model's untrimmed sweeps
   The untrimmed amplifier block's coarse sweep over +-300 mV steps 0.5 mV
   instead of 100 uV: 1,200 points instead of 6,000, 3.8 s instead of 10.1 s
   a run at ss_cold, refpos 0 (its deck rerun by hand). Its fine sweeps'
   windows moved by less than 0.01 mV, and still span V_SG from above 1.7 V
   to below 0.3 V; every figure of the model moved by at most 0.0001
   (``signoff sim`` of the model bench at all five corners). The same step
   in the trim's coarse sweeps (+-80 mV) also left every figure within
   0.003 at ss_cold, ff_cold and ff_hot, but at ss_cold, code +31,
   VREF 0.4 V, where the gate drive bends the curve, the fine window moved
   to one that starts at V_SG 0.65 V instead of 1.53 V, barely holding the
   0.99 V that the load needs; that step stays 0.25 mV.

Operating points that no row proved
   The sign-off notes that some operating points of the loop and trim
   benches were found only by ngspice's transient fallback. Their op_ rows
   read the deck's first ``op``, but every later analysis finds an
   operating point of its own, and in the CI run of commit a8520cf six AC
   analyses of the loop bench (ss_cold, 5 mA) and the operating points of
   four trim runs after the first (one search transient at tt sample 18,
   one drift sweep) took the fallback, with no row on their state. The loop
   bench now runs no separate ``op``: its op_bias and V_SG are read from
   the devices after the AC sweep, so they are the state of that sweep's
   own operating point (the same figures to the last digit at ss_cold,
   tt and ff_hot, decks rerun by hand from the run folders). The trim bench
   prints the least bias current and the V_SG farthest from its first
   operating point over every operating point of the run: each transient's
   first point and every point of the drift's two temperature sweeps. New
   rows op_bias_trim and op_gate_trim (the search, five corners) and
   op_bias_drift and op_gate_drift (the drift runs at tt) hold them. At tt
   the search's figures stay between 2.30 and 2.59 uA and 887.6 and
   893.5 mV; a drift run's reach 1.91 uA and 815 mV at 125 C, where the
   pass needs less V_SG (``signoff sim`` of the trim bench at tt).

Start bench at 4 ns
   The start bench's 2 ns steps over 30 us made it the third cost of the
   sign-off (1,211 CPU-s in the CI run of commit db508af). At 4 ns the
   largest rings read 108.60 mV (ff_cold, VREF = VIN - 0.4 V, no load) and
   42.15 mV (the same with 100 pF) against 108.69 and 43.19 mV at 2 ns, the
   overshoots move by at most 0.02 mV and the settled errors not at all
   (its decks rerun by hand from the run folders, then ``signoff sim`` of
   the start bench at every corner); a run takes about 20 s instead of 36 s
   on an idle machine. At 5 ns the ring with 100 pF fell 3.6 %, so the step
   stays at 4 ns.

CPU time on a slower machine
   The CI run of commit db508af took 28.9 min, and its benches 12,268 CPU-s
   by the run folders' times. Benches that no change touched took 12 to
   19 % longer than in the run of commit f655622 (track 2,492 against
   2,099, start 1,211 against 1,090, step 856 against 767), so the machine
   itself ran slower that day: a start run that took 48 s there took 36 s
   alone on the idle machine afterwards, as in the earlier runs. Against
   the run of f655622 the trim bench fell from 4,305 to 3,234 CPU-s, the
   model from 1,535 to 1,427 and the loop from 370 to 252. With the start
   bench at 4 ns the CI run of commit 505f538 took 26.8 min, and its
   benches 11,245 CPU-s (start 636) plus 76 s in the faults' runs, within
   the plan's 12,000 CPU-s and 30 min. The next run, of commit 7cd7a6f,
   which changed only a comment, took 28.7 min and 12,189 CPU-s (step 916
   against 792, model 1,557 against 1,387): the machine's speed varies by
   about 8 % from run to run, and the budget sits inside that spread, so it
   stays open. Meeting it in every run needs about 1,000 CPU-s more; the
   trim search (3,200), the track bench's 770 runs (2,300 to 2,500, of
   which a run's own simulation takes 1.25 s of about 3 s under load) and
   the model (1,400 to 1,550) are the places left.

Loop at the trim codes (pt_drive, pt_trim)
------------------------------------------

Loop unstable at the upper trim codes
   pt_drive compared VSNS with VREF on its own pair, which the trim DAC does
   not reach, and its dead band came from a 1.5:1 mirror (16 to 25 mV, cold
   to hot). A positive code moves the amplifier's balance point above VREF
   by up to 31 LSB, so from about code 22 at tt the drive conducted at the
   operating point and closed a second path from VSNS to G around the
   compensation. At code 31, with VREF = VIN - 0.4 V and no load, the loop
   bench gave -35.9 deg of phase margin and -14.3 dB of gain margin at tt,
   -32.8 deg at ss_hot and -34.9 deg at ff_cold, and -10.0 deg at ff_hot with
   VREF = 0.4 V; code -32 kept 63 deg or more (loop bench at the five
   corners, codes 31 and -32, 0 and 5 mA, both reference ends, on commit
   13e3bf7). The loop deck had tied every TRIM pin low, so no row saw it.

   The first attempt kept the 1.5:1 mirror for codes 0 to 31, switched its
   extra half off while TRIM[5] is high, and sank 1.4 units a bit from the
   drive's reference diode. The switch gives the 32-code step, but the sinks
   act through a mirror gain of 1.5 in one half of the codes and 1 in the
   other. At tt the drive's threshold read -2.2, 27.8, 19.4 and 58.0 mV at
   codes -32, -1, 0 and 31 against balance points of -20.2, 1.1, 1.7 and
   23.0 mV, a band of 17.7 to 35.0 mV, and no one unit fits both halves
   (block testbench of pt_bias, pt_drive and pt_trim with VSNS swept, the
   threshold taken where the drive's current rises by 100 nA; balance
   points from the loop bench at tt).

   The fix that is kept makes the comparison 1:1 and sinks current from the
   drive's reference diode: 32 units while TRIM[5] is low and TRIM[4:0]'s
   binary units, so code -32 sinks nothing. The drive's threshold then moves
   with the code. The units were first sized as single devices of 1u per
   unit; units of 1.55u put the threshold at 33 mV at code 0 at tt, and
   1.0u gave a band of 12.9 to 25.1 mV between the balance point and the
   threshold over the codes and corners (the same testbench). Drawn as 1u
   fingers, like the amplifier's DAC, the same units sink about a fifth
   less, and the review of the change (design review, *Review of the trim's
   gate drive*) found 7.2 mV left at ff_hot, code 31, where the drive idled
   at 44 to 88 nA and the phase margin with 100 pF fell to 41.9 deg in 5 of
   30 mismatch samples. It also measured that one unit moves the threshold
   by only 0.75 to 0.87 amplifier LSB. The drive's units are now 1.4u
   fingers and the 32 units of code 0 are 1.25u fingers. The band at
   VREF = VIN - 0.4 V, taken where the drive carries 100 nA, is then

   .. list-table::
      :header-rows: 1

      * - Corner
        - Code -32
        - Code -1
        - Code 0
        - Code 31
      * - tt
        - 18.0 mV
        - 22.5 mV
        - 19.5 mV
        - 25.8 mV
      * - ss_cold
        - 14.3 mV
        - 18.6 mV
        - 15.8 mV
        - 21.4 mV
      * - ss_hot
        - 25.1 mV
        - 31.6 mV
        - 27.6 mV
        - 37.1 mV
      * - ff_cold
        - 13.7 mV
        - 17.1 mV
        - 14.6 mV
        - 19.1 mV
      * - ff_hot
        - 19.3 mV
        - 22.2 mV
        - 18.6 mV
        - 21.7 mV

   against 17.9, 15.0, 23.6, 15.0 and 21.2 mV for the former drive at code 0
   (the testbench with each block's cells, balance points from the loop
   bench). xmo and xmg grow from 20 to 25 times xmd, because the 1:1
   comparison gives 0.8 times the excess current a millivolt. With them the
   start-up ring at ff_cold, VREF = VIN - 0.4 V, no load is 104.8 mV
   (108.6 mV before the change; 170.9 mV with the first sizing), start
   bench at ff_cold, and the phase margin with 100 pF at ff_hot, code 0,
   is 49.8 deg (50.9 deg before; loop bench at every corner). At ff_hot,
   code 31, VREF = VIN - 0.4 V, no load and 100 pF the 30 mismatch samples
   that gave 41.9 deg now give 49.2 to 50.8 deg (the review's deck with 30
   samples, not kept). The quiescent current at tt is 104.8 uA, 2.4 uA more
   than before, at every code (iq bench at tt). The loop bench now takes the
   code as a parameter, and rows hold the phase and gain margin, the drive's
   current and the operating point's state at codes -32 and 31.

Operating points at a trim code
   ngspice's transient operating point, its fallback after Newton and
   stepping fail, starts from zero and runs 10 us at 100 ns by default. At
   ss_hot, 5 mA, VREF = VIN - 0.4 V that is inside the regulator's own
   start-up (up to 16.9 us at ss_hot, enable bench): at code 31 the loop
   bench's point had VOUT 1.47 V below VREF and the bias branch at 5.9 uA,
   and a transient started there reached VREF within 1 us. The psrr bench
   at the same point, code 0, read -4.5 dB from such a point (a sign-off
   run of the work tree with the new drive and the default fallback). At
   ff_cold and code -32 three loop runs stopped on a time step too small.
   Decks rerun by hand from the run folders with other fallbacks gave:

   .. list-table::
      :header-rows: 1

      * - Fallback
        - Outcome on the hard cases
      * - 100 us at 100 ns
        - mends ss_hot, not ff_cold
      * - 30 us at 10 ns, in the loop deck
        - mends the four loop cases tried first; in a whole sign-off run one
          more loop run (tt, code -32, 5 mA, VREF 0.4 V) stopped
      * - 40 us at 10 ns, every bench
        - mends the psrr point, both track runs and one trim drift run; the
          func run at ff_cold, the loop run above and a trim run at ff_cold
          still stop
      * - 60 us at 20 ns, every bench
        - mends the psrr point, the func run, the loop run, a track run and
          the ff_cold trim run; a trim drift run and a track run at ff_cold
          stop, and 3 of the loop bench's 24 trim-code runs at tt, ss_hot
          and ff_cold (code -32)
      * - the same after a supply ramp of 10 us
        - the ramp stays on for the bench's own transient, which then starts
          from zero; not usable
      * - no gmin or source stepping first
        - all four loop cases stop

   The sign-off now gives every bench ``optran 1 1 1 20n 30u 0``. 30 us
   found the running state at ss_hot, code 31, 5 mA, where 10 us had not,
   at half the cost of 60 us (a loop run that falls back took about 65 s
   with 60 us). The runs that still stop are listed in ``signoff/pending``.
   The rows op_code_*, op_shift_trim_* and drive_idle_trim hold the state
   of the loop bench's operating points at the two codes.

   The drive's sinks also moved which operating points Newton finds
   directly. The loop bench at tt, VREF = 0.4 V, code 0 took 3,394
   iterations through gmin stepping where it had taken a few dozen, and the
   recover bench at ss_hot, 5 mA fell back to the transient operating point,
   whose first point has the bias at 6.6 uA; the bench's own transient
   settles before the dip (VOUT 2.0003 V over 5 to 10 us, as at the other
   loads). Seeding the drive's reference diode cut the first to 183
   iterations but sent 25 of 160 loop runs to the fallback instead of 13,
   and small changes of the drive's sizes moved the failures from run to
   run, as in *Operating points that ngspice cannot find*. That node stays
   unseeded. The loop deck's gate seed now follows the load, as the recover
   deck's does, which found the point at tt, code -32, 5 mA, VREF = 0.4 V
   (design review, T7).

