Crossings
=========

The locked corners hold the slow process at the lowest input and the fast
process at the highest. The specification's ranges also allow the crossings
below, and ``make crossings`` runs the whole regulator's benches there (gm,
loop, psrr, step, start, recover, vramp, slowstart, track without mismatch,
dropout, iq, shift, shutdown, dvdd and enable) outside CI.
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
``build/crossings/table.rst`` on commit 2acaed8, the circuit with enable,
trim and the DVDD detector. For each row it gives the worst figure over the
fifteen crossing corners, where it falls and the corners where the row
missed. The run printed 1,032 row verdicts and took 121 minutes at low
priority while a CI run and single-bench runs shared the machine. The table
is the run's own; the reruns described below it measured what it left out,
and none of their figures is worse than the table's.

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
     - 62.48 deg
     - ff_hot_2v4
     - none
   * - phase_margin_cload
     - at least 45
     - 50.99 deg
     - ff_hot_2v4
     - none
   * - gain_margin
     - at least 10
     - 12.68 dB
     - ff_cold_wcs
     - none
   * - gain_margin_cload
     - at least 10
     - 13.23 dB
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
     - 46.26 dB
     - ss_hot_3v6
     - none
   * - psrr_1m_stretch
     - at least 25
     - 9.674 dB
     - ss_hot_3v6
     - ss_cold_3v6, ss_hot_3v6, ff_hot_2v4, ss_cold_bcs, ss_hot_bcs, ff_cold_wcs, ff_hot_wcs, sf_cold_2v4, sf_hot_2v4, sf_cold_3v6, sf_hot_3v6, fs_cold_2v4, fs_hot_2v4, fs_cold_3v6, fs_hot_3v6
   * - psrr_10k_5ma
     - at least 40
     - 43.41 dB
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
     - 38.66 mV
     - ss_hot_bcs
     - none
   * - release_ripple
     - at most 1
     - 3.264e-05 mV
     - sf_cold_2v4
     - none
   * - undershoot_cload
     - at most 200
     - 42.24 mV
     - ss_hot_bcs
     - none
   * - release_overshoot
     - at most 200
     - 58.76 mV
     - ss_hot_bcs
     - none
   * - op_bias_step
     - at least 0.5
     - 1.907 uA
     - ff_cold_wcs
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
     - 2.311 mV
     - fs_hot_3v6
     - none
   * - startup_overshoot
     - at most 100
     - 24.23 mV
     - ff_cold_wcs
     - none
   * - startup_settle_noload
     - at least -15, at most 15
     - 3.013 mV
     - fs_hot_3v6
     - none
   * - startup_overshoot_noload
     - at most 100
     - 26.14 mV
     - ff_cold_wcs
     - none
   * - startup_overshoot_cload
     - at most 100
     - 24.42 mV
     - ff_cold_wcs
     - none
   * - startup_ring
     - at most 300
     - 28.79 mV
     - ss_cold_3v6
     - none
   * - startup_ring_noload
     - at most 300
     - 68.3 mV
     - ss_hot_3v6
     - none
   * - startup_ring_cload
     - at most 300
     - 11.83 mV
     - ss_hot_3v6
     - none
   * - dropout_recovery
     - at most 100
     - 87.12 mV
     - ss_hot_3v6
     - none
   * - op_bias_recover
     - at least 0.5
     - 1.906 uA
     - ff_cold_wcs
     - none
   * - op_gate_recover
     - at least 300, at most 2000
     - 746.8 mV
     - ss_cold_3v6
     - none
   * - dropout_recovery_settle
     - at least -15, at most 15
     - 3.013 mV
     - fs_hot_3v6
     - none
   * - vramp_ring
     - at most 5
     - 0.6321 mV
     - ss_cold_3v6
     - none
   * - vramp_lag
     - at most 15
     - 7.896 mV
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
     - 0.2205 mV
     - ff_hot_wcs
     - none
   * - slowstart_sun
     - at least 1500
     - 1563 mV
     - ff_hot_wcs
     - none
   * - slowstart_overshoot
     - at most 100
     - 10.89 mV
     - ff_cold_wcs
     - none
   * - slowstart_settle
     - at least -15, at most 15
     - 2.311 mV
     - fs_hot_3v6
     - none
   * - slowstart_sun_dead
     - at most 300
     - 124.3 mV
     - ss_cold_3v6
     - none
   * - tracking_load
     - at least -15, at most 15
     - 3.013 mV
     - fs_hot_3v6
     - none
   * - dropout
     - at most 300
     - 152.5 mV
     - ss_hot_bcs
     - none
   * - quiescent
     - at most 120
     - 138.1 uA
     - ff_hot_2v4
     - ff_hot_2v4, ss_hot_bcs, sf_hot_2v4, sf_hot_3v6, fs_hot_2v4, fs_hot_3v6
   * - shift_write
     - at most 900
     - 740 mV
     - ss_cold_3v6
     - none
   * - shift_detect_margin
     - at least 60
     - 117.5 mV
     - ss_hot_bcs
     - none
   * - shift_detect_on
     - at most 1000
     - 958.6 mV
     - ss_cold_3v6
     - none
   * - shift_detect_off
     - at least 400
     - 472.8 mV
     - ff_hot_2v4
     - none
   * - shift_hysteresis
     - at least 50
     - 123.7 mV
     - ss_cold_bcs
     - none
   * - shift_enable_on
     - at most 1000
     - 959 mV
     - ss_cold_3v6
     - none
   * - shift_iq_vin
     - at most 1000
     - 485.3 nA
     - ff_cold_wcs
     - none
   * - shift_iq_dvdd
     - at most 200
     - 114.9 nA
     - ff_hot_2v4
     - none
   * - shift_delay
     - at most 100
     - 30.81 ns
     - ss_hot_bcs
     - none
   * - shift_ramp_up
     - at most 50
     - 0.001 mV
     - ff_hot_2v4
     - none
   * - shift_ramp_safe
     - at most 200
     - 62.75 mV
     - sf_hot_3v6
     - none
   * - shift_ramp_enl
     - at most 50
     - 0 mV
     - ss_cold_3v6
     - none
   * - shutdown_current
     - at most 1
     - 0.5381 uA
     - ff_hot_wcs
     - none
   * - shutdown_current_corners
     - at most 5
     - 0.5381 uA
     - ff_hot_wcs
     - none
   * - shutdown_gate
     - at most 50
     - 0 mV
     - ss_cold_3v6
     - none
   * - shutdown_discharge
     - at most 20
     - 12.74 us
     - ss_hot_3v6
     - none
   * - shutdown_vout
     - at most 50
     - 0.529 mV
     - ff_hot_wcs
     - none
   * - op_bias_shutdown
     - at least 0.5
     - 1.907 uA
     - ff_cold_wcs
     - none
   * - op_gate_shutdown
     - at least 300, at most 2000
     - 747.5 mV
     - ss_cold_bcs
     - none
   * - dvdd_absent_vout
     - at most 50
     - 7.839 mV
     - ss_cold_3v6
     - none
   * - dvdd_absent_gate
     - at most 50
     - 0.116 mV
     - ss_hot_3v6
     - none
   * - dvdd_absent_current
     - at most 1
     - 0.5122 uA
     - ff_hot_wcs
     - none
   * - dvdd_absent_current_corners
     - at most 5
     - 0.5122 uA
     - ff_hot_wcs
     - none
   * - enable_time
     - at most 50
     - 15.5 us
     - fs_hot_2v4
     - none
   * - enable_overshoot
     - at most 100
     - 24.24 mV
     - ff_cold_wcs
     - none
   * - enable_settle
     - at least -15, at most 15
     - 2.311 mV
     - fs_hot_3v6
     - none
   * - enable_bias
     - at least 0.5
     - 2.24 uA
     - fs_cold_2v4
     - none

