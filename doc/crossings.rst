Crossings
=========

The locked corners hold the slow process at the lowest input and the fast
process at the highest. The specification's ranges also allow the crossings
below, and ``make crossings`` runs the whole regulator's benches there (gm,
loop, psrr, step, start, track without mismatch, dropout and iq) outside CI.
It adds these corners to ``signoff/protrack.toml`` in
``crossings/crossings.toml`` and judges every row of that configuration corner
by corner with ``signoff sim``. The input stage is the extracted layout, the
other blocks are schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VIN
     - Temperature
     - Passives
     - Why
   * - ss_cold_3v6
     - ss
     - 3.6 V
     - -40 C
     - wcs
     - slow and cold at the highest input
   * - ss_hot_3v6
     - ss
     - 3.6 V
     - 125 C
     - wcs
     - slow and hot at the highest input, the lowest crossover
   * - ff_hot_2v4
     - ff
     - 2.4 V
     - 125 C
     - bcs
     - fast and hot at the lowest input
   * - ss_cold_bcs, ss_hot_bcs
     - ss
     - 2.4 V
     - -40 C, 125 C
     - bcs
     - passives against transistors
   * - ff_cold_wcs, ff_hot_wcs
     - ff
     - 3.6 V
     - -40 C, 125 C
     - wcs
     - passives against transistors
   * - sf and fs, eight corners
     - sf, fs
     - 2.4 V, 3.6 V
     - -40 C, 125 C
     - typical
     - n against p, for the pairs' beta matching

Results
-------

