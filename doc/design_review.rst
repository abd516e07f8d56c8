Design review of the sampling head
==================================

The head plan was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases through it at the worst corners, with real loads and parasitics, and each fault below
came with its failing case. The plan was fixed for each, and this table keeps what covers the fix in
the project today. Where nothing covers a fix yet, the table says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Bandwidth by AC at a DC operating point, where the bootstrap capacitor is open and the boosted
       gate sits near VDD: a correct SG13G2 head read 0.45 GHz at 0.6 V and had no -3 dB point at
       1.5 V. Noise-source Ron from the same state was 14 to 150 times too high.
     - high
     - Bandwidth from a clocked transient held in track, a 10 mV step at seven levels; Ron from that
       state or from a table with the gate forced to its boosted level.
     - The track bench (``bin/leymo bench track``), run by sign-off at three corners. It keeps the
       clock running at every level and prints the time that G takes to reach VIN + 0.8 VDD and the
       least V(G) - VIN over the track phase, checked on stand-ins in ``tests/track.test``. The noise
       bench is not built yet.
   * - R2
     - S2 and S5 off in track with VIN on one side leak tens of uA at ff and 125 C, which moves the C2
       preset and leaves 0.7% to 1.5% of span after the cubic fit.
     - high
     - T-switches with the middle node clamped to its own VCLAMP port; long, narrow VIN-side devices;
       a 1 mV leakage budget printed by the tool.
     - The leakage lines of ``bin/leymo size``, with a test just past the 1 mV budget at either end
       (``tests/size.test``). The calibration bench at ff_hot is not built yet.
   * - R3
     - The charge-sharing equation left out CpA and CpB; with C1 near 40 fF, 10 fF on A and B raised g
       by 13% and put span_low at -0.23 V.
     - high
     - g includes CpA and CpB; the margin is an explicit sum; a near 0.6.
     - Sizing tests with CpA above CpB and the reverse (``tests/size.test``). The correction from the
       extracted netlist and the transfer bench are not built yet.
   * - R4
     - The noise figure as a plain standard deviation of 200 correlated readings from the start: a
       correct design failed the prediction check in about 6% of runs.
     - high
     - .ic start, 14 cycles discarded, the increment estimator, C3 sized at ff_hot for 70% of the
       limit.
     - The C3 sizing at 125 C and ff_hot density, with its hand calculation (``tests/size.test``).
       The noise bench and its estimator are not built yet.
   * - R5
     - The SG13G2 area did not close: one common-centroid array of every capacitor came to about
       3,300 um2 against 2,500 um2.
     - high
     - Only C1 and C2 in the array; C3 and Cb as plates or MOS capacitors; a wider follower; the area
       table held against the layout.
     - The area table of ``bin/leymo size KIT``, held against the layout by ``bin/leymo area KIT``
       (within 15%) and its tests; the area row in sign-off. The SG13G2 head measures 2,807.7 um2 and
       stays open; the attempts are in ``doc/area.rst``.
   * - R6
     - The CI budget did not close: the noise bench alone took about 62 CPU-minutes over both kits.
     - high
     - NT from the time constants that set the held charge; no source on S5 and S6; .ic starts; a
       CPU table held against the first extracted run.
     - The CPU minutes of the sign-off run, bench by bench, in ``doc/signoff.rst``. The noise bench
       is not built yet.
   * - R7
     - The noise row reads V3; the follower adds about 0.42 mV referred to the input at VOUT.
     - high
     - The row stays on V3; noise_total at VOUT as a stretch row; the follower term in the hand
       analysis.
     - Not built yet (noise bench).
   * - R8
     - The bootstrap puts the S1 gate near 2.5 V at VIN = 1.5 V on SG13G2, and nothing checks device
       voltages.
     - medium
     - A stress limit of 1.1 VDD (VDD + 0.3 V on terminals tied to VIN) and a report of the largest
       device voltages from the ff_hot and ss_cold transients.
     - Not built yet (the stress report is on the pending list).
   * - R9
     - The span crossings lie outside the driven input range, so a measure finds nothing.
     - medium
     - VIN held within the span; each span end extrapolated to the window edge; span_low_v as printed.
     - Not built yet (transfer bench).
   * - R10
     - The window capped at VDD - 0.1 V left g near 0.21 and C3 near 0.9 pF on SG13G2.
     - medium
     - Cap at VDD and a wider follower.
     - The window cap at VDD in the sizing, with tests of the cap and of the worst corner in both
       orders (``tests/size.test``).

