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
``build/crossings/table.rst`` on commit a70e243, the crossings run. For each
row it gives the worst figure over the fifteen crossing corners, where it
falls and the corners where the row missed. All 405 row verdicts were
measured, and no run failed.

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
     - 64.47 deg
     - ff_hot_2v4
     - none
   * - phase_margin_cload
     - at least 45
     - 53.05 deg
     - ff_hot_2v4
     - none
   * - gain_margin
     - at least 10
     - 14.03 dB
     - ff_cold_wcs
     - none
   * - gain_margin_cload
     - at least 10
     - 14.58 dB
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
     - 41.95 dB
     - ss_hot_3v6
     - none
   * - psrr_1m_stretch
     - at least 25
     - 10.12 dB
     - ss_hot_3v6
     - ss_cold_3v6, ss_hot_3v6, ff_hot_2v4, ss_cold_bcs, ss_hot_bcs, ff_cold_wcs, ff_hot_wcs, sf_cold_2v4, sf_hot_2v4, sf_cold_3v6, sf_hot_3v6, fs_cold_2v4, fs_hot_2v4, fs_cold_3v6, fs_hot_3v6
   * - op_bias_psrr
     - at least 0.5
     - 1.907 uA
     - ff_cold_wcs
     - none
   * - op_gate_psrr
     - at least 300, at most 2000
     - 994.7 mV
     - ss_cold_bcs
     - none
   * - undershoot
     - at most 200
     - 37.43 mV
     - ss_hot_bcs
     - none
   * - release_ripple
     - at most 1
     - 1.041e-07 mV
     - ss_hot_3v6
     - none
   * - undershoot_cload
     - at most 200
     - 40.98 mV
     - ss_hot_bcs
     - none
   * - release_overshoot
     - at most 200
     - 56 mV
     - sf_hot_2v4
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
     - 4.547 mV
     - ff_cold_wcs
     - none
   * - startup_overshoot
     - at most 100
     - 191.1 mV
     - ff_hot_wcs
     - ss_cold_3v6, ss_hot_3v6, ff_cold_wcs, ff_hot_wcs, sf_cold_3v6, sf_hot_3v6, fs_cold_3v6, fs_hot_3v6
   * - startup_settle_noload
     - at least -15, at most 15
     - 6.904 mV
     - ff_hot_wcs
     - none
   * - startup_overshoot_noload
     - at most 100
     - 233.3 mV
     - ff_hot_wcs
     - ss_cold_3v6, ss_hot_3v6, ff_hot_2v4, ff_cold_wcs, ff_hot_wcs, sf_cold_3v6, sf_hot_3v6, fs_cold_3v6, fs_hot_3v6
   * - startup_overshoot_cload
     - at most 100
     - 191.6 mV
     - ff_hot_wcs
     - ss_cold_3v6, ss_hot_3v6, ff_cold_wcs, ff_hot_wcs, sf_cold_3v6, sf_hot_3v6, fs_cold_3v6, fs_hot_3v6
   * - tracking_load
     - at least -15, at most 15
     - 6.904 mV
     - ff_hot_wcs
     - none
   * - dropout
     - at most 300
     - 153.3 mV
     - ss_hot_bcs
     - none
   * - quiescent
     - at most 120
     - 127.6 uA
     - ff_hot_2v4
     - ff_hot_2v4, ss_hot_bcs, sf_hot_3v6, fs_hot_3v6

Only the start-up overshoot at VREF = VIN - 0.4 V misses among the binding
rows, as it does at the locked corners, and it stays open in
``signoff/pending``. The quiescent row is bounded by the specification at
the typical corner only, so its figures at the crossings (up to 127.6 uA at
ff, 2.4 V, 125 C, where the minimum load follows the higher bias current) are
recorded here and gate nothing. The two stretch rows miss as they do at the
locked corners.

The gm flatness at the n-against-p crossings, which the pairs' beta matching
sets, is 8.86 % at sf and 10.05 % at fs (125 C, 3.6 V), against 10.02 % at
ff_hot.

Earlier runs
------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Run
     - Result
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

