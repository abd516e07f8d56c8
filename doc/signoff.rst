Sign-off of the heads
=====================

``make check`` runs ``signoff run`` whole on ``signoff/head_sky130.toml`` and
``signoff/head_sg13g2.toml``, on what ``make`` has just built. Each configuration includes its locked
specification table, names the two cells (``sampling_head`` and ``head_amp``) with their GDS from the
Magic script and their schematic netlists, extracts them with parasitics ``rc``, runs the track and
transfer benches on the extracted cells at the three locked corners and the transfer bench for 40
mismatch samples at each corner, and plants the faults ``switch_quarter`` and ``c2_removed`` (on SKY130
also ``c2_removed_high``). Rows whose bench is not built yet, and the rows and items that are not met,
stand in ``signoff/pending``, so both verdicts are SIGNOFF OPEN, not a sign-off.

The fault ``c2_removed`` plants ``tests/faults/c2_removed.patch``, which leaves C2 out of the sized
head, its netlist and its layout. The sizing keeps C1, VBIAS and the gain that it derives with C2, and
the array is drawn with the C1 units alone inside its dummy ring. Without C2 the gain rises and V3
leaves the window at the low end, so the fault expects the span_low row to fail. On SKY130 the same
patch is planted a second time as ``c2_removed_high``, which expects the span_high row to fail.

Results
-------

The figures below are from ``signoff run`` on both configurations, started at commit "Transfer bench
at a 12.5 ps step and six cycles a level, ..." (8 cores, 4 for each configuration, both at once).
The rise of G and the tracking and share errors, which that run's track benches also gave, are from
the runs on the heads of commit "Share bootstrap lifts its bottom plate with a PMOS on the off phase,
..." (3 cores for each configuration). Clocked operation of the heads, Results, and Transfer of the
heads, Results, give the figures level by level.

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
     - pass, 534.4 fF
     - pass, 355.5 fF
   * - area (bounding box)
     - 3,937.4 um2, limit 4,000 um2
     - 3,319.5 um2, limit 2,500 um2 (open; Area of the SG13G2 head)
   * - bandwidth at the worst level, clocked, tt / ff_hot / ss_cold
     - 3.183 / 2.805 / 2.878 GHz, limit 1.0 GHz
     - 3.041 / 3.303 / 2.536 GHz, limit 2.0 GHz
   * - rise of G over the track phase, worst level, tt / ff_hot / ss_cold
     - 0.456 / 0.419 / 0.521, limit 1/3 (open)
     - 0.337 / 0.277 / 0.418, limit 1/3 (open at tt and ss_cold)
   * - tracking error at the sampling edge, worst level, tt / ff_hot / ss_cold
     - 0.71 / 0.66 / 0.76%, limit 1.0%
     - 0.83 / 0.93 / 0.93%, limit 1.0%
   * - share error at the end of share, worst level, tt / ff_hot / ss_cold
     - 1.7 / 3.2 / 8.6%, limit 1.0% (open)
     - 14.6 / 4.7 / 41.6%, limit 1.0% (open)
   * - span ends at the corners, worst
     - -1.525 V (ss_cold) and 2.618 V (ff_hot), limits -0.3 V and 2.1 V
     - -0.593 V (ss_cold) and 1.890 V (ff_hot), limits -0.3 V and 1.5 V
   * - span ends over 40 samples at tt, worst
     - -1.970 V and 2.659 V
     - -0.811 V and 1.882 V
   * - gain mismatch, sigma over mean of 40 samples, tt / ff_hot / ss_cold
     - 0.195 / 0.141 / 0.379%, limit 0.5%
     - 0.587 / 0.319 / 0.989%, limit 0.5% (open at tt and ss_cold)
   * - fault ``switch_quarter`` (S1 at a quarter width): bandwidth with the fault, tt / ff_hot / ss_cold
     - not caught: 1.006 / 1.079 / 1.097 GHz (listed miss)
     - caught: 0.880 / 0.957 / 0.270 GHz
   * - fault ``c2_removed``: span_low with the fault, tt / ff_hot / ss_cold
     - not caught: -1.092 / -1.489 / -0.740 V (listed miss); span_high 1.770 V at ff_hot
     - caught: -0.428 / -0.643 / -0.219 V, span_high 1.569 V at ff_hot
   * - fault ``c2_removed_high``: span_high with the fault, tt / ff_hot / ss_cold
     - caught: 1.784 / 1.770 / 1.861 V
     - not planted
   * - rows without a bench
     - noise, residual (pending)
     - the same

