Sign-off of the heads
=====================

``make check`` runs ``signoff run`` whole on ``signoff/head_sky130.toml`` and
``signoff/head_sg13g2.toml``, on what ``make`` has just built. Each configuration includes its locked
specification table, names the two cells (``sampling_head`` and ``head_amp``) with their GDS from the
Magic script and their schematic netlists, extracts them with parasitics ``rc``, runs the track bench on
the extracted head at the three locked corners and plants the fault ``switch_quarter``. Rows whose bench
is not built yet, and the SG13G2 area, stand in ``signoff/pending``, so both verdicts are SIGNOFF OPEN,
not a sign-off.

The faults ``c2_removed`` and ``c2_removed_high`` plant ``tests/faults/c2_removed.patch``, which leaves
C2 out of the sized head, its netlist and its layout. The sizing keeps C1, VBIAS and the gain that it
derives with C2, and the array is drawn with the C1 units alone inside its dummy ring. Without C2 the
gain rises, so the two faults expect the span_low and span_high rows to fail. Both wait for the transfer
bench and stand in ``signoff/pending`` until it is built.

Results
-------

The figures below are from ``signoff run`` on both configurations on the heads of this release (8
cores, both at once; each run 7.5 minutes wall). Clocked operation of the heads, Results, gives the
clocked figures level by level.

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
     - pass, 522.5 fF
     - pass, 332.7 fF
   * - area (bounding box)
     - 3,981.1 um2, limit 4,000 um2
     - 3,205.7 um2, limit 2,500 um2 (open; Area of the SG13G2 head)
   * - bandwidth at the worst level, clocked, tt / ff_hot / ss_cold
     - 2.763 / 2.843 / 2.517 GHz, limit 1.0 GHz
     - 3.212 / 3.489 / 2.668 GHz, limit 2.0 GHz
   * - rise of G over the track phase, worst level, tt / ff_hot / ss_cold
     - 0.451 / 0.416 / 0.517, limit 1/3 (open)
     - 0.329 / 0.272 / 0.407, limit 1/3 (open at ss_cold)
   * - tracking error at the sampling edge, worst level, tt / ff_hot / ss_cold
     - 0.83 / 0.86 / 0.66%, limit 1.0%
     - 0.19 / 0.26 / 0.12%, limit 1.0%
   * - fault ``switch_quarter`` (S1 at a quarter width): bandwidth with the fault, tt / ff_hot / ss_cold
     - caught: 0.840 / 0.940 / 0.540 GHz
     - caught: 0.906 / 0.989 / 0.732 GHz
   * - rows without a bench
     - span_low, span_high, their 40-sample rows, gain_mismatch, noise, residual (pending)
     - the same

CPU time against the plan's budget
----------------------------------

The track bench is one head whose clock runs for the whole run: two warm-up cycles, then an arrival,
a reference and a step cycle at each of the seven levels, 46.5 ns of simulated time. SKY130 uses the
KLU solver, which gave the same waveforms as the default one in a third of the time; SG13G2 stays on
the default solver, as its kit recommends. The figures are ngspice CPU seconds that the bench prints
(``cpu_s``) and the check times of ``report.json``, from the runs above.

.. list-table::
   :header-rows: 1

   * - Track run, ngspice CPU s
     - SKY130 tt / ff_hot / ss_cold
     - SG13G2 tt / ff_hot / ss_cold
   * - clocked bench, this release (46.5 ns)
     - 165 / 166 / 170
     - 195 / 185 / 184
   * - clocked bench, the same run's fault copy
     - 175 / 172 / 166
     - 182 / 191 / 213
   * - held-track bench before this release (64 ns, of which 28 ns clocked), mean of the three
       corners, from 6.4 and 7.2 CPU-minutes in the run of ``.ci/run`` at commit "SG13G2 head: layout
       branch of the writer ..."
     - 128
     - 144

.. list-table::
   :header-rows: 1

   * - Item
     - Runs
     - SKY130, CPU-minutes
     - SG13G2, CPU-minutes
     - Plan budget, SG13G2
   * - drc, lvs, pex
     - 1
     - 0.4
     - 0.4
     - 5
   * - track
     - 3 corners
     - 8.3
     - 9.4
     - 3
   * - planted fault ``switch_quarter``
     - rebuild, drc and lvs of the copy, track at 3 corners
     - 8.6 (the track runs alone)
     - 9.8 (the track runs alone)
     - 20 for four faults
   * - tcltest suites
     - every suite, both kits
     - not measured apart
     -
     - on top

The clocked bench takes about 30% more CPU than the held-track one per corner (167 s against 128 s
on SKY130, 188 s against 144 s on SG13G2, means of the three corners), although it simulates a quarter
less time, because every one of its cycles switches the head. The track rows stay about three times the
plan's figure. The whole ``.ci/run`` on a clean clone at commit "Writer keeps to the area limit; ...",
pinned to two cores with ``taskset -c 0,1``, took 34.5 minutes, inside its hour.
