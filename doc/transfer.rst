Transfer of the heads
=====================

The head compresses the input span, -0.3 V to VDD + 0.3 V, into the follower's window by the gain g
of the charge sharing, and C3 carries the result from cycle to cycle:

    V3[n] = a V3[n-1] + (1 - a) (g VIN + (1 - g) VBIAS) + offset

The offset is what the switches add above the recursion, mostly charge injected when S1, S3 and the
share switches open. The span rows hold when V3 at both span ends stays inside the window of the
follower, and the gain row holds the spread of g over the mismatch samples.

Transfer bench
--------------

``bin/leymo bench transfer`` is a command bench of both sign-off configurations. Sign-off hands it
the extracted ``sampling_head`` and ``head_amp`` together, and runs it at the three corners and for
40 mismatch samples at tt.

The window comes from ``head_amp`` alone, in a deck of its own: IN is swept from 0 to VDD in 240
steps with the follower loaded by its mirror at the bench's 10 uA, and the window is the range
around the peak where the incremental gain stays at or above 90% of the peak. Its top is capped at
VDD, and ``window_capped`` says whether the cap or a measured shoulder sets it. In a sample the
follower of ``head_amp`` has its own mismatch draw, which stands for the follower inside the head.

The head is then clocked at 500 MHz at five levels evenly spread over the span (a mismatch sample
visits only the two span ends). Each level is a transient of its own that starts in track with
``.ic`` on A (VIN), B (VBIAS), G and P (VIN plus the sized boost), Q (VIN), GS (0) and
C. C starts at the level's predicted value moved a tenth of the predicted output span towards the
middle of the span. The clock then runs four cycles, and C is read in the middle of each track
phase, where it is held. The first share after the start is disturbed by the start itself, so
V3 is the fixed point of the recursion through the last three readings:

    a = (r4 - r3) / (r3 - r2),  V3 = r4 + (r4 - r3) a / (1 - a)

When the ratio a lies outside 0 to 0.95 the last reading stands, and
the level counts as settled only when its last step is under 2 mV. At the top of the span the
readings of both heads rise for two cycles and then drift by 0.5 mV to 0.8 mV a cycle, a slower
settling of some other part of the head that has not been traced yet, so the four cycles leave V3 there uncertain by a few mV. A level that swings by
more, or that never moves from its displaced start (a head whose share never closes), is marked
``geometric_N = 0``; when that happens at an outermost level, both span ends are printed on the
wrong side of the driven range, so that both span rows fail rather than the bench. VOUT goes through
the same extrapolation.

``gain`` is the slope of V3 between the two outermost levels, and ``span_low_v`` and
``span_high_v`` are the inputs at which that line meets the window's bottom and top. VIN is never
driven past the span, so a span end outside the driven range is an extrapolation, and a span end
inside it means that V3 leaves the window there. ``span_low_v`` passes by being negative, so the
configurations list it under ``as_printed``. The bench also prints V3 and VOUT at each level, the
ratio a, ``gain_out`` (VIN to VOUT), ``bow_mv`` (the largest distance of an inner level from the
line through the outermost two) and ``offset_mv``, V3 at mid-span less the recursion's value with
the sized g and the bench's VBIAS. It ends with its simulated ns and ngspice CPU seconds.

The fixed point, the span ends and the start are product code with tests in
``tests/transfer.test``: an exact recursion, a disturbed first reading, a sequence that stands
still, swings or settles too slowly, a line that meets the window inside and outside the driven
range, levels in either order, a V3 that does not rise, and missing or garbled levels. An ideal
stand-in head (``tests/cases/transfer/ideal_head.spice``, ideal switches, C1 = C2 = 100 fF,
C3 = 200 fF and a follower of slope 0.8 from 0.6 V to 1.5 V) is held against its hand values:
g = 0.5, a = 0.5 and, with VBIAS = 1.0 V, a span from 0.2 V to 2.0 V. A stand-in whose share never
closes gets an empty span and no crash.

Results
-------

The figures are from ``signoff run`` on both configurations on the heads of commit "Offset of V3
above the recursion fed back into VBIAS once; ..." (8 cores, both configurations at once).

