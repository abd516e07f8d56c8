Sign-off of the heads
=====================

``make check`` runs ``signoff run`` whole on ``signoff/head_sky130.toml`` and
``signoff/head_sg13g2.toml``, on what ``make`` has just built. Each configuration includes its locked
specification table, names the two cells (``sampling_head`` and ``head_amp``) with their GDS from the
Magic script and their schematic netlists, extracts them with parasitics ``rc``, runs the track bench on
the extracted head at the three locked corners and plants the fault ``switch_quarter``. Rows whose bench
is not built yet, and the SG13G2 area, stand in ``signoff/pending``, so both verdicts are SIGNOFF OPEN,
not a sign-off.

Results
-------

The figures below are from the run of ``.ci/run`` on a clean clone of main at commit "SG13G2 head:
layout branch of the writer ..." (8 cores, 13.7 minutes wall, 33.0 CPU-minutes in all, tests included).

.. list-table::
   :header-rows: 1

   * - Item
     - SKY130
     - SG13G2
   * - drc, both cells (KLayout deck; on SKY130 also Magic's full rules; on SG13G2 main and extra rules)
     - pass
     - pass
   * - lvs, both cells
     - pass
     - pass
   * - pex, wiring of ``sampling_head``
     - pass, 442 fF
     - pass, 347 fF
   * - area (bounding box)
     - 3,392.6 um2, limit 4,000 um2
     - 2,807.7 um2, limit 2,500 um2 (open, ``doc/area.rst``)
   * - bandwidth at the worst level, tt / ff_hot / ss_cold
     - 2.063 / 2.322 / 1.869 GHz, limit 1.0 GHz
     - 3.365 / 3.888 / 2.792 GHz, limit 2.0 GHz
   * - least V(G) - VIN in held track, tt / ff_hot / ss_cold
     - 1.537 / 1.620 / 1.519 V, 0.8 VDD is 1.44 V
     - 1.048 / 1.122 / 1.029 V, 0.8 VDD is 0.96 V
   * - fault ``switch_quarter`` (S1 at a quarter width)
     - caught
     - caught
   * - rows without a bench
     - span_low, span_high, their 40-sample rows, gain_mismatch, noise, residual (pending)
     - the same

CPU time against the plan's budget
----------------------------------

The track bench is one head whose clock runs for the whole run: two warm-up cycles, then an arrival,
a reference and a step cycle at each of the seven levels, 46.5 ns of simulated time. SKY130 uses the
KLU solver, which gave the same waveforms as the default one in a third of the time; SG13G2 stays on
the default solver, as its kit recommends. The figures are ngspice CPU seconds from each run folder's
``cpu.log`` and the check times of ``report.json``.

The track rows below were measured with the earlier bench, which clocked the head for 14 cycles and
then held it in track while VIN visited the levels (64 ns). On the extracted heads at ss_cold the
clocked bench takes 275 s (SKY130) and 310 s (SG13G2) of ngspice CPU, against 145 s and 151 s for the
earlier one, because every one of its cycles is clocked.

.. list-table::
   :header-rows: 1

   * - Item
     - Runs
     - SKY130, CPU-minutes
     - SG13G2, CPU-minutes
     - Plan budget, SG13G2
   * - drc, lvs, pex
     - 1
     - 0.3
     - 0.3
     - 5
   * - track
     - 3 corners
     - 6.4
     - 7.2
     - 3
   * - planted fault ``switch_quarter``
     - rebuild, drc and lvs of the copy, track at 3 corners
     - 9.4 (the slow head is run again over a longer window at two corners)
     - 6.2
     - 20 for four faults
   * - tcltest suites
     - every suite, both kits
     - not measured apart
     -
     - on top

The held-track bench took twice to three times the plan's figure, most of it in the 28 ns of clocking
of the extracted head, and the whole CI run stayed well inside its hour on two cores (33 CPU-minutes in
all). The clocked bench about doubles the track rows again.
