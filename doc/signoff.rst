Sign-off of the SKY130 head
===========================

``make check`` runs ``signoff run signoff/head_sky130.toml`` whole on what ``make`` has just built. The
configuration includes the locked specification table, names the two cells (``sampling_head`` and
``head_amp``) with their GDS from the Magic script and their schematic netlists, extracts them with
parasitics ``rc`` and runs the track bench on the extracted head at the three locked corners. Rows whose
bench is not built yet stand in ``signoff/pending``, so the verdict is SIGNOFF OPEN, not a sign-off.

Results
-------

The figures below are from the run of ``.ci/run`` on a clean clone of main (commit "Phase generator
without the extra delay pair ...", 8 cores, 8.1 minutes wall, 17.9 CPU-minutes in all).

.. list-table::
   :header-rows: 1

   * - Item
     - Result
   * - drc, both cells (KLayout deck and Magic's full rules)
     - pass
   * - lvs, both cells
     - pass
   * - pex
     - pass (wiring 442 fF in ``sampling_head``, 27 fF in ``head_amp``)
   * - area (bounding box)
     - 3,392.6 um2, limit 4,000 um2
   * - bandwidth, worst input level
     - 2.063 GHz at tt, 2.322 GHz at ff_hot, 1.869 GHz at ss_cold; limit 1.0 GHz
   * - boosted gate drive V(G) - VIN, least level
     - 1.537 V at tt, 1.620 V at ff_hot, 1.519 V at ss_cold; 0.8 VDD is 1.44 V
   * - fault ``switch_quarter`` (S1 at a quarter width)
     - caught: 0.508 GHz at tt, 0.598 GHz at ff_hot, 0.440 GHz at ss_cold
   * - rows without a bench
     - span_low, span_high, their 40-sample rows, gain_mismatch, noise, residual (pending)

CPU time against the plan's budget
----------------------------------

The plan budgets the first extracted SG13G2 run and expects SKY130 to run about three times faster.
The track bench is one head, clocked for 14 cycles and then held in track while VIN visits the seven
levels, so its time is one extracted head for 64 ns of simulated time (KLU solver).

.. list-table::
   :header-rows: 1

   * - Item
     - Runs
     - CPU-minutes, this run
     - Plan budget, SG13G2
   * - drc, lvs, pex
     - 1
     - 0.4
     - 5
   * - track
     - 3 corners
     - 6.3 (126 s a corner)
     - 3
   * - planted fault ``switch_quarter``
     - rebuild, drc and lvs of the copy, track at 3 corners
     - 11.5 for the benches; the slow head is run a second time over a longer window
     - 20 for four faults
   * - tcltest suites
     - 228 cases
     - 3.1 (the track suite simulates the schematic at three corners)
     - on top

The track bench takes twice the plan's figure for SG13G2, where SKY130 was expected to need a third of
it. Most of its time is the 28 ns of clocking of the extracted head; the levels in held track cost less.
