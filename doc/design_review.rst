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
     - The track bench (``bin/leymo bench track --kit KIT``), run by sign-off at three corners. It keeps the
       clock running at every level and prints the time that G takes to reach VIN + 0.8 VDD and the
       least V(G) - VIN over the track phase, checked on stand-ins in ``tests/track.test``. The noise
       bench is not built yet.
   * - R2
     - S2 and S5 off in track with VIN on one side leak tens of uA at ff and 125 C, which moves the C2
       preset and leaves 0.7% to 1.5% of span after the cubic fit.
     - high
     - T-switches with the middle node clamped to its own VCLAMP port; long, narrow VIN-side devices;
       a 1 mV leakage budget printed by the tool.
     - The leakage formula of ``bin/leymo size`` against a hand value, with cases just inside and just
       past the 1 mV budget and one at the top of the span (``size-leakage-hand``,
       ``size-leakage-past-budget`` and ``size-leakage-high-end`` in ``tests/size.test``). The SG13G2
       figure, 5.34 mV, stands as a listed miss. No simulation checks the leakage yet, and the
       calibration bench at ff_hot is not built yet.
   * - R3
     - The charge-sharing equation left out CpA and CpB; with C1 near 40 fF, 10 fF on A and B raised g
       by 13% and put span_low at -0.23 V.
     - high
     - g includes CpA and CpB; the margin is an explicit sum; a near 0.6.
     - Sizing tests with CpA above CpB and the reverse, against gains worked by hand
       (``size-parasitics-in-gain`` and ``size-parasitics-swapped`` in ``tests/size.test``). The
       transfer bench measures g on the extracted heads, 0.18 to 0.21 on SKY130 and 0.28 to 0.30 on
       SG13G2 against the sized 0.305 and 0.350 (sign-off runs of commit 115a19e), so the parasitic
       term is not confirmed by extraction yet and the shortfall is not traced.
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
     - The area table of ``bin/leymo size KIT``, held against the layout by ``bin/leymo area KIT``,
       which measures each part on the GDS and holds the rings and the whole head within 15%
       (``tests/area_check.test``), and the area row in sign-off. The rings are 47% and 45% under
       the table on SKY130 and SG13G2 and stand as listed misses. The SG13G2 head measures 3,319.5
       um2 (sign-off run of commit 115a19e) and stays open; the attempts are in ``doc/area.rst``,
       each reproduced by ``studies/area/run.sh``.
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
     - The window cap at VDD where the kit tables are measured: each edge is marked as a measured
       shoulder or the cap, and a window that runs into a sweep end below VDD fails
       (``characterise-window-vdd-cap``, ``characterise-window-shoulder-below-cap`` and
       ``characterise-window-end-short`` in ``tests/characterise.test``). The sizing takes the least
       upper edge and the highest lower edge over the corners, in both orders
       (``size-window-high-capped`` and ``size-window-worst-low-first`` and ``-swapped`` in
       ``tests/size.test``). Every upper edge of both kits is the cap today.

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
       Reopened on both kits by the clocked runs of the extracted heads (finding H3 below). The case
       above was closed on SKY130 from a schematic run without wiring; on the extracted head at tt,
       500 MHz, GS reached only 2.37 V to 2.41 V at the end of share against 3.24 V predicted and
       A - C was -113 mV with VIN at -0.3 V, 7.6% of the step not shared; on SG13G2 at ss_cold GS
       reached 1.66 V against 2.16 V and A - C was -132 mV. The track bench now prints the share
       error at every level (``share_error_pct``); the share half is still open, and both kits list
       its sizing budgets (``leymo:miss:budget_KIT_share_settling``) in ``signoff/pending``.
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

Review of the first built heads
-------------------------------

