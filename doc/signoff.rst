Sign-off of the heads
=====================

``make check`` runs ``signoff run`` whole on ``signoff/head_sky130.toml`` and
``signoff/head_sg13g2.toml``, on what ``make`` has just built. Each configuration includes its locked
specification table, names the two cells (``sampling_head`` and ``head_amp``) with their GDS from the
Magic script and their schematic netlists, extracts them with parasitics ``rc``, runs the track and
transfer benches on the extracted cells at the three locked corners and the transfer bench for 40
mismatch samples at tt, and plants the faults ``switch_quarter`` and ``c2_removed``. Rows whose bench
is not built yet, and the rows and items that are not met, stand in ``signoff/pending``, so both
verdicts are SIGNOFF OPEN, not a sign-off.

The fault ``c2_removed`` plants ``tests/faults/c2_removed.patch``, which leaves C2 out of the sized
head, its netlist and its layout. The sizing keeps C1, VBIAS and the gain that it derives with C2, and
the array is drawn with the C1 units alone inside its dummy ring. Without C2 the gain rises and V3
leaves the window at the low end, so the fault expects the span_low row to fail.

Results
-------

The figures below are from ``signoff run`` on both configurations on the heads of commit "Offset of
V3 above the recursion fed back into VBIAS once; ..." (8 cores, both at once). Clocked operation of
the heads, Results, and Transfer of the heads, Results, give the figures level by level.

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
     - pass, 334.4 fF
   * - area (bounding box)
     - 3,981.1 um2, limit 4,000 um2
     - 3,296.7 um2, limit 2,500 um2 (open; Area of the SG13G2 head)
   * - bandwidth at the worst level, clocked, tt / ff_hot / ss_cold
     - 2.752 / 2.715 / 2.498 GHz, limit 1.0 GHz
     - 3.147 / 3.423 / 2.618 GHz, limit 2.0 GHz
   * - rise of G over the track phase, worst level, tt / ff_hot / ss_cold
     - 0.451 / 0.415 / 0.517, limit 1/3 (open)
     - 0.333 / 0.274 / 0.411, limit 1/3 (open at ss_cold)
   * - tracking error at the sampling edge, worst level, tt / ff_hot / ss_cold
     - 0.85 / 0.88 / 0.68%, limit 1.0%
     - 0.30 / 0.31 / 0.23%, limit 1.0%
   * - share error at the end of share, worst level, tt / ff_hot / ss_cold
     - 38 / 17.5 / 101.5%, limit 1.0% (open)
     - 28 / 7.2 / 74.8%, limit 1.0% (open)
   * - span ends at the corners, worst
     - -0.598 V (ss_cold) and 3.014 V (ff_hot), limits -0.3 V and 2.1 V
     - -0.626 V (ss_cold) and 1.941 V (ff_hot), limits -0.3 V and 1.5 V
   * - span ends over 40 samples at tt, worst
     - -1.087 V and 3.069 V
     - -0.848 V and 2.006 V
   * - gain mismatch, sigma over mean of 40 samples
     - 0.46%, limit 0.5%
     - 0.78%, limit 0.5% (open)
   * - fault ``switch_quarter`` (S1 at a quarter width)
     - caught
     - caught
   * - fault ``c2_removed``: span_low with the fault, tt / ff_hot / ss_cold
     - caught: -0.065 / -0.474 / 0.245 V
     - caught: -0.457 / -0.691 V, and at ss_cold the span is reported empty because the top level
       does not settle
   * - rows without a bench
     - noise, residual (pending)
     - the same

CPU time against the plan's budget
----------------------------------

The track bench is one head whose clock runs for the whole run: two warm-up cycles, then an arrival,
a reference and a step cycle at each of the seven levels, 46.5 ns of simulated time. SKY130 uses the
KLU solver, which gave the same waveforms as the default one in a third of the time; SG13G2 stays on
the default solver for this bench. The transfer bench runs 40.5 ns a corner and 16.2 ns a sample, on
KLU on both kits (Transfer of the heads, Cost). The figures are ngspice CPU seconds that the benches
print (``cpu_s``) and the check times of ``report.json``, from the runs above, where both
configurations ran at once on 8 cores.

.. list-table::
   :header-rows: 1

   * - ngspice CPU s
     - SKY130 tt / ff_hot / ss_cold
     - SG13G2 tt / ff_hot / ss_cold
   * - track bench (46.5 ns)
     - 193 / 194 / 195
     - 197 / 216 / 196
   * - track bench, the fault copy of ``switch_quarter``
     - 152 / 159 / 154
     - 171 / 172 / 183
   * - transfer bench, corners (40.5 ns)
     - 26 / 27 / 30
     - 20 / 19 / 20
   * - transfer bench, 40 samples at tt (16.2 ns each)
     - 488 in all, 12.2 a sample
     - 340 in all, 8.5 a sample
   * - held-track bench before the clocked one (64 ns, of which 28 ns clocked), mean of the three
       corners, from 6.4 and 7.2 CPU-minutes in the run of ``.ci/run`` at commit "SG13G2 head: layout
       branch of the writer ..."
     - 128
     - 144

.. list-table::
   :header-rows: 1

   * - Check, wall time on 4 cores each
     - SKY130, s
     - SG13G2, s
   * - drc, lvs, pex
     - 30
     - 28
   * - spec: track and transfer at 3 corners, transfer for 40 samples
     - 399
     - 364
   * - faults ``switch_quarter`` and ``c2_removed``: rebuild, extraction and the named row
     - 387
     - 400

The track rows stay about three times the plan's figure of 3 CPU-minutes a kit, while the transfer
rows, at 9.5 and 6.7 CPU-minutes, are under its 14. The whole ``.ci/run`` on a clean clone
at commit "Writer keeps to the area limit; ...", pinned to two cores with ``taskset -c 0,1``, took
34.5 minutes, before the transfer bench was added.