Second review
-------------

A second reading of the plan raised three cases. Each was run as the shortest simulation that shows it,
with the decks of ``studies/review/run.tcl`` (results in ``studies/review/README.md``, which names the
netlist of each run) and the hand analysis of ``bin/leymo size``. The figures below come from these
runs: the 7.6 ns and 5.7 mV from ``bin/leymo size sky130`` with plain transmission gates and the first
kit tables (the sizing code of the first commit); the 12% and 0.32 mV from ``run.tcl case1 sky130`` on
the netlist of commit "Phase generator without the extra delay pair ..."; the SG13G2 figures from
``bin/leymo size sg13g2`` at commit "SG13G2 head: layout branch of the writer ..."; the figures of S2
and S3 from ``run.tcl case2`` and ``case3`` on the earlier SKY130 netlist that the study note names.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - S2a cannot meet both its leakage budget and the share time. With plain transmission gates the
       hand analysis gives a share time constant of 7.6 ns at ss_cold on SKY130 (the gates are nearly
       off near 1.05 V) against 0.94 ns of share, and a simulation at ss_cold leaves 12% of the charge
       behind with VIN at -0.3 V. The leakage half did not hold on SKY130 in simulation (0.32 mV shift
       of A at ff_hot), although the hand analysis, which scales the short-channel leakage table by
       length, had predicted 5.7 mV.
     - high
     - S5, S2a, S2b and S4 take their NMOS gate from a second bootstrap, GS, near 1.9 VDD in share;
       S5 and S2a lose their PMOS, so no device on A or M leaks from VIN above VDD. A sizing step
       prints the share time constant at the worst corner and window level against the share time,
       and the shift of A at ff_hot.
     - The share and leakage lines of ``bin/leymo size``; the leakage tests of ``tests/size.test``;
       ``studies/review/run.tcl case1``, which moves 99% or more of the charge at ss_cold at both
       span ends with the current netlist. On SG13G2 both halves still hold in the hand analysis, so the
       case stays open there: a 3.9 mV shift of A at ff_hot with VIN at -0.3 V (the kit's NMOS leaks
       about 7 uA/um at 0.3 V of gate drive, so S2a is 0.5 um wide), and a share time constant of
       0.19 ns, more than a seventh of the share.
   * - S2
     - VOUT can be too slow for the dwell: a 10 uA sink slews 1 pF at 10 mV/ns, so a full-span fall
       takes longer than the 64 ns dwell.
     - high
     - The sink is sized so that VOUT falls across the window within a quarter of the dwell (sink
       ratio 6, 60 uA on SKY130). The tool stops when the ratio falls short.
     - The sizing's VOUT-fall check with tests just past and inside the limit (``tests/size.test``);
       ``studies/review/run.tcl case2``: settled within 0.1 mV 22 ns after a full-window fall at tt
       and ss_cold, against 100 ns with a 10 uA sink. The falling step in the calibration bench is
       not built yet.
   * - S3
     - The cascoded bootstrap pull-down exceeds the voltage limit: with VIN = VDD + 0.3 V its top
       device sees 2.6 V to 2.8 V drain to source on SKY130 against 1.98 V.
     - medium
     - Not fixed. A staged turn-off (G first shorted to the bottom plate, then pulled to VSS) held
       that device to 1.87 V in a study run, but several other devices of both bootstraps still
       exceed the limit gate to bulk (3.3 V to 3.7 V), so the case stays open with the device-voltage
       report.
     - Still open: ``studies/review/run.tcl case3`` shows the case; the device-voltage report is on
       the pending list.