No binding row of the specification or of the project misses at a crossing.
The six misses that the run lists are the quiescent row, which the
specification bounds at the typical corner only: 138.1 uA at ff, 2.4 V,
125 C, 137.3 uA at ss, 2.4 V, 125 C with bcs passives, and 120.5 to
131.7 uA at sf and fs, 125 C, where the minimum load follows the higher
bias current. The two stretch rows miss as they do at the locked corners.
The step bench at ff with wcs passives, -40 C, 3.6 V, where it found no
operating point on commit 1bc1319 (L2 in the design review), measured all
six of its rows, with an undershoot of at most 38.7 mV over the crossings.
At the crossings that the control pins added, shutdown at ff with wcs
passives, 3.6 V, 125 C draws 0.538 uA from VIN and DVDD, and at ss, 3.6 V,
-40 C the latches are written from 740 mV of DVDD and released by the
detector at 959 mV; the detector's margin over the write point is smallest
at ss, 2.4 V, 125 C with bcs passives, 117.5 mV (at least 60).

The run failed 33 verdicts, and they are listed here as misses of the run:

- **Seven overshoots of 2.5 to 3.2 mV** (startup_overshoot,
  startup_overshoot_cload and enable_overshoot at sf and fs, 2.4 V, -40 C,
  and startup_overshoot at ss, 2.4 V, -40 C with bcs passives) were not
  judged, because the sign-off's unit check doubted figures so far below
  their 100 mV limit. The start and enable benches now declare
  ``overshoot_mv`` as printed in mV (commit 505f538), and a rerun of both
  benches at those three crossings (``signoff sim crossings/crossings.toml
  start enable --corner CORNER --samples 0``, with the start bench at 4 ns
  steps) judged all of them: at most 3.15 mV at start-up and 3.24 mV at
  enable, at ss, 2.4 V, -40 C with bcs passives.