The fault ``switch_quarter`` was caught on the SKY130 head of commit "Writer keeps to the area limit;
..." (0.840 / 0.940 / 0.540 GHz). With S1 at a quarter width the SKY130 head now keeps 1.006 GHz at tt,
just over the limit, so the fault stands as a listed miss; the design is not made weaker to catch it.
The fault ``c2_removed`` was caught on both kits on the heads of commit "Offset of V3 above the
recursion fed back into VBIAS once; ...". With this release's share bootstrap the SKY130 offset
rose, V3 sits higher, and the fault now moves span_high (1.770 V at ff_hot) rather than span_low, so
it stands as a listed miss on SKY130 too (Transfer of the heads, Results).

The fault ``c2_removed_high`` applies the same patch as ``c2_removed`` and looks at span_high, the
end that the removed C2 moves on SKY130 now. The plan lets the C2 fault break either end of the span,
and the span_low entry stays in with its listed miss. In the runs above it was caught at all three
corners (1.784 / 1.770 / 1.861 V against at least 2.1 V).

Draw of gross faults
--------------------

Eight gross faults of the SKY130 head were drawn to score the rows, not to gate them. Each is a
patch in ``studies/draws/`` that changes the elements of the netlist after the sizing, so the netlist
and the layout carry it alike. Those whose row has a bench were run once as ``[[fault]]`` entries of
the scratch configuration ``studies/draws/head_sky130_draws.toml`` with ``signoff run ... --only
faults`` on commit "C2-removed fault listed as a miss on SKY130, ...", with the extracted heads at
three corners (1,170 s on 3 cores).

.. list-table::
   :header-rows: 1
   :widths: 30 16 54

   * - Fault
     - Row
     - Result, tt / ff_hot / ss_cold
   * - bootstrap devices of S1 at a quarter of their width, none below 0.42 um
     - bandwidth
     - caught: 0.0963 GHz at ss_cold, 2 of 3 corners under 1 GHz, and 1.027 GHz at best
   * - C2 at 2 of its 6 units (the nearest whole count to a quarter)
     - span_low
     - not caught: -1.488 / -2.089 / -1.147 V; span_high falls to 2.106 / 2.105 / 2.190 V, just
       inside its 2.1 V
   * - S3 at a quarter of its width
     - span_low
     - not caught: -1.009 / -1.759 / -0.391 V
   * - S4 at a quarter, S2a at a quarter, Cs at a quarter, the follower and its sink at a tenth
     - residual
     - not run: the calibration bench is not built yet
   * - S5 at a quarter of its width over length (its length four times the sized one, because it
       is at the least width already)
     - none
     - not run: no row measures how well A is isolated from VIN in hold. A bench that steps VIN
       across the span during hold at ff_hot and reads the change of V3 would.

The gain of the head with C2 at a third rose from 0.20 to 0.26 at tt, and with S3 at a quarter the
preset of B fell short, so that the gain at ss_cold rose to 0.34. Both stay inside the span rows
because the SKY130 span has 1.2 V of margin at its low end and about 0.55 V at its high end (Transfer
of the heads, Results). Each survivor stands in the open-items list as ``leymo:miss:draw_NAME`` with
these figures.

Stretch rows
------------

The limits files carry three stretch rows: noise_total (noise at VOUT with the follower, at most
0.5 mV), bandwidth_stretch (the published head's 6.4 GHz) and droop (hold droop over 100 ns at
ff_hot, at most 1 mV). Sign-off judges them but gates nothing on them. It writes one note for each
into ``report.json``, under checks, spec, notes, with the word met, missed or not measured. In the
runs above they stand as follows.