.. list-table::
   :header-rows: 1

   * - Kit, corner
     - window
     - V3 at -0.3 V, mid-span, VDD + 0.3 V
     - gain
     - span ends
     - offset at mid-span
     - bow
   * - SKY130 tt
     - 0.879 V to 1.800 V
     - 1.059, 1.345, 1.583 V
     - 0.218
     - -1.126 V, 3.094 V
     - 85.6 mV
     - 35.2 mV
   * - SKY130 ff_hot
     - 0.848 V to 1.800 V
     - 1.107, 1.366, 1.609 V
     - 0.209
     - -1.540 V, 3.014 V
     - 107.3 mV
     - 13.5 mV
   * - SKY130 ss_cold
     - 0.911 V to 1.800 V
     - 0.974, 1.328, 1.481 V
     - 0.211
     - -0.598 V, 3.612 V
     - 69.1 mV
     - 107.1 mV
   * - SG13G2 tt
     - 0.389 V to 1.200 V
     - 0.547, 0.820, 1.050 V
     - 0.279
     - -0.866 V, 2.039 V
     - 30.1 mV
     - 30.8 mV
   * - SG13G2 ff_hot
     - 0.314 V to 1.200 V
     - 0.553, 0.815, 1.073 V
     - 0.289
     - -1.131 V, 1.941 V
     - 25.0 mV
     - 6.4 mV
   * - SG13G2 ss_cold
     - 0.457 V to 1.200 V
     - 0.540, 0.828, 1.000 V
     - 0.255
     - -0.626 V, 2.285 V
     - 38.2 mV
     - 73.2 mV