- **Four runs found no operating point** (every node at NaN, as in the
  sign-off's open rows): the recover bench at ss, 2.4 V, -40 C with bcs
  passives, 1 mA, VREF = VIN - 0.4 V (four rows); the vramp bench at fs,
  2.4 V, -40 C, 5 mA (four rows); and the loop bench with 100 pF, 5 mA,
  VREF = VIN - 0.4 V at fs, 2.4 V, -40 C and 125 C (four rows each). The
  loop bench now reads its operating point from its AC sweep instead of a
  separate ``op`` (commit db508af), and rerun so at both fs crossings it
  measured all six rows: phase margin at least 55.6 deg with 100 pF, gain
  margin at least 13.5 dB. The recover and vramp runs were not rerun.
- **The 1 ms ramp's transient stopped** ("timestep too small" at node vin,
  near 0.73 and 0.79 ms) at ss, 2.4 V, -40 C with bcs passives and at sf,
  2.4 V, -40 C, VREF 0.4 V, so the five slowstart rows have no figure
  there. Not mended; the same kind of stop ends one dvdd run at ff_cold in
  the sign-off.

Earlier runs
------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Run
     - Result
   * - ``make crossings`` on commit 1bc1319, with the gate drive, the
       cascode and the benches recover, vramp and slowstart
     - 637 row verdicts in 113 minutes. No binding row missed but the
       quiescent row at four hot crossings (at most 135.5 uA; the
       specification bounds it at tt). The step bench at ff with wcs
       passives, -40 C, 3.6 V, VREF 0.4 V found no operating point, so six
       rows had no figure there (L2). The largest start-up ring with 100 pF
       was 256.8 mV at ss, 3.6 V, -40 C, of 300 mV.
   * - The step, shift and shutdown benches at the crossings named for the
       control pins, on commit c10fa6f, by ``signoff sim``
     - The step bench at ff with wcs passives, -40 C, 3.6 V measured all six
       rows (undershoot 26.6 mV, 28.5 mV with 100 pF). The level shifters at
       DVDD 1.08 V with VIN 3.6 V at -40 C were written from 595 to 740 mV
       of DVDD, and the detector released them at 867 to 959 mV, a margin
       of at least 219 mV. Shutdown at ff with wcs passives, 3.6 V, 125 C
       drew 0.538 uA.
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