.. list-table::
   :header-rows: 1

   * - Stretch row
     - SKY130
     - SG13G2
   * - noise_total
     - not measured (no noise bench)
     - not measured (no noise bench)
   * - bandwidth_stretch
     - missed, 2.805 GHz at ff_hot
     - missed, 2.536 GHz at ss_cold
   * - droop
     - not measured (no droop bench)
     - not measured (no droop bench)

``bin/leymo check-stretch sky130 sg13g2`` reads those notes. A row that is not met on some kit must
stand in ``signoff/pending`` as one row ``leymo:stretch:NAME`` for both kits, with its figures, and a
listed row that is met on every kit must leave the list. A report that is missing or is not JSON, a
note that does not read as above, and a stretch row of the limits without a note stop the check, so
a stale or partial run is never taken for a met row.

CPU time against the plan's budget
----------------------------------

The track bench is one head whose clock runs for the whole run: two warm-up cycles, then an arrival,
a reference and a step cycle at each of the seven levels, 46.5 ns of simulated time. Both kits use
the KLU solver. On SKY130 it gave the same waveforms as the default one in a third of the time; on
SG13G2 every printed figure of the track bench at tt agreed with the default solver's to its last
digit, in 117 s against 195 s of ngspice CPU (one rerun of a sign-off run's deck). The transfer
bench runs 60.5 ns a corner and 24.2 ns a sample at a largest step of 12.5 ps (Transfer of the
heads, Cost). The figures are ngspice CPU seconds that the benches print (``cpu_s``) and the check
times of ``report.json``, from the runs above, where both configurations ran at once on 8 cores.

.. list-table::
   :header-rows: 1

   * - ngspice CPU s
     - SKY130 tt / ff_hot / ss_cold
     - SG13G2 tt / ff_hot / ss_cold
   * - track bench (46.5 ns)
     - 91 / 90 / 98
     - 55 / 51 / 52
   * - track bench, the fault copy of ``switch_quarter``
     - 90 / 88 / 93
     - 64 / 62 / 46
   * - transfer bench, corners (60.5 ns)
     - 33 / 30 / 33
     - 24 / 24 / 25
   * - transfer bench, 40 samples at each corner (24.2 ns each)
     - 600 / 751 / 639, or 15.0 / 18.8 / 16.0 a sample
     - 420 / 490 / 565, or 10.5 / 12.2 / 14.1 a sample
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
     - 10
     - 10
   * - spec: track at 3 corners, transfer at 3 corners and for 40 samples at each
     - 614
     - 444
   * - faults: rebuild, extraction and the named row (three entries on SKY130, two on SG13G2)
     - 312
     - 132

The track rows, 4.6 and 2.6 CPU-minutes a kit, are within the plan's 150 s a corner. The transfer
rows, 34.8 CPU-minutes on SKY130 and 25.8 on SG13G2 with 40 samples at each corner at the 12.5 ps
step, are about three to four times the plan's 9 CPU-minutes a kit, and ``tests/transfer_step.test``
adds 12.3 CPU-minutes of ngspice for both kits. The whole ``.ci/run`` on a clean clone, with an empty
environment and HOME, took 18.3 minutes (1,095 s) on 8 cores at commit "Documents: the clock and
source the figures hold for, ...", and 56.5 minutes (3,391 s) pinned to two cores with
``taskset -c 0,1`` at commit "Step comparison: the comment says which spreads agree ...", both green
on an otherwise idle machine. On two cores ``make`` took about 4 minutes, the tests about 10, the SG13G2
configuration about 18 (spec 860 s, faults 198 s) and the SKY130 one about 25 (spec 1,163 s, faults
321 s). Before the gain_mismatch row was held at three corners, the same run took 47.0 minutes at
commit "Layout plan choice fails on a plan without an area or a cost, ...".