Clocked studies of the extracted heads at 500 MHz (the plan's "Review of the first built heads") found
that the committed heads did not follow VIN over the upper part of the span. The table gives what
answers each finding so far. H8, the measured settling coefficient against the dwell, waits for the
calibration bench.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The clocked head did not follow VIN above mid-span: SKY130 extracted, tt, V3 moved by less
       than 1 mV from VIN = 1.2 V to 2.1 V and A - VIN was -613 mV at the sampling edge with VIN at
       2.1 V; SG13G2 extracted, ss_cold, G - VIN was -0.33 V at 1.5 V. The old track bench stopped the
       clock and could not see it.
     - high
     - Bootstrap capacitors as PMOS capacitors on the top plate, so that the bottom plate that VIN
       lifts carries only their gate; the bootstrap sized for the extracted loads of G, P, Q and H with
       a predicted rise; the layout in facing bands, which cut the wiring of G by about 40%.
     - The track bench clocked at every level (``bin/leymo bench track --kit KIT``), run by sign-off at three
       corners, and ``make check-clocked``, which holds the rise of G, the drive of G after a third
       of track and the tracking error at every corner and level. The tracking error is met on both
       kits (0.76% and 0.93% at the worst corner and level, sign-off runs of this release); the rise
       and the drive of G are missed on SKY130 at every corner and on SG13G2 at tt and ss_cold, and
       stand in
       ``signoff/pending`` as ``leymo:clocked:KIT_gate_rise`` and ``leymo:clocked:KIT_gate_drive``
       with their best figures.
       Clocked operation of the heads, Results and Attempts, records the figures and attempts.
   * - H2
     - The phases were far shorter than the sizing assumed: extracted SG13G2 at ss_cold had gaps of
       379 ps and 409 ps and a track phase of 477 ps, and G needed 400 ps to reach 0.8 VDD; SKY130 at
       tt had gaps of 222 ps and 227 ps and a track phase of 705 ps.
     - high
     - The phase generator sized by stage effort against its extracted loads, with an inverter that
       delays the track side's clock; phase lengths, gaps and rise predicted at every corner and the
       measured ones fed back into ``specs/head.tcl`` once.
     - The phase and rise tables of ``bin/leymo size KIT`` beside the figures measured by the track
       bench; the gap budget of the sizing (``tests/size.test``, ``tests/timing.test``). The gaps are
       now 136 ps to 251 ps over both kits and three corners, the track phase 846 ps to 898 ps, in the
       sign-off runs of this release.
   * - H3
     - The share was incomplete and GS fell short of its prediction: SKY130 extracted, tt, GS 2.37 V
       to 2.41 V at the end of share against 3.24 V, and A - C = -113 mV with VIN at -0.3 V; SG13G2
       extracted, ss_cold, GS 1.66 V against 2.16 V and A - C = -132 mV.
     - high
     - The share bootstrap lifts its bottom plate QS with a PMOS on SHRB, so that QS reaches VDD (the
       NMOS on GS left it at about 1.5 V), and S2a on SKY130 is 8 um wide. GS now ends the share at
       2.93 V to 2.97 V (SKY130) and 1.89 V to 1.94 V (SG13G2). The sizing's share time constant uses
       the measured GS (``measured_gs_v``). Four attempts are recorded in Transfer of the heads,
       Share half.
     - ``make check-clocked`` holds the share error, A - C at the falling edge of SHR, below 1% of
       the step shared at every corner and level. It is met from -0.3 V to 1.3 V (SKY130, except
       1.1% at ff_hot) and to 0.9 V (SG13G2), and missed at the two top levels: at worst 8.6%
       (SKY130, ss_cold, 2.1 V; 101.5% before) and 41.6% (SG13G2, ss_cold, 1.5 V; 74.8% before), in
       the sign-off runs of this release, listed as ``leymo:clocked:KIT_share_error``.
   * - H4
     - The extracted heads cost 1.7 s to 2.6 s of CPU for each simulated ns, and the planned benches
       about 700 CPU-minutes for both kits against about 100.
     - high
     - The transfer bench starts every level with ``.ic`` near its settled value, runs six cycles and
       takes the fixed point of the recursion, runs only the span ends for a mismatch sample, sweeps
       the follower in a deck of its own, and uses KLU on both kits after a waveform comparison on
       SG13G2.
     - The bench prints ``sim_ns`` and ``cpu_s``: 3,086 head-ns a kit, 15.0 s to 18.8 s (SKY130) and
       10.5 s to 14.1 s (SG13G2) a sample at a 12.5 ps step, in the sign-off runs of this release. The track bench uses KLU on SG13G2 as well now. The 2-core CI time is in Sign-off of the heads, CPU time.
   * - H5
     - GS - C on S4 of SG13G2 was 1.49 V at tt against 1.1 VDD = 1.32 V, and a higher fixed GS would
       make it worse.
     - medium
     - Open on SG13G2. The sizing holds its predicted GS against the bottom of the window plus 1.1 VDD
       (``share_gate_stress``: 2.019 V against 1.776 V on SG13G2, 3.067 V against 2.889 V on SKY130),
       both listed as misses. On the extracted heads of this release GS - C reached 1.78 V on SKY130
       (limit 1.98 V, because V3 stays above about 1.0 V) and 1.51 V on SG13G2, where GS - A also
       reached 1.68 V at ss_cold against 1.5 V. No share gate that follows its switch's level is
       built yet.
     - The sizing budget and the own decks of Transfer of the heads, Share half. The device-voltage
       report from a transient is not written yet (``leymo:check:stress``).
   * - H6
     - V3 left the window at VDD + 0.3 V where the head tracked, because the switches added about
       173 mV (SKY130) and 58 mV (SG13G2) above the recursion against 8 mV and 6 mV in the margin.
     - high
     - The offset at mid-span is measured by the transfer bench at each corner and fed back into
       VBIAS once; only half its range over the corners stays in the margin.
     - The transfer bench's span_high row, met on both kits at every corner and sample: at least
       2.618 V (SKY130, limit 2.1 V) and 1.890 V (SG13G2, limit 1.5 V) at the corners in the
       sign-off runs of this release. The share bootstrap raised the SKY130 offset to 181 mV to
       226 mV after it had been fed back, so V3 there sits about 102 mV above the window's
       centre. Transfer of the heads, Offset above the recursion, and Results.
   * - H7
     - The gain mismatch over 8 extracted samples at tt was 1.00% (SKY130) and 0.52% (SG13G2) at
       500 MHz, against 0.5%.
     - high
     - Follows from H1 to H3, which are open in part.
     - The gain_mismatch row over 40 samples at tt, ff_hot and ss_cold: 0.195, 0.141 and 0.379% on
       SKY130 (met) and 0.587, 0.319 and 0.989% on SG13G2 (open, ``signoff/pending``), in the
       sign-off runs of this release.
   * - H9
     - The 40-sample gain spread was mostly the integrator's: SKY130 at tt, 0.41% at a 50 ps step and
       0.195% at 12.5 ps, sign-off runs before and of this release.
     - high
     - Step 12.5 ps, six cycles a level.
     - ``tests/transfer_step.test``

Review of the clocked bootstrap
-------------------------------

The change of the bootstrap capacitors and the new sizing were read against the requirements and the
plan, before layout, by a reviewer who had no part in them, with short clocked ngspice decks on the
schematic netlists of that design at three corners, once bare and once with the sizing's wiring
allowances added as grounded capacitors. The figures below are from those decks.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With the wiring added, the share collapses at the top of the span: A - C read before SHR falls
       is 57% of the step at ss_cold with VIN at 2.1 V on SKY130 and 83% at 1.5 V on SG13G2; GS peaks
       at 2.83 V to 2.86 V (SKY130) and 1.87 V to 1.91 V (SG13G2) against 3.05 V and 2.04 V predicted,
       and a 17-level cubic fit leaves 3.0% and 7.2% of span.
     - high
     - Not fixed here: Cs and S2a to be sized for VDD + 0.3 V with the wiring and the well counted,
       and share completeness made a sizing budget.
     - Open. The track bench prints ``share_error_pct`` at every level; the share budgets stand in
       ``signoff/pending``.
   * - C2
     - G misses a third of the track phase at VDD + 0.3 V once the wiring is counted (SG13G2 ss_cold
       312 ps against 291 ps; SKY130 with the well 310 ps and 337 ps at ss_cold and ff_hot), and the
       predicted rise is 19% to 67% optimistic against the sizing's own loads.
     - high
     - The capacitor well counted in the top-plate load (``well_ff_per_ff``), the precharge level in
       the boost, the rise model extended by the slope of each step and the drop across MBT, and the
       margins set from the first clocked runs of the band layout.
     - ``tests/timing.test``; the rise on the SKY130 schematic at tt against the prediction
       (``tests/track.test``, 159.8 ps measured against 149.5 ps). Still open on the extracted heads:
       ``leymo:clocked:KIT_gate_rise``.
   * - C3
     - Kickback into VIN at the sampling edge: MBQ pulls Q down while the wide MBI still ties it to
       VIN, drawing 2 mA to 3.6 mA; V3 moves by 7.2 mV (SKY130, 0.9 V) and 9.6 mV (SG13G2, 0.6 V)
       between a 50 ohm and a 1 mohm source at tt.
     - high
     - Tried: MBQ released in share only, which cut the change of V3 from 13.5 mV to 5.8 mV in a
       SKY130 schematic run, but shortened the precharge to the share phase and lost 0.12 V of the
       capacitor's charge in extraction, so it was taken back. Open: the turn-off order (S1 and MBI off
       before Q is pulled down) is the fix to make.
     - Open. The error repeats from cycle to cycle and is calibrated out with the source that the
       calibration bench uses; no bench yet varies the source.
   * - C4
     - At -0.3 V the top plate sits 0.41 V below VDD in track, so MBP conducts about 32 uA from VDD
       through the stack and MBI into VIN at ff_hot: A moves 1.6 mV to 1.8 mV on SKY130 and 4.5 mV
       to 4.8 mV on SG13G2 against the 1 mV budget.
     - medium
     - The sizing's leakage line now counts MBP's current at the low end of the span. Tried: a
       second precharge PMOS in a VDD well on the track phase, which blocks the path but doubled the
       precharge devices and their gate load, so it was taken back.
     - The leakage budget of ``bin/leymo size``; on SG13G2 it stands in ``signoff/pending``
       (``leymo:miss:budget_sg13g2_leakage``). The hand estimate of MBP's current is lower than the
       reviewer's simulation, so the SKY130 line reads met on an estimate that the calibration bench
       at ff_hot must confirm.
   * - C5
     - Device voltages over the rating that are new or worse: S5n drain to gate 2.46 V to 2.53 V on
       SKY130 and up to 2.19 V on SG13G2, because M floats between S5 off and S1 on; MBI drain to source
       2.29 V; MBHP and MBH2 2.16 V at -0.3 V; MSD1 2.09 V; S4n gate to source 1.34 V on SG13G2.
     - medium
     - Not fixed: hold M at VCLAMP through both gaps, and report these devices.
     - Open, with the device-voltage report on the pending list.
   * - C6
     - The sizing's own area table gave 5,378 um2 on SKY130 against 4,000 um2, a row that the earlier
       design met.
     - high
     - The bootstrap search takes the least area within the rise budget; the layout in facing bands.
     - The area row of sign-off: SKY130 now measures under 4,000 um2. SG13G2 grew and stays pending.
   * - C7
     - The SG13G2 sizing stopped on two unlisted budgets.
     - low
     - Each unmet budget is listed as ``leymo:miss:budget_KIT_NAME`` with its figure.
     - ``bin/leymo size`` exits non-zero on an unlisted unmet budget (``tests/tool.test``).
   * - C8
     - At -0.3 V the share switches begin to conduct while G is still 0.06 V to 0.23 V above VSS, so
       S1 keeps 0.42 V to 0.63 V of gate drive for a few tens of ps.
     - low
     - Not fixed: a faster final pull-down of G, or GS held until G is low.
     - Open.

What was run for this review: clocked ngspice decks on the schematic netlists of the changed design at
tt, ff_hot and ss_cold at -0.3 V, mid-span and VDD + 0.3 V, bare and with wiring, a 17-level calibration
sweep at ss_cold, source-impedance and leakage break-downs, device voltages, and a start-up from
uncharged capacitors. Extracted netlists, coupling capacitance, Monte Carlo and noise were not part of
it.