Every window top is the VDD cap. Over the 40 mismatch samples at tt the SKY130 span ends lie from
-1.157 V to -1.087 V and from 3.069 V to 3.126 V, and the gain has a sigma over mean of 0.46%; on
SG13G2 the ends lie from -0.895 V to -0.848 V and from 2.006 V to 2.079 V, and the gain's sigma over
mean is 0.78%. The span rows and their 40-sample rows are met on both kits, and so is the SKY130
gain mismatch (limit 0.5%). The SG13G2 gain mismatch is not met and stands in ``signoff/pending``.
The hand analysis predicts 0.14% and 0.26% from the MIM matching of C1 and C2. The measured
spread is well above that and has not been traced; the incomplete share, which leaves part of the
step behind, is the first suspect.
Before the offset was fed back the SKY130 figure was 0.30% and the SG13G2 one 0.74%
(``signoff sim`` of the transfer bench at commit "Transfer bench: follower swept in a deck of its
own, ...").

The planted fault ``c2_removed`` is caught on both kits. On SKY130 its span_low is -0.065 V at tt
and 0.245 V at ss_cold. On SG13G2 it is -0.457 V at tt, and at ss_cold the top level settles with a
ratio of 0.955 a cycle, so the bench reports the span empty there. Before the offset was fed back
the SG13G2 fault was not caught (span_low -0.397 V at ss_cold).

Cost
----

A first version swept the follower in the same deck as the clocked head. Every point of the sweep
then solved the whole head, and with the SKY130 mismatch models that took 45.7 s of the 57 s of one
sample (core 7 of the 8-core machine, while other runs shared it). The follower is now swept in a
deck of its own, and a SKY130 sample took 11.9 s of ngspice CPU time.

The SKY130 models need ngspice's ``hsa`` compatibility mode, which sign-off's own ``.spiceinit``
sets. Without it the same sample ran in half the time, but C at the end of the run at 2.1 V came out
2.5 mV lower, so the bench keeps sign-off's setting.

KLU gave the same V3 readings as the default solver on the extracted SG13G2 head at tt to 10 uV, at
-0.3 V and at 1.5 V, in 8.4 s against 14.5 s, so the transfer bench uses KLU on both kits.

In the sign-off runs above a SKY130 sample took 12.2 s of ngspice CPU time on average (11.6 s to
13.6 s, 488 s for the 40) and a corner 26 s to 30 s; an SG13G2 sample took 8.5 s (340 s for the 40)
and a corner 19 s to 20 s. A corner simulates 40.5 ns and a sample 16.2 ns, so the bench adds 769
head-ns a kit. The bench also spends under a second of Tcl time a run, because the sizing that it
needs is kept in ``build/KIT/sizing.tcl`` while it is newer than every file the sizing reads; sizing
anew takes 5 s to 6 s.

Offset above the recursion
--------------------------

The switches add an offset to V3 that the hand analysis first covered with 8 mV (SKY130) and 6 mV
(SG13G2) of injection in the margin. The transfer bench prints it at mid-span as ``offset_mv``, and
on the extracted heads of commit "Transfer bench: follower swept in a deck of its own, ..." it was
86.6 mV, 103.7 mV and 86.6 mV on SKY130 and 34.5 mV, 28.9 mV and 47.9 mV on SG13G2 (tt, ff_hot and
ss_cold, ``signoff sim`` of the transfer bench on both configurations). The least and greatest go
into ``specs/head.tcl`` as ``measured_offset_low_mv`` and ``measured_offset_high_mv``. The sizing
takes their middle out of VBIAS, ``(Wc - g Sc - offset) / (1 - g)``, and keeps only half their
range in the margin in place of the injection term, and it prints both. VBIAS went from 1.553 V to
1.416 V on SKY130 and from 0.947 V to 0.892 V on SG13G2. On SG13G2 the wider margin changed the
unit of C1 and C2 and with it the layout. After the feedback the bench measures offsets of 85.6,
107.3 and 69.1 mV (SKY130) and 30.1, 25.0 and 38.2 mV (SG13G2), and V3 at mid-span at tt lies within
10 mV of the centre of the sized window (1.354 V and 0.828 V).

Share half
----------

The clocked check holds A - C at the falling edge of SHR below 1% of the step shared at every
corner and level (``share_error``), and neither head meets it. The share switches S5, S2a, S2b and
S4 take their gate from the share bootstrap, GS. On the extracted SKY130 head at ss_cold GS ends the
share at 2.56 V to 2.68 V (2.75 V at tt) against the 3.04 V that the sizing predicts, because MSI,
the NMOS that lifts the bottom plate QS to VDD, is gated by GS itself and leaves QS at 1.47 V to
1.59 V. S2a is an NMOS alone, so near the top of the window it has almost no drive and the share
stops with A well above C. At the bottom of the window it completes.

A higher GS is not the answer either. With C at the bottom of the window S4 must stay within
1.1 VDD, so GS may reach at most 2.889 V on SKY130 and 1.776 V on SG13G2, and the sizing now
prints that bound as the budget ``share_gate_stress``; its predicted GS is over it on both kits.
The measured GS on the extracted heads is under it. The sizing's share time constant uses the
measured GS (``measured_gs_v``, SKY130 only so far) and with it reports S2a off at the top of the
window at ss_cold.

Two attempts were run on the extracted SKY130 head, each by ``signoff run --only spec`` on a tree
with the change applied. Neither is in the design. The patches that reproduce them are in
``studies/share/``.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Attempt
     - Share error and other figures, extracted SKY130 head
     - Why it was not kept
   * - 1. QS lifted by a PMOS on SHRB, Cs cut to 193 fF so that GS stays under 2.889 V, an 8 um
       PMOS at L 0.5 um on S2a, S2b and S4 at 6/12 um (``share_lift.patch``)
     - 0.13% to 0.66% at ss_cold on the schematic with lumped wiring; on the extracted head 3.4% to
       13.9% at tt and 23.6% to 51.7% at ss_cold, tracking error 1.84% at tt
     - GS stalled at 1.75 V to 1.88 V while PS reached 2.5 V: with the small Cs the charge left on it
       is also all the drive of MST, which sits at its threshold
   * - 2. Only a PMOS on S2a (A to N, gate SHRB), 4 um at L 0.35 um (``s2a_pmos.patch``)
     - by level from -0.3 V to 2.1 V: 0.56, 0.74, 1.01, 1.07, 0.10, 8.0 and 4.5% at tt (55.8% at
       2.1 V before), 4.5 to 36% at ss_cold (112.7% before); tracking error 1.93% at tt and 2.31% at
       ff_hot at 1.3 V; layout 4,128 um2
     - the top of the span improves, but the head misses the area limit and the tracking error,
       which it met before, and the share is still far from 1% at ss_cold

What the attempts show is that the share needs both a GS that is strong early in the phase and a
path that conducts at the top of the window, within the area that SKY130 has left (3,981 um2 of
4,000 um2). A share gate that follows its switch's level is the plan's preferred answer; it is not
built yet. The share error stands in ``signoff/pending`` as ``leymo:clocked:KIT_share_error`` with
its figures.

Second methods
--------------

The span ends were recomputed at tt with ``bin/leymo bench transfer_dc``, which forces C inside the
extracted head, sweeps it and finds the window of the follower in place. Both runs take the V3
levels of the sign-off run of this release.

.. list-table::
   :header-rows: 1

   * - tt
     - window, ``head_amp`` alone
     - window, follower in the head
     - span ends, transfer bench
     - span ends, second method
   * - SKY130
     - 0.879 V to 1.800 V (cap)
     - 0.881 V to 1.800 V (cap)
     - -1.126 V to 3.094 V
     - -1.116 V to 3.094 V
   * - SG13G2
     - 0.389 V to 1.200 V (cap)
     - 0.391 V to 1.200 V (cap)
     - -0.866 V to 2.039 V
     - -0.859 V to 2.039 V

The two agree within 10 mV, and an exchanged window edge would move a span end by about 4 V.

The gain falls short of the hand value. At tt the bench measures 0.218 (SKY130) and 0.279 (SG13G2)
from VIN to V3 against the sized g of 0.3046 and 0.3501, and 0.167 and 0.234 from VIN to VOUT
against g times the follower's peak gain, 0.262 and 0.302. The shortfall, 20% to 36%, is the
incomplete share: the top level gives up part of its step, and V3 bows by 35 mV (SKY130) and 31 mV
(SG13G2) away from the line through the span ends. A factor of 2 or a sense error would show
plainly. The ideal stand-in of the tests meets its hand values (g = 0.5, span 0.2 V to 2.0 V).