The table below is the one that ``make crossings`` printed into
``build/crossings/table.rst`` on commit 1bc1319, with the gate drive, the
cascode and the benches recover, vramp and slowstart added to the run. For
each row it gives the worst figure over the fifteen crossing corners, where
it falls and the corners where the row missed. The vramp bench ran there at
0.1 V/us, twice the rating that commit 6a4e432 later set. The run printed 637
row verdicts and took 113 minutes while other runs shared the machine.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - At
     - Corners missed
   * - gm_flat
     - at most 15
     - 10.24 %
     - ff_hot_wcs
     - none
   * - gm_flat_stretch
     - at most 8
     - 10.24 %
     - ff_hot_wcs
     - ss_cold_3v6, ss_hot_3v6, ff_hot_2v4, ss_cold_bcs, ss_hot_bcs, ff_cold_wcs, ff_hot_wcs, sf_cold_2v4, sf_hot_2v4, sf_cold_3v6, sf_hot_3v6, fs_hot_2v4, fs_hot_3v6
   * - phase_margin
     - at least 45
     - 63.24 deg
     - ff_hot_2v4
     - none
   * - phase_margin_cload
     - at least 45
     - 51.59 deg
     - ff_hot_2v4
     - none
   * - gain_margin
     - at least 10
     - 12.48 dB
     - ff_cold_wcs
     - none
   * - gain_margin_cload
     - at least 10
     - 13 dB
     - ff_cold_wcs
     - none
   * - op_bias_loop
     - at least 0.5
     - 1.906 uA
     - ff_cold_wcs
     - none
   * - op_gate_loop
     - at least 300, at most 2000
     - 747.5 mV
     - ss_cold_bcs
     - none
   * - psrr_10k
     - at least 40
     - 46.39 dB
     - ss_hot_3v6
     - none
   * - psrr_1m_stretch
     - at least 25
     - 10.23 dB
     - ss_hot_3v6
     - ss_cold_3v6, ss_hot_3v6, ff_hot_2v4, ss_cold_bcs, ss_hot_bcs, ff_cold_wcs, ff_hot_wcs, sf_cold_2v4, sf_hot_2v4, sf_cold_3v6, sf_hot_3v6, fs_cold_2v4, fs_hot_2v4, fs_cold_3v6, fs_hot_3v6
   * - psrr_10k_5ma
     - at least 40
     - 43.57 dB
     - ss_hot_3v6
     - none
   * - op_bias_psrr
     - at least 0.5
     - 1.906 uA
     - ff_cold_wcs
     - none
   * - op_gate_psrr
     - at least 300, at most 2000
     - 1367 mV
     - ss_cold_bcs
     - none
   * - undershoot
     - at most 200
     - 37.37 mV
     - ss_hot_bcs
     - none
   * - release_ripple
     - at most 1
     - 0.0001983 mV
     - ss_cold_3v6
     - none
   * - undershoot_cload
     - at most 200
     - 40.86 mV
     - ss_hot_bcs
     - none
   * - release_overshoot
     - at most 200
     - 55.86 mV
     - ss_hot_bcs
     - none
   * - op_bias_step
     - at least 0.5
     - 1.914 uA
     - ss_cold_3v6
     - none
   * - op_gate_step
     - at least 300, at most 2000
     - 806.9 mV
     - ss_cold_bcs
     - none
   * - startup_bias
     - at least 0.5
     - 2.24 uA
     - fs_cold_2v4
     - none
   * - startup_settle
     - at least -15, at most 15
     - 2.326 mV
     - fs_hot_3v6
     - none
   * - startup_overshoot
     - at most 100
     - 56.65 mV
     - ss_hot_3v6
     - none
   * - startup_settle_noload
     - at least -15, at most 15
     - 3.027 mV
     - fs_hot_3v6
     - none
   * - startup_overshoot_noload
     - at most 100
     - 70.17 mV
     - ss_hot_3v6
     - none
   * - startup_overshoot_cload
     - at most 100
     - 57.23 mV
     - ss_hot_3v6
     - none
   * - startup_ring
     - at most 300
     - 256.9 mV
     - ss_cold_3v6
     - none
   * - startup_ring_noload
     - at most 300
     - 90.54 mV
     - ss_cold_bcs
     - none
   * - startup_ring_cload
     - at most 300
     - 256.8 mV
     - ss_cold_3v6
     - none
   * - dropout_recovery
     - at most 100
     - 86.36 mV
     - ss_hot_3v6
     - none
   * - op_bias_recover
     - at least 0.5
     - 1.906 uA
     - ff_cold_wcs
     - none
   * - op_gate_recover
     - at least 300, at most 2000
     - 753.8 mV
     - ss_cold_bcs
     - none
   * - dropout_recovery_settle
     - at least -15, at most 15
     - 3.027 mV
     - fs_hot_3v6
     - none
   * - vramp_ring
     - at most 5
     - 1.216 mV
     - sf_cold_2v4
     - none
   * - vramp_lag
     - at most 15
     - 13.76 mV
     - ss_hot_3v6
     - none
   * - op_bias_vramp
     - at least 0.5
     - 1.906 uA
     - ff_cold_wcs
     - none
   * - op_gate_vramp
     - at least 300, at most 2000
     - 753.8 mV
     - ss_cold_bcs
     - none
   * - slowstart_hold
     - at most 50
     - 0.3551 mV
     - ff_hot_wcs
     - none
   * - slowstart_sun
     - at least 1500
     - 1519 mV
     - ff_hot_wcs
     - none
   * - slowstart_overshoot
     - at most 100
     - 10.88 mV
     - ff_cold_wcs
     - none
   * - slowstart_settle
     - at least -15, at most 15
     - 2.326 mV
     - fs_hot_3v6
     - none
   * - tracking_load
     - at least -15, at most 15
     - 3.027 mV
     - fs_hot_3v6
     - none
   * - dropout
     - at most 300
     - 152.4 mV
     - ss_hot_bcs
     - none
   * - quiescent
     - at most 120
     - 135.5 uA
     - ff_hot_2v4
     - ff_hot_2v4, ss_hot_bcs, sf_hot_3v6, fs_hot_3v6

No binding row of the specification or of the project misses at a crossing.
The four misses that the run lists are the quiescent row, which the
specification bounds at the typical corner only: 135.5 uA at ff, 2.4 V,
125 C, 134.8 uA at ss, 2.4 V, 125 C with bcs passives, and 129.1 uA and
128.1 uA at sf and fs, 3.6 V, 125 C, where the minimum load follows the
higher bias current. The two stretch rows miss as they do at the locked
corners.

Eight rows were not measured, and they are listed here as misses of the run:

- The step bench at ff with wcs passives, -40 C, 3.6 V, VREF 0.4 V (with and
  without 100 pF) found no operating point ("Transient op failed, timestep
  too small"), so undershoot, undershoot_cload, release_overshoot,
  release_ripple, op_bias_step and op_gate_step have no figure there. The
  step bench's seed has the gate at VIN - 0.9 V, and the operating point at
  these corners is not found from it. Not mended.
- startup_ring and startup_ring_cload at ss with bcs passives, 2.4 V, 125 C
  printed 5.7 mV and 5.6 mV, which the sign-off's unit check doubted at
  that commit. The start bench now declares ``ring_mv`` as printed
  (commit 6a4e432).

The largest start-up ring with 100 pF, 256.8 mV at ss, 3.6 V, -40 C, is
within its 300 mV row but close to it.

The step bench, the level shifters and shutdown since the control pins
-----------------------------------------------------------------------

The whole ``make crossings`` has not been repeated on the circuit with the
control pins: its fifteen corners take longer than this issue's session
allowed beside the CI run. Three of its benches were run at the crossings
that this issue names, with ``signoff sim crossings/crossings.toml BENCH
--corner CORNER --samples 0`` in the work tree of commit c10fa6f (the
input stage as schematic), and every row of those benches was measured:

- **The step bench at ff, wcs passives, -40 C, 3.6 V** (the crossing where
  it found no operating point before, L2 in the design review): undershoot
  26.6 mV (28.5 mV with 100 pF), release overshoot 44.6 mV at VREF 0.4 V,
  ripple below 0.001 mV, bias 1.91 uA and VIN - G 674 to 685 mV at the
  operating point. All six rows have figures at both reference ends, with
  and without 100 pF.
- **The level shifters at their worst pairing, DVDD 1.08 V with VIN 3.6 V
  at -40 C**, on the four processes: the latches are written from 595 mV
  (ff, wcs) to 740 mV (ss) of DVDD, and the DVDD detector releases them at
  867 to 959 mV, so its margin over the write point is 219 mV at ss (at
  least 60), and its hysteresis 131 to 139 mV. The shifters draw at most
  485 nA from VIN and 0.83 nA from DVDD; every latch output stays within
  27 mV of its safe state while DVDD ramps.
- **Shutdown at ff, wcs passives, 3.6 V, 125 C**: 0.538 uA from VIN and
  DVDD together (at most 1 uA, the typical corner's limit, held here too),
  G at VIN, VOUT at 0.53 mV, discharged below 50 mV within 12.7 us with
  100 pF at VREF = VIN - 0.4 V.

Earlier runs
------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Run
     - Result
   * - ``make crossings`` on commit a70e243, the circuit before the gate
       drive
     - All 405 row verdicts were measured and no run failed. Only the
       start-up overshoot at VREF = VIN - 0.4 V missed among the binding
       rows, as at the locked corners. PSRR at 10 kHz was 41.95 dB at ss,
       3.6 V, 125 C, the phase margin at least 64.47 deg and the gain margin
       at least 14.03 dB. The gm flatness at the n-against-p crossings was
       8.86 % at sf and 10.05 % at fs (125 C, 3.6 V).
   * - Loop bench at every crossing on commit 362aabf (the Miller-compensated
       circuit, with the current loop deck), by hand
     - The phase margin missed at ff with wcs passives, -40 C, 3.6 V, 5 mA,
       VREF 0.4 V (43.9 deg) and with 100 pF at ff, 2.4 V, 125 C, 0 mA,
       VREF 2.0 V (45.0 deg, 44.99 against 45). The gain margin missed at
       eight crossings, down to 8.1 dB at ff with wcs passives. The
       current-buffer compensation mended both, and the two corners are kept
       as rows in ``signoff/protrack_crossings.toml``.
   * - ``make crossings`` in the work tree after the compensation change, before
       the ss, 3.6 V, 125 C corner was added
     - Every row was measured. Only the start-up overshoot at VREF = VIN - 0.4 V
       missed among the binding rows.
   * - ``make crossings`` on commit c0b77b7
     - The step bench at ss, 3.6 V, -40 C, refpos 0 found no operating point
       ("Transient op failed, timestep too small"), so its rows were not
       measured there. The operating point now gets 300 Newton iterations
       (``itl1``), which the design notes describe.

